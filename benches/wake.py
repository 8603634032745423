#!/usr/bin/env python3
# Lane wake

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rawhide import lanecompare, lanedeck, lanemodes, logicsim, spice, stimulus  # noqa: E402
from rawhide.spice import ROOT  # noqa: E402

# Code of the deskew line, the one that the lane bench trains to at tt
WAKE_CODE = 68

# Raise every en two word clocks after the word clock starts, and send PRBS7 until this long
# after it, past the driver's common-mode settling of 347 ns in the wake block run at tt
SETTLE_SPAN = 500e-9

RESUME_CASES = {"full": ("resume_full_hot", "resume_full_cold"),
                "half": ("resume_half_hot", "resume_half_cold")}
ENABLE_TIE = "xtie_en en vdd_bench 0 sg13g2_tiehi"


def log(message):
    print(message, flush=True)


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


def wake_deck(corner, netlist_text, sequence, edges, enable, stop, code):
    """The whole lane with every en rising at ENABLE."""
    deck = lanedeck.lane_deck(corner, sequence, edges, code, stop, netlist_text=netlist_text)
    if deck.count(ENABLE_TIE) != 1:
        raise spice.SpiceError("wake: the lane deck's enable tie is not found once")
    source = (f"ven_src en_src 0 pwl(0 0 {enable:.4e} 0 {enable + 50e-12:.4e} {corner.vdd})\n"
              "xen en en_src vdd_bench 0 sg13g2_buf_8")
    return deck.replace(ENABLE_TIE, source)


def resume_counts(params_path, workdir):
    """Worst resume count of each rate on the model, from the two-die testbench in Icarus."""
    build = logicsim.compile_bench(workdir / "build", simulator="icarus", parameters={"SEED": 1})
    cpu = build.cpu
    results = {}
    for case in [case for names in RESUME_CASES.values() for case in names]:
        result = logicsim.run_case(build, case, params_path=params_path, workdir=workdir / case)
        cpu += result.cpu
        results[case] = result
        log(f"resume case {case}: {result.figures.get('resume_word_clocks', 'no')} word clocks, "
            f"{'PASS' if result.passed else 'FAIL ' + result.reason}, {result.cpu:.1f} CPU seconds")
    worst = {rate: logicsim.worst_resume(results, names) for rate, names in RESUME_CASES.items()}
    return worst, cpu


def main():
    parser = argparse.ArgumentParser(description="whole transistor lane waking from idle, and the model's resume")
    parser.add_argument("--code", type=int, default=WAKE_CODE, help="deskew code")
    parser.add_argument("--params", type=Path, help="params of the resume cases (default model/params/CORNER.txt)")
    parser.add_argument("--no-resume", action="store_true", help="leave out the model's resume cases")
    args = parser.parse_args()

    corner = spice.corner_from_env()
    workdir = corner.workdir
    netlist_text = corner.netlist.read_text()
    log(f"lane wake at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, code {args.code}")
    params_path = (args.params or ROOT / "model" / "params" / f"{corner.name}.txt").resolve()
    if not args.no_resume and not params_path.is_file():
        raise FileNotFoundError(f"no params for the resume cases at {params_path}")

    # Time the words from the word clock
    count = int((8 * stimulus.WORD_PERIOD + SETTLE_SPAN) / stimulus.WORD_PERIOD) + 80
    edges, cpu_total = lanedeck.word_clock_edges(corner, workdir / "txclk", netlist_text, count)
    log(f"cpu: txclk phase run {cpu_total:.1f} s")
    enable = edges[2] + 1e-9
    sequence = lanemodes.wake_sequence(enable, edges, SETTLE_SPAN)
    words = len(sequence.words)
    stop = edges[words] + 4 * stimulus.WORD_PERIOD
    log(f"wake: en rises at {enable * 1e9:.2f} ns, {len(sequence.bits)} bits, marker at bit "
        f"{sequence.marker_start}, {stop * 1e9:.1f} ns")

    # Run the lane, then the model's resume cases
    deck = wake_deck(corner, netlist_text, sequence, edges, enable, stop, args.code)
    _, cpu, wall = spice.run_deck(deck, workdir, "wake")
    log(f"cpu: wake run {cpu:.1f} s ({wall:.1f} s wall)")
    cpu_total += cpu
    if not args.no_resume:
        worst, cpu = resume_counts(params_path, workdir / "logic")
        log(f"cpu: resume cases {cpu:.1f} s on {params_path}")
        cpu_total += cpu
    wave = spice.read_raw(workdir / "wake.raw")
    time = lanecompare.wave_trace(wave, "time")

    # Settle the driver's common mode
    common = 0.5 * (lanecompare.wave_trace(wave, "v(txp)") + lanecompare.wave_trace(wave, "v(txn)"))
    settle, final = lanemodes.common_mode_settling(time, common, enable)
    figure("wake_common_mode_ns", settle * 1e9, 1)
    figure("wake_common_mode_final_mv", final * 1e3, 1)

    # Find the first of the error-free decisions, placed by the marker after the wake
    rx_diff = lanecompare.wave_trace(wave, "v(rxp)") - lanecompare.wave_trace(wave, "v(rxn)")
    capture = edges[sequence.marker_start // stimulus.WORD_BITS + 1]
    arrival = lanecompare.rx_arrival(time, rx_diff, sequence, capture)
    decisions = lanecompare.slicer_decisions(time, wave, corner.vdd)
    phases = lanecompare.read_phases(decisions, sequence, arrival)
    last = sequence.prbs_start + sequence.prbs_length
    times, bits, levels = lanemodes.placed_decisions(decisions, phases, arrival, last)
    start, count = lanemodes.error_free_from(times, bits, levels, sequence.bits)
    first_bit = int(bits[times >= start][0])
    log(f"wake: first slicer decision {(times[0] - enable) * 1e9:.2f} ns after en, error-free from bit "
        f"{first_bit} to bit {last - 1}")
    figure("wake_error_free_ns", (start - enable) * 1e9, 2)
    figure("wake_error_free_bits", count, 0)
    figure("wake_wrong_decisions", int((levels[times < start] != sequence.bits[bits[times < start]]).sum()), 0)

    if not args.no_resume:
        for rate, count in worst.items():
            figure(f"resume_{rate}_word_clocks", count, 0)
    log(f"cpu: wake bench total {cpu_total:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
