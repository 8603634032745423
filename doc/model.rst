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

where *t_k* is the crossing of bit *k*, ``step_1`` is ``step_rise_mv`` and ``step_0`` is ``step_fall_mv``. A step is 0 before its first point and holds its last value after its end. ``level(0)`` is ``level_low_mv`` and ``level(1)`` is ``level_low_mv`` plus the settled rising step. The decision is the sign of

::

   v(t) + offset + noise_rms_mv * g

with the lane's offset of that slicer and a seeded unit Gaussian *g*. The params give each slicer's offset as a magnitude (``offset_e_mv``, ``offset_o_mv``), and each lane model draws a sign for each slicer from its ``SEED`` and ``LANE``, apart from its noise generator, so the lanes of a testbench carry offsets of both signs.

Because every bit crossing lies on the steps' 1 ps grid, *v* depends only on the last few bits and the phase after the newest step began. At load the package tabulates *v* for every pattern of those bits (as many as the steps need to settle within 0.01 mV, 10 at most) and every integer phase, and checks the table against direct superposition at 997 points of a PRBS7. A sample then costs one table lookup and a linear interpolation.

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

Until ``settle_ns`` after ``tx_on``, ``clock_on`` and ``rx_on`` are all high, ``des_d`` carries seeded random words. A narrow lane (fault 2) moves each sample early or late at random by half of the noiseless PRBS7 eye width less 1.5 mean code steps, which leaves 1 to 3 passing codes. While ``tx_on`` and ``clock_on`` are both low nothing is captured, so a long idle costs almost nothing.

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
                                           until its drains' common mode has fallen by 0.35 V
==================================  =====  =======================================================================

Two figures of the model are not in the file. The 500 ps edge-swallow rule is an assumption whose reason is given under Clock, words and codes, and the slicer offsets' signs are drawn by each lane. The lane model reads ``aperture_ps`` but does not use it, because each decision is taken at one instant, and the budget charges it as the slicer's aperture. A params file without ``rck250_after_even_ps`` or ``aperture_ps``, or with a signed offset, is refused by both loaders, so that a file written before a figure existed fails rather than reads as zero.

The clock path is simulated at codes 0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112 and 127 (``modelparams.RULE_CODES``). Every other code is the delay at code 0 plus the weights of its set bits, a weight being the delay at code 2\ :sup:`k` less that at code 0. The model bench prints the rule's error at codes 48, 80, 96, 112 and 127 as ``rule_error_CODE_CHAIN_ps_TEMPERATURE``, and the deskew bench prints how far the rule lies from its own full sweep as ``rule_error_ps``.

Block runs
----------

``modelruns.block_runs(corner, workdir, netlist_text)`` makes every block run of a corner and returns the params, the source of each figure and the CPU seconds of each run. The model bench and the lane bench both call it. The clock path and the sampling-instant scan run at -20 C, at the corner's own temperature and at 110 C, and where the corner's temperature is one of the ends that run is taken once. Every other run is made at the corner's temperature.

Every block deck starts from a supply-ramped transient operating point with a 1 ns first step, ``optran 0 0 0 1n 400n 100n`` (``modelparams.POWER_UP``). The lane decks keep the 100 ps first step of ``lanedeck.POWER_UP``, with which the lane's clock path runs first found their operating point at sf_cold. On the block decks the 100 ps step cost up to 60 CPU seconds a deck and gave the same params.

==============================  ==================================================================  ============
Run                             Deck and measured span                                              CPU s at tt
==============================  ==================================================================  ============
clock path, each temperature    clockpath deck at the 13 rule codes, 37 ns at tt                    119 to 128 each
source offset                   forwarded clock against the bench source, edges from 9 to 14 ns,    144
                                lane and bench lines at code 127, edges from 5 to 10 ns
sampling instants, each         data edge against the slicer clocks at offsets of -9 to 45 ps in    90 to 103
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

The figures are reduced by plain functions of ``rawhide/modelruns.py`` that take the run results, so that each can be tested on recorded inputs: ``check_temperature`` (the delay at code 0 must grow from cold to hot with the corner between, in both chains), ``rule_tables``, ``settle_worst`` (the latest part of the wake runs), ``noise_sum``, ``jitter_sum``, ``slicer_offsets`` and ``assemble_params``.

Noise, jitter and the word clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The receiver's noise is its output noise from .noise over 10 MHz to 20 GHz, referred to the pad by its gain at 10 MHz. The slicer cannot be run in .noise as it is, because in reset it passes no signal and in evaluate it regenerates. The noise deck therefore copies the slicer's tail, input pair and bleed from the cell, holds the pair's drains at the supply less half of 0.35 V, sets its gates to the receiver's output common mode from a first operating point, and takes the input-referred noise density of the pair's differential drain current from 10 MHz to 200 GHz. A slicer integrates its input from the clock edge until its drains' common mode has fallen by about the threshold of the latch's NMOS pair, 0.35 V (``modelparams.INTEGRATION_DROP``), which a short transient of the whole slicer on the receiver's common mode measures. The density is weighted by the box window of that integration time, |sinc(f T)|\ :sup:`2`, which passes white noise over 1/2T, and the result is referred to the pad by the receiver's gain. The model's ``noise_rms_mv`` is the receiver's and the slicer's noise in quadrature.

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

Budget
------

``rawhide/budget.py`` builds the pad voltage of a repeated PRBS7 by the same rule as the model (the settled level of the oldest bit plus the steps that still move), samples every bit at every phase on a 1 ps grid and averages the error probability over the bits. A test checks it against the model's own pad waveform. Noise and offset act on the voltage, random jitter is convolved over phase, and the deterministic timing terms are placed half early and half late, the worse counting at each phase. The slicer offset is taken with either sign and the narrower eye counts, because training centres the sample in the slicer's own eye. The margin is the width of the bathtub at a BER of 1e-12. Run it as ``python3 -m rawhide.budget PARAMS --plot bathtub.png``, or from a bench as ``budget.margin_from_file(params, workdir)``.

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
Slicer aperture                ``aperture_ps``, the slicer's integration time at the corner
=============================  ===================================================================

==========================  ===============  =========================
Term                        Synthetic file   ``model/params/tt.txt``
==========================  ===============  =========================
Noise                       1 mV rms         0.455 mV rms
Random jitter               2 ps rms         1.010 ps rms
Offset, either sign         20 mV            20 mV
Deskew quantisation         6.0 ps           19.3 ps
Residual between chains     1.8 ps           6.3 ps
Forwarded clock DCD         25 ps            25 ps
Slicer aperture             30 ps            29.0 ps
Opening at 1e-12            396.0 ps         369.9 ps
Margin                      0.792 UI         0.740 UI
==========================  ===============  =========================

Both columns come from ``python3 -m rawhide.budget`` on the two files of this release (model). The tt file was written by the model bench's run at tt (``signoff sim signoff/phy.toml model --corner tt --samples 0``, schematic, 1265 CPU seconds for all block runs on a loaded machine), whose own budget printed the same margin. Its figures are those of the run before it, apart from the new ``aperture_ps``, and the 1 ps less of aperture than the 30 ps assumed before widens the opening by 0.9 ps.

Each margin is an estimate from these figures, not a measured error rate. In the tt table the largest code step (38.6 ps, code 63 to 64) comes from the rule for codes between the measured ones, so the quantisation term there is larger than the deskew bench's own steps would give.

What the model leaves out
-------------------------

- Supply noise, crosstalk and mismatch between lanes, apart from each lane's skew.
- The slicer's aperture and metastability, because each decision is taken at one instant. The
  budget charges the aperture, the model does not.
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

``tests/test_model.py`` runs ``tests/cases/lane_model_tb.sv`` in Icarus (and once in Verilator) and checks every received bit against the bit that the equations above put under its sample, the codes where errors must appear at 27 C and 110 C, settling, the three faults, the sweep record against the received stream's own PRBS check and the crossings, the ``rck250`` period after code steps, clock gaps, the divider phase, the assertions and the loader's faults, and the pad waveform against its steps. ``tests/test_budget.py`` checks the bathtub against textbook Gaussian jitter (7.03 sigma a side at 1e-12), an analytic offset case with unequal edges in both orders, the deterministic spread, the residual between the chains against matched chains moved 20 ps apart either way, the aperture taken from the params (files of 29.0 and 40.6 ps give openings 11.6 ps apart), and missing or garbled files, among them one without ``aperture_ps``. ``tests/test_modelruns.py`` checks each reduction of the block runs on small inputs with known answers and on figures recorded from hand runs of the wake and noise runs at tt (``tests/cases/block_runs_tt.json``), and the model bench's resume figure on case logs trimmed from a recorded resume case (``tests/cases/model_resume``): the greatest count in either order, and no figure for a rate with a failing case or a case without a count. ``tests/test_modelparams.py`` checks the demultiplexer delay, the slicer's integration time, the window's noise bandwidth and the slew on synthetic waves, and that ``model/params/tt.txt`` holds every name and the rule codes that the generator writes.

Speed
-----

On this machine a 17-lane run of 128 codes with 24 words each (about 3200 words a lane) costs the model about 20 CPU seconds in Icarus 13 and 0.3 s in Verilator 5, whose compile of that testbench takes about 50 s. A 1 ms idle with every enable low costs the model under 1 CPU second in Icarus. The testbench's own clocks and pattern generators cost more than that during an idle.
