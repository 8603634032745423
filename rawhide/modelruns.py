# Block runs of the lane model

import concurrent.futures
import math

import numpy as np

from rawhide import modelparams
from rawhide.datapath import SamplingError

# Slicer offsets under mismatch
# No block run of a corner draws mismatch, so each slicer's offset is the largest magnitude of
# its 30 fixed-seed samples at tt in the rx_offset row (even 8.67 mV in sample 10, odd 10.68 mV
# in sample 7). The params carry the magnitude and each lane of the model gives it a sign of its
# own from the lane's seed.
SLICER_OFFSET_E_MV = 8.67
SLICER_OFFSET_O_MV = 10.68
SLICER_OFFSET_RUN = "signoff sim signoff/phy.toml rx_offset --corner tt --samples 30"


# Block runs side by side
# Each run is one ngspice process with one thread, so a corner's block runs take about a third
# of their CPU seconds in wall time where cores are free.
BLOCK_JOBS = 3

# Run lists
# The model bench measures the clock path and the sampling instants at all three temperatures.
# The lane bench trains at the corner's own temperature, where the model takes the corner's
# tables as they are, so it runs them at that temperature only and writes the same figures at
# the ends. Its params file then holds no drift and serves no case that changes temperature.
RUN_LISTS = ("model", "lane")


def log(message):
    print(message, flush=True)


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


# Reductions of the run results

CLOCK_EDGES = ("rise_e", "fall_e", "rise_o", "fall_o")

def check_temperature(paths):
    """Drift of each chain's delay at code 0 from cold to hot, after checking that the runs felt it.

    Every header sets its own .temp after signoff's, so the delay at code 0 must grow from cold to
    hot with the corner between.
    """
    if len(paths) != 3:
        raise SamplingError(f"{len(paths)} clock path runs, three temperatures expected")
    drift = {}
    for chain in "eo":
        base = [float(path[f"delay_{chain}"][0]) for path in paths]
        if not all(math.isfinite(value) for value in base):
            raise SamplingError(f"clock path {chain} holds a delay that is not finite")
        if not base[0] < base[2] or not base[0] <= base[1] <= base[2]:
            raise SamplingError(f"clock path {chain} does not move with temperature: "
                                + ", ".join(f"{value * 1e12:.1f}" for value in base) + " ps")
        drift[chain] = base[2] - base[0]
    return drift


def rule_tables(paths):
    """Delay of every code by the rule at each temperature and chain, in s."""
    tables = {}
    for name, path in zip(modelparams.TEMPERATURE_NAMES, paths):
        for chain in "eo":
            tables[(chain, name)] = modelparams.code_rule(path["codes"], path[f"delay_{chain}"])
    return tables


def settle_worst(wake):
    """Latest settling time of every part of the wake runs, in s."""
    times = {name: value for name, value in wake.items() if name != "cpu_s"}
    if not times:
        raise SamplingError("the wake runs gave no settling time")
    bad = [name for name, value in times.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise SamplingError("wake settling not measured for " + ", ".join(sorted(bad)))
    return max(times.values())


def scan_clock_edges(lane_edges, path, corner_path):
    """Slicer clock edges of a scan: the lane's at the corner, scaled by a clock path run at the scan's
    temperature against the one at the corner's, in s."""
    edges = {}
    for edge in CLOCK_EDGES:
        values = (lane_edges[edge], path[edge], corner_path[edge])
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SamplingError(f"clock edge {edge} is not a positive time: " + ", ".join(map(str, values)))
        edges[edge] = lane_edges[edge] * path[edge] / corner_path[edge]
    return edges


def slicer_instants(found):
    """Sampling instant of each slicer, the mean of the flips of its rising and its falling data edge, in s."""
    instants = {}
    for slicer in "eo":
        flips = [found.get((slicer, direction)) for direction in ("rise", "fall")]
        if not all(isinstance(flip, float) and math.isfinite(flip) for flip in flips):
            raise SamplingError(f"slicer {slicer}: the scan gave no instant for both data edges")
        instants[slicer] = 0.5 * (flips[0] + flips[1])
    return instants


def noise_sum(rx_input_rms, slicer_pad_rms):
    """Receiver and slicer noise at the pad, in quadrature."""
    for name, value in (("receiver", rx_input_rms), ("slicer", slicer_pad_rms)):
        if not math.isfinite(value) or value <= 0:
            raise SamplingError(f"{name} noise {value} is not a positive figure")
    return math.hypot(rx_input_rms, slicer_pad_rms)


def jitter_sum(clock_stage_rms, stage_slew, line_jitter):
    """Clock receiver jitter (its output noise over its slew) and the line's, in quadrature, in s."""
    for name, value in (("clock stage noise", clock_stage_rms), ("clock stage slew", stage_slew),
                        ("line jitter", line_jitter)):
        if not math.isfinite(value) or value <= 0:
            raise SamplingError(f"{name} {value} is not a positive figure")
    return math.hypot(clock_stage_rms / stage_slew, line_jitter)


def slicer_offsets(even_mv=SLICER_OFFSET_E_MV, odd_mv=SLICER_OFFSET_O_MV):
    """Offset magnitude of the even and the odd slicer, in mV."""
    for name, value in (("even", even_mv), ("odd", odd_mv)):
        if not math.isfinite(value) or value < 0:
            raise SamplingError(f"{name} slicer offset {value} mV is not a magnitude")
    return {"offset_e_mv": float(even_mv), "offset_o_mv": float(odd_mv)}


def assemble_params(temperatures, tables, offset, instants, step, demux, noise, jitter, settle, aperture):
    """The params of the model from the reduced run results, each in the params file's unit."""
    params = {"temperatures_c": list(temperatures)}
    for chain in "eo":
        for name in modelparams.TEMPERATURE_NAMES:
            params[f"clock_{chain}_ps_{name}"] = (np.asarray(tables[(chain, name)]) + offset[f"offset_{chain}"]) * 1e12
        params[f"instant_{chain}_ps"] = np.asarray(instants[chain]) * 1e12
    params.update({
        "step_start_ps": modelparams.STEP_START * 1e12,
        "step_rise_mv": np.asarray(step["step_rise"]) * 1e3,
        "step_fall_mv": np.asarray(step["step_fall"]) * 1e3,
        "level_low_mv": step["level_low"] * 1e3,
        **slicer_offsets(),
        "noise_rms_mv": noise * 1e3,
        "jitter_rms_ps": jitter * 1e12,
        "settle_ns": settle * 1e9,
        "lane_latency_ps": step["latency"] * 1e12,
        "rck250_after_even_ps": demux["rck250_after_even"] * 1e12,
        "aperture_ps": aperture * 1e12,
    })
    modelparams.check_params(params)
    return params


def run_temperatures(corner, runs="model"):
    """Temperature of the run behind each of the params' three temperatures, by name."""
    if runs not in RUN_LISTS:
        raise ValueError(f"run list {runs!r} is not one of " + ", ".join(RUN_LISTS))
    temperatures = modelparams.temperatures_of(corner)
    if runs == "lane":
        return {name: temperatures[1] for name in modelparams.TEMPERATURE_NAMES}
    return dict(zip(modelparams.TEMPERATURE_NAMES, temperatures))


def params_sources(noise_run, runs="model"):
    """The source of every params figure, as the params file's comments give it."""
    if runs not in RUN_LISTS:
        raise ValueError(f"run list {runs!r} is not one of " + ", ".join(RUN_LISTS))
    codes = ", ".join(str(code) for code in modelparams.RULE_CODES)
    clock_source = (
        "clock path runs of clkrx with 16 neighbour loads, the spine and both deskew chains from a bench source,\n"
        f"codes {codes}; every other code is the measured multiple of 16 below it plus the weights of its\n"
        "low four bits (the delay at code 2**k less that at code 0), a term for each pair of set low bits scaled\n"
        "to meet code 15 and a term for bits 3 and 4 together from code 127 (modelparams.code_rule); the lane's\n"
        "delay at code 0 (forwarded clock through its own ser8, txdrv and channel, receiver and demultiplexer on\n"
        "the slicer clocks) less the clock path run's, measured at the corner's temperature, is added at every\n"
        "temperature")
    sources = {"temperatures_c": "-20 C, the corner's own temperature and 110 C"}
    for chain in "eo":
        for name in modelparams.TEMPERATURE_NAMES:
            label = "even" if chain == "e" else "odd"
            sources[f"clock_{chain}_ps_{name}"] = clock_source if (chain, name) == ("e", "cold") else \
                f"{label} chain of the clock path run at the {name} temperature, built as clock_e_ps_cold"
        sources[f"instant_{chain}_ps"] = (
            "scan of a data edge through the channel against slicer clocks with the lane line's measured edges,\n"
            "rxfe, both slicers and the demultiplexer, mean of the rising and the falling edge")
    codes = " and ".join(str(code) for code in modelparams.WAKE_CODES)
    sources.update({
        "step_start_ps": "first step sample against the mean of both steps' bit boundaries",
        "step_rise_mv": "ser8, txdrv, channel and rxfe with both slicers as load, one rising and one falling step,\n"
                        "differential receiver pad voltage on a 1 ps grid less the level before each step",
        "step_fall_mv": "the same run as step_rise_mv",
        "level_low_mv": "the same run, mean over the nanosecond before the rising step",
        "offset_e_mv": "assumption: largest even slicer offset magnitude of 30 fixed-seed mismatch samples at tt\n"
                       f"({SLICER_OFFSET_RUN}); each lane of the model draws its sign from its seed",
        "offset_o_mv": "assumption: the same for the odd slicer, its sign drawn apart from the even one's",
        "noise_rms_mv": f"rxfe from .noise ({noise_run['rx_input_rms'] * 1e3:.3f} mV at the pad) and the slicer's pair in\n"
                        "evaluate from .noise, weighted by its integration window of "
                        f"{noise_run['integration_time'] * 1e12:.1f} ps and referred to the pad\n"
                        f"by the receiver's gain ({noise_run['slicer_pad_rms'] * 1e3:.3f} mV), in quadrature",
        "jitter_rms_ps": "clkrx second stage output noise from .noise over its slew at the crossing in the clock\n"
                         "path run, and a loaded line stage at its trip point from .noise over the stage's slew,\n"
                         f"times the root of {modelparams.LINE_STAGES} stages, in quadrature",
        "settle_ns": "wake runs: enables of txdrv, rxfe, clkrx and the deskew line rising after the operating point,\n"
                     "the latest of the driver's common mode and the receiver output within 10 mV and both slicer\n"
                     f"clocks within 5 ps of their final delay, the line at code {codes}",
        "lane_latency_ps": "the step run, ser8's capture edge of the rising step's word to its bit boundary at the pad",
        "rck250_after_even_ps": "demultiplexer run on slicer clocks with the lane line's measured edges, both slicers\n"
                                "with their inputs held apart and the logic's load, rising edge of clke to the rising\n"
                                "edge of rck250 that its falling edge makes",
        "aperture_ps": "noise run: transient of the whole slicer on the receiver's output common mode, its clock edge\n"
                       f"to its drains' common mode fallen by {modelparams.INTEGRATION_DROP:g} V, the slicer's integration time;\n"
                       "the budget charges it as the slicer's aperture",
    })
    if runs == "lane":
        sources["temperatures_c"] += (",\nof which the lane bench measures only the corner's own and writes its "
                                      "figures at the ends, for training at the corner's temperature")
        for chain in "eo":
            label = "even" if chain == "e" else "odd"
            for name in ("cold", "hot"):
                sources[f"clock_{chain}_ps_{name}"] = (
                    f"not measured by the lane bench: the {label} chain's table at the corner's temperature, "
                    "so no drift")
            sources[f"instant_{chain}_ps"] += ",\nmeasured at the corner's temperature only and written at all three"
    return sources


# Runs

def block_runs(corner, workdir, netlist_text, jobs=None, runs="model"):
    """The block runs of the run list RUNS at the corner, and the params with the source of each."""
    jobs = BLOCK_JOBS if jobs is None else jobs
    at = run_temperatures(corner, runs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return _block_runs(pool, corner, workdir, netlist_text, at, runs)


def _block_runs(pool, corner, workdir, netlist_text, at, runs):
    temperatures = modelparams.temperatures_of(corner)
    names = modelparams.TEMPERATURE_NAMES
    cpu = {}

    # Start the runs that need no other run's result, the longest first
    # At every corner but tt the corner's own temperature is one of the ends, and that clock
    # path run is taken once. Each run's folder is named for the temperature that it runs at.
    clock_jobs = {}
    for name in names:
        temperature = at[name]
        if temperature not in clock_jobs:
            own = names[temperatures.index(temperature)]
            temp_corner = modelparams.at_temperature(corner, temperature, workdir / f"clock_{own}")
            log(f"clock path at {temperature:g} C: codes {list(modelparams.RULE_CODES)}, bench source")
            clock_jobs[temperature] = (own, pool.submit(modelparams.clock_path_run, temp_corner,
                                                         workdir / f"clock_{own}", netlist_text))
    log(f"lane clock path against the clock path run at {corner.temp:g} C: receiver and line load")
    offset_job = pool.submit(modelparams.source_offset, corner, workdir / "offset", netlist_text)
    log(f"steps at the receiver pad at {corner.temp:g} C")
    step_job = pool.submit(modelparams.step_run, corner, workdir / "step", netlist_text)
    log(f"wake at {corner.temp:g} C: enables rise {modelparams.WAKE_ENABLE * 1e9:.0f} ns into the run, "
        f"lines at codes {list(modelparams.WAKE_CODES)}")
    wake_job = pool.submit(modelparams.wake_run, corner, workdir / "wake", netlist_text)
    log(f"noise at {corner.temp:g} C")
    noise_job = pool.submit(modelparams.noise_run, corner, workdir / "noise", netlist_text)

    # Measure the clock path at the rule's codes at each temperature
    paths = []
    for name in names:
        temperature = at[name]
        first, job = clock_jobs[temperature]
        paths.append(job.result())
        if first == name:
            cpu[f"clock_path_{name}"] = paths[-1]["cpu_s"]
        else:
            log(f"clock path for {name}: the {first} run at {temperature:g} C")
        path = paths[-1]
        for chain in "eo":
            log(f"clock path {chain} at {temperature:g} C: " + ", ".join(
                f"{code}: {delay * 1e12:.1f}" for code, delay in zip(path["codes"], path[f"delay_{chain}"])) + " ps")
            figure(f"clock_code0_{chain}_ps_{name}", path[f"delay_{chain}"][0] * 1e12)
        figure(f"clock_rise_e_ps_{name}", path["rise_e"] * 1e12)
        figure(f"clock_rise_o_ps_{name}", path["rise_o"] * 1e12)

    # Check that the temperature reached the runs
    if runs == "model":
        for chain, drift in check_temperature(paths).items():
            figure(f"clock_drift_{chain}_ps", drift * 1e12)
    else:
        log(f"clock drift: not measured, every table taken at {temperatures[1]:g} C")

    # Build every code by the rule from the measured codes
    tables = rule_tables(paths)
    for (chain, name), table in tables.items():
        steps = np.diff(table) * 1e12
        log(f"rule table {chain} at {name}: steps of {steps.min():.1f} to {steps.max():.1f} ps")

    # Measure the lane's clock path against the clock path run at the corner
    offset = offset_job.result()
    cpu["source_offset"] = offset["cpu_s"]
    for chain in "eo":
        figure(f"receiver_offset_{chain}_ps", offset[f"receiver_{chain}"] * 1e12)
        figure(f"load_offset_{chain}_ps", offset[f"load_{chain}"] * 1e12)
        figure(f"source_offset_{chain}_ps", offset[f"offset_{chain}"] * 1e12)
        figure(f"lane_clock_rise_{chain}_ps", offset[f"rise_{chain}"] * 1e12)

    # Measure the sampling instants at each temperature
    # The slicer clocks take the edges of the lane's line, which drives the demultiplexer too, at
    # the corner's temperature, scaled by the clock path runs to the other temperatures.
    instants = {"e": [], "o": []}
    edges = CLOCK_EDGES
    scan_jobs = {}
    for name, path in zip(names, paths):
        temperature = at[name]
        if temperature not in scan_jobs:
            own = names[temperatures.index(temperature)]
            clock_edges = scan_clock_edges(offset, path, paths[1])
            temp_corner = modelparams.at_temperature(corner, temperature, workdir / f"scan_{own}")
            log(f"sampling instants at {temperature:g} C: data edge scanned against slicer clocks of "
                + ", ".join(f"{edge} {clock_edges[edge] * 1e12:.1f}" for edge in edges) + " ps (20 to 80 %)")
            scan_jobs[temperature] = (own, pool.submit(modelparams.sampling_scan, temp_corner,
                                                        workdir / f"scan_{own}", clock_edges, netlist_text))
    log(f"demultiplexer at {corner.temp:g} C: rck250 against the even slicer clock")
    demux_job = pool.submit(modelparams.demux_run, corner, workdir / "demux",
                            {edge: offset[edge] for edge in edges}, netlist_text)
    for name in names:
        temperature = at[name]
        first, job = scan_jobs[temperature]
        found, scan_cpu = job.result()
        if first == name:
            cpu[f"instants_{name}"] = scan_cpu
        else:
            log(f"sampling instants for {name}: the {first} scan at {temperature:g} C")
        for (slicer, direction), value in sorted(found.items()):
            figure(f"instant_{slicer}_{direction}_ps_{name}", value * 1e12)
        for slicer, instant in slicer_instants(found).items():
            instants[slicer].append(instant)

    # Measure the demultiplexer's word clock on the lane line's edges
    demux = demux_job.result()
    cpu["demux"] = demux["cpu_s"]
    figure("rck250_after_even_ps", demux["rck250_after_even"] * 1e12)

    # Measure the steps at the receiver pad
    step = step_job.result()
    cpu["steps"] = step["cpu_s"]
    figure("level_low_mv", step["level_low"] * 1e3)
    figure("level_high_mv", step["level_high"] * 1e3)
    figure("lane_latency_ps", step["latency"] * 1e12)
    figure("step_crossing_skew_ps", step["crossing_skew"] * 1e12)

    # Measure the wake settling
    wake = wake_job.result()
    cpu["wake"] = wake["cpu_s"]
    for name, value in wake.items():
        if name != "cpu_s":
            figure(f"wake_{name}_ns", value * 1e9)
    settle = settle_worst(wake)

    # Measure the noise of the receiver, the slicer, the clock receiver and a line stage
    noise = noise_job.result()
    cpu["noise"] = noise["cpu_s"]
    total_noise = noise_sum(noise["rx_input_rms"], noise["slicer_pad_rms"])
    corner_slew = paths[1]["stage_slew"]
    jitter = jitter_sum(noise["clock_stage_rms"], corner_slew, noise["line_jitter"])
    figure("rx_noise_mv", noise["rx_input_rms"] * 1e3, 4)
    figure("rx_gain", noise["rx_gain"], 3)
    figure("slicer_noise_input_mv", noise["slicer_input_rms"] * 1e3, 4)
    figure("slicer_noise_pad_mv", noise["slicer_pad_rms"] * 1e3, 4)
    figure("slicer_integration_ps", noise["integration_time"] * 1e12, 1)
    figure("clock_stage_noise_mv", noise["clock_stage_rms"] * 1e3, 4)
    figure("clock_stage_slew_v_per_ns", corner_slew * 1e-9, 3)
    figure("clock_receiver_jitter_ps", noise["clock_stage_rms"] / corner_slew * 1e12, 4)
    figure("line_stage_noise_mv", noise["line_stage_rms"] * 1e3, 4)
    figure("line_stage_slew_v_per_ns", noise["line_slew"] * 1e-9, 3)
    figure("line_jitter_ps", noise["line_jitter"] * 1e12, 4)

    # Collect the params
    params = assemble_params(temperatures, tables, offset, instants, step, demux, total_noise, jitter, settle,
                             noise["integration_time"])
    return params, params_sources(noise, runs), cpu
