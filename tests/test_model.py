"""Tests of the lane model, its params loader and the pad waveform"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rawhide import measure, modelparams, padwave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "lane_params_synthetic.txt"
MODEL = [ROOT / "model" / "lane_params.sv", ROOT / "model" / "lane_model.sv"]
TESTBENCH = CASES / "lane_model_tb.sv"
UI = 500.0


def log(message):
    print(message, flush=True)


# Params variants

def write_variant(path, **changes):
    """Write the synthetic params with some tables replaced."""
    params = modelparams.read_params(SYNTHETIC)
    params.update({name: np.atleast_1d(np.asarray(value, dtype=float)) for name, value in changes.items()})
    modelparams.write_params(path, params, "tt", "tests/test_model.py",
                             {name: "test input" for name in modelparams.NAMES})
    return path


def rc_steps(rise_tau, fall_tau, points=1200, start=-150.0, swing=220.0):
    """Exponential steps of the given time constants, each crossing half its swing at 0 ps."""
    time = start + np.arange(points)
    rise_onset = -rise_tau * np.log(2.0)
    fall_onset = -fall_tau * np.log(2.0)
    rise = np.where(time >= rise_onset, swing * (1 - np.exp(-(time - rise_onset) / rise_tau)), 0.0)
    fall = np.where(time >= fall_onset, -swing * (1 - np.exp(-(time - fall_onset) / fall_tau)), 0.0)
    return rise, fall


@pytest.fixture(scope="module")
def quiet(tmp_path_factory):
    """Synthetic params without noise and jitter, so that every sample lands where the equations put it."""
    return write_variant(tmp_path_factory.mktemp("params") / "quiet.txt", noise_rms_mv=0.0, jitter_rms_ps=0.0)


# Simulation

def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(workdir, skew=0.0, phase=0, seed=3):
    binary = Path(workdir) / f"lane_{skew:g}_{phase}_{seed}.vvp"
    if not binary.exists():
        command = [_tool("iverilog"), "-g2012", "-o", str(binary), f"-Plane_model_tb.SKEW_PS={skew}",
                   f"-Plane_model_tb.DIVIDER_PHASE={phase}", f"-Plane_model_tb.SEED={seed}", *map(str, MODEL),
                   str(TESTBENCH)]
        result = subprocess.run(command, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return binary


def simulate(workdir, params, *plusargs, skew=0.0, phase=0, seed=3, expect_fail=False):
    """Run the lane testbench and return its output, failing unless it ends as expected."""
    binary = compile_bench(workdir, skew, phase, seed)
    command = [_tool("vvp"), "-n", str(binary)]
    if params is not None:
        command.append(f"+params={params}")
    command += [f"+{arg}" for arg in plusargs]
    log(f"run: skew {skew} phase {phase} {' '.join(plusargs)}")
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    failed = result.returncode != 0 or "FATAL" in output or "done " not in output
    if expect_fail:
        assert failed, "the run was expected to stop"
    else:
        assert not failed, output[-2000:]
    return output


def parse(output):
    records = {"tx": [], "rx": [], "fall": [], "code": []}
    marks = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("tx", "rx"):
            records[fields[0]].append((float(fields[1]), int(fields[2], 16)))
        elif fields[0] == "fall":
            records["fall"].append(float(fields[1]))
        elif fields[0] == "code":
            records["code"].append((int(fields[1]), float(fields[2])))
        elif fields[0] in ("on", "done", "clock_off", "clock_on", "rx_off", "rx_on", "idle", "wake"):
            marks[fields[0]] = float(fields[1])
    return records, marks


def interpolate(params, name, celsius):
    temperatures = np.asarray(params["temperatures_c"])
    if name.startswith("clock"):
        tables = np.array([params[f"{name}_{which}"] for which in ("cold", "corner", "hot")])
    else:
        tables = np.asarray(params[name])[:, None]
    return np.array([np.interp(celsius, temperatures, tables[:, c]) for c in range(tables.shape[1])])


def predicted_bits(params, records, code, skew, celsius=27.0):
    """Sent bit and phase in UI of every received bit, from the model's equations and the logged edges.

    The word shown at a rising edge of rck250 was sampled by the even clock edges 5 to 2 cycles
    before the edge that raised rck250 rck250_after_even_ps earlier.
    """
    clock_e = interpolate(params, "clock_e_ps", celsius)[code]
    clock_o = interpolate(params, "clock_o_ps", celsius)[code]
    instant_e = interpolate(params, "instant_e_ps", celsius)[0]
    instant_o = interpolate(params, "instant_o_ps", celsius)[0]
    latency = params["lane_latency_ps"][0]
    tx_times = np.array([time for time, _ in records["tx"]])
    tx_words = [word for _, word in records["tx"]]
    expected = []
    for rise, _ in records["rx"]:
        first_even = rise - params["rck250_after_even_ps"][0] - 5 * 1000.0
        bits = []
        for k in range(8):
            cycle = first_even + 1000.0 * (k // 2)
            pad = cycle - clock_e
            sample = cycle - instant_e if k % 2 == 0 else pad + UI + clock_o - instant_o
            origins = tx_times + latency + skew
            word = int(np.searchsorted(origins, sample, side="right")) - 1
            if word < 0:
                bits.append((None, 0.0))
                continue
            position = (sample - origins[word]) / UI
            bits.append(((tx_words[word] >> int(position)) & 1, position % 1))
        expected.append(bits)
    return expected


def compare(records, expected, after):
    """Mismatches and compared bits of received words decided after a time."""
    errors = 0
    compared = 0
    for (rise, word), bits in zip(records["rx"], expected):
        if rise - 2000.0 < after:
            continue
        for k, (bit, _) in enumerate(bits):
            if bit is None:
                continue
            compared += 1
            errors += ((word >> k) & 1) != bit
    return errors, compared


# Params loader

def test_synthetic_file_reads_back():
    params = modelparams.read_params(SYNTHETIC)
    assert params["clock_e_ps_corner"][0] == pytest.approx(2022.0)
    assert params["clock_e_ps_corner"][68] == pytest.approx(2766.9)
    assert params["clock_e_ps_hot"][68] == pytest.approx(2766.9 * 1.08, abs=0.01)
    assert params["step_rise_mv"][-1] == pytest.approx(220.0, abs=0.01)
    assert SYNTHETIC.read_text().splitlines()[0].startswith("# corner tt, synthetic")


@pytest.mark.parametrize("change, message", [
    (lambda text: text, None),
    (lambda text: text.replace("noise_rms_mv 1 1", "noise_rms_mv 1 abc"), "value 1 of 1 is missing or not a number"),
    (lambda text: text.replace("noise_rms_mv 1 1", "noise_rms_mv 1 1x"), "no count after 'x'"),
    (lambda text: text.replace("lane_latency_ps 1 3000", "lane_latency_ps 1"), "missing or not a number"),
    (lambda text: text.replace("offset_o_mv 1 0\n", ""), "'offset_o_mv' is missing"),
    (lambda text: text.replace("aperture_ps 1 30\n", ""), "'aperture_ps' is missing"),
    (lambda text: text.replace("aperture_ps 1 30", "aperture_ps 1 0"), "aperture_ps must be positive"),
    (lambda text: text.replace("aperture_ps 1 30", "aperture_ps 1 3O"), "no count after 'O'"),
    (lambda text: text.replace("aperture_ps 1 30", "aperture_ps 1 ps"), "value 1 of 1 is missing or not a number"),
    (lambda text: text.replace("aperture_ps 1 30", "aperture_ps 1 500"), "aperture_ps must be shorter than one UI"),
    (lambda text: text.replace("instant_e_ps 3 ", "instant_e_ps 2 "), "has count 2, expected 3"),
    (lambda text: text.replace("settle_ns 1 300", "settle_ns 2 300 300"), "has count 2, expected 1"),
    (lambda text: text.replace("jitter_rms_ps", "jitter_rms_ns"), "unknown name 'jitter_rms_ns'"),
    (lambda text: text.replace("step_rise_mv", "step_swap_mv").replace("step_fall_mv", "step_rise_mv")
     .replace("step_swap_mv", "step_fall_mv"), "step_rise_mv does not rise"),
    (lambda text: text + "level_low_mv 1 -110\n", "'level_low_mv' given twice"),
])
def test_loader_rejects_a_faulty_file(tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text(change(SYNTHETIC.read_text()))
    output = simulate(tmp_path, path, "words=8", expect_fail=message is not None)
    if message is None:
        assert "21 tables" in output
    else:
        assert message in output


def test_loader_rejects_a_missing_file(tmp_path):
    output = simulate(tmp_path, tmp_path / "absent.txt", "words=8", expect_fail=True)
    assert "cannot open params file" in output


def test_tables_must_be_loaded(tmp_path):
    output = simulate(tmp_path, None, "noload", "words=8", expect_fail=True)
    assert "params not loaded" in output


def test_unknown_code_stops_the_run(tmp_path):
    output = simulate(tmp_path, SYNTHETIC, "code_x", "words=8", expect_fail=True)
    assert "code unknown" in output


# Sampling

@pytest.fixture(scope="module")
def lopsided(tmp_path_factory):
    """Quiet params whose odd chain is 200 ps slower and whose odd slicer samples 100 ps later.

    At code 68 the odd sample then lies 0.1 UI into the bit after the even sample's, and it
    would lie in the bit before with the even chain or the even instant.
    """
    params = modelparams.read_params(SYNTHETIC)
    changes = {f"clock_o_ps_{name}": params[f"clock_o_ps_{name}"] + 200.0 for name in ("cold", "corner", "hot")}
    changes["instant_o_ps"] = params["instant_o_ps"] - 100.0
    return write_variant(tmp_path_factory.mktemp("params") / "lopsided.txt", noise_rms_mv=0.0, jitter_rms_ps=0.0,
                         **changes)


def test_each_slicer_takes_its_own_chain(tmp_path, lopsided):
    params = modelparams.read_params(lopsided)
    records, marks = parse(simulate(tmp_path, lopsided, "code=68", "words=240"))
    expected = predicted_bits(params, records, 68, 0.0)
    errors, compared = compare(records, expected, marks["on"] + 1000.0 * params["settle_ns"][0])
    odd_phases = [bits[k][1] for bits in expected for k in range(1, 8, 2)]
    assert 0.07 < min(odd_phases) and max(odd_phases) < 0.13
    assert compared > 300
    assert errors == 0


# Codes that put both samples at 0.5, 0.87 and 0.12 UI into their bits, so that a skew taken
# with the wrong sign moves them over a crossing
@pytest.mark.parametrize("skew, code", [(0.0, 68), (40.0, 88), (-40.0, 47)])
def test_every_bit_is_the_one_under_its_sample(tmp_path, quiet, skew, code):
    params = modelparams.read_params(quiet)
    records, marks = parse(simulate(tmp_path, quiet, f"code={code}", "words=240", skew=skew))
    expected = predicted_bits(params, records, code, skew)
    settled = marks["on"] + 1000.0 * params["settle_ns"][0]
    errors, compared = compare(records, expected, settled)
    phases = [phase for bits in expected for _, phase in bits]
    log(f"skew {skew} code {code}: {errors} errors in {compared} bits, phases {min(phases):.2f} to {max(phases):.2f} UI")
    assert compared > 300
    assert errors == 0

    # The samples and their apertures must sit clear of the crossings for this to mean anything
    assert (params["aperture_ps"][0] + 10.0) / UI < min(phases) and max(phases) < 0.94

    # rck250 falls as long after the last even edge of a word as it rose after the second
    rises = np.array([time for time, _ in records["rx"]])
    falls = np.array(records["fall"])
    highs = np.array([fall - rises[rises < fall][-1] for fall in falls if np.any(rises < fall)])
    assert highs.size > 100 and np.all(np.abs(highs - 2000.0) < 0.01)


def slicer_errors(records, expected, after):
    """Mismatches and compared bits of each slicer, even first, in words decided after a time."""
    errors = [0, 0]
    compared = [0, 0]
    for (rise, word), bits in zip(records["rx"], expected):
        if rise - 2000.0 < after:
            continue
        for k, (bit, _) in enumerate(bits):
            if bit is not None:
                compared[k % 2] += 1
                errors[k % 2] += ((word >> k) & 1) != bit
    return errors, compared


# Even samples just before and after a crossing and just inside and outside the aperture after
# it. At code 42 the odd sample falls 1.15 ps after the even one.
@pytest.mark.parametrize("after", [-0.5, 0.5, -0.5 + 30.0, 0.5 + 30.0])
def test_a_crossing_inside_the_aperture_fails_the_sample(tmp_path, quiet, after):
    params = modelparams.read_params(quiet)
    aperture = params["aperture_ps"][0]
    assert aperture == 30.0
    skew = round(params["clock_e_ps_corner"][42] - params["instant_e_ps"][1] - 2500.0 - after, 3)
    records, marks = parse(simulate(tmp_path, quiet, "code=42", "words=240", skew=skew))
    expected = predicted_bits(params, records, 42, skew)
    errors, compared = slicer_errors(records, expected, marks["on"] + 1000.0 * params["settle_ns"][0])
    for slicer in (0, 1):
        phases = np.array([bits[k][1] for bits in expected for k in range(slicer, 8, 2)]) * UI
        since = np.where(phases < UI / 2, phases, phases - UI)
        log(f"skew {skew} ps: slicer {slicer} samples {since.min():.2f} to {since.max():.2f} ps after a crossing, "
            f"{errors[slicer]} errors in {compared[slicer]} bits")
        assert since.max() - since.min() < 0.01
        assert compared[slicer] > 150
        inside = 0.0 <= since[0] <= aperture
        assert min(abs(since[0]), abs(since[0] - aperture)) > 0.3
        if inside:
            assert errors[slicer] > compared[slicer] / 10
        else:
            assert errors[slicer] == 0


@pytest.mark.parametrize("seed, signs", [(3, (-1, 1)), (1, (1, -1))])
def test_each_slicer_adds_its_own_offset_with_a_seeded_sign(tmp_path, seed, signs):
    # An aperture that starts just past a crossing sees the pad within 5 mV of 0 V, so an offset of
    # +50 mV reads a 1 wherever either bit around the crossing is 1, and one of -50 mV only where both are
    params = modelparams.read_params(SYNTHETIC)
    path = write_variant(tmp_path / "offset.txt", noise_rms_mv=0.0, jitter_rms_ps=0.0, offset_e_mv=50.0,
                         offset_o_mv=50.0)
    skew = round(params["clock_e_ps_corner"][42] - params["instant_e_ps"][1] - 2500.5 - params["aperture_ps"][0], 3)
    output = simulate(tmp_path, path, "code=42", "words=240", skew=skew, seed=seed)
    drawn = next(tuple(int(value) for value in line.split()[1:]) for line in output.splitlines()
                 if line.startswith("offset_signs "))
    log(f"seed {seed}: offset signs {drawn}")
    assert drawn == signs
    records, marks = parse(output)
    after = predicted_bits(params, records, 42, skew)
    before = predicted_bits(params, records, 42, skew + UI)
    settled = marks["on"] + 1000.0 * params["settle_ns"][0]
    compared = 0
    for (rise, word), new, old in zip(records["rx"], after, before):
        if rise - 2000.0 < settled or any(bit is None for bit, _ in new + old):
            continue
        for k in range(8):
            either = new[k][0] | old[k][0]
            both = new[k][0] & old[k][0]
            sign = signs[k % 2]
            assert (word >> k) & 1 == (either if sign > 0 else both)
            compared += 1
    assert compared > 300


def test_words_are_random_until_settled(tmp_path, quiet):
    params = modelparams.read_params(quiet)
    records, marks = parse(simulate(tmp_path, quiet, "code=68", "words=240"))
    expected = predicted_bits(params, records, 68, 0.0)
    settle = 1000.0 * params["settle_ns"][0]
    early_errors, early = compare({"rx": [r for r in records["rx"] if r[0] - 2000.0 < marks["on"] + settle]},
                                  expected, -1.0)
    late_errors, late = compare(records, expected, marks["on"] + settle)
    log(f"before settling {early_errors} of {early} bits differ, after it {late_errors} of {late}")
    assert early > 100 and early_errors > early / 4
    assert late > 100 and late_errors == 0


def crossing_codes(params, skew, celsius, reach=3.0):
    """Codes whose even or odd aperture, from aperture_ps before its sample to the sample, lies within reach (ps) of a data crossing."""
    clock_e = interpolate(params, "clock_e_ps", celsius)
    clock_o = interpolate(params, "clock_o_ps", celsius)
    instant_e = interpolate(params, "instant_e_ps", celsius)[0]
    instant_o = interpolate(params, "instant_o_ps", celsius)[0]
    codes = set()
    aperture = params["aperture_ps"][0]
    for after in (clock_e - instant_e - skew, UI + clock_o - instant_o - skew):
        distance = (after + UI / 2 - aperture / 2) % UI - UI / 2 + aperture / 2
        codes |= set(np.flatnonzero((distance > -reach) & (distance < aperture + reach)).tolist())
    return codes


def sweep_errors(output, per_code):
    """PRBS7 errors of the last 16 words of every code, checked in the received stream itself."""
    records, _ = parse(output)
    codes = records["code"]
    result = {}
    for index, (code, start) in enumerate(codes):
        stop = start + per_code * 4000.0
        words = [word for time, word in records["rx"] if stop - 16 * 4000.0 <= time < stop]
        bits = np.array([(word >> k) & 1 for word in words for k in range(8)])
        result[code] = int(np.count_nonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])))
    return result


RECORD_FIELDS = ("decisions", "wrong", "ones", "bit_lag", "pair_lag", "bit_moved", "pair_moved")


def parse_record(output):
    """The lane's own record of a sweep, by code and slicer."""
    record = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "record":
            code, slicer, *values = (int(field) for field in fields[1:])
            record[code, slicer] = dict(zip(RECORD_FIELDS, values, strict=True))
    return record


def crossings_passed(params, slicer, skew, first, last, celsius=27.0):
    """Data crossings that a slicer's sample passes between two codes."""
    if slicer == 0:
        after = interpolate(params, "clock_e_ps", celsius) - interpolate(params, "instant_e_ps", celsius)[0]
    else:
        after = UI + interpolate(params, "clock_o_ps", celsius) - interpolate(params, "instant_o_ps", celsius)[0]
    after -= skew
    return int(np.floor(after[last] / UI) - np.floor(after[first] / UI))


def test_sweep_record_fails_the_codes_at_a_crossing(tmp_path):
    params = modelparams.read_params(SYNTHETIC)
    output = simulate(tmp_path, SYNTHETIC, "record", "sweep_first=20", "sweep_last=100", "per_code=24",
                      skew=-20.0)
    record = parse_record(output)
    assert sorted(record) == [(code, slicer) for code in range(20, 101) for slicer in (0, 1)]
    # Each code holds 24 words of 4 samples a slicer, and the first and last codes gain or lose
    # the two words by which a code change acts late
    assert all(88 <= entry["decisions"] <= 104 for entry in record.values())
    assert sum(entry["decisions"] for entry in record.values()) == 81 * 2 * 96

    # A code fails where a sample meets a crossing, as the received stream's own check says
    failing = {code for (code, _), entry in record.items() if entry["wrong"] or entry["bit_moved"]}
    certain = {code for code in crossing_codes(params, -20.0, 27.0, 3.0) if 20 <= code <= 100}
    possible = {code for code in crossing_codes(params, -20.0, 27.0, 8.0) if 20 <= code <= 100}
    checked = {code for code, count in sweep_errors(output, 24).items() if count > 0}
    log(f"record fails {sorted(failing)}, the stream {sorted(checked)}, within 3 ps {sorted(certain)}")
    assert certain and certain <= failing <= possible
    assert checked <= failing

    # Each slicer's lag moves on by one bit at each crossing that its sample passes, on the code at
    # the crossing or the one after it
    for slicer in (0, 1):
        lags = np.array([record[code, slicer]["bit_lag"] for code in range(20, 101)])
        moves = {code for code in range(21, 101) if lags[code - 20] != lags[code - 21]}
        pair_moves = {code for code in range(21, 101)
                      if record[code, slicer]["pair_lag"] != record[code - 1, slicer]["pair_lag"]}
        log(f"slicer {slicer}: lag {lags[0]} to {lags[-1]}, moves at {sorted(moves)}")
        assert set(np.diff(lags)) <= {0, 1}
        assert lags[-1] - lags[0] == crossings_passed(params, slicer, -20.0, 20, 100) > 0
        assert all(code in possible or code - 1 in possible for code in moves)
        assert pair_moves <= moves

    # The odd sample of a cycle takes the bit after the even sample's, so away from the crossings
    # both slicers have the same lag
    clear = [code for code in range(20, 101) if code not in possible and code - 1 not in possible]
    assert len(clear) > 70
    assert all(record[code, 0]["bit_lag"] == record[code, 1]["bit_lag"] for code in clear)


def test_banded_lane_passes_only_its_band(tmp_path):
    params = modelparams.read_params(SYNTHETIC)
    assert not set(range(55, 68)) & crossing_codes(params, 0.0, 27.0, 20.0)
    output = simulate(tmp_path, SYNTHETIC, "fault=3", "band_low=60", "band_codes=3", "record",
                      "sweep_first=50", "sweep_last=72", "per_code=24")
    record = parse_record(output)
    passing = [code for code in range(50, 73) if record[code, 0]["wrong"] == record[code, 1]["wrong"] == 0]
    checked = [code for code, count in sorted(sweep_errors(output, 24).items()) if count == 0]
    log(f"banded lane: record passes {passing}, the stream {checked}")
    assert passing == checked == [60, 61, 62]


@pytest.mark.parametrize("celsius", [-20.0, 5.0, 27.0, 70.0, 110.0])
def test_errors_appear_exactly_where_a_sample_meets_a_crossing(tmp_path, celsius):
    params = modelparams.read_params(SYNTHETIC)
    output = simulate(tmp_path, SYNTHETIC, "sweep_first=20", "sweep_last=100", "per_code=24",
                      f"celsius={celsius}", skew=-20.0)
    errors = sweep_errors(output, 24)
    failing = {code for code, count in errors.items() if count > 0}

    # With a crossing inside an aperture or within 3 ps of it a code must fail, beyond 8 ps (4 sigma
    # of jitter) it must pass
    certain = {code for code in crossing_codes(params, -20.0, celsius, 3.0) if 20 <= code <= 100}
    possible = {code for code in crossing_codes(params, -20.0, celsius, 8.0) if 20 <= code <= 100}
    log(f"{celsius} C: failing codes {sorted(failing)}, within 3 ps {sorted(certain)}, within 8 ps {sorted(possible)}")
    assert certain, "the sweep must cross at least one data crossing"
    assert certain <= failing <= possible


# Faults

def test_dead_lane_sends_zeros(tmp_path):
    records, marks = parse(simulate(tmp_path, SYNTHETIC, "fault=1", "code=68", "words=200"))
    settled = [word for time, word in records["rx"] if time - 2000.0 > marks["on"] + 300e3]
    assert len(settled) > 20
    assert set(settled) == {0}


def test_narrow_lane_passes_fewer_than_four_codes(tmp_path):
    params = modelparams.read_params(SYNTHETIC)
    output = simulate(tmp_path, SYNTHETIC, "fault=2", "sweep_first=0", "sweep_last=127", "per_code=24")
    errors = sweep_errors(output, 24)
    passing = [code for code in sorted(errors) if errors[code] == 0]
    runs = np.split(np.array(passing), np.flatnonzero(np.diff(passing) != 1) + 1) if passing else []
    widest = max((len(run) for run in runs), default=0)
    log(f"narrow lane: passing codes {passing}, widest run {widest}")
    assert 1 <= widest <= 3

    # The same lane without the fault passes a window some 40 codes wide
    clean = sweep_errors(simulate(tmp_path, SYNTHETIC, "sweep_first=0", "sweep_last=60", "per_code=24"), 24)
    assert sum(count == 0 for count in clean.values()) > 50
    assert params["jitter_rms_ps"][0] > 0


# Clock

def rise_times(records):
    return np.array([time for time, _ in records["rx"]])


@pytest.mark.parametrize("start, target", [(40, 80), (80, 40), (127, 0)])
def test_a_code_step_moves_one_rck250_period(tmp_path, quiet, start, target):
    params = modelparams.read_params(quiet)
    records, _ = parse(simulate(tmp_path, quiet, f"code={start}", f"step_to={target}", "words=120"))
    periods = np.diff(rise_times(records))
    change = params["clock_e_ps_corner"][target] - params["clock_e_ps_corner"][start]
    moved = periods[np.abs(periods - 4000.0) > 0.01]
    log(f"code {start} to {target}: delay change {change:.1f} ps, periods off 4000 ps: {moved}")

    # A step down that would leave a 1 GHz cycle under 500 ps loses an edge in the line
    expected = 4000.0 + change
    while expected - 3000.0 < 500.0:
        expected += 1000.0
    assert moved.size == 1
    assert moved[0] == pytest.approx(expected, abs=0.01)


# The gap starts while rck250 is low (1000 ps after a ck250 edge) or high (3000 ps after it)
@pytest.mark.parametrize("gap", ["clock_gap", "rx_gap"])
@pytest.mark.parametrize("after", [1000, 3000])
def test_rck250_stays_low_while_the_clock_path_is_off(tmp_path, quiet, gap, after):
    records, marks = parse(simulate(tmp_path, quiet, "code=68", gap, f"gap_after={after}", "words=200"))
    off = marks["clock_off" if gap == "clock_gap" else "rx_off"]
    on = marks["clock_on" if gap == "clock_gap" else "rx_on"]
    rises = rise_times(records)
    falls = np.array(records["fall"])
    high = np.count_nonzero(rises < off) > np.count_nonzero(falls < off)
    log(f"{gap} at {off:.0f} ps with rck250 {'high' if high else 'low'}")
    assert np.count_nonzero((rises > off) & (rises < on)) == 0
    assert np.count_nonzero((falls > off) & (falls < on)) == (1 if high else 0)
    assert np.all(falls[(falls > off) & (falls < on)] < off + 2100.0)
    assert np.count_nonzero(rises > on) > 20
    assert np.all(np.abs(np.diff(rises[rises > on + 20e3]) - 4000.0) < 0.01)


def test_lane_resumes_after_an_idle_with_every_enable_low(tmp_path, quiet):
    params = modelparams.read_params(quiet)
    records, marks = parse(simulate(tmp_path, quiet, "code=68", "idle_ns=20000", "words=300"))
    rises = rise_times(records)
    falls = np.array(records["fall"])
    idle = (rises > marks["idle"] + 2000.0) & (rises < marks["wake"])
    assert np.count_nonzero(idle) == 0
    assert np.count_nonzero((falls > marks["idle"] + 2000.0) & (falls < marks["wake"])) == 0

    # The clock comes back within two words and the path delays, and the words are right once
    # the lane has settled again
    after = rises[rises > marks["wake"]]
    assert after.size > 100 and after[0] < marks["wake"] + 16000.0
    assert np.all(np.abs(np.diff(after) - 4000.0) < 0.01)
    expected = predicted_bits(params, records, 68, 0.0)
    errors, compared = compare(records, expected, marks["wake"] + 1000.0 * params["settle_ns"][0])
    assert compared > 300 and errors == 0


def test_divider_phase_moves_rck250_by_whole_cycles(tmp_path, quiet):
    first = rise_times(parse(simulate(tmp_path, quiet, "code=68", "words=40", phase=0))[0])
    later = rise_times(parse(simulate(tmp_path, quiet, "code=68", "words=40", phase=3))[0])
    shift = (later[-1] - first[-1]) % 4000.0
    assert shift == pytest.approx(3000.0, abs=0.01)


def test_a_sample_that_needs_an_unsent_bit_stops_the_run(tmp_path):
    # A step that starts 3 ns ahead of its crossing, 0.1 ns from capture to crossing
    rise, fall = rc_steps(36.4, 36.4, points=3600, start=-3000.0)
    path = write_variant(tmp_path / "early.txt", step_start_ps=-3000.0, step_rise_mv=rise, step_fall_mv=fall,
                         lane_latency_ps=100.0)
    output = simulate(tmp_path, path, "code=68", "words=200", expect_fail=True)
    assert "needs a bit not sent yet" in output


def test_icarus_and_verilator_agree(tmp_path):
    workdir = tmp_path / "verilator"
    command = [_tool("verilator"), "--binary", "--timing", "-Wno-fatal", "--top-module", "lane_model_tb",
               "-Mdir", str(workdir), "-o", "lane_tb", *map(str, MODEL), str(TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    arguments = [f"+params={SYNTHETIC}", "+code=60", "+words=120", "+step_to=90"]
    verilator = subprocess.run([str(workdir / "lane_tb"), *arguments], capture_output=True, text=True).stdout
    icarus = simulate(tmp_path, SYNTHETIC, "code=60", "words=120", "step_to=90")
    pick = lambda text: [line for line in text.splitlines() if line.split()[:1] in (["rx"], ["fall"], ["tx"])]
    assert len(pick(icarus)) > 200
    assert pick(verilator) == pick(icarus)


# Pad waveform

def test_a_lone_edge_returns_the_step(tmp_path):
    rise, fall = rc_steps(30.0, 45.0)
    path = write_variant(tmp_path / "lone.txt", step_rise_mv=rise, step_fall_mv=fall, step_start_ps=-150.0)
    written = modelparams.read_params(path)
    rise, fall = written["step_rise_mv"], written["step_fall_mv"]
    bits = np.array([0] * 4 + [1] * 8 + [0] * 8)
    time, volts = padwave.pad_waveform(bits, path, tmp_path / "lone")
    picoseconds = np.round(time * 1e12).astype(int)

    # The rising edge of bit 4 and the falling edge of bit 12
    for crossing, step, level in ((4 * 500, rise, -110.0), (12 * 500, fall, 110.0)):
        window = (picoseconds >= crossing - 150) & (picoseconds < crossing - 150 + step.size)
        np.testing.assert_allclose(volts[window] * 1e3, level + step[:np.count_nonzero(window)], atol=1e-4)


def test_alternating_bits_of_a_symmetric_step_cross_one_ui_apart(tmp_path):
    bits = np.array([0] * 4 + [1, 0] * 20 + [0] * 4)
    time, volts = padwave.pad_waveform(bits, SYNTHETIC, tmp_path)
    times, directions = measure.crossings(time, volts, 0.0)
    spacing = np.diff(times) / 500e-12
    assert times.size == 40
    np.testing.assert_allclose(spacing, 1.0, atol=1e-6)
    assert times[0] == pytest.approx(4 * 500e-12, abs=1e-15)
    assert directions[0] == 1


def test_swapped_steps_are_caught(tmp_path):
    rise, fall = rc_steps(30.0, 45.0)
    path = write_variant(tmp_path / "swapped.txt", step_rise_mv=rise, step_fall_mv=fall)
    text = path.read_text().replace("step_rise_mv", "step_swap_mv").replace("step_fall_mv", "step_rise_mv")
    path.write_text(text.replace("step_swap_mv", "step_fall_mv"))
    with pytest.raises(padwave.PadWaveError, match="step_rise_mv does not rise"):
        padwave.pad_waveform(np.array([0, 1, 0, 1]), path, tmp_path / "swapped")


def test_long_tail_matches_direct_superposition(tmp_path):
    # Slow second poles give tails over several bits, so the pattern table spans more bits
    # Both steps settle at the same swing, so that plain superposition holds its level.
    time = -150.0 + np.arange(3000)
    since = np.maximum(time + 20.0, 0)
    rise = 220.0 * (0.85 * (1 - np.exp(-since / 25.0)) + 0.15 * (1 - np.exp(-since / 400.0)))
    fall = -220.0 * (0.7 * (1 - np.exp(-since / 15.0)) + 0.3 * (1 - np.exp(-since / 250.0)))
    fall *= rise[-1] / -fall[-1]
    rise = np.interp(time + np.interp(110.0, rise, time) - 0.0, time, rise, left=0.0)
    fall = np.interp(time + np.interp(110.0, -fall, time) - 0.0, time, fall, left=0.0)
    path = write_variant(tmp_path / "tail.txt", step_rise_mv=rise, step_fall_mv=fall, step_start_ps=-150.0)
    written = modelparams.read_params(path)
    rise, fall = written["step_rise_mv"], written["step_fall_mv"]
    bits = measure.prbs7(60)
    wave_time, volts = padwave.pad_waveform(bits, path, tmp_path / "tail")
    table_bits = int((tmp_path / "tail" / "run.log").read_text().split(" over ")[1].split()[0])
    log(f"pattern table over {table_bits} bits")
    assert table_bits >= 6

    # Superpose directly from a long 0
    grid = np.round(wave_time * 1e12)
    direct = np.full(grid.size, -110.0)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            step = rise if bit else fall
            direct += np.interp(grid - index * 500.0, -150.0 + np.arange(step.size), step, left=0.0, right=step[-1])
        previous = bit
    np.testing.assert_allclose(volts * 1e3, direct, atol=0.05)


def test_model_eye_of_the_synthetic_steps(tmp_path):
    eye = padwave.model_eye(SYNTHETIC, tmp_path)
    assert eye["width_s"] == pytest.approx(500e-12, abs=0.5e-12)
    assert eye["height_v"] == pytest.approx(0.2198, abs=0.001)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(padwave.PadWaveError, match="missing params file"):
        padwave.pad_waveform(np.array([0, 1]), tmp_path / "absent.txt", tmp_path)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("# first_ps -100 step_ps 1 points 1000 bits 2\n" + "1.0\n" * 999 + "x\n")
    with pytest.raises(padwave.PadWaveError, match="garbled value"):
        padwave.read_waveform(path, 2)
    path.write_text("# first_ps -100 step_ps 1 points 1000 bits 2\n" + "1.0\n" * 998)
    with pytest.raises(padwave.PadWaveError, match="998 values"):
        padwave.read_waveform(path, 2)
