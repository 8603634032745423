Lane model
==========

The lane model stands in for one data lane and its share of the clock path when the logic trains, idles and resumes. It is written in real-number SystemVerilog. ``model/lane_params.sv`` holds the package ``lane_params`` with the tables of the corner, and ``model/lane_model.sv`` holds the module ``lane_model``, one instance per physical lane, between die A's transmit boundary and die B's receive boundary. Every figure in it comes from the params file of the corner, which ``benches/model.py`` writes from block runs of the transistor cells, except the few that the table of parameters marks as assumptions, each with its source. ``rawhide/padwave.py`` builds the model's pad waveform for the comparison with the transistor lane, and ``rawhide/budget.py`` turns the same file into a statistical eye and a timing margin.

Sampling
--------

The forwarded clock leaves die A through the same kind of ser8 and txdrv as the data, so its crossings at the receiver pad coincide with the data's bit boundaries. Word *w* captured by ser8 at time *c(w)* puts its first bit boundary, and a rising crossing of the forwarded clock, at the pad at

::

   p(w) = c(w) + lane_latency_ps

and the clock crosses again every 500 ps, rising at the start of each even bit. The data of a lane arrives ``SKEW_PS`` later than the clock. At temperature *T* and code *n* the two slicers sample at

::

   t_e = p_rise + clock_e(n, T) - instant_e(T)
   t_o = p_fall + clock_o(n, T) - instant_o(T)

where ``p_rise`` and ``p_fall`` are the forwarded clock's pad crossings and each table is interpolated linearly in temperature between the cold, corner and hot figures. Every clock edge carries its own seeded Gaussian jitter of ``jitter_rms_ps``.

The pad voltage at a sample time *t* is the settled level of the bit before the steps that are still moving, plus the measured step of every transition since then:

::

   v(t) = level(b[k0 - 1]) + sum over k >= k0 with b[k] != b[k - 1] of step_b[k](t - t_k)

where *t_k* is the crossing of bit *k*, ``step_1`` is ``step_rise_mv`` and ``step_0`` is ``step_fall_mv``. A step is 0 before its first point and holds its last value after its end. ``level(0)`` is ``level_low_mv`` and ``level(1)`` is ``level_low_mv`` plus the settled rising step. A slicer integrates its input from its clock edge for ``aperture_ps``, and its decision holds only when the pad keeps one sign over that window. The window closes at the sample time *t*, so the voltage that decides is

::

   u(t) = v(t - aperture_ps)  if it lies nearer 0 V than v(t), and both have one sign
          v(t)                if it lies nearer 0 V, and both have one sign
          0                   if the two differ in sign

and the decision is the sign of

::

   u(t) + offset + noise_rms_mv * g

with the lane's offset of that slicer and a seeded unit Gaussian *g*. A crossing inside the window therefore leaves the decision to the offset and the noise, and a training sweep sees an eye ``aperture_ps`` narrower than the pad's, all of it taken off the early side. Within a window shorter than one UI the pad crosses 0 V at most once, so the two ends hold the smallest margin. The params give each slicer's offset as a magnitude (``offset_e_mv``, ``offset_o_mv``), and each lane model draws a sign for each slicer from its ``SEED`` and ``LANE``, apart from its noise generator, so the lanes of a testbench carry offsets of both signs.

Because every bit crossing lies on the steps' 1 ps grid, *v* depends only on the last few bits and the phase after the newest step began. At load the package tabulates *v* for every pattern of those bits (as many as the steps need to settle within 0.01 mV, 10 at most) and every integer phase, and checks the table against direct superposition at 997 points of a PRBS7. A second table holds *u* for the same patterns and phases, where a window that opens before the newest step began reads the pattern without its newest bit. A sample then costs one lookup in the second table and a linear interpolation, as before. The pad waveform testbench reads the first table, so the pad waveform does not depend on the aperture.

The sampling scan finds where a transition flips the decision, not where the window lies around that point. The window's place comes from the same scan run by hand with the receiver output and the slicer's drains saved (schematic, 112 CPU seconds at ss_hot and 117 at tt). At ss_hot, on the lane line's edges from the model bench's own run, the data crosses the receiver output 49.2 ps after the slicer's clock edge at the flip, and the integration window is 56.0 ps long. At tt, on slicer clock edges of 80 ps rising and 70 ps falling set by hand, the flip came at the committed instant (16.1 ps) with the data at the receiver output 44.0 ps after the clock edge, in a window of 40.9 ps. The flip therefore lies at 0.88 and 1.07 of the window, at or near its end, and the rising and falling flips lie within 0.02 ps of each other at every temperature of the ss_hot run, so separate instants would change nothing. The slicer's clock edges in the scan are those of the lane's line (about 100 ps from 20 to 80 % at ss_hot), slower than the noise run's buffered clock, which is why the windows are longer there than ``aperture_ps`` (40.6 and 29.0 ps). The model keeps ``aperture_ps`` as the window's length and closes the window at the sample.

Clock, words and codes
----------------------

The deskewed clock runs while ``clock_on`` and ``rx_on`` are both high, because ``rx_on`` also enables the lane's deskew line. ``rck250`` rises on every fourth even edge, at the divider's phase ``DIVIDER_PHASE`` counted in 1 GHz cycles from the word boundary of die A. Each edge of ``rck250`` comes ``rck250_after_even_ps`` after the rising edge of the even slicer clock whose falling edge steps the divider, as the demultiplexer run measures it at the corner. ``des_d`` changes on the falling edge of ``rck250`` and holds 4 even and 4 odd decisions in time order, ``d0`` first.

The model works word by word. At each rising edge of ``rck250`` it reads ``code`` and ``lane_params::temperature_c`` and places the edges and samples of the next word, and at the next falling edge, when every one of them lies in the past, it makes the word's 8 decisions. A code change therefore acts one word later, and it lengthens or shortens one ``rck250`` period by the change in delay. A step down that would leave a 1 GHz cycle shorter than 500 ps drops that edge from the divider, so that period gains 1000 ps and the word boundary slips by two bits. The 500 ps (``SHORTEST_CYCLE_PS`` in ``model/lane_model.sv``) is an assumption, not a block run. It is the high phase of the 1 GHz clock: a step down of more than that brings a rising edge ahead of the falling edge before it, so the line would merge the two pulses, while a smaller step only shortens one cycle. No block run steps the code inside a transient. The crossed configuration's rows on the shortest high phase of each slicer clock at code 127 (limit 400 ps) show that pulses of half a cycle pass the line. The rule only decides whether a word slips by two bits after a large step down, such as the move from the end of a sweep to the trained code.

Enables, settling and faults
----------------------------

========  ===========================================================================
Input     Effect
========  ===========================================================================
tx_on     Words captured while it is low carry 0 (no drive)
clock_on  ``rck250`` is held low while it is low
rx_on     ``rck250`` is held low while it is low
fault     0 none, 1 dead lane (the driver sends 0), 2 narrow eye, 3 banded lane
========  ===========================================================================

Until ``settle_ns`` after ``tx_on``, ``clock_on`` and ``rx_on`` are all high, ``des_d`` carries seeded random words. A narrow lane (fault 2) moves each sample early or late at random by half of the noiseless PRBS7 eye width, less ``aperture_ps`` and less 1.5 mean code steps, which leaves 1 to 3 passing codes. While ``tx_on`` and ``clock_on`` are both low nothing is captured, so a long idle costs almost nothing.

A banded lane (fault 3) decides at random at every code outside its band, ``lane_params::band_codes`` codes from ``lane_params::band_low`` (both indexed by ``LANE``), so that exactly the band passes when it lies inside the eye. While ``lane_params::sweep_recording`` is set, every lane notes each decision against the bit whose eye holds the sample. The ``sweep_*`` tables of ``lane_params`` hold, by code and slicer, the counts of decisions, of wrong ones and of ones, the sample's lag in bits and in bit pairs, and a flag for a lag that moved within the code. The lag is the index of that bit less the sample's own count, so it moves by one where the sample crosses into the next bit. The two-die testbench works out its own training windows from these tables.

Two settings serve the logic's forced-drift cases and leave the model as it is at their defaults. ``lane_params::drift_scale`` (default 1) scales every temperature figure about its value at ``lane_params::drift_from_c``, the training temperature, and ``extra_skew_ps`` of a lane model (default 0) adds to that lane's skew from the moment the testbench sets it.

Assertions stop the simulation when the tables are used before ``load``, when ``code`` is unknown at a word, when a sample needs a bit that ser8 has not captured yet or one older than the 64 words kept, when an edge or a wait would lie in the past, and when the temperature leaves the range of the tables. The loader stops on a missing file, an unknown or repeated name, a wrong count, a missing or garbled number, a missing table, a step that does not rise or fall, and temperatures out of order.

Use in a testbench
------------------

Compile ``model/files.f`` ahead of the logic. Icarus 13 needs ``-g2012``, Verilator 5 needs ``--timing``, and the two give the same words bit for bit. Icarus 13 does not accept a package-scoped call or assignment as a statement, so ``load`` and ``set_temperature`` return an int:

::

   int params_ok;
   initial params_ok = lane_params::load(params_path);
   ...
   params_ok = lane_params::set_temperature(110.0);

Alternatively, import the package and assign ``temperature_c`` directly.

Parameters
----------

The params file is plain text, one table a line (``NAME COUNT V1 ... VCOUNT``), with comment lines that name the generator and the source of each figure. ``tests/cases/lane_params_synthetic.txt`` is a synthetic tt file for tests. The committed table of the logic bench is ``model/params/tt.txt``, written by ``python3 benches/model.py --write-params model/params/tt.txt`` under signoff.

Every figure of the file is a block run of ``rawhide/modelruns.py`` at the corner (its process, supply and temperature) or an assumption with its source, and the comment above each line in the file says which.

==================================  =====  =======================================================================
Name                                Count  Source
==================================  =====  =======================================================================
temperatures_c                      3      -20 C, the corner's own temperature and 110 C
clock_e_ps_*, clock_o_ps_*          128    block run (clock path): clkrx with 16 neighbour loads and the spine,
                                           both deskew chains, at each temperature, plus block run (source
                                           offset) for the forwarded clock's own path at code 0
instant_e_ps, instant_o_ps          3      block run (sampling instants): data edge through the channel scanned
                                           against the slicer clocks, rxfe, both slicers and the demux
step_start_ps, step_rise_mv,        1, N   block run (steps): ser8, txdrv and channel into rxfe with both
step_fall_mv, level_low_mv          N, 1   slicers as load, one rising and one falling step on a 1 ps grid
offset_e_mv, offset_o_mv            1, 1   assumption (rx_offset row): the largest magnitude of each slicer's
                                           offset over the row's 30 fixed-seed mismatch samples at tt, 8.67 mV
                                           even and 10.68 mV odd, with a sign drawn by each lane
noise_rms_mv                        1      block run (noise): rxfe and the slicer's input pair from .noise, in
                                           quadrature
jitter_rms_ps                       1      block run (noise): clkrx's second stage and the deskew line's stages
                                           from .noise over their slews, in quadrature
settle_ns                           1      block run (wake): txdrv, rxfe, clkrx and the deskew line at code 127
lane_latency_ps                     1      block run (steps): ser8's capture edge to the bit boundary at the pad
rck250_after_even_ps                1      block run (demultiplexer): rising edge of ``clke`` to the rising edge
                                           of ``rck250`` that its falling edge makes, on the lane line's edges
aperture_ps                         1      block run (noise): the slicer's integration time, from its clock edge
                                           until its drains' common mode has fallen by 0.35 V, the window over
                                           which each decision needs one sign at the pad
==================================  =====  =======================================================================

Two figures of the model are not in the file. The 500 ps edge-swallow rule is an assumption whose reason is given under Clock, words and codes, and the slicer offsets' signs are drawn by each lane. The place of the aperture against the sampling instant is a rule of the model, whose source is given under Sampling. A params file without ``rck250_after_even_ps`` or ``aperture_ps``, or with a signed offset, is refused by both loaders, so that a file written before a figure existed fails rather than reads as zero.

The clock path is simulated at codes 0, 1, 2, 4, 8, 15, 16, 32, 48, 64, 80, 96, 112 and 127 (``modelparams.RULE_CODES``), and ``modelparams.code_rule`` builds every other code from them. A code starts from the measured multiple of 16 below it, and its low four bits add their weights, a weight being the delay at code 2\ :sup:`k` less that at code 0. Each pair of set low bits adds a term in proportion to the product of their unit counts (1, 2, 4 and 8), scaled so that code 15 is met, and bit 3 adds one more term when bit 4 is set, taken from codes 112 and 127. The terms are needed because a loaded stage slows the edge into the next loaded stage, so the loads of bits 3 and 4, which sit on neighbouring stages, and those of bits 0 to 2, which share the last two stages, do not add.

Against the deskew bench's full sweeps of the five corners (schematic, the recorded runs of the last sign-off run, refitted offline), the rule lies within 3.3, 7.9, 1.8, 3.3 and 3.8 ps of every code at tt, ss_hot, ff_cold, sf_cold and fs_hot. That is 0.15 to 0.28 of the largest measured step, where the sum of the bit weights alone missed by up to 69.7 ps at code 127. The deskew bench builds the rule from its own delays at the rule codes and prints the worst error as ``rule_error_ps`` and in its own largest step as ``rule_error_steps``, which the project's own row ``deskew_rule_error`` holds to 0.5. A deskew bench run at tt with this release (schematic) gave 3.44 ps at code 75 and 0.197 steps of its 17.49 ps largest step. The model bench logs the range of the steps of each table it builds.

A block run follows a true jump of the delay between two codes. ``clockpath.code_delays`` compares each code's delay with the one that the codes measured before it give (their bit weights, and for a bit not yet measured its unit count times the median weight per unit), and only a difference of more than half a period counts as a lost edge. On the recorded sweeps of the five corners (all 128 codes in order, and the rule codes alone) every code lies within 134 ps of that expected delay, the largest at code 64 at ss_hot. A window without an edge is an error as before.

Block runs
----------

``modelruns.block_runs(corner, workdir, netlist_text)`` makes every block run of a corner and returns the params, the source of each figure and the CPU seconds of each run. The model bench and the lane bench both call it. The clock path and the sampling-instant scan run at -20 C, at the corner's own temperature and at 110 C, and where the corner's temperature is one of the ends that run is taken once. Every other run is made at the corner's temperature.

Every block deck starts from a supply-ramped transient operating point with a 1 ns first step, ``optran 0 0 0 1n 400n 100n`` (``modelparams.POWER_UP``). The lane decks keep the 100 ps first step of ``lanedeck.POWER_UP``, with which the lane's clock path runs first found their operating point at sf_cold. On the block decks the 100 ps step cost up to 60 CPU seconds a deck and gave the same params.

==============================  ==================================================================  ============
Run                             Deck and measured span                                              CPU s at tt
==============================  ==================================================================  ============
clock path, each temperature    clockpath deck at the 14 rule codes, 39 ns at tt                    139 to 161 each
source offset                   forwarded clock against the bench source, edges from 9 to 12.5 ns,  165
                                lane and bench lines at code 127, edges from 5 to 8.5 ns
sampling instants, each         data edge against the slicer clocks at offsets of -9 to 45 ps in    117 to 125
temperature                     3 ps steps, two tests a nanosecond
steps                           txclk phase, then ser8 to rxfe with one rising and one falling      75
                                step, 35 ns
demultiplexer                   both slicers, demux and the logic's load on slicer clocks, 18 ns    45
wake                            driver and receiver 1 us, clock path 20 ns with the line at code    82
                                127
noise                           .ac and four .noise runs, then a slicer and a line at code 127      26
                                over 5 ns
==============================  ==================================================================  ============

The demultiplexer, wake and noise rows come from the model bench's run at tt of this release (``signoff sim signoff/phy.toml model --corner tt --samples 0``, schematic, on a machine loaded with other runs), in which all block runs took 1338 CPU seconds. At ss_hot the three runs took 49, 71 and 33 CPU seconds and all block runs 972.

A corner with two temperatures costs 667 to 757 CPU seconds and tt 939, in hand runs of the block runs alone in which the earlier decks took 1437 s at tt. The clock path runs are the largest part, and their windows are set by ``clockpath.code_windows``.

The clock path, source offset and sampling scan decks run on the KLU solver (``clockpath.SOLVER``). In runs of the same decks one after the other at tt it took the clock path run at the earlier 13 codes from 158 to 143 CPU seconds, the source offset from 193 to 180 and a sampling scan from 130 to 121, with every delay within 0.25 ps and the instants unchanged. The source offset's spans were then cut to three edges each, which moved its figures by 0.04 ps or less. The CPU column for these three runs comes from the model bench at tt on a machine loaded with about 13 runs on 8 cores, in which the steps and wake runs, which did not change, took 17 to 19 % more than in the last sign-off run (124 and 97 against 104 and 83 CPU seconds).

The figures are reduced by plain functions of ``rawhide/modelruns.py`` that take the run results, so that each can be tested on recorded inputs: ``check_temperature`` (the delay at code 0 must grow from cold to hot with the corner between, in both chains), ``rule_tables``, ``settle_worst`` (the latest part of the wake runs), ``noise_sum``, ``jitter_sum``, ``slicer_offsets`` and ``assemble_params``.

Noise, jitter and the word clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The receiver's noise is its output noise from .noise over 10 MHz to 20 GHz, referred to the pad by its gain at 10 MHz. The slicer cannot be run in .noise as it is, because in reset it passes no signal and in evaluate it regenerates. The noise deck therefore copies the slicer's tail, input pair and bleed from the cell, holds the pair's drains at the supply less half of 0.35 V, sets its gates to the receiver's output common mode from a first operating point, and takes the input-referred noise density of the pair's differential drain current from 10 MHz to 200 GHz. A slicer integrates its input from the clock edge until its drains' common mode has fallen by about the threshold of the latch's NMOS pair, 0.35 V (``modelparams.INTEGRATION_DROP``), which a short transient of the whole slicer on the receiver's common mode measures. The density is weighted by the box window of that integration time, ``|sinc(f T)|`` squared, which passes white noise over 1/2T, and the result is referred to the pad by the receiver's gain. The model's ``noise_rms_mv`` is the receiver's and the slicer's noise in quadrature.

The jitter is the clock receiver's second stage output noise over its slew at the crossing in the clock path run, as before, and the deskew line's own jitter in quadrature. The line's jitter is taken as that of one loaded stage times the root of the line's 34 inverting stages. The stage is copied from the cell with its switched load on, as at code 127 where the line is slowest, and biased at the trip point of its own copy with input and output joined, and its output noise over 10 MHz to 200 GHz is divided by the slew at mid-supply of the eighth stage of a line at code 127, which switches at least twice within the 5 ns transient at ss_hot. A stage held at its trip point integrates its noise for longer than a switching edge does, so this figure bounds the line's jitter from above.

The model bench's runs at tt and ss_hot of this release (schematic) gave these figures, against the 840 ps that the model used for the word clock at every corner and the 0.5 mV that it assumed for the slicer:

==============================  ==========  ==========
Figure                          tt          ss_hot
==============================  ==========  ==========
rck250_after_even_ps            950.0 ps    1137.1 ps
Receiver noise at the pad       0.419 mV    0.538 mV
Slicer integration time         29.0 ps     40.6 ps
Slicer noise at the pad         0.179 mV    0.257 mV
noise_rms_mv                    0.455 mV    0.597 mV
Clock receiver jitter           0.613 ps    0.732 ps
Deskew line jitter              0.803 ps    1.279 ps
jitter_rms_ps                   1.010 ps    1.474 ps
settle_ns                       319.9 ns    440.2 ns
Margin at 1e-12                 0.740 UI    0.605 UI
==============================  ==========  ==========

The margins come from the model bench's runs at tt and ss_hot with ``aperture_ps`` in the params (schematic, 1265 and 706 CPU seconds for the block runs), whose other figures match the table. At ss_hot the slicer integrates for 40.6 ps, so the budget charges 10.6 ps more than the 30 ps assumed before, and a hand run of ``budget.budget`` on the same file with ``aperture_ps=30.0`` gives 0.626 UI.

The clock wake run holds one deskew line, at code 127, where every switched load is on. In a hand run of ``modelparams.wake_run`` with lines at codes 0, 64 and 127 at tt (schematic, 221 CPU seconds), the slicer clocks settled 3.6 to 4.1 ns after the enables at code 0, 4.1 to 4.6 ns at code 64 and 5.1 to 5.6 ns at code 127, against 319.9 ns for the driver's common mode, so ``settle_ns`` does not depend on the code at which a lane wakes.

The word clock's figure ``rck250_after_even_ps`` comes from a run of both slicers, the demultiplexer and the logic's load on slicer clocks with the lane line's measured edges (from the source offset run), the slicers' inputs held apart. The demultiplexer's divider steps on the falling edge of ``clke``, so each rising edge of ``rck250`` after 8 ns is paired with the last falling edge of ``clke`` before it and that edge's own rising edge.

Each slicer flipped between scan offsets of 6 and 36 ps at the five corners and three temperatures. A flip outside the scan fails it, so widen ``INSTANT_LOW`` or ``INSTANT_HIGH`` when a changed cell moves the flips. The instant is the mean of the rising and the falling flip, each taken midway between two offsets 3 ps apart. A test that lies within a fraction of a picosecond of the slicer's threshold can fall either way when anything in the run changes, so two otherwise equal runs can differ by 1.5 ps in an instant.

Pad waveform
------------

``model/pad_wave_tb.sv`` writes the model's noiseless pad waveform of a bit sequence on the 1 ps grid, taken straight from the pattern table, with bit *k* crossing at *k* UI and a long 0 before bit 0. ``rawhide.padwave.pad_waveform(bits, params, workdir)`` runs it in Icarus and returns time and voltage, and ``rawhide.padwave.model_eye(params, workdir)`` measures it over the PRBS7 of ``stimulus.lane_sequence()`` with ``measure.eye``, the routine that measures the transistor lane. On the synthetic file the eye is 1.000 UI wide and 219.8 mV high, and on ``model/params/tt.txt`` it is 0.992 UI wide and 179.3 mV high (model, this release).

Against the transistor lane
---------------------------

The lane bench, with its window-edge sweeps, compares the model with the transistor lane of the same corner in four ways. The eye width alone cannot fail an open model: at 0 V every open eye is close to 1 UI wide, and in a hand check on the lane run at tt a model with half the swing gave the same 0.9925 UI as the full model. The waveform and the eye height see the swing and the edges, and the window-edge runs test where the slicers sample on transistors.

==============================  ======================  =====  ==========================================================
Figure                          Row                     Limit  Measured over
==============================  ======================  =====  ==========================================================
``eye_width_error_pct``         model_eye_width         20 %   eye width at 0 V over the PRBS7, in percent of the lane's
``model_eye_height_error_pct``  model_eye_height        1 %    inner eye height at the eye centre, in percent of the lane's
``model_wave_rms_pct``          model_wave              3 %    RMS difference of the pad waveforms over the 1010 burst and
                                                               the PRBS7 (bits 32 to 190), in percent of the lane's swing
``window_edge_misses``          window_edges (tt only)  0      codes at the trained window's edges whose errors in the
                                                               transistor lane disagree with the model
==============================  ======================  =====  ==========================================================

The two waveforms are placed by the bits that were sent. Bit *k* of the model crosses at *k* UI. The marker's first bit is bit 16, so bit *k* of the lane arrives at the receiver pads (*k* - 16) UI after the marker's first rising crossing there. Neither waveform is shifted to fit the other. The lane's swing is its settled one less its settled zero, each the mean over the middles of the last bits of runs of four or more equal bits. ``rawhide/lanecompare.py`` holds these measurements.

The window-edge runs are steps of the deskew code inside two lane transients of their own, which the lane bench runs beside its lane run at tt (``benches/lane.py --edges-at tt``) and bench ``lane_edges`` (``benches/lane.py --edges``) runs alone at any corner, one for each edge of the window that training found on the model, at the codes two outside and two inside that edge. Each transient starts at the trained code and sends the lane sequence's idle and marker, then PRBS7 to its end: one reference word at the trained code, then two settle words and five read words for each edge code, and one word after the last, 160 bits in all. The code pins come from PWL sources behind buffers and move 2.2 ns after the word clock edge that captures a code's first settle word, so the bits before the settle words are read at the old code and the line has about 7 ns to settle before the first read bit. Only the slicers are read. The marker and the reference word give each slicer's clock edge against the start of the bit that it reads at the trained code. A decision at an edge code is given the bit of the same slicer nearest to that place, which follows the sample for up to one UI, so a sample that has moved into the neighbouring bit reads every bit that differs from its neighbour as an error. An unsettled read or a bit that no decision reads is an error too. An outside code with no error in its 40 read bits, or an inside code with any, counts as a miss. If a slicer's clock edges spread by more than 25 ps (about two codes) over a code's read bits, the line has not settled and the bench fails. Where an outside code would leave 0 to 127 it is left out and the log says so.

The figures at the five corners below come from this code on the lane runs of the fresh-clone CI of commit 63be6a5 (schematic lane, model waveform from the params of the same run; the cells are unchanged since), and at tt also from a hand run of the bench (``benches/lane.py --params`` with the same params, trained code 69), which gave the same figures. The limits of the two new rows keep more than 10 % margin over the worst corner, 2.19 % at ss_hot for the waveform and 0.46 % at ff_cold for the height.

========  ====================================  ========================  ============
Corner    Waveform RMS (of the lane's swing)    Eye height, model, lane   Height error
========  ====================================  ========================  ============
tt        1.53 % (3.01 mV of 196.0 mV)          179.34, 179.88 mV         0.30 %
ss_hot    2.19 % (3.69 mV of 168.5 mV)          155.29, 154.84 mV         0.29 %
ff_cold   1.33 % (2.93 mV of 220.4 mV)          199.13, 200.05 mV         0.46 %
sf_cold   1.54 % (2.85 mV of 184.3 mV)          169.45, 169.82 mV         0.22 %
fs_hot    1.64 % (2.99 mV of 182.6 mV)          171.06, 171.51 mV         0.26 %
========  ====================================  ========================  ============

Hand copies of the tt params, each measured against the same tt lane run, show what the rows catch. The copies are files edited by hand, not settings of the model.

=============================  =========  ===========  ============  ============
Params                         Eye width  Width error  Height error  Waveform RMS
=============================  =========  ===========  ============  ============
as written by the block runs   0.9925 UI  1.80 %       0.30 %        1.53 %
steps and low level halved     0.9925 UI  1.80 %       50.15 %       22.53 %
steps three times slower       0.9216 UI  5.48 %       34.24 %       14.64 %
=============================  =========  ===========  ============  ============

At ss_hot the halved copy gives 49.9 % and 22.17 %.

The lane bench trains lane 0 on a copy of the params with the slicer offsets, noise and jitter at 0, because the transistor lane's transient has none of them. The window-edge runs of ``make lane-edges CORNER=tt`` on the model with the aperture, at code 68 in the window 48 to 89 trained on the model (schematic lane):

====  ==========================  ====================  =============  =========
Code  Place                       Sample moved (e, o)   Errors of 40   Model
====  ==========================  ====================  =============  =========
46    two outside the low edge    -247.6, -247.7 ps     20             agrees
50    two inside the low edge     -199.6, -199.8 ps     0              agrees
87    two inside the high edge    203.9, 203.8 ps       0              agrees
91    two outside the high edge   255.5, 255.5 ps       3              agrees
====  ==========================  ====================  =============  =========

The runs at the other corners and the one-code steps at ss_hot are listed in the project overview (rawhide-bond, Lane at tt).

Before the model took the aperture, the bench's earlier form (one lane run for each code, 64 read bits) trained to the window 46 to 90 at tt, and codes 44, 48, 88 and 92 read 28, 0, 0 and 12 errors. On those params with the model's seeded slicer offsets left in, the window was 47 to 89 and code 91 read no errors (one miss). On the release before, with the offsets left in, the window was 48 to 90 and codes 46, 50, 88 and 92 read 28, 0, 0 and 12 errors.

A hand copy of the tt params with both sampling instants moved by +100 ps trained on the model to code 77, window 57 to 98. Its edge runs were read against the lane run at code 69 above, which lies inside both windows, because the copy's own lane run at code 77 was stopped before its end. The lane read all 64 bits without an error at code 55, two codes outside the copy's low edge, and 29 wrong at code 96, two codes inside its high edge, so ``window_edge_misses`` is 2. Codes 59 (no errors) and 100 (29 errors) agreed with the copy. The four runs cost 952 to 1120 CPU seconds each, on KLU.

In the tt run above the two edge transients cost 584 and 590 CPU seconds (160 bits, 90.6 ns each, side by side), and the whole bench 1600 with its block runs (377) and training (40).

The row ``window_edges`` is judged at tt, where the lane bench runs the sweeps. Run them at any corner with ``make lane-edges CORNER=X``.

Budget
------

``rawhide/budget.py`` builds the pad voltage of a repeated PRBS7 by the same rule as the model (the settled level of the oldest bit plus the steps that still move), samples every bit at every phase on a 1 ps grid and averages the error probability over the bits. A test checks it against the model's own pad waveform. Noise and offset act on the voltage, and the slicer's aperture acts as in the model: a bit counts as an error where either end of the window, which closes at the sample, would decide it wrongly. Random jitter is convolved over phase, and the other deterministic timing terms are placed half early and half late, the worse counting at each phase. The budget builds its eye from the pad waveform, not from the model's decisions, so the aperture is charged once, in the place where the model puts it. The opening is as wide as with the aperture spread half early and half late, as before (0.768 UI on ``model/params/tt.txt`` and 0.637 UI on the ss_hot params of the run below, either way), and its centre lies half the aperture later. The slicer offset is taken with either sign and the narrower eye counts, because training centres the sample in the slicer's own eye. The margin is the width of the bathtub at a BER of 1e-12. Run it as ``python3 -m rawhide.budget PARAMS --plot bathtub.png``, or from a bench as ``budget.margin_from_file(params, workdir)``.

=============================  ===================================================================
Term                           Source
=============================  ===================================================================
ISI                            PRBS7 over the measured steps
Noise                          ``noise_rms_mv``
Random jitter                  ``jitter_rms_ps``
Offset                         the larger of 20 mV (the specification's rx_offset limit) and the
                               params' offsets
Deskew quantisation            half the largest code step of the corner tables
Residual between the chains    largest difference of ``clock_o - instant_o`` and
                               ``clock_e - instant_e`` over the codes
Forwarded clock DCD            25 ps, the specification's dcd limit
Slicer aperture                ``aperture_ps``, the slicer's integration time at the corner, a
                               window that closes at the sample
=============================  ===================================================================

==========================  ===============  =========================
Term                        Synthetic file   ``model/params/tt.txt``
==========================  ===============  =========================
Noise                       1 mV rms         0.455 mV rms
Random jitter               2 ps rms         1.010 ps rms
Offset, either sign         20 mV            20 mV
Deskew quantisation         6.0 ps           9.2 ps
Residual between chains     1.8 ps           2.2 ps
Forwarded clock DCD         25 ps            25 ps
Slicer aperture             30 ps            29.0 ps
Opening at 1e-12            396.0 ps         384.1 ps
Margin                      0.792 UI         0.768 UI
==========================  ===============  =========================

Both columns come from ``python3 -m rawhide.budget`` on the two files of this release (model). The tt file was written by the model bench's run at tt with the code rule of this release (``signoff sim signoff/phy.toml model --corner tt --samples 0``, schematic), whose own budget printed the same margin. In the earlier run at tt with the sum of the bits' weights as the code rule, the quantisation term was 19.3 ps, the residual 6.3 ps and the margin 0.740 UI.

Each margin is an estimate from these figures, not a measured error rate. With the code rule of this release the model bench at tt (schematic block runs) built tables whose largest step is 18.3 ps, against 17.6 ps in the deskew bench's sweep, and gave a quantisation term of 9.2 ps, where the earlier rule's false step of 38.6 ps (code 63 to 64) gave 19.3 ps.

What the model leaves out
-------------------------

- Supply noise, crosstalk and mismatch between lanes, apart from each lane's skew.
- The slicer's metastability and the shape of its integration window. A decision needs one sign
  over the window and is otherwise left to the offset and noise, where the slicer would weigh
  the two parts of the window.
- Data-dependent jitter of the clock path and any correlation of jitter between edges.
- The forwarded clock's duty-cycle error, which the budget assumes and the model does not apply.
- Any non-linearity of the pad waveform. Steps add linearly, and a transition starts from the
  settled level of the bit before the moving steps.
- The tails of steps that need more than 10 bits to settle within 0.01 mV, which the loader cuts
  and reports.
- Gaussian tails beyond about 3.5 sigma, because noise and jitter are drawn from a table of 4096
  values. A model run proves no low error rate.

Tests
-----

``tests/test_model.py`` runs ``tests/cases/lane_model_tb.sv`` in Icarus (and once in Verilator) and checks every received bit against the bit that the equations above put under its sample, samples 0.5 ps on either side of a crossing and of the aperture's 30 ps after it (errors only where the crossing lies inside the window), the codes where errors must appear at 27 C and 110 C, settling, the three faults, the sweep record against the received stream's own PRBS check and the crossings, the ``rck250`` period after code steps, clock gaps, the divider phase, the assertions and the loader's faults, and the pad waveform against its steps. ``tests/test_budget.py`` checks the bathtub against textbook Gaussian jitter (7.03 sigma a side at 1e-12), an analytic offset case with unequal edges in both orders, the deterministic spread, the residual between the chains against matched chains moved 20 ps apart either way, the aperture on ideal steps (12 and 37.5 ps come off the width, and half of each moves the centre later) and taken from the params (files of 29.0 and 40.6 ps give openings 11.6 ps apart, centres 5.8 ps apart), and missing or garbled files, among them one without ``aperture_ps``. ``tests/test_modelruns.py`` checks each reduction of the block runs on small inputs with known answers and on figures recorded from hand runs of the wake and noise runs at tt (``tests/cases/block_runs_tt.json``), and the model bench's resume figure on case logs trimmed from a recorded resume case (``tests/cases/model_resume``): the greatest count in either order, and no figure for a rate with a failing case or a case without a count. ``tests/test_modelparams.py`` checks the demultiplexer delay, the slicer's integration time, the window's noise bandwidth and the slew on synthetic waves, and that ``model/params/tt.txt`` holds every name and the rule codes that the generator writes.

Speed
-----

On this machine a 17-lane run of 128 codes with 24 words each (about 3200 words a lane) costs the model about 20 CPU seconds in Icarus 13 and 0.3 s in Verilator 5, whose compile of that testbench takes about 50 s. A 1 ms idle with every enable low costs the model under 1 CPU second in Icarus. The testbench's own clocks and pattern generators cost more than that during an idle.
