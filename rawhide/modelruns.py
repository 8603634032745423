# Block runs of the lane model: every transistor run that the model's params come from

import math

import numpy as np

from rawhide import modelparams
from rawhide.datapath import SamplingError

# Slicer figures that no run of this module measures
# The slicer is a clocked regenerative stage, which .noise cannot treat, and ngspice's transient
# noise cannot be seeded. Its noise is assumed from kT/C of its 10 fF integration nodes
# (0.64 mV) over the pair's gain of about 3 during integration and the preamp's gain, about 0.1 mV
# at the pad, rounded up to 0.5 mV. The offset is the worst of 30 mismatch samples of both
# slicers at tt in the rx_offset row (10.68 mV), given the two slicers with opposite signs.
SLICER_NOISE_MV = 0.5
SLICER_OFFSET_MV = 10.7


def log(message):
    print(message, flush=True)


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


def block_runs(corner, workdir, netlist_text):
    """Every block run at the corner, and the params with the source of each."""
    temperatures = modelparams.temperatures_of(corner)
    cpu = {}

    # Measure the clock path at the rule's codes at each temperature
    # At every corner but tt the corner's own temperature is one of the ends, and that run is
    # taken once.
    paths = []
    for index, (name, temperature) in enumerate(zip(modelparams.TEMPERATURE_NAMES, temperatures)):
        if temperature in temperatures[:index]:
            paths.append(paths[temperatures.index(temperature)])
            log(f"clock path at {temperature:g} C: the run above")
        else:
            temp_corner = modelparams.at_temperature(corner, temperature, workdir / f"clock_{name}")
            log(f"clock path at {temperature:g} C: codes {list(modelparams.RULE_CODES)}, bench source")
            paths.append(modelparams.clock_path_run(temp_corner, workdir / f"clock_{name}", netlist_text))
            cpu[f"clock_path_{name}"] = paths[-1]["cpu_s"]
        path = paths[-1]
        for chain in "eo":
            log(f"clock path {chain} at {temperature:g} C: " + ", ".join(
                f"{code}: {delay * 1e12:.1f}" for code, delay in zip(path["codes"], path[f"delay_{chain}"])) + " ps")
            figure(f"clock_code0_{chain}_ps_{name}", path[f"delay_{chain}"][0] * 1e12)
        figure(f"clock_rise_e_ps_{name}", path["rise_e"] * 1e12)
        figure(f"clock_rise_o_ps_{name}", path["rise_o"] * 1e12)

    # Check that the temperature reached the runs
    # Every header sets its own .temp after signoff's, so the delay at code 0 must grow from
    # cold to hot, the corner lying between.
    for chain in "eo":
        base = [path[f"delay_{chain}"][0] for path in paths]
        figure(f"clock_drift_{chain}_ps", (base[2] - base[0]) * 1e12)
        if not base[0] < base[2] or not base[0] <= base[1] <= base[2]:
            raise SamplingError(f"clock path {chain} does not move with temperature: "
                                + ", ".join(f"{value * 1e12:.1f}" for value in base) + " ps")

    # Build every code by the rule from the measured codes
    tables = {}
    for name, path in zip(modelparams.TEMPERATURE_NAMES, paths):
        for chain in "eo":
            table = modelparams.code_rule(path["codes"], path[f"delay_{chain}"])
            steps = np.diff(table) * 1e12
            log(f"rule table {chain} at {name}: steps of {steps.min():.1f} to {steps.max():.1f} ps")
            tables[(chain, name)] = table

    # Measure the lane's clock path against the clock path run at the corner
    log(f"lane clock path against the clock path run at {corner.temp:g} C: receiver and line load")
    offset = modelparams.source_offset(corner, workdir / "offset", netlist_text)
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
    edges = ("rise_e", "fall_e", "rise_o", "fall_o")
    scans = {}
    for name, temperature, path in zip(modelparams.TEMPERATURE_NAMES, temperatures, paths):
        if temperature in scans:
            found = scans[temperature]
            log(f"sampling instants at {temperature:g} C: the scan above")
        else:
            clock_edges = {edge: offset[edge] * path[edge] / paths[1][edge] for edge in edges}
            temp_corner = modelparams.at_temperature(corner, temperature, workdir / f"scan_{name}")
            log(f"sampling instants at {temperature:g} C: data edge scanned against slicer clocks of "
                + ", ".join(f"{edge} {clock_edges[edge] * 1e12:.1f}" for edge in edges) + " ps (20 to 80 %)")
            found, scan_cpu = modelparams.sampling_scan(temp_corner, workdir / f"scan_{name}", clock_edges,
                                                        netlist_text)
            cpu[f"instants_{name}"] = scan_cpu
            scans[temperature] = found
        for (slicer, direction), value in sorted(found.items()):
            figure(f"instant_{slicer}_{direction}_ps_{name}", value * 1e12)
        for slicer in "eo":
            instants[slicer].append(0.5 * (found[(slicer, "rise")] + found[(slicer, "fall")]))

    # Measure the steps at the receiver pad
    log(f"steps at the receiver pad at {corner.temp:g} C")
    step = modelparams.step_run(corner, workdir / "step", netlist_text)
    cpu["steps"] = step["cpu_s"]
    figure("level_low_mv", step["level_low"] * 1e3)
    figure("level_high_mv", step["level_high"] * 1e3)
    figure("lane_latency_ps", step["latency"] * 1e12)
    figure("step_crossing_skew_ps", step["crossing_skew"] * 1e12)

    # Measure the wake settling
    log(f"wake at {corner.temp:g} C: enables rise {modelparams.WAKE_ENABLE * 1e9:.0f} ns into the run")
    wake = modelparams.wake_run(corner, workdir / "wake", netlist_text)
    cpu["wake"] = wake["cpu_s"]
    for name in ("driver", "receiver", "clock_e", "clock_o"):
        figure(f"wake_{name}_ns", wake[name] * 1e9)
    settle = max(wake["driver"], wake["receiver"], wake["clock_e"], wake["clock_o"])

    # Measure the noise of the receiver and the clock receiver
    log(f"noise at {corner.temp:g} C")
    noise = modelparams.noise_run(corner, workdir / "noise", netlist_text)
    cpu["noise"] = noise["cpu_s"]
    rx_noise = noise["rx_input_rms"]
    total_noise = math.hypot(rx_noise, SLICER_NOISE_MV * 1e-3)
    corner_slew = paths[1]["stage_slew"]
    jitter = noise["clock_stage_rms"] / corner_slew
    figure("rx_noise_mv", rx_noise * 1e3, 4)
    figure("rx_gain", noise["rx_gain"], 3)
    figure("clock_stage_noise_mv", noise["clock_stage_rms"] * 1e3, 4)
    figure("clock_stage_slew_v_per_ns", corner_slew * 1e-9, 3)

    # Collect the params
    params = {"temperatures_c": list(temperatures)}
    for chain in "eo":
        for name in modelparams.TEMPERATURE_NAMES:
            params[f"clock_{chain}_ps_{name}"] = (tables[(chain, name)] + offset[f"offset_{chain}"]) * 1e12
        params[f"instant_{chain}_ps"] = np.array(instants[chain]) * 1e12
    params.update({
        "step_start_ps": modelparams.STEP_START * 1e12,
        "step_rise_mv": step["step_rise"] * 1e3,
        "step_fall_mv": step["step_fall"] * 1e3,
        "level_low_mv": step["level_low"] * 1e3,
        "offset_e_mv": SLICER_OFFSET_MV,
        "offset_o_mv": -SLICER_OFFSET_MV,
        "noise_rms_mv": total_noise * 1e3,
        "jitter_rms_ps": jitter * 1e12,
        "settle_ns": settle * 1e9,
        "lane_latency_ps": step["latency"] * 1e12,
    })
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
    sources.update({
        "step_start_ps": "first step sample against the mean of both steps' bit boundaries",
        "step_rise_mv": "ser8, txdrv, channel and rxfe with both slicers as load, one rising and one falling step,\n"
                        "differential receiver pad voltage on a 1 ps grid less the level before each step",
        "step_fall_mv": "the same run as step_rise_mv",
        "level_low_mv": "the same run, mean over the nanosecond before the rising step",
        "offset_e_mv": "assumed: worst slicer offset of the rx_offset row at tt over 30 mismatch samples, 10.68 mV",
        "offset_o_mv": "assumed: the same figure with the opposite sign",
        "noise_rms_mv": f"rxfe from .noise ({rx_noise * 1e3:.3f} mV at the pad) with the slicer assumed at "
                        f"{SLICER_NOISE_MV} mV, added in quadrature",
        "jitter_rms_ps": "clkrx second stage output noise from .noise over its slew at the crossing in the clock\n"
                         "path run, the deskew chains left out",
        "settle_ns": "wake runs: enables of txdrv, rxfe, clkrx and the deskew line rising after the operating point,\n"
                     "the latest of the driver's common mode and the receiver output within 10 mV and both slicer\n"
                     "clocks within 5 ps of their final delay",
        "lane_latency_ps": "the step run, ser8's capture edge of the rising step's word to its bit boundary at the pad",
    })
    return params, sources, cpu
