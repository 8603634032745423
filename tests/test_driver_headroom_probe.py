"""Source headroom probe of the driver operating-point bench"""

import os
from pathlib import Path

import pytest

from rawhide.spice import ROOT, SpiceError, parse_figures, run_deck

BENCH = ROOT / "benches" / "driver_op.spice"
CASE = ROOT / "tests" / "cases" / "driver_headroom_probe.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HEADER = [f".lib {MODELS}/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2"]


def probe_block():
    """The bench's own control lines from the stack voltages to the headroom figures."""
    text = BENCH.read_text()
    start = text.index("* Stack voltages with a one")
    return text[start:text.index("* Switch gate levels", start)]


def probe_deck(case=None, **params):
    body = case if case is not None else CASE.read_text()
    lines = ["driver headroom probe", *HEADER, body]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines + [".control", "op", probe_block(), ".endc", ".end"])


def probe(tmp_path, name, **params):
    print(f"running the probe deck {name} {params}")
    log, _, _ = run_deck(probe_deck(**params), tmp_path / name, "probe")
    return parse_figures(log)


def device_vdss(tmp_path, name, instance, drain, gate, source):
    """vdss of one device alone at the given terminal voltages."""
    kind = "pmos" if "pmos" in instance else "nmos"
    deck = "\n".join([
        "one device at a fixed bias", *HEADER,
        f"vdrain drain 0 {drain}", f"vgate gate 0 {gate}", f"vsource source 0 {source}",
        f"xm drain gate source source {instance}",
        ".control", "op",
        f"let value = @n.xm.nsg13_lv_{kind}[vdss]",
        'echo "vdss = $&value"',
        ".endc", ".end",
    ])
    log, _, _ = run_deck(deck, tmp_path / name, "device")
    return 1000 * parse_figures(log)["vdss"]


UPPER_SOURCE = "sg13_lv_pmos w=8u l=0.3u ng=2"
UPPER_TRIM = "sg13_lv_pmos w=18u l=0.13u ng=1"
LOWER_SOURCE = "sg13_lv_nmos w=4u l=0.3u ng=1"
LOWER_TRIM = "sg13_lv_nmos w=7.5u l=0.13u ng=1"
SINK = "sg13_lv_nmos w=12u l=0.3u ng=1"
TAIL = "sg13_lv_pmos w=2.5u l=2u ng=1"


def test_upper_headroom_is_vsd_less_vdss(tmp_path):
    figures = probe(tmp_path, "nominal")
    source = device_vdss(tmp_path, "source_p", UPPER_SOURCE, 0.9, 0.5, 1.2)
    trim = device_vdss(tmp_path, "trim_p", UPPER_TRIM, 0.9, 0.6, 1.2)
    print(f"vdss source {source:.1f} mV, trim {trim:.1f} mV")
    assert source > trim
    assert figures["source_p_vsd_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["headroom_upper_mv"] == pytest.approx(300.0 - source, abs=0.5)


def test_lower_sink_and_tail_headroom(tmp_path):
    figures = probe(tmp_path, "nominal")
    # The figure takes the device with the larger vdss of the two on bottom
    lower = max(device_vdss(tmp_path, "source_n", LOWER_SOURCE, 0.25, 0.65, 0),
                device_vdss(tmp_path, "trim_n", LOWER_TRIM, 0.25, 0.55, 0))
    sink = device_vdss(tmp_path, "sink", SINK, 0.2, 0.45, 0)
    tail = device_vdss(tmp_path, "tail", TAIL, 0.95, 0.45, 1.2)
    assert figures["headroom_lower_mv"] == pytest.approx(250.0 - lower, abs=0.5)
    # The low PMOS gate (200 mV) sets the sink figure, not the high one (450 mV)
    assert figures["headroom_sink_mv"] == pytest.approx(200.0 - sink, abs=0.5)
    assert figures["headroom_reference_tail_mv"] == pytest.approx(250.0 - tail, abs=0.5)
    assert figures["reference_tail_ua"] > 0


def test_triode_source_reads_negative(tmp_path):
    # 60 mV across the upper source at 0.5 V of gate drive is deep in triode
    figures = probe(tmp_path, "triode", top=1.14)
    source = device_vdss(tmp_path, "source_p", UPPER_SOURCE, 1.14, 0.5, 1.2)
    assert source > 100
    assert figures["headroom_upper_mv"] == pytest.approx(60.0 - source, abs=0.5)
    assert figures["headroom_upper_mv"] < -40


def test_headroom_follows_the_stack(tmp_path):
    # 100 mV more across both sources moves both figures by about 100 mV, not 50 or 200
    low = probe(tmp_path, "low")
    high = probe(tmp_path, "high", top=0.8, bottom=0.35)
    assert high["headroom_upper_mv"] - low["headroom_upper_mv"] == pytest.approx(100.0, abs=15)
    assert high["headroom_lower_mv"] - low["headroom_lower_mv"] == pytest.approx(100.0, abs=15)


def test_missing_device_fails(tmp_path):
    case = CASE.read_text().replace("xm_trim_p top", "xm_other_p top")
    print("running the probe deck without the upper trim")
    with pytest.raises(SpiceError):
        run_deck(probe_deck(case=case), tmp_path / "missing", "probe")
