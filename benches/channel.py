"""Channel bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide.channel import (ChannelError, crossing_time, differential_s21,  # noqa: E402
                             insertion_loss_db, pulse_error_pct, response_from_spectrum,
                             rise_time, trapezoid_spectrum)
from rawhide.spice import SpiceError, read_raw, run_deck  # noqa: E402

LIBRARY = ROOT / "benches" / "lib" / "channel.spice"

LOSS_FREQUENCY = 1e9
GRID_STEP = 50e6
GRID_TOP = 200e9
PULSE_DELAY = 100e-12
PULSE_RISE = 30e-12
PULSE_WIDTH = 500e-12
STEP_RISE = 1e-12
TRAN_STOP = 6e-9
TRAN_STEP = 0.5e-12

AC_DECK = """channel ac
{header}
.include {library}

* Differential ports
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50
xline inp inn outp outn channel
rlp outp 0 50
rln outn 0 50

* DC resistance of one line
iprobe 0 probe dc 1
xprobe probe 0 0 0 channel

.control
op
let dc_resistance = v(probe)
echo "dc_resistance_ohm = $&dc_resistance"
ac lin {points} 0 {top}
write {lin_raw} v(outp) v(outn) v(sp) v(sn)
ac dec 50 10meg 10g
write {log_raw} v(outp) v(outn) v(sp) v(sn)
.endc
.end
"""

TRAN_DECK = """channel tran
{header}
.include {library}

* Pulse without pads
vsp sp 0 pulse(0 0.5 {delay} {rise} {rise} {flat} 1)
vsn sn 0 pulse(0 -0.5 {delay} {rise} {rise} {flat} 1)
rsp sp inp 50
rsn sn inn 50
xline inp inn outp outn channel
rlp outp 0 50
rln outn 0 50

* Step through pads and channel
vtp tp 0 pulse(0 0.5 {delay} {step_rise} {step_rise} 1 2)
vtn tn 0 pulse(0 -0.5 {delay} {step_rise} {step_rise} 1 2)
rtp tp padp 50
rtn tn padn 50
xnear padp padn pads
xstep padp padn farp farn channel
xfar farp farn pads
rfp farp 0 50
rfn farn 0 50

.options noinit
.control
tran {step} {stop} 0 {step}
write {raw} v(outp) v(outn) v(farp) v(farn)
.endc
.end
"""


def check_sections():
    # Count the ladder's instances against the parameter that scales them
    text = LIBRARY.read_text()
    match = re.search(r"^\.param\s+ch_sections\s*=\s*(\d+)", text, re.MULTILINE)
    line = re.search(r"^\.subckt channel_line.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match or not line:
        raise ChannelError(f"{LIBRARY}: no ch_sections or channel_line")
    count = len(re.findall(r"^x\S+\s+\S+\s+\S+\s+channel_section\s*$", line.group(0),
                           re.MULTILINE))
    if count != int(match.group(1)):
        raise ChannelError(f"{LIBRARY}: {count} sections against ch_sections = {match.group(1)}")
    return count


def differential(plot, plus, minus):
    return plot[plus] - plot[minus]


def header_line():
    # Take the project's simulator options from signoff when it runs the bench
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return ""
    if not Path(header).is_file():
        raise ChannelError(f"missing header {header}")
    return f".include {header}"


def run(workdir):
    sections = check_sections()
    header = header_line()
    print(f"channel model {LIBRARY.relative_to(ROOT)}, {sections} sections per line", flush=True)

    # Run the sweeps and DC resistance
    print("running ac sweeps", flush=True)
    points = int(round(GRID_TOP / GRID_STEP)) + 1
    lin_raw = workdir / "channel_lin.raw"
    log_raw = workdir / "channel_log.raw"
    deck = AC_DECK.format(header=header, library=LIBRARY, points=points, top=f"{GRID_TOP:g}",
                          lin_raw=lin_raw.name, log_raw=log_raw.name)
    log, cpu, _ = run_deck(deck, workdir, "channel_ac")
    print(f"ngspice channel_ac took {cpu:.2f} s CPU", flush=True)
    match = re.search(r"^dc_resistance_ohm = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not match:
        raise ChannelError("channel_ac printed no DC resistance")
    resistance = float(match.group(1))

    lin = read_raw(lin_raw)
    freq = np.real(lin["frequency"])
    output = differential(lin, "v(outp)", "v(outn)")
    source = differential(lin, "v(sp)", "v(sn)")
    loss = insertion_loss_db(freq, differential_s21(output, source), LOSS_FREQUENCY)

    sweep = read_raw(log_raw)
    sweep_freq = np.real(sweep["frequency"])
    sweep_loss = -20 * np.log10(np.abs(differential_s21(
        differential(sweep, "v(outp)", "v(outn)"), differential(sweep, "v(sp)", "v(sn)"))))

    # Run the pulse and the step
    print("running transient", flush=True)
    tran_raw = workdir / "channel_tran.raw"
    deck = TRAN_DECK.format(header=header, library=LIBRARY, delay=f"{PULSE_DELAY:g}",
                            rise=f"{PULSE_RISE:g}", flat=f"{PULSE_WIDTH - PULSE_RISE:g}",
                            step_rise=f"{STEP_RISE:g}", step=f"{TRAN_STEP:g}",
                            stop=f"{TRAN_STOP:g}", raw=tran_raw.name)
    _, cpu, _ = run_deck(deck, workdir, "channel_tran")
    print(f"ngspice channel_tran took {cpu:.2f} s CPU", flush=True)
    tran = read_raw(tran_raw)
    time = tran["time"]
    pulse = differential(tran, "v(outp)", "v(outn)")
    step = differential(tran, "v(farp)", "v(farn)")

    # Compare the pulse with the IFFT of the same model
    spectrum = trapezoid_spectrum(freq, 1.0, PULSE_DELAY, PULSE_RISE, PULSE_WIDTH)
    ifft_time, ifft = response_from_spectrum(freq, output / source, spectrum)
    error = pulse_error_pct(time, pulse, ifft_time, ifft)

    # Characterise the step through pads
    step_start = PULSE_DELAY + STEP_RISE / 2
    step_times = [(crossing_time(time, step, level) - step_start) * 1e12
                  for level in (0.1, 0.5, 0.9, 0.99)]

    print(f"pulse peak {np.max(pulse) * 1e3:.1f} mV of a 1 V differential source", flush=True)
    print("step through pads and channel reaches 10, 50, 90 and 99 % at "
          + ", ".join(f"{value:.1f}" for value in step_times) + " ps, "
          f"rises 10 to 90 % in {rise_time(time, step) * 1e12:.1f} ps, "
          f"final {step[-1] * 1e3:.1f} mV of 1 V", flush=True)
    return {
        "loss_db": loss,
        "pulse_error_pct": error,
        "dc_resistance_ohm": resistance,
        "sweep": (sweep_freq, sweep_loss),
        "pulse": (time, pulse, ifft_time, ifft),
    }


def plot_loss(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, loss = result["sweep"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(freq, -loss, color="tab:blue")
    axes.plot([LOSS_FREQUENCY], [-result["loss_db"]], "o", color="tab:red")
    axes.annotate(f"{result['loss_db']:.2f} dB at 1 GHz", (LOSS_FREQUENCY, -result["loss_db"]),
                  textcoords="offset points", xytext=(-120, -24))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("S21dd (dB)")
    axes.set_title("3 mm interposer pair, 100 ohm differential ports, pads excluded")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_pulse(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, pulse, ifft_time, ifft = result["pulse"]
    window = ifft_time <= 1e-9
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(time * 1e12, pulse * 1e3, color="tab:blue", label="transient")
    axes.plot(ifft_time[window] * 1e12, ifft[window] * 1e3, "--", color="tab:red",
              label="IFFT of S21")
    axes.set_xlim(0, 1000)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("Differential output (mV)")
    axes.set_title(f"500 ps pulse from 1 V, error {result['pulse_error_pct']:.2f} % of peak")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="3 mm interposer channel bench")
    parser.add_argument("--plot", type=Path, help="PNG of the insertion loss")
    parser.add_argument("--pulse-plot", type=Path, help="PNG of the pulse against the IFFT")
    parser.add_argument("--workdir", type=Path, help="run folder outside signoff")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        workdir = args.workdir or ROOT / "build" / "channel"
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        result = run(workdir)
    except (SpiceError, ChannelError) as exc:
        print(f"channel bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"loss_db = {result['loss_db']:.3f}")
    print(f"pulse_error_pct = {result['pulse_error_pct']:.3f}")
    print(f"dc_resistance_ohm = {result['dc_resistance_ohm']:.2f}")

    # Draw the figures on request
    if args.plot:
        plot_loss(args.plot, result)
        print(f"wrote {args.plot}")
    if args.pulse_plot:
        plot_pulse(args.pulse_plot, result)
        print(f"wrote {args.pulse_plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
