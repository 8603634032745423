# rawhide-bond

rawhide-bond is a die-to-die PHY slice for chiplets on a silicon interposer: 16 data lanes and one
spare, each 2 Gb/s differential NRZ, with one 1 GHz half-rate forwarded clock, in 1.2 V IHP SG13G2
CMOS. Every analog and mixed-signal block is a hand-written ngspice subcircuit on the kit's own
devices (sg13_lv MOS, rppd, cap_cmim). This release holds one data lane and its clock path as
first-cut transistors. The whole lane carries a PRBS7 without error at tt, ss_hot, ff_cold and
fs_hot, and does not start at sf_cold (see Results). The logic, the lane model and the driver
layout are not built yet (see Open items).

## Block diagram

```
logic 8b @ 250 MHz -> [ser8] -> [txdrv] -> pad -> 3 mm channel -> pad -> [rxfe] -> [slicer] x2 -> [demux] -> 8b -> logic
                        ^ ck1g, ck500, ck250                                        ^ clke  ^ clko
                     [txclk] <- local 1 GHz clock, por                      [deskew] (two chains, one 7-bit code)
                                                                                ^ ckp, ckn
10101010 -> [ser8] -> [txdrv] -> pad -> 3 mm channel -> pad -> [clkrx] -> 17 deskew lines
```

| Cell | File | Function |
|---|---|---|
| txclk | cells/txclk.spice | Divides the local 1 GHz clock to 500, 250 and 125 MHz, reset by por |
| ser8 | cells/ser8.spice | 8:1 TSPC serialiser, d0 sent first, 2:1 half-rate mux on ck1g |
| txdrv | cells/txdrv.spice | Current-steering driver, CML predriver, 2 x 50 ohm rppd termination, CMFB OTA, reference |
| rxfe | cells/rxfe.spice | 100 ohm rppd termination, level shift, preamp |
| slicer | cells/slicer.spice | StrongARM slicer with SR latch |
| demux | cells/demux.spice | 1:4 of each slicer, 8 bits at 250 MHz, own divider |
| clkrx | cells/clkrx.spice | Clock receiver with two matched CML-to-CMOS outputs for 17 lanes |
| deskew | cells/deskew.spice | Two matched switched-capacitor delay chains, 128 codes |

The channel (benches/lib/channel.spice) is a bench model of the 3 mm interposer pair, not IP.

## Set-up

The project needs the `signoff` command, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make and Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python
packages).

Run the whole transistor lane at the typical corner:

```
make lane
```

Run the tests and the sign-off of every configuration in `signoff/`:

```
make check
```

`make check` prints the open items, runs `python3 -m pytest -q tests`, then `signoff run` on each
configuration. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list in `signoff/pending`, which is the state of this
release.

To run one bench at one corner while you work, use `make bench-NAME CORNER=ss_hot` (for example
`make bench-driver_ac`), which runs `signoff sim signoff/phy.toml NAME --corner CORNER`.

## Results

Every figure below comes from the schematic netlists (no block is drawn yet) in the run named
beside it. "Sign-off run" means `signoff run signoff/phy.toml` as `make check` calls it, which runs
each bench at the five corners of the specification (tt, ss_hot, ff_cold, sf_cold, fs_hot) and the
rows with samples under fixed-seed mismatch at tt.

### Lane at tt

The lane bench (`benches/lane.py`) runs the whole lane as transistors: the data ser8 and txdrv,
the channel with pads at both ends, rxfe, both slicers and demux, and the forwarded clock through
its own ser8, txdrv and channel into clkrx, loaded by 16 neighbour deskew inputs and the clock
spine, then the lane's deskew line. txclk clocks both serialisers. Bench sources reach the blocks
through standard cells: the local 1 GHz clock, por, the logic's words (changing 200 ps after each
rising edge of ck250) and the code pins. The deskew code comes from the bench's own clock path
runs (pad to each slicer clock pin at every sixteenth code, then at the eleven codes around the
chosen one) and the slicer's sampling instant found by bisection. The sequence is 16 idle bits, a
16-bit marker, a 32-bit 1010 burst, one PRBS7 period and a 1010 flush, 208 bits in all, and the
latency is found once from the marker.

| Figure | Value | Limit | Row |
|---|---|---|---|
| PRBS errors | 0 in 127 PRBS7 bits | 0 | prbs_tt, prbs_bits |
| Eye height at the receiver pad | 166.8 mV | at least 120 mV | eye_height |
| Eye width at the receiver pad | 0.955 UI | at least 0.65 UI | eye_width |
| Output common mode error | 2.7 mV | at most 30 mV | vcm |
| Differential output, settled peak | 143.7 to 150.7 mV | 110 to 190 mV | vod |
| Duty-cycle distortion at the pads | 1.06 ps | at most 25 ps | dcd |
| Energy, transmit plus receive | 5.92 pJ/bit | at most 16 pJ/bit | energy |
| Deskew code chosen | 50 |  |  |

Power per block over the PRBS at tt (lane bench):

| Block | Power | Budget |
|---|---|---|
| txclk | 0.122 mW | 0.6 mW |
| ser8 | 0.113 mW | 1.0 mW |
| txdrv | 6.537 mW | 6.5 mW |
| rxfe | 0.664 mW | 1.5 mW |
| slicer (two slicers) | 0.204 mW | 0.5 mW |
| demux | 0.196 mW | 0.5 mW |
| clkrx | 2.205 mW | 2.0 mW |
| deskew | 1.800 mW | 3.0 mW |

Where the lane samples: the bench predicts each slicer's sampling point from its block runs and
prints where the transistor lane really samples against the measured eye centre. At tt the code
was planned 3 ps from the centre, and the lane sampled 33 ps from it. The difference is an
open item of the clock path measurement (see the design notes); the eye is wide enough that no
bit was lost.

![Receiver pad eye at tt](doc/img/lane_eye_tt.png)

The eye plot is generated: `benches/lane.py` writes `eye.png` into its run folder, and this copy
comes from the tt run of the sign-off run. The channel plots in `doc/img/` are generated by
`python3 benches/channel.py --plot doc/img/channel_loss.png --pulse-plot doc/img/channel_pulse.png`.

### Rows at every corner

The lane bench at each corner, from the sign-off run in a fresh clone (schematic):

| Corner | PRBS errors | Eye height | Eye width | VOD | VCM error | DCD | Energy | Sample from eye centre |
|---|---|---|---|---|---|---|---|---|
| tt | 0 of 127 | 166.8 mV | 0.955 UI | 143.7 to 150.7 mV | 2.7 mV | 1.06 ps | 5.92 pJ/bit | 33 ps |
| ss_hot | 0 of 127 | 143.4 mV | 0.956 UI | 118.9 to 127.2 mV | 8.4 mV | 1.24 ps | 4.91 pJ/bit | 57 ps |
| ff_cold | 0 of 127 | 188.6 mV | 0.958 UI | 168.3 to 174.0 mV | 7.4 mV | 0.80 ps | 7.34 pJ/bit | 31 ps |
| sf_cold | no run | | | | | | | |
| fs_hot | 0 of 127 | 158.1 mV | 0.966 UI | 134.1 to 139.1 mV | 5.2 mV | 0.19 ps | 5.70 pJ/bit | 53 ps |

At sf_cold ngspice finds no operating point for the whole lane ("timestep too small" at the
local clock buffer), so the lane rows stay open at that corner. The energy row is judged at tt
only.

Rows on blocks, from the same run:

| Row | Result |
|---|---|
| scc11 | met at all five corners, worst -10.16 dB at ss_hot, best -11.81 dB |
| vcm_mismatch | met, at most 14.8 mV over 30 samples at tt |
| vod_mismatch | met, 141.3 to 157.8 mV over 30 samples at tt |
| dcd_mismatch | met, at most 21.2 ps over 20 samples at tt |
| rx_offset | met, at most 10.5 mV over 30 samples at tt, both slicers |
| deskew_step, deskew_range | met at tt (17.8 ps, 1409 ps), ff_cold (13.6 ps, 944 ps), sf_cold (24.2 ps, 1551 ps) and fs_hot (20.9 ps, 1626 ps); open at ss_hot, where the line loses its clock above code 123 |
| channel_loss, channel_pulse | met, 2.000 dB and 0.12 % |
| model_eye_width, resume_full, resume_half, logic and flow rows | open, the model, the logic and the flow are not built |

### Block benches

| Bench | What it runs | Figures at tt |
|---|---|---|
| channel | `benches/channel.py`: the channel's S21 between 100 ohm ports and its pulse response against the inverse FFT of the same S21 | loss 2.000 dB at 1 GHz, pulse error 0.12 %, 25 ohm per line |
| driver_dc | `benches/driver_dc.spice`: txdrv with a static bit into the channel and a floating far-end rppd termination, .op, both polarities | VOD 141.3 to 157.8 mV and VCM error up to 14.8 mV over 30 mismatch samples |
| driver_ac | `benches/driver_ac.spice`: txdrv with a static bit, 50 ohm ports held at 0.6 V, .ac of the common-mode port | worst Scc11 from 10 MHz to 1 GHz of -11.07 dB |
| tx_dcd | `benches/tx_dcd.spice`: txclk, ser8, txdrv, channel and far-end termination sending 1010 | DCD 1.71 ps, 21.2 ps worst over 20 mismatch samples |
| rx_offset | `benches/rx_offset.spice`: rxfe and both slicers, trip point of each slicer by bisection | 0.34 mV, 10.5 mV worst over 30 mismatch samples |
| deskew | `benches/deskew.py`: clkrx with its 17-line load and the deskew line, every code, both chains | step 17.8 ps, range 1409 ps, residual between chains 5.0 ps |
| demux_check | `benches/demux_check.spice` (`make demux-check`, outside sign-off): PRBS7 bits into the demultiplexer | 0 word errors in 16 words |

The channel figures come from the sign-off run. The other block figures at tt come from the sign-off
run as well, except the nominal tx_dcd and rx_offset figures, which come from `signoff sim` runs of
those benches at tt without mismatch, and demux_check, which is not part of sign-off. The block
documents in `doc/blocks/` give the design of each cell, its ports as built and its figures at
every corner.

### CPU time

The CPU seconds below come from the sign-off run in a fresh clone (lane and deskew, as the
benches print them) and from `signoff sim` runs of each deck at tt while the blocks were designed
(the decks print no CPU time of their own). The whole `.ci/run` took 3049 s of wall time on
8 cores, against the aim of about 30 minutes.

| Bench | CPU seconds for one run |
|---|---|
| lane (whole bench at tt: clock path, sampling instant, txclk phase and lane) | 1820 at tt, 1460 at ss_hot, 2076 at ff_cold, 1651 at fs_hot |
| lane transient alone (208 bits) | 1491 at tt, 7.2 s a bit |
| deskew (four parts side by side) | 2315 at tt, 2171 at ff_cold, 2741 at sf_cold, 2054 at fs_hot |
| tx_dcd | 43 to 63 a corner, 958 for 20 mismatch samples |
| rx_offset | 12 to 18 a corner, 443 to 582 for 30 mismatch samples |
| driver_dc | about 2, 29 to 43 for 30 mismatch samples |
| driver_ac | about 2 |
| channel | 3.4 |
| demux_check | 154 to 205 |

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is
not built yet. In short: the lane rows, open at sf_cold only, the deskew line at ss_hot, the lane model, the logic and its OpenROAD flow, the 1 Gb/s mode, idle and resume, the
txdrv layout and the four planted faults. The stretch row margin_1e12 needs the model.

## Documents

- `doc/blocks/`: the design of each block, its ports as built, its benches and results.
- `doc/design_notes.rst`: each failure met while the lane was built, with its cause and fix.
- `doc/design_review.rst`: the review findings and the run that covers each.
