# rawhide-bond

rawhide-bond is a die-to-die PHY slice for chiplets on a silicon interposer: 16 data lanes and one
spare, each 2 Gb/s differential NRZ, with one 1 GHz half-rate forwarded clock, in 1.2 V IHP SG13G2
CMOS. Every analog and mixed-signal block is a hand-written ngspice subcircuit on the kit's own
devices (sg13_lv MOS, rppd, cap_cmim). This release holds one data lane and its clock path as
transistors, with the driver, receiver and clock rows held at the five corners of the
specification and at seventeen crossings of process, supply, temperature and passives. The logic
of one die (SystemVerilog: PRBS, gearbox, capture FIFOs, word alignment, lane repair, training
sequencer, registers and sideband port) trains, repairs, idles and resumes 16 lanes and the spare
on a real-number SystemVerilog model of the lane, whose figures come from block runs of the
transistor cells at the same corner, apart from the slicer offsets (the rx_offset row's mismatch
samples at tt) and the 500 ps edge-swallow rule, which `doc/model.rst` states as assumptions. The
transistor lane runs on the deskew code that the logic finds on the model at the same corner. The
driver txdrv is drawn (`layout/txdrv.py`, a klayout.db script on the kit's PCells), and every bench
of the lane configuration simulates its extracted netlist. The logic's OpenROAD flow is scripted
(`make flow`) but has not routed the logic yet (see Open items).

## Block diagram

```
logic 8b @ 250 MHz -> [ser8] -> [txdrv] -> pad -> 3 mm channel -> pad -> [rxfe] -> [slicer] x2 -> [demux] -> 8b -> logic
                        ^ ck1g, ck500, ck250                                        ^ clke  ^ clko
                     [txclk] <- local 1 GHz clock, por                      [deskew] (two chains, one 7-bit code)
                                                                                ^ ckp, ckn
10101010 -> [ser8] -> [txdrv] -> pad -> 3 mm channel -> pad -> [clkrx] -> 17 deskew lines
```

```
die A: bond_logic (TX side) -- ser_d, txdrv_en, fwd_en --> lane_model x 17 --> rck250, des_d --> bond_logic (RX side) :die B
                 ^                                              ^ code, rx_en, clkrx_en                  |
                 +------------------------------- sideband (WAKE, IDLE, PATTERN_START/END, REPAIR_MAP, ACK) +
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

| Part | Files | Function |
|---|---|---|
| Logic | logic/*.sv (top `bond_logic`, compile order logic/files.f) | One die's TX and RX sides on the 125 MHz word clock, training sequencer, APB registers, sideband port (doc/blocks/logic.rst) |
| Lane model | model/lane_params.sv, model/lane_model.sv | Real-number lane between die A's ser8 inputs and die B's demux outputs, from the params file of a corner (doc/model.rst) |
| Model parameters | rawhide/modelparams.py, benches/model.py | Block runs of the transistor cells at -20 C, the corner's temperature and 110 C, written as a params file |
| Budget | rawhide/budget.py | Statistical eye and timing margin at 1e-12 from the same params file |
| Two-die testbench | tb/*.sv, rawhide/logicsim.py, benches/logic.py | Both dies joined only by the lane models, the forwarded clock and a sideband channel |

Two configurations sign the blocks off. `signoff/phy.toml` holds the specification's locked rows at
its five corners (tt, ss_hot, ff_cold, sf_cold, fs_hot). `signoff/crossed.toml` runs the short
block benches at seventeen crossings inside the specification's range (1.14 to 1.26 V, -20 to
110 C, rppd and cap_cmim each at its own corner), listed in `signoff/crossed/corners.toml`, and
holds the specification's limits there together with the clock receiver's duty and the slicer
clock's high phase that the deskew line needs.

## Set-up

The project needs the `signoff` command, ngspice 45, KLayout 0.30 with the kit's PCells, the IHP
SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest
(`.ci/run` installs the Python packages). `make layout` draws the driver into
`build/gds/txdrv.gds`; `make check` builds it first.

Run the whole transistor lane at the typical corner:

```
make lane
```

Run the tests and the sign-off of every configuration in `signoff/`:

```
make check
```

`make check` prints the open items, then runs `python3 -m pytest -q tests` and `signoff run` on
each configuration: the tests and every configuration but phy beside `signoff run
signoff/phy.toml`, whose lane benches leave cores idle in their long transients, all at the same
priority. Their logs are printed when all have ended, phy's last, and any part that fails fails
the check. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list in `signoff/pending`, which is the state of this
release.

To run one bench at one corner while you work, use `make bench-NAME CORNER=ss_hot` (for example
`make bench-driver_ac`), which runs `signoff sim signoff/phy.toml NAME --corner CORNER`. For a
crossing, use `make crossed-NAME CORNER=ss_cold_rwcs_cbcs`, which runs the bench of
`signoff/crossed.toml`.

## Results

Figures come from the schematic netlists, from the extracted layout of txdrv or, where it says
so, from the lane model. From this release on, `signoff/phy.toml` simulates txdrv from the
capacitance-only extraction of its layout in every bench, the lane's included, and
`signoff/crossed.toml` simulates the schematic. Tables of earlier releases say which they are. "Sign-off run"
means `.ci/run` in a fresh clone, which calls `signoff run signoff/crossed.toml` and `signoff run
signoff/phy.toml`. The second runs each bench at the five corners of the specification and the
rows with samples under fixed-seed mismatch at tt.

### Lane at tt

The lane bench (`benches/lane.py`) runs the whole lane as transistors: the data ser8 and txdrv,
the channel with pads at both ends, rxfe, both slicers and demux, and the forwarded clock through
its own ser8, txdrv and channel into clkrx, loaded by 16 neighbour deskew inputs and the clock
spine, then the lane's deskew line. txclk clocks both serialisers. Bench sources reach the blocks
through standard cells: the local 1 GHz clock and its complement (which start complementary),
por, the logic's words (changing 200 ps after each rising edge of ck250) and the code pins. Every
lane-level deck starts from a supply-ramped transient operating point (ngspice `optran`, 100 ns
ramp), the same at every corner.

The deskew code is the one that the logic finds on the model. The bench first makes the model's
block runs at the corner's own temperature (`rawhide/modelruns.py`, run list `lane`: the model
bench's runs without the clock path and sampling scans at -20 C and 110 C) and writes the params
file with the corner's tables at all three temperatures, which is exact for training at the
corner's temperature and holds no drift. It then trains the two-die testbench on a copy of it with the slicer offsets, noise
and jitter at zero (case train_full, Icarus), as the transistor lane's transient has none of
them, and takes the code of lane 0, the seeded lane without skew, which stands for this lane. It also builds the
model's pad waveform for the same bits (`rawhide/padwave.py`) and measures it with the same eye
routine, so that the model's eye width and sampling point can be read beside the transistor
lane's. The sequence is 16 idle bits, a 16-bit marker, a 32-bit 1010 burst, one PRBS7 period
and a 1010 flush, 208 bits in all. The latency is found once from the marker, and every bit of
the burst and the PRBS is compared with the bit sent (an unsettled bit is an error). The eye is
taken against the sent PRBS bits at their arrival time.

The window-edge sweeps step the code pins of the transistor lane through the codes two outside
and two inside each edge of the trained window, one transient of 160 bits for each edge
(`doc/model.rst`, Against the transistor lane). Their only row, window_edges, is judged at tt,
so at tt the lane bench (`benches/lane.py --edges-at tt`) runs both sweeps beside its lane run,
on the same block runs and training. `make lane-edges CORNER=X` runs the sweeps alone at any
corner (bench `lane_edges`, `benches/lane.py --edges`, which makes its own block runs and
training and no lane run).

The lane and model benches simulate the extracted driver with its identical parallel fingers
merged (`rawhide/fingers.py`): Magic writes each drawn finger as an instance of its own, and the
587 transistor fingers of txdrv that share every node and parameter become 156 instances with
`m`, which the kit's subcircuit passes to the PSP model as its multiplier. This is the same
circuit for a run without mismatch, and the benches keep the fingers apart when the corner's
header draws mismatch. In two hand runs of the model bench at tt side by side, one with and one
without the merge (`signoff sim signoff/phy.toml model --corner tt --samples 0`), the block runs took
1035 against 1171 CPU seconds. Of the 174 figures printed, the wake times moved by at most 0.29 ns
of 270 ns, margin_1e12 by 0.0003 UI and every clock path delay by at most 0.02 ps.

On the model with the slicer's aperture every corner agrees with the model at every code of the
bench. Each row is one run of `make lane-edges CORNER=X` (tt on commit bea995c, the others on
624daa9 or later, which add only the hand-run option below and documents; the ff_cold run with
its own output folder, `signoff sim signoff/phy.toml lane_edges --corner ff_cold --samples 0 --out
build/edgeruns/ff_cold_out`), with the schematic lane and the window that training found on the
model. The errors are those of each code's 40 settled read bits, and the CPU seconds are the
bench's own total (block runs, training, txclk phase run and the two transients).

| Corner | Trained code | Model window | Code: errors of 40 | Misses | CPU s | Run |
|---|---|---|---|---|---|---|
| tt | 68 | 48 to 89 | 46: 20, 50: 0, 87: 0, 91: 3 | 0 | 1600 | `make lane-edges CORNER=tt`, schematic |
| ss_hot | 64 | 52 to 77 | 50: 11, 54: 0, 75: 0, 79: 8 | 0 | 1314 | `make lane-edges CORNER=ss_hot`, schematic |
| ff_cold | 30 | 0 to 61 | 2: 0, 59: 0, 63: 4 (no code -2) | 0 | 1700 | `signoff sim ... --corner ff_cold --out ...`, schematic |
| sf_cold | 46 | 28 to 65 | 26: 17, 30: 0, 63: 0, 67: 8 | 0 | 1589 | `make lane-edges CORNER=sf_cold`, schematic |
| fs_hot | 81 | 63 to 99 | 61: 15, 65: 0, 97: 0, 101: 5 | 0 | 1326 | `make lane-edges CORNER=fs_hot`, schematic |

At ff_cold the model's lane 0 has a second window of nearly the same width, 65 to 127, and
training took the lower one, whose low edge is the end of the code range. The early side of the
eye, which the aperture moves, is therefore not tested at ff_cold by the bench's own codes, and
the one-code steps below test it on the second window.

You can add one-code steps near an edge to a hand run, outside sign-off, with
`benches/lane.py --edges --edge-codes 50,51,52,53,54`. signoff passes no options to a bench, so
the same codes can be given through the environment, which the bench reads only when the
variable is set: `LANE_EDGE_CODES=50,51,52,53,54 make lane-edges CORNER=ss_hot`. The steps run
in a third transient, queued after the two edge transients, which starts at the trained code and
gives each code two settle words and eight read words (64 bits). Their figures
(`window_edge_step_errors_codeN`, `window_edge_step_misses`) are kept apart from the row's. Each
code is taken at the edge of the trained window nearer to it.

At ss_hot (the run above with `LANE_EDGE_CODES=50,51,52,53,54`, schematic, the same code 64 and
window 52 to 77, 2800 CPU seconds, of which 1294 for the steps' transient of 448 bits) the lane's
low edge lies at code 52, where the model puts it:

| Code | Against the model's window | Errors of 64 | Model |
|---|---|---|---|
| 50 | two below the low edge | 18 | agrees |
| 51 | one below the low edge | 4 | agrees |
| 52 | the low edge | 0 | agrees |
| 53 | one inside | 0 | agrees |
| 54 | two inside | 0 | agrees |

At ff_cold (`LANE_EDGE_CODES=63,64,65,66,67,68 make lane-edges CORNER=ff_cold`, schematic, code 30, 3481 CPU seconds, of which 1946 for the steps' transient of 528 bits)
the steps lie past the high edge of the trained window 0 to 61, so the bench reads each of them
as a move into the next bit and finds 10, 13, 27, 30, 29 and 35 errors of 64, as it should for
codes outside the trained window. The same raw file was then read by hand with the bench's own
reading (`lanecompare.read_phases` and `window_errors` with each slicer's parity swapped), so
that each decision is compared with the bit after the one it reads at the trained code. Against
the model's second window, 65 to 127, the lane's low edge lies at code 67, two codes later than
the model's, about 14 ps of sample against the aperture of 21.8 ps in the run's params:

| Code | Even slicer's sample, from the trained place in the next bit | Against the model's window 65 to 127 | Errors of 64 against the next bit | Model |
|---|---|---|---|---|
| 63 | -252.5 ps | two below the low edge | 25 | agrees |
| 64 | -248.0 ps | one below the low edge | 17 | agrees |
| 65 | -241.0 ps | the low edge | 10 | disagrees |
| 66 | -234.4 ps | one inside | 2 | disagrees |
| 67 | -227.1 ps | two inside | 0 | agrees |
| 68 | -220.7 ps | three inside | 0 | agrees |

The bench's codes two inside and two outside an edge do not see a difference of two codes: had
training taken the window 65 to 127, codes 63 and 67 would both have agreed. The item stays
open as `window_edges_corners`.

The table below comes from a hand run of the lane bench at tt in its sign-off form on this release
(`signoff sim signoff/phy.toml lane --corner tt --samples 0`, schematic; the model figures from
the model; the training ran in Verilator in that run, which gave the same code and window as
Icarus, in which the bench now trains).

| Figure | Value | Limit | Row |
|---|---|---|---|
| PRBS errors | 0 in 159 settled bits | 0 | prbs_tt, prbs, prbs_bits |
| Eye height at the receiver pad | 179.9 mV | at least 120 mV | eye_height |
| Eye width at the receiver pad | 0.975 UI | at least 0.65 UI | eye_width |
| Output common mode error | 5.6 mV | at most 30 mV | vcm |
| Differential output, settled peak | 147.0 to 148.8 mV | 110 to 190 mV | vod |
| Duty-cycle distortion at the pads | 1.08 ps | at most 25 ps | dcd |
| Energy, transmit plus receive | 6.14 pJ/bit | at most 16 pJ/bit | energy |
| Eye width of the model on the same bits | 0.9925 UI against 0.9751 UI, 1.78 % apart | at most 20 % | model_eye_width |
| Pad waveform of the model against the lane's | 1.48 % rms of the 196.0 mV swing | at most 3 % | model_wave (own) |
| Eye height of the model against the lane's | 179.3 mV against 179.9 mV, 0.30 % | at most 1 % | model_eye_height (own) |
| Window-edge runs disagreeing with the model | 0 of 4 (`make lane-edges CORNER=tt`, window 48 to 89, model with the aperture) | 0 | window_edges (own) |
| Deskew code trained on the model (window) | 68 (46 to 90) |  |  |
| Clock path, model and lane, even slicer | 2766.6 and 2767.1 ps |  |  |
| Sample from the eye centre, even and odd slicer | -4.0 and -4.0 ps |  |  |

Power per block over the PRBS at tt (lane bench):

| Block | Power | Budget |
|---|---|---|
| txclk | 0.122 mW | 0.6 mW |
| ser8 | 0.119 mW | 1.0 mW |
| txdrv | 6.771 mW | 6.5 mW |
| rxfe | 0.664 mW | 1.5 mW |
| slicer (two slicers) | 0.211 mW | 0.5 mW |
| demux | 0.196 mW | 0.5 mW |
| clkrx | 2.193 mW | 2.0 mW |
| deskew | 2.010 mW | 3.0 mW |

![Receiver pad eye at tt](doc/img/lane_eye_tt.png)

The eye plot is generated: `benches/lane.py` writes `eye.png` into its run folder, with the width
at 0 V and the inner opening at the eye centre marked in red. This copy comes from an earlier CI run at tt with
code 68; the eye at the receiver pad does not depend on the code. The channel plots in `doc/img/` are generated by
`python3 benches/channel.py --plot doc/img/channel_loss.png --pulse-plot doc/img/channel_pulse.png`.

### Sign-off run of this release

The fresh-clone `.ci/run` of commit e6bf3d9, with the drawn driver, ended crossed SIGNOFF PASS,
driver SIGNOFF PASS and phy SIGNOFF OPEN with only the four flow rows open. Its lane benches gave
(lane with txdrv from the capacitance-only extraction of its layout, its parallel fingers merged,
and the other blocks from their schematics, code trained on the model):

| Corner | Code (window) | Errors | Eye height | Eye width | VCM error | VOD settled peaks | DCD | Energy | model_wave | model_eye_height | model_eye_width |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68 (48 to 89) | 0 of 159 | 173.49 mV | 0.9703 UI | 1.79 mV | 137.18, 147.19 mV | 0.12 ps | 6.262 pJ/bit | 1.84 % | 0.12 % | 2.53 % |
| ss_hot | 64 (52 to 77) | 0 of 159 | 150.72 mV | 0.9657 UI | 10.22 mV | 114.34, 127.32 mV | 0.42 ps | | 2.32 % | 0.08 % | 1.57 % |
| ff_cold | 96 (65 to 127) | 0 of 159 | 197.15 mV | 0.9733 UI | 7.21 mV | 160.70, 169.63 mV | 0.13 ps | | 1.70 % | 0.04 % | 2.29 % |
| sf_cold | 46 (28 to 64) | 0 of 159 | 158.05 mV | 0.9691 UI | 8.48 mV | 127.38, 135.41 mV | 0.02 ps | | 1.91 % | 0.39 % | 2.30 % |
| fs_hot | 81 (63 to 99) | 0 of 159 | 167.13 mV | 0.9684 UI | 3.17 mV | 132.44, 143.19 mV | 0.30 ps | | 1.84 % | 0.03 % | 2.73 % |

Energy is judged at tt only. The lower settled VOD peak at ss_hot (114.34 mV) leaves 3.9 % of
margin above the row's 110 mV, less than the 10 % the design aims at (119.70 mV on the schematic
driver in the previous release; `driver_dc` gives 126.81 mV there on the extracted driver). It
is listed under `vod_margin` in the open items. Against the CI of 1ea1656, whose lane decks
kept the fingers apart, the codes, windows, errors and energies are the same, and the largest
changes are 0.12 mV in VOD, 0.08 mV in VCM, 0.03 mV in eye height, 0.0007 UI in eye width,
0.15 ps in DCD (0.17 to 0.02 ps at sf_cold), 0.04 % in model_wave, 0.01 % in model_eye_height
and 0.08 % in model_eye_width.

In the same run window_edges read 0 misses at tt (codes 46, 50, 91 and 87 read 15, 0, 5 and 0
errors, as in the CI of 1ea1656), margin_1e12 was 0.6236 UI at worst (ss_hot), resume_full and
resume_half took 215 and 214 word clocks at every corner, and the logic bench passed all 44
cases with 0 unknown outputs after reset. On the extracted driver scc11 was -11.67 dB at worst
(ss_hot), the common-mode loop on the lane load kept 68.19 degrees of phase margin and 12.98 dB
of gain margin at worst (ff_cold), and the reference step overshot by 11.79 % at worst (fs_hot).
Over the mismatch samples at tt vod_mismatch gave 139.72 to 152.89 mV, vcm_mismatch at most
4.85 mV, dcd_mismatch at most 11.86 ps and rx_offset at most 10.68 mV. The tables of "Lane at
tt" above and "Rows at every corner" below are hand runs of earlier releases on the schematic
driver.

### Rows at every corner

The lane bench at each corner with the code trained on the model, from hand runs of this release
(schematic for the lane, model for the code and the model's eye). The tt and ss_hot runs are the
bench in its sign-off form. At ff_cold, sf_cold and fs_hot the bench took the model bench's params
of the same corner and cells (`benches/lane.py --params`) instead of making the block runs again,
which at tt and ss_hot gave the same code and figures. Every lane row is met at every corner.

| Corner | PRBS errors | Eye height | Eye width, lane and model | Width error | VOD | VCM error | DCD | Energy | Code (window) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 of 159 | 179.9 mV | 0.975, 0.993 UI | 1.80 % | 147.1 to 148.9 mV | 5.6 mV | 1.06 ps | 6.15 pJ/bit | 69 (48 to 90) |
| ss_hot | 0 of 159 | 154.8 mV | 0.971, 0.989 UI | 1.80 % | 121.2 to 124.9 mV | 8.7 mV | 1.49 ps | 5.05 pJ/bit | 64 (51 to 78) |
| ff_cold | 0 of 159 | 200.1 mV | 0.977, 0.991 UI | 1.43 % | 169.0 to 171.3 mV | 10.1 mV | 0.79 ps | 7.26 pJ/bit | 31 (0 to 63) |
| sf_cold | 0 of 159 | 169.8 mV | 0.975, 0.993 UI | 1.80 % | 137.9 to 139.4 mV | 1.9 mV | 1.24 ps | 5.23 pJ/bit | 46 (29 to 64) |
| fs_hot | 0 of 159 | 171.5 mV | 0.977, 0.996 UI | 1.92 % | 137.1 to 137.8 mV | 9.5 mV | 0.75 ps | 5.91 pJ/bit | 82 (64 to 100) |

The energy row is judged at tt only. The width error is the model's eye width less the lane's, in
percent of the lane's (row model_eye_width, at most 20 %).

These rows come from the lane runs of the previous release, whose lane cells are those of this
release. In them the model built each code from the weights of its bits, which left its clock
path 14.4 ps short of the lane's at ff_cold (code 31) and 11.3 ps at sf_cold (code 46). The code
rule of this release takes each measured multiple of 16 and adds the low bits with a pair term
(`modelparams.code_rule`, `doc/model.rst`). On the deskew bench's sweeps of the five corners it
lies within 0.15 to 0.28 of the largest step (offline) and within 1.7 ps at those trained codes,
and the deskew bench prints its error, held by the row `deskew_rule_error`.

Rows on blocks, each from the run named beside it (final cells unless stated):

| Row | Result | Run |
|---|---|---|
| scc11 | worst -13.78 dB at ss_hot, best -19.88 dB at sf_cold, with the 10 pF tap; -12.93 dB at the worst crossing, ss_hot_rwcs_cbcs | `driver_ac` in the fresh-clone CI of 41a5f55 (schematic) |
| vcm_mismatch, vod_mismatch | at most 13.92 mV, 139.65 to 154.14 mV over 30 samples at tt; at the other locked corners from hand runs on the repaired cells: 121.8 to 131.7 mV at ss_hot and 158.7 to 176.9 mV at ff_cold (doc/blocks/txdrv.rst, Results) | CI of 41a5f55 at tt; `signoff sim signoff/phy.toml driver_dc --corner C --samples 30` elsewhere |
| dcd_mismatch | 1.00 to 16.98 ps over 20 samples at tt | `tx_dcd` in the fresh-clone CI of 41a5f55 (a hand run on the cells before the loop's resistors changed drew other samples and gave up to 21.93 ps) |
| rx_offset | at most 10.68 mV over 30 samples at tt, both slicers | `signoff sim signoff/phy.toml rx_offset --corner tt --samples 30`, with the slicer tail bleed |
| deskew_step, deskew_range | step 17.6, 28.4, 11.3, 21.5 and 19.0 ps, range 1414, 2131, 947, 1553 and 1628 ps at tt, ss_hot, ff_cold, sf_cold and fs_hot | `signoff sim signoff/phy.toml deskew` at each corner, final clkrx and deskew line |
| channel_loss, channel_pulse | 2.000 dB and 0.12 % | channel bench, unchanged |
| resume_full, resume_half, margin_1e12 | see Lane model at every corner | model bench |
| logic_failures, logic_cases, reset_unknown | 0 failures in 44 cases, 0 unknown outputs | logic bench |
| resume_worst (own row) | 215 word clocks, the worst of 13 resume cases | logic bench (44 cases) |
| model_eye_width | 1.43 to 1.92 % | lane bench, see Rows at every corner |
| model_wave, model_eye_height (own rows) | 1.33 to 2.19 % and 0.22 to 0.46 % against 3 and 1 % (1.48 % and 0.30 % at tt on this release's params) | the comparison code of this release on the lane runs of the five corners of the previous CI, and the lane bench hand run at tt (schematic lane, model waveform) |
| window_edges (own row, tt) | 0 misses: lane 0 trained on the params with its slicer offsets, noise and jitter at 0 to code 68 in the window 48 to 89, and codes 46, 50, 87 and 91 read 20, 0, 0 and 3 errors of 40; 0 misses at the other four corners as well (Lane at tt) | `make lane-edges CORNER=X` (schematic lane, model window, model with the aperture) |
| deskew_rule_error (own row) | 0.197 of the largest step at tt (3.44 ps at code 75) | `signoff sim signoff/phy.toml deskew --corner tt` |
| flow rows | open, the flow is not built | |

### Logic on the lane model

The logic bench (`benches/logic.py`, signoff bench `logic`) runs two `bond_logic` instances,
die A sending and die B receiving, joined only by 17 lane models, the forwarded clock and a
sideband channel, on the committed tt params (`model/params/tt.txt`, generated by
`benches/model.py` at tt). A second set of 17 lane models carries die B's lanes to die A for the
case with both sides of both dies enabled. Die B's clocks run at a seeded phase to die A's with
250 ps of wander over 100 us, each lane has a seeded skew within 60 ps and a seeded divider
phase, and the sideband takes up to 16 word clocks each way. Every case checks itself and
compares whole 16-lane user words, every error is timed from the entry of the state that raised
it and its reason and state are checked, and after every training the testbench compares each
lane's window, sample choice and code with the window that it works out from the lane model's
own record of the sweep (check model_windows). Figures from `signoff sim signoff/phy.toml logic
-j 3` on the logic of this release (model, Verilator except no_clock and the reset test, which run
in Icarus; 205 CPU s for the Verilator compile and 364 CPU s for the 44 cases):

| Case | What it checks | Result |
|---|---|---|
| train_full, train_half | training at 2 and 1 Gb/s, 256 whole words compared | pass |
| dead_lane, narrow_lane | a lane with no transitions, a lane with no passing code, each moved to the spare | pass |
| window_three_codes, window_four_codes | a lane with exactly 3 passing codes (moved to the spare) and one with exactly 4 (kept, its window those codes) | pass |
| no_clock, two_bad_lanes, lost_repair, spare_fails, lane_and_spare_dead | link_error with its reason and state, timed from the entry of the state that raised it | pass |
| timeout_wake, timeout_clock_check, timeout_sweep, timeout_repair, timeout_align, timeout_data_start, timeout_idle | each state's own time-out fires once, 257 word clocks after its entry (4097 in the sweep) | pass |
| timeout_resume | a late resume falls back to full training 250 word clocks after it began, no link_error | pass |
| fallback_prbs31_half | as timeout_resume after training at half speed on PRBS31 with lane 8 dead: the fallback keeps the rate, the pattern and the repair | pass |
| registers_in_training | CTRL and every TIMEOUT register written during training read back their own values while the training keeps its rate and pattern | pass |
| resume_full_hot, resume_full_cold, resume_half_hot, resume_half_cold | 1 ms idle with the drift from 110 to -20 C or back, PRBS7, 214 to 215 word clocks from wake to the first of 64 good words | pass |
| resume_prbs15_full, resume_prbs15_half, resume_prbs31_full, resume_prbs31_half | the same after training on PRBS15 and PRBS31, 214 to 215 word clocks | pass |
| resume_drift_full_hot, resume_drift_full_cold, resume_drift_half_hot, resume_drift_half_cold | the model's drift scaled to 280 ps at lane 0's kept code, the resumed code moved toward the new window's centre, 214 to 215 word clocks | pass |
| resume_skew_step | one lane's skew stepped by half a UI in idle, 215 word clocks | pass |
| lane_dies_in_idle, lane_dies_in_search | a lane that dies in idle, or once the first probe batch has started, is repaired by the fallback, whose clock check starts 189 word clocks after the resume; 64 good words 2937 word clocks after the wake message (not held to 256) | pass |
| half_then_full | training at half speed, then retraining at full rate, whole words at each | pass |
| both_sides | both sides of both dies enabled, a repair in each direction, whole words both ways | pass |
| retrain_pending | retrains while a message waits for its ACK, every ACK answering its own message | pass |
| retrain_in_idle | a retrain written once die B's IDLE has left, with idle_request cleared: the FIFOs are cleared at the clock check and the link stays up | pass |
| lane15_both_sides | lane 15 repaired in each direction, then an idle and a resume of both directions | pass |
| divider_phase, fifo_wander, sideband_latency | lanes' dividers out of phase (S1), 4 ns of FIFO wander (S2), the sideband at 16 word clocks (S3) | pass |
| reset test (Icarus) | outputs unknown after reset | 0 |

The bench prints `resume_worst_word_clocks`, the worst of the 13 resume cases of the PRBS7,
PRBS15, PRBS31 and forced-drift rows above (215), which the project's own row `resume_worst`
holds to 256. A case of that set that fails or prints no count leaves the figure out, so the row
fails. The four PRBS7 resume cases and the two training cases also ran on this logic with the
params of the other four corners, written by the model bench's block runs of this release
(hand runs of the compiled bench): 214 to 215 word clocks and every check passed at each.

`tests/test_logic_mutations.py` applies twelve deliberate test bugs (`tests/cases/mutations`)
to a copy of the logic and runs the cases named for each. Every one fails the bench: one repair
map for both directions (both_sides), the send map committed at the marker frames (dead_lane), a
window of any width (window_three_codes), the half-speed sample choice inverted (train_half),
the resume search's result dropped (resume_skew_step and resume_drift_full_hot), resume on
PRBS31 (resume_prbs31_half), a time-out at twice its value (timeout_wake), a fallback on PRBS7
or at full rate (fallback_prbs31_half), a search without a window that falls back only at its
time-out (lane_dies_in_search), lane 15 never moved to the spare (lane15_both_sides) and TIMEOUT
writes decoded on two address bits (registers_in_training). The table of patches and their cost
is in `doc/blocks/logic.rst`.

![Passing windows after training at tt](doc/img/training_windows_tt.png)

The plot is generated by `benches/logic.py` (`training_windows.png` in its run folder, from the
lane report of case train_full through `rawhide/trainplot.py`). Each bar is a lane's passing
window on the model and the tick its trained code. This copy comes from the hand run of the logic
bench named above.

### Lane model at every corner

The model bench (`benches/model.py`, signoff bench `model`) runs the block runs of the
transistor cells at -20 C, the corner's temperature and 110 C (`rawhide/modelruns.py`), writes the
params file, then the four resume cases and the budget. Figures from hand runs of the model bench
in its sign-off form (`make model-check CORNER=C`, which is `signoff sim signoff/phy.toml model
--corner C --samples 0`; schematic for the block runs, model for the rest):

| Corner | Clock drift at code 0, -20 to 110 C | Sample delay at code 68 | Wake settling | Noise | Random jitter | Margin at 1e-12 (estimate) | Full-rate resume | Half-rate resume |
|---|---|---|---|---|---|---|---|---|
| tt | 69.8 ps | 2750.6 ps | 320 ns | 0.455 mV | 1.01 ps | 0.768 UI | 215 | 214 |
| ss_hot | 60.5 ps | 3822.2 ps | 440 ns | 0.597 mV | 1.47 ps | 0.605 UI | 215 | 214 |
| ff_cold | 72.5 ps | 2035.5 ps | 264 ns | 0.61 mV | 0.54 ps | 0.779 UI | 215 | 214 |
| sf_cold | 39.4 ps | 3019.1 ps | 352 ns | 0.63 mV | 0.62 ps | 0.734 UI | 215 | 214 |
| fs_hot | 52.1 ps | 3076.1 ps | 350 ns | 0.73 mV | 0.68 ps | 0.736 UI | 215 | 214 |

The tt and ss_hot rows come from the model bench's runs of this release (ss_hot before code 15 of
the new code rule, 0.605 UI; tt with it, 0.768 UI against 0.740 UI before), with the slicer's noise,
the deskew line's jitter, the demultiplexer's word clock and the slicer's aperture from block runs
(`doc/model.rst`); their clock drift and sample delay are those of the earlier runs, which the
new runs left unchanged. The ff_cold, sf_cold and fs_hot rows come from the model bench's runs of
the previous release, which assumed 0.5 mV of slicer noise, left out the line's jitter and charged
30 ps of aperture; they have not been run again. The resume counts come from the four resume cases on the logic of this release, run by hand
in the compiled two-die testbench on each corner's params as the model bench's block runs of
this release wrote them (tt: the logic bench run named under Logic on the lane model). They are
word clocks from the wake message to the first of 64 good 16-lane words,
the worse of the two drift directions, against the specification's 256.

The budget (`rawhide/budget.py`) gives the timing margin at a BER of 1e-12 as an estimate from
the model. It assumes 20 mV of offset on both edges (the rx_offset limit) and 25 ps of forwarded
clock DCD (the dcd limit), and takes the noise, random jitter, code step, the chains' residual and
the slicer's aperture (its measured integration time, `aperture_ps`) from the params file. At tt
it gives 0.768 UI (`python3 -m rawhide.budget model/params/tt.txt`, the file of the model bench's
run at tt of this release; model).

![Lane model bathtub at tt](doc/img/bathtub_tt.png)

The bathtub is generated by `python3 -m rawhide.budget model/params/tt.txt --plot
doc/img/bathtub_tt.png`; the model bench writes the same plot for its corner into its run folder.

### Crossed corners

`signoff run signoff/crossed.toml` in the fresh-clone CI of commit 41a5f55 ended SIGNOFF PASS with
every row met at every crossing (schematic, 761 s for its rows on 8 cores). The worst of each row:

| Row | Limit | Worst | Where |
|---|---|---|---|
| crossed_scc11 | at most -10 dB | -12.93 dB | ss_hot_rwcs_cbcs |
| crossed_vcm, crossed_powerup_vcm | at most 30 mV | 17.80 mV | ff_hot_high |
| crossed_vod, crossed_powerup_vod | 110 to 190 mV | 123.9 and 169.8 mV | ss_cold, ff_hot_high |
| crossed_powerup_state | at most 1 mV | 4.9e-05 mV | sf_hot_low |
| crossed_headroom_upper, _lower, _sink | at least 35 mV | 60.66, 69.81, 64.24 mV | ss_hot_rbcs_cwcs |
| crossed_headroom_predriver_tail, _cmfb_tail | at least 35 mV | 52.60, 48.54 mV | ss_hot_rbcs_cwcs, ss_cold_rbcs_cwcs |
| crossed_headroom_reference_tail | at least 0 mV | 60.59 mV | ss_cold_rbcs_cwcs |
| the five headroom rows under 30 mismatch samples | at least 35 mV | 51.34 (upper), 60.11 (lower), 52.08 (sink), 42.66 (predriver tail), 46.71 mV (OTA tail) | ss_hot_rbcs_cwcs |
| crossed_burst_headroom_upper, _lower | at least 35 mV | 48.78, 51.21 mV | ss_hot_rbcs_cwcs, sf_hot_low |
| cm_loop_phase_margin | at least 60 deg | 72.10 deg | ss_cold_rwcs_cbcs |
| cm_loop_gain_margin | at least 10 dB | 12.58 dB | ff_cold_rwcs_cbcs |
| reference_overshoot | at most 15 % | 9.58 % | ss_hot_rbcs_cwcs |
| dcd_crossed | at most 25 ps | 0.11 ps | ss_cold |
| clock_ckp_duty, clock_ckn_duty | 48 to 52 % | 49.11 to 51.58 % | ss_hot_rwcs_cbcs, fs_cold_high |
| clock_clke_high, clock_clko_high | at least 400 ps | 505.7 ps | ss_hot_rwcs_cbcs |
| crossed_deskew_range | at least 500 ps | 947 ps | ff_cold_rwcs_cbcs |
| crossed_deskew_carry_step | at most 35 ps | 27.25 ps | ss_cold |

The mismatch rows run at ss_cold_rbcs_cwcs, ff_hot_low and ss_hot_rbcs_cwcs for the stack and the
sinks and at ss_hot_rbcs_cwcs for the two tails. Crossing ff_cold_rwcs_cbcs (ff, 1.26 V, -20 C,
wcs resistors, bcs capacitors) was added for the loop's gain margin, as the worst point for it
of the grid that the driver was swept over.

### Block benches

| Bench | What it runs |
|---|---|
| channel | `benches/channel.py`: the channel's S21 between 100 ohm ports and its pulse response against the inverse FFT of the same S21 |
| driver_dc | `benches/driver_dc.spice`: txdrv with a static bit into the channel and a floating far-end rppd termination, .op, both polarities, VOD, common mode and supply current, and the idle current of a third driver with `en` low |
| driver_op | `benches/driver_op.spice` (crossings only, schematic): the two lanes of driver_dc, the headroom of every source, sink and tail, and every other figure that probes a device |
| driver_ac | `benches/driver_ac.spice`: txdrv with a static bit, 50 ohm ports held at 0.6 V, .ac of the common-mode port |
| driver_tran | `benches/driver_tran.spice` (crossings only): txdrv powered up from zero with the lane load, against its operating point |
| driver_burst | `benches/driver_burst.spice` (crossings only): txdrv sending 1010 at 2 Gb/s into the lane load, the stack's headroom over the burst |
| driver_loop | `benches/driver_loop.py` with the deck `benches/driver_loop.spice`: the common-mode loop broken at the CMFB's tap input in a copy of the supplied netlist (schematic or extracted), on the lane load (channel, pads and rxfe), .ac, phase and gain margins |
| reference_step | `benches/reference_step.spice`: a 10 mV step on vref with the lane load, overshoot and settling of the reference resistor's top |
| tx_dcd | `benches/tx_dcd.spice`: txclk, ser8, txdrv, channel and far-end termination sending 1010 |
| rx_offset | `benches/rx_offset.spice`: rxfe and both slicers, trip point of each slicer by bisection |
| deskew | `benches/deskew.py`: clkrx with its 17-line load and the deskew line, every code, both chains, one ngspice run |
| clock | `benches/clock.py` (crossings only): clkrx and the line at codes 0, 119, 120 and 127, duty, high phase, range and the carry step |
| demux_check | `benches/demux_check.spice` (`make demux-check`, outside sign-off): PRBS7 bits into the demultiplexer |

The block documents in `doc/blocks/` give the design of each cell, its ports as built and its
figures at every corner and crossing.

### Drawn driver

![txdrv layout](doc/txdrv_layout.png)

The driver is drawn by `layout/txdrv.py` (the picture is rendered from its GDS by `make
layout-picture`). It is 429.5 um by 251.7 um (1.081e5 um2 in signoff's area figure) and carries 2453 fF of wiring
capacitance in the resistive extraction. `signoff run signoff/driver.toml` ends SIGNOFF PASS:
DRC with zero errors in the kit's KLayout deck, LVS with 93 devices and 8 ports matched,
`scc11_extracted` at every corner on the netlist with wire resistance, and the planted layout
fault caught by LVS. Scc11 at the locked corners, worst from 10 MHz to 1 GHz (`driver_ac`;
schematic from `signoff sim signoff/phy.toml driver_ac --corner C --schematic`, extracted from
`signoff run signoff/phy.toml` and `signoff run signoff/driver.toml`, hand runs on this release):

| Corner | Schematic | Extracted, C only (phy) | Extracted, R and C (driver) |
|---|---|---|---|
| tt | -15.68 dB | -15.01 dB | -11.53 dB |
| ss_hot | -12.58 dB | -11.67 dB | -10.47 dB |
| ff_cold | -16.01 dB | -16.11 dB | -14.35 dB |
| sf_cold | -15.89 dB | -15.15 dB | -11.65 dB |
| fs_hot | -14.06 dB | -13.53 dB | -11.24 dB |

The wire resistance costs up to 3.5 dB and leaves 0.47 dB at ss_hot, less than the 1 dB kept for
wiring (`txdrv_wire_resistance`). On the extracted driver the common-mode loop on the lane load
keeps 68.2 to 72.8 degrees of phase margin and 12.98 to 17.14 dB of gain margin, after the CMFB's
peaking resistors were halved for the extracted wiring (`doc/blocks/txdrv.rst`, Layout).

### Planted faults

`signoff run` plants each fault of its configuration in a copy of the project and reruns what it
names: the faults of `signoff/benches/faults.toml` in the lane configuration, the driver's
schematic fault in the crossed configuration (`signoff/crossed/faults.toml`) and the layout fault
in the driver configuration. Each patch in `tests/faults/`
begins with a line saying that it is a deliberate test bug.

| Fault | Slip | Row that must fail | Bench rerun |
|---|---|---|---|
| cmfb_sense_on_pad | the driver's CMFB senses padp instead of the termination's centre tap (schematic) | crossed_vcm | driver_dc at the seventeen crossings |
| tap_bridge_short | the TopMetal1 bridge at the tap stops 2 um short of the left tap capacitor, whose top plate then floats (layout) | lvs of `signoff/driver.toml` | the layout script and LVS |
| deskew_c5_half_units | the eight c5 loads of each deskew chain built from 2 units instead of 4 | resume_half_hot_tt | model at tt |
| state_timeout_width | the state time-out compares only the low 8 bits of its timer | logic_failures | logic |

The deskew fault moves the model through its block runs: on the params of the patched clock path
runs at tt, case resume_half_hot took 2962 word clocks and failed, against 214 on the clean
params (a hand run of `benches/model.py` on the patched copy's params, model; the patched block
runs cost 633 CPU seconds). Row resume_half_hot_tt is the project's own, judged at tt alone on
that case's count, which the bench prints even when the case fails, so that the fault reruns one
model bench instead of five.

### CPU time

The fresh-clone `.ci/run` of commit e6bf3d9 (with `../shared` beside it and an empty HOME, under
`/usr/bin/time -v`) took 5417 s of wall time and 38,623 CPU seconds (38,356 user and 267
system) on 8 cores, over the budget of 25,000 and the aim of 30 minutes (`cpu_aims`). phy's rows
took 4722 s and its faults 685 s. The tests (1096 passed, 1936 s) and crossed (1547 s for its
rows) ran beside phy's rows.

The fresh-clone `.ci/run` of commit e57b8ab, which changed only documents against e6bf3d9,
ended the same way (1096 tests passed, crossed and driver SIGNOFF PASS, phy SIGNOFF OPEN with only
the four flow rows open, faults 2 of 2) with the same lane figures, in 3651 s of wall time and
25,288 CPU seconds (25,048 user and 240 system) on the same 8 cores, which ran faster that day:
the deskew bench's clock path run at tt took 420 CPU seconds and the lane run at tt 992, against
1463 in the CI of e6bf3d9. phy's rows took 3088 s and its faults 546 s.

The CI of 1ea1656, which changed only documents and one via against 281f04a, took 7669 s and
about 45,720 CPU seconds, and the same commit's CI elsewhere was stopped at its 7200 s limit. The
machine had become slower: alone, the deskew bench's clock path run at tt took 673 CPU seconds
and the logic bench's Verilator build 280, against 374 and 158 in the CI of 41a5f55 (table
below). Two changes brought the run back under the limit (`doc/design_notes.rst`, CI over its
time limit on a slower machine). The lane and model decks merge the extracted driver's parallel
fingers, and the lane bench at tt runs the window-edge sweeps beside its lane run instead of a
bench of their own that waited for every other run. Each bench's own `cpu:` lines, in CPU seconds:

| Bench | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| lane run of 208 bits, CI of 1ea1656 | 2157 | 1816 | 2569 | 2135 | 1961 |
| lane run of 208 bits, CI of e6bf3d9 | 1463 | 1186 | 1891 | 1474 | 1302 |
| lane bench, CI of 1ea1656 (tt: lane and lane_edges) | 3203 + 4354 | 2803 | 3658 | 3196 | 2994 |
| lane bench, CI of e6bf3d9 (tt: with the sweeps) | 4576 | 2002 | 2804 | 2362 | 2155 |

In the CI of e6bf3d9 the two window-edge sweeps took 2220 CPU seconds against 3525 in the bench
of their own, the model bench's block runs 826 to 1329 and the deskew bench's clock path runs
757 to 960. The table below is from an earlier release, on the schematic driver.

The fresh-clone `.ci/run` of commit 41a5f55 (with `../shared` beside it and an empty HOME) ended
with the tests passed (1033), crossed SIGNOFF PASS and phy SIGNOFF OPEN with only the flow rows
open, in 3220 s of wall time on 8 cores and 19,527 CPU seconds (19,346 user and 181 system, from
`/usr/bin/time -v bash .ci/run`). crossed's spec check took 761 s, phy's 2816 s and its faults
401 s, and the tests 1005 s beside them (the mutation test among them, 1529 CPU s for its twelve
patches). The figures below are each bench's own `cpu:` lines in that CI's logs (schematic):

| Bench | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| lane, whole bench | 1239 | 1062 | 1435 | 1161 | 1131 |
| lane, block runs of its run list | 361 | 337 | 381 | 366 | 345 |
| lane, transient of 208 bits | 828 | 673 | 1003 | 745 | 735 |
| lane_edges, whole bench (tt only) | 1635 | | | | |
| model, block runs | 579 | 405 | 489 | 496 | 453 |
| model, Verilator compile at -Og | 109 | 123 | 107 | 104 | 100 |
| deskew, clock path run of 128 codes | 374 | 313 | 402 | 428 | 411 |

The logic bench (no corner) took 158 CPU seconds for its Verilator build and 262 for its 44
cases, and the channel bench 2. The deck benches (driver_dc, driver_ac, driver_loop,
reference_step, tx_dcd, rx_offset and the crossed benches) print no CPU figure in their logs, so
CI's own record does not split them out. By hand one run at tt took 5.7 CPU seconds for
reference_step and 3.9 for driver_loop, driver_burst took 6.7 at tt_hot_high, and 30 samples of
driver_dc at ff_hot_low took 44.6 (`/usr/bin/time` around `signoff sim`). The previous release's
CI took 21,667 CPU seconds. This one took less although it added rows and tests: nothing else ran
beside it, while the previous CI shared its first quarter hour with two hand runs, and each
bench's own CPU figure is lower here as well. The 19,527 CPU seconds meet the budget of 25,000,
which leaves room for the drawn driver and the flow. The wall time is still over the
specification's aim of 30 minutes (`cpu_aims`). The cuts and the levers measured and not taken
(the simulator tolerance, a shorter deskew line) are in `doc/design_notes.rst`.

A second fresh-clone `.ci/run`, of commit aa07e92, which differs from 41a5f55 only in the tests
and the two-die testbench (one wait task shared by two cases, behaviour unchanged), ended the
same way: 1033 tests passed, crossed SIGNOFF PASS, phy SIGNOFF OPEN with only the flow rows open,
3319 s of wall time and 20,257 CPU seconds (20,070 user and 187 system).

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is
not built yet. The logic's OpenROAD flow is scripted, but its first run was stopped in detailed
routing of 189,062 cells and does not fit CI's budget (`doc/blocks/flow.rst`). The transistor
lane at half speed and the idle run are built and run at tt (`doc/blocks/lane_modes.rst`); the
wake run and the datasheet are not. The drawn driver meets
`scc11_extracted` with wire resistance by only 0.47 dB (`txdrv_wire_resistance`). The
window-edge sweeps run in sign-off at tt, and at all five corners they agree with the window
that training finds on the model (row window_edges), while one-code steps at ff_cold put the low
edge of the model's other window there two codes late (`window_edges_corners`). It also
lists what the design misses against its own plan: the common-mode loop's Gm and phase, the
driver's VOD margin under mismatch at ff_cold, the power of txdrv (about 6.8 mW) and clkrx (2.19 mW)
against their budgets, and CI and the benches taking longer than their aims.

## Documents

- `doc/blocks/`: the design of each block, its ports as built, its benches and results.
- `doc/design_notes.rst`: each failure met while the lane was built, with its cause and fix.
- `doc/design_review.rst`: the review findings and the run that covers each.
