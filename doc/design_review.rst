Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic, and fixed. A second
reading of the plan and the specification added the cases S1 to S3. This table keeps every finding
with the run that covers it now. A finding marked open has no run yet, and its part stands in
``signoff/pending``.

Severity: critical means the lane cannot work or a row cannot be met; major means a row is at risk
or a large rework; minor means a budget or a description was wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - The sampling phase was placed from the deskew delay and a data delay only. The clock
       receiver under its 17-line load, the slicer's sampling instant and the separate edges of
       the two slicers were missing, so a code centred in the model sampled at the edge of the
       transistor eye.
     - The model's block runs (``rawhide/modelruns.py``) measure the clock path from the pad to
       each slicer clock pin, with the receiver's load and the forwarded clock's own
       transmitter, and both slicers' sampling instants referred to the pad for both edges, at
       -20 C, the corner's temperature and 110 C. The logic trains on that model and the
       transistor lane runs at the trained code.
     - lane bench at every corner: the model's clock path and sample
       (``model_clock_path_e_ps``, ``model_sample_offset_e_ps``) beside the lane's
       (``lane_clock_path_e_ps``, ``sample_offset_e_ps``) and their differences
       (``clock_path_model_error_e_ps``). The sample difference uses the model's own instant on
       both sides, so it is a log line and no check (M3 below); row ``window_edges`` compares
       the sampling point on transistors.
   * - R2
     - major
     - The model had no pad waveform, so its eye width could not be compared with the transistor
       eye.
     - The model superposes the measured rising and falling steps on a 1 ps grid
       (``model/pad_wave_tb.sv``, ``rawhide/padwave.py``) and measures the waveform with the
       same eye routine (``rawhide.measure.eye``) as the lane bench.
     - ``tests/test_model.py`` (a lone edge returns the step, a 1010 pattern crosses one UI
       apart, swapped steps are caught). The model's PRBS7 pad eye at tt is 0.992 UI against
       the transistor lane's 0.975 UI. The lane bench prints the model's eye width on the same
       bits beside the lane's and ``eye_width_error_pct`` (row model_eye_width), 1.43 to 1.92 %
       at the five corners in hand runs.
   * - R3
     - major
     - Two slicers on opposite edges of one clock drift apart with the PMOS and NMOS edge skew.
     - Two matched deskew chains under one code, each slicer on the rising edge of its own chain.
     - deskew bench, figure ``residual_ps`` (5.0 to 6.0 ps at tt, ff_cold, sf_cold and fs_hot in
       the first sign-off run; ss_hot is open with the line); lane bench.
   * - R4
     - critical
     - After a 1 ms idle the clock path drifts by about 12 codes, and a 6-bit line had no room
       to follow.
     - 7-bit line, range of one UI plus twice the drift, training keeps the window farthest from
       both ends, outward search on resume.
     - deskew bench (``range_ps``); the logic bench's resume cases (full and half rate, drift
       from -20 to 110 C and back over a 1 ms idle) and the model bench's rows resume_full and
       resume_half at every corner, with the drift measured at that corner (214 to 215 word
       clocks at both rates in hand runs of the model bench).
   * - R5
     - major
     - A repair map known only to the receiving die left the sending die on the dead lane.
     - Sideband message port with acknowledgement and time-out, one logic instance per die in
       the bench.
     - logic bench (``benches/logic.py``), cases dead_lane, narrow_lane, two_bad_lanes,
       lost_repair and spare_fails; rows logic_failures and logic_cases.
   * - R6
     - critical
     - At sf_cold a pair whose gates sit at the 0.6 V line common mode has no gain or no tail
       voltage.
     - Every stage at the line common mode shifts its inputs up first, and each bench prints
       the tail Vds and gm/Id of its input pairs.
     - driver_dc, rx_offset and deskew benches print the tail Vds and gm/Id lines.
   * - R7
     - major
     - The common-mode loop with slow poles missed Scc11 at tt and ff_cold.
     - Gm 30 to 50 mS with a constant-gm bias, non-dominant poles at 2.7 GHz or above, fast
       trim sources beside the main sources.
     - driver_ac bench, row scc11 (met at all five corners, -10.16 dB at ss_hot). The loop itself
       misses the plan's budget: Gm 26 to 53 mS and 56 to 96 degrees of lag at 1 GHz, with a
       12 pF tap (block document of txdrv).
   * - R8
     - major
     - A 6-bit line could not give both the ss_hot step and the ff_cold range.
     - 7 code bits.
     - deskew bench, rows deskew_step and deskew_range, met at four corners. At ss_hot the line
       loses its clock above code 123, which is open.
   * - R9
     - major
     - The logic-analog boundaries had no defined edges.
     - ser8 captures one ck250 period after the logic launches, the demultiplexer changes on the
       falling edge of rck250, por resets txclk and the demultiplexer divider.
     - lane bench (the logic's launch and capture flip-flops are standard cells on those edges).
       The slack rows are open until the flow exists.
   * - R10
     - major
     - The CPU budget counted only the lane.
     - Lane runs start from the operating point, rx_offset bisects, and CPU seconds are recorded
       for every bench.
     - README, table of CPU seconds and the wall time of CI. The lane costs about 9 CPU seconds a
       bit rather than one, the deskew bench 15 to 18 CPU minutes a corner, and the block runs of
       the model and lane benches 667 to 939 CPU seconds a corner against the aim of about 600.
       The long logic and model runs use Verilator, and no planted fault reruns the transistor
       lane.
   * - R11
     - major
     - The swing was sized for a channel resistance that a 2 dB line cannot have.
     - The channel's R and C are settled first (25 ohm per line) and the driver current is set
       for 150 mV on the resulting 60 ohm load.
     - channel bench (rows channel_loss and channel_pulse); driver_dc and lane (vod).
   * - R12
     - major
     - One driver deck could not give both Scc11 and the mismatch rows.
     - Two decks, driver_dc with the lane's load and driver_ac with 50 ohm ports at 0.6 V.
     - driver_dc and driver_ac benches.
   * - R13
     - minor
     - The timing budget left out the forwarded clock's DCD and one edge of the offset.
     - Budget rewritten.
     - ``rawhide/budget.py`` counts the offset on both edges of the eye, the forwarded clock's
       DCD (25 ps, the specification's limit), the deskew quantisation, the chains' residual and
       an assumed 30 ps of slicer aperture; stretch row margin_1e12 from the model bench at every
       corner in the model bench.
   * - R14
     - minor
     - Wake raised an enable that no block had.
     - Each block's own ``en`` is driven by the logic.
     - Every cell has its own ``en`` port, and the logic drives ``txdrv_en``, ``fwd_en``,
       ``rx_en`` and ``clkrx_en``. The logic bench's resume cases check that every enable is low
       and every code unchanged through the idle.
   * - S1
     - major
     - Each lane finds its bit slip from one training word, which fixes its position only within
       16 bits. Two lanes can lock a whole word apart while every per-lane PRBS check passes.
     - After bit slip, one marker word is sent on all lanes together and each receive FIFO's
       read position is set so that the markers coincide. The logic bench compares whole
       16-lane words after training, repair and resume.
     - logic bench: every training and resume case compares whole 16-lane words (every lane the
       same word in the same word clock), and case divider_phase starts the lanes' dividers out
       of phase.
   * - S2
     - major
     - With a separate oscillator on each die the receive FIFO gains or loses a word every 80 us
       at 100 ppm and overflows after about 0.3 ms.
     - Both dies' 1 GHz clocks must come from one reference. The datasheet states it together
       with the phase wander that the FIFO absorbs, and the two-die bench runs with an arbitrary
       phase and that wander.
     - logic bench: die B's clocks run at a seeded phase to die A's with 250 ps of wander in every
       case, and case fifo_wander runs the 4 ns that the logic's block document states, every word
       of one wander period compared.
   * - S3
     - major
     - The resume budget had no time for sideband messages, and no message ended the training
       pattern, so the first data words could be lost.
     - A maximum sideband latency is specified and counted in the resume rows. One wake message
       starts an agreed schedule on both dies, and an in-band marker precedes the first data
       word.
     - The logic's block document states a maximum one-way sideband latency of 16 word clocks.
       The resume cases run with it in both directions and count from the wake message, and case
       sideband_latency checks it after a repair.

Review of the first lane
------------------------

The first transistor lane was reviewed after it landed, with decks and scripts written apart
from the project's benches. Its findings are kept here with the fix and the run that covers each
now. The sign-off run named below is ``signoff run`` of ``signoff/phy.toml`` and
``signoff/crossed.toml`` as ``.ci/run`` calls them in a fresh clone (README, Results).

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - critical
     - The driver's reference amplifier lost its headroom when hot: 296 mV of common-mode error
       and 35 mV of VOD at ff, 110 C, 1.26 V, and 417 mV with 9 mV at sf, 110 C, 1.26 V. No
       locked corner combines hot with the high supply.
     - The amplifier drives an NMOS gate and ``ref_p`` hangs on a PMOS diode, so both pair
       drains sit one NMOS Vgs above ground at every supply and temperature.
     - Rows ``crossed_vcm``, ``crossed_vod``, ``crossed_powerup_vcm``, ``crossed_powerup_vod``
       and ``crossed_powerup_state`` of ``signoff/crossed.toml`` at 16 crossings; rows vcm, vod,
       vcm_mismatch and vod_mismatch of ``signoff/phy.toml``.
   * - L2
     - major
     - Scc11 was -10.16 dB at ss_hot and -8.91 dB with rppd at wcs and cap_cmim at bcs, with no
       margin for the layout's wiring.
     - Tap capacitor 10 pF, 4 pF across the tap sense shift so that the OTA sees the tap at
       1 GHz, a fold mirror at minimum length, and each loop diode's gate behind an rppd
       resistor, which peaks the fold and trim nodes. Worst -11.93 dB at the crossings and
       -12.39 dB at the locked corners (schematic). The loop's Gm at the slow corners still
       misses the plan (``signoff/pending``).
     - Row scc11 of ``signoff/phy.toml`` (extracted driver), row ``crossed_scc11`` of
       ``signoff/crossed.toml`` (schematic), and ``scc11_extracted`` of ``signoff/driver.toml``
       on the netlist with wire resistance, which keeps 0.47 dB at ss_hot
       (``txdrv_wire_resistance`` in the open items).
   * - L3
     - critical
     - clkrx gave 41.7 % duty at ss_hot, and the deskew line lost the slicer clock from code
       124 up, with a 37 ps step at code 119 to 120.
     - The enable gate sits after each converter, footed keepers make the two converters and
       the two rails complementary, and each output is driven by two inverters at equal
       fan-out. Duty 49.1 to 51.6 % and a high phase of 505 ps or more at code 127 at every
       corner and crossing.
     - Rows deskew_step and deskew_range of ``signoff/phy.toml`` at the five corners; rows
       ``clock_ckp_duty``, ``clock_ckn_duty``, ``clock_clke_high``, ``clock_clko_high``,
       ``crossed_deskew_range`` and ``crossed_deskew_carry_step`` of ``signoff/crossed.toml``.
   * - L4
     - critical
     - The whole lane found no operating point at sf_cold and only by source stepping at tt,
       because nodes held only by leakage stopped gmin and source stepping.
     - Complementary bench clocks, a supply-ramped transient operating point (``optran``) ahead
       of every lane-level deck at every corner, code pins held from time zero, keepers on
       ser8's retiming outputs and a bleed on the slicer tail.
     - Lane rows at sf_cold in the sign-off run; row ``dcd_crossed`` at ss_cold, where tx_dcd
       had no operating point before the ser8 keepers.
   * - L5
     - critical
     - The eye routine split samples by their sign, so a closed eye passed both eye rows.
     - ``rawhide.measure.eye`` takes the sent bits and their arrival time, and a closed eye
       reads zero width and a height of zero or less.
     - ``tests/test_measure.py`` (wrong-sign bits, a stuck pad, an arrival off by half a UI or
       more); rows eye_height and eye_width.
   * - L6
     - major
     - ``bits`` always printed 127 and errors in the 1010 burst were not counted.
     - The compare covers the burst and the PRBS (159 bits), counts an unsettled or missing
       bit as an error and prints the settled bits compared.
     - ``tests/test_lane.py``; rows prbs and prbs_bits.
   * - L7
     - major
     - Seven one-line changes of the lane bench and the clock path code passed the whole test
       suite, and two tests could not fail.
     - A test that fails on each of the seven, the two tests replaced, and further one-line
       changes tried on every measurement (more than a hundred in all) each caught.
     - ``tests/test_lane.py``, ``tests/test_clockpath.py``, ``tests/test_measure.py``,
       ``tests/test_spice.py``, ``tests/test_datapath.py``, ``tests/test_lanecode.py``.
   * - L8
     - major
     - The sampling point was planned from one slicer and one edge and a bench clock source, and
       the lane sampled 31 to 57 ps after the eye centre against a plan within 3 ps.
     - A fine clock path run sent the forwarded clock through its own ser8, txdrv and
       channel with the lane's loads (now the model's block runs do), and the instants come from both slicers and both edges
       clocked through the deskew line. The cause of the old difference was the receiver's
       delay on the real pad waveform (44 ps) less the data eye's own offset (8 ps).
     - The lane now runs at the code trained on the model, whose block runs measure the clock
       path through the forwarded clock's own transmitter and both slicers' instants. Each
       slicer's ``sample_offset`` from the eye centre, and row ``window_edges`` (M3 below).
   * - L9
     - minor
     - CI took 51 minutes, the deskew bench 35 to 45 CPU minutes a corner and the lane 7 CPU
       seconds a bit.
     - The deskew bench runs one ngspice at a time with per-bit code windows (15 to 18 CPU
       minutes a corner). The lane's plan costs more than before (the forwarded clock's own
       transmitter in the fine run), and the lane transient stays near 9 CPU seconds a bit.
     - README, CPU table and the wall time of CI. The 30-minute aim is not met
       (``signoff/pending``, ``cpu_aims``).
   * - L10
     - critical
     - CI ended SIGNOFF FAIL in a fresh clone on another machine: the project's own 3600 s
       wall-clock time-out stopped the lane while the deskew bench ran four ngspice processes
       inside one signoff job. The deskew bench at ss_hot stopped at "code 28".
     - No wall-clock time-out of the project's own, one ngspice process per bench job, each
       run's CPU from its own child. "Code 28" was code 124, window 28 of the fourth part, the
       same loss of the clock as L3; errors now name the code itself.
     - ``.ci/run`` in a fresh clone; ``tests/test_spice.py`` and ``tests/test_clockpath.py``.

Review of the logic
-------------------

The logic and the lane model were reviewed after they landed. The RTL was read and run in a copy
with one-line changes and with cases added to the two-die testbench. The findings on the logic
are kept here with the fix and the case of the logic bench (``benches/logic.py``) that covers
each. Each planted bug named below is a patch in ``tests/cases/mutations``, which
``tests/test_logic_mutations.py`` applies to a copy of the logic before it runs the named cases.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - major
     - A die with both sides enabled fed one repair map to both muxes, the receive map when
       rx_enable was set. After REPAIR_MAP for lane 5 it kept sending the spare's own PRBS, and
       the partner delivered wrong data on lane 5 with no error.
     - Each die holds a send map, committed when REPAIR_MAP arrives, and a receive map, set in
       the repair state. REPAIR shows both.
     - Case both_sides (both sides of both dies enabled, a second set of lane models from die B
       to die A, lane 5 dead one way and lane 9 the other, whole words compared both ways);
       check spare_follows in every repair case. Planted bugs repair_map_shared (caught by
       both_sides) and repair_map_late (caught by spare_follows).
   * -
     - minor
     - With G1: the receiving die set its map before REPAIR_MAP was sent, and the sending die
       committed at frame position 7 with marker frames off. A retrain while a message waited
       could let the old message's ACK stand for the next one.
     - The send map is committed as REPAIR_MAP arrives, ahead of its ACK and so ahead of the
       marker frames; the block document states why neither map needs a marked word. The
       sideband port holds the next message until a given-up message's ACK or its time-out.
     - Check spare_follows; case retrain_pending with check sideband_order.
   * - G2
     - major
     - Resume took 265 word clocks at half speed with PRBS31, because each probe slot held four
       words of checker history.
     - Every resume runs on PRBS7, named in the WAKE message; a fallback returns to the trained
       pattern.
     - Cases resume_prbs15_full, resume_prbs15_half, resume_prbs31_full and
       resume_prbs31_half beside the four PRBS7 cases, and row ``resume_worst`` on
       ``resume_worst_word_clocks``. Planted bug prbs31_history (caught by
       resume_prbs31_half).
   * - G3
     - major
     - The error cases allowed twice TIMEOUT and more, so a time-out compared with twice its
       value passed. One TIMEOUT served every state, only the alignment's ever fired, and resume
       could run 8192 word clocks.
     - Eight TIMEOUT registers, one a state, with a stated bound; the resume's (248 word
       clocks, counted from its WAKE) falls back to full training. The testbench times each
       error from the entry of the state that raised it and checks its reason and state.
     - Cases timeout_wake, timeout_clock_check, timeout_sweep, timeout_repair, timeout_align,
       timeout_data_start, timeout_idle and timeout_resume; the tighter bounds of no_clock,
       two_bad_lanes, lost_repair, spare_fails and lane_and_spare_dead. Planted bug
       timeout_width (caught by timeout_wake) and the planted fault state_timeout_width of
       ``signoff/benches/faults.toml``.
   * - G4
     - major
     - narrow_lane left no passing code at all, so a window of any width passed every case.
     - Fault 3 of the lane model lets exactly a band of codes pass.
     - Cases window_three_codes (repaired) and window_four_codes (kept, the band as its
       window). Planted bug window_width (caught by window_three_codes).
   * - G5
     - minor
     - Inverting the half-speed sample choice passed train_half and resume_half.
     - The testbench works out every lane's window, sample choice and code from the lane
       model's record of the sweep and compares them with the LANE registers. The check found
       that the sweep read the window trackers one word clock early, which left out a window
       that closed at code 127; the sweep now reads them after the last result.
     - Check model_windows after every training. Planted bug sample_choice (caught by
       train_half).
   * - M2
     - critical
     - The resume search was never needed: the model's drift kept every code 8 to 19 codes
       inside its window, and with the search's result dropped every resume case passed.
     - The search reaches 28 codes below to 26 above the kept upper edge at full rate (43 and
       44 at half speed) and takes the run nearest the kept edge.
     - Cases resume_drift_full_hot, resume_drift_full_cold, resume_drift_half_hot and
       resume_drift_half_cold (the model's drift scaled to 280 ps at lane 0's kept code) and
       resume_skew_step (a lane's skew stepped by half a UI in idle), each checking that the
       resumed code moved toward the new window's centre; case lane_dies_in_idle;
       ``tests/test_resume_search.py``. Planted bug search_result_dropped (caught by
       resume_skew_step and resume_drift_full_hot).


Review of the lane model
------------------------

The lane model was reviewed after it landed. The model was run with edited params files, 73
one-line changes were made to the measurement code, and ``.ci/run`` was run in a fresh clone.
The findings are kept here with the fix and the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - major
     - The eye-width comparison could not fail. At 0 V the pad eye is near 1 UI for any open
       eye, so a model with half the swing gave the same 0.9925 UI (1.79 % from the lane's
       0.975 UI).
     - The lane bench compares the model's pad waveform with the lane's over the 1010 burst and
       the PRBS7, lined up by the bits sent and the marker's measured arrival, as the RMS
       difference in percent of the lane's settled swing, and compares the inner eye heights.
     - Rows ``model_wave`` (at most 3 %) and ``model_eye_height`` (at most 1 %) at every
       corner beside the locked ``model_eye_width``. On the lane runs of the five corners they
       read 1.33 to 2.19 % and 0.22 to 0.46 %. A copy of the tt params with half the swing
       reads 22.53 % and 50.15 %, one with three times slower steps 14.64 % and 34.24 %
       (``rawhide/lanecompare.py`` on the tt lane run). ``tests/test_lane_compare.py``.
   * - M3
     - critical
     - The lane's sampling point was formed as its clock edge less the model's own sampling
       instant, so the instant cancelled: moving the model's instants by +100 or -150 ps left
       ``sample_model_error`` at 8.02 ps.
     - The window-edge bench steps the transistor lane's code two codes outside and two codes
       inside each edge of the window trained on the model (one 160-bit transient for each edge,
       40 PRBS7 bits read at each code), reads every bit as its slicer reads it at the trained
       code and counts the codes that disagree with the model. Sign-off runs it at tt, and
       ``make lane-edges CORNER=...`` at any corner. The old sample difference is a log line.
     - Row ``window_edges`` (0 misses, tt). On the previous release's params (window 48 to 90)
       codes 46 and 92 read 28 and 12 errors of 64 and codes 50 and 88 none. A copy of those
       params with both instants moved by +100 ps trained to the window 57 to 98 and gave 2
       misses (code 55 with no errors, code 96 with 29). Lane 0 carried the seeded mismatch
       offsets of the slicers, which the nominal transistor lane has not, and with them the
       window 47 to 89 let code 91 pass (1 miss). The lane bench now trains on a copy of the
       params with the offsets, noise and jitter at 0 (``tests/test_lanecode.py``), and
       ``make lane-edges CORNER=tt`` gave the window 46 to 90 with codes 44, 48, 88 and 92 at 28,
       0, 0 and 12 errors, 0 misses. On the model with the slicer's aperture the bench at tt
       trained to the window 48 to 89, and codes 46, 50, 87 and 91 read 20, 0, 0 and 3 errors of
       40, 0 misses, as did ss_hot, ff_cold, sf_cold and fs_hot (schematic).
       ``tests/test_lane_compare.py``.
   * - M4
     - major
     - Figures of the params file were constants where block runs were claimed: the
       demultiplexer's timing (840 ps at every corner), the slicer's noise (0.5 mV) and offsets
       (plus and minus 10.7 mV for every lane and corner), the jitter of clkrx alone and the
       wake settling at code 64 only.
     - The demultiplexer's word clock delay, the slicer's noise (.noise of its input pair and
       tail weighted by its measured integration window), a deskew line stage's jitter and the
       wake of the line at code 127 come from block runs at the corner; the slicer's measured
       integration time is the budget's aperture. The offsets are the worst magnitudes of the
       rx_offset row's 30 mismatch samples at tt with signs seeded per lane, and the 500 ps
       edge-swallow rule is stated as an assumption, both in the model document.
     - The model bench's figures at each corner; ``tests/test_modelruns.py``,
       ``tests/test_modelparams.py``, ``tests/test_model.py``.
   * - M5
     - minor
     - The committed ``model/params/tt.txt`` held 11 rule codes where the generator wrote 13,
       and the README said that the lane did not yet run on the trained code.
     - The file is written again by the model bench at tt, and the README corrected.
     - ``tests/test_modelruns.py`` checks that the committed file holds every name and rule
       code that the generator writes; the logic bench runs on it.
   * - M6
     - major
     - The model built every code as code 0 plus the weights of its set bits, up to 69.7 ps off
       the deskew sweep (code 127 at ss_hot), with a false 38.6 ps step from code 63 to 64 at
       tt that the budget charged as quantisation, and the model's clock path 11 to 14 ps short
       of the lane at sf_cold and ff_cold. A true jump of 558 ps of the planted deskew fault
       was taken for a lost edge and stopped the model bench at ss_hot.
     - The rule takes each multiple of 16 as measured, adds the low bits' weights, a pair term
       scaled to meet code 15 and a term for bits 3 and 4 together from codes 112 and 127
       (``modelparams.code_rule``, code 15 added to the clock path runs). The clock path run
       compares each code with the delay that the codes measured before it give, so a true jump
       is followed and only an edge missing from its window is an error.
     - Row ``deskew_rule_error`` (the rule built from the deskew bench's own sweep, at most 0.5
       of the largest step; 0.197 at tt in a deskew bench run, 0.15 to 0.28 offline on the
       five recorded sweeps). The planted fault ``tests/faults/deskew_c5_half_units.patch`` fails
       row resume_half at tt, ss_hot, sf_cold and fs_hot in hand runs of the patched model
       bench, none of them stopped; its ``[[fault]]`` entry is open for CI time
       (``signoff/pending``). ``tests/test_modelparams.py``, ``tests/test_clockpath.py``.
   * - T1
     - major
     - The model bench added a failing resume case's count to ``resume_*_word_clocks``, and
       taking the least count instead of the worst passed every test.
     - A failing case or one without a count leaves its rate's figure out, so the row fails,
       and the greatest count is taken (``logicsim.worst_resume``).
     - ``tests/test_modelruns.py`` on trimmed case logs in both orders, with a failing case, a
       missing count and unequal counts.
   * - T2
     - major
     - Twenty of 73 one-line changes of the measurement code passed the whole suite, four tests
       could not fail, and nothing ran the figure code of the lane, model and logic benches.
     - The block runs' reductions are plain functions with known-answer tests, the four tests
       are rewritten, the logic bench's figures come from one tested function, and the new
       comparison code has its own tests.
     - A sweep of 1137 one-line changes of ``measure``, ``lanemeasure``, ``spice``,
       ``padwave``, ``datapath``, ``channel`` and the figure code of the lane and logic
       benches left 57 survivors (227 before), each in a message, a plot, unused code, a
       rounding guard or a default folder. 21 changes of the block runs' reductions, 24 of the
       comparison code and the changes of the code rule listed in the design notes are each
       caught by a named test.
   * - T3
     - major
     - NaN in the lane's data traces read as a settled 0, and a raw file with no points raised
       IndexError instead of the bench's own error.
     - ``spice.read_raw`` refuses a file with no points, a cut-short file and a time axis that
       runs back, and a missing or non-finite trace raises ``SpiceError``; the lane
       measurements check every trace they use. Every bench catches the error and exits with
       its own message.
     - ``tests/test_raw_input.py`` on raw files that ``tests/cases/make_lane_raw.py`` writes for it,
       ``tests/test_spice.py``, ``tests/test_measure.py``.

Review of the driver at the crossings
-------------------------------------

The driver's schematic was swept at the sixteen crossings before it is drawn, and three faults
were found that the layout would freeze. Each row below gives the fix and the run that covers
it. The figures are from ``driver_dc``, ``driver_ac`` and ``driver_tran`` run one at a time at
the five corners and the sixteen crossings on the schematic with both fixes in.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - The tap needed 20 pF against the specification's about 10 pF. With 10 pF, Scc11 was
       -7.72 dB at ss_cold_rwcs_cbcs, because the fold mirror's pole and the trim nodes lagged
       the loop by 109 degrees at 1 GHz.
     - Tap at 10 pF, the fold mirror at minimum length, and each loop diode's gate behind an
       rppd resistor. Worst Scc11 -12.85 dB (ss_cold_rwcs_cbcs), loop lag 7.9 to 37.5 degrees
       at 1 GHz. The loop Gm at the slow corners still misses the plan (``txdrv_loop_budget``).
     - Row scc11 of ``signoff/phy.toml`` and row ``crossed_scc11`` of
       ``signoff/crossed.toml``. ``make loop-check`` prints the loop gain broken at the CMFB's
       tap input (``tests/test_loopgain.py``).
   * - D2
     - major
     - At ss_cold_rbcs_cwcs the upper current source and its trim ran in triode (Vsd 124 mV
       against 204 mV of Vdsat), the predriver's sink at ss_hot too, and VOD fell to 118.8 mV.
     - PMOS switches 280 um with their well on the source node, low-overdrive sinks, the
       predriver tail on its own diode, and the fixed sources re-centred. VOD 121.1 to
       169.3 mV, and at least 7.6 mV above vdss for the upper source and 8.7 mV for the sink.
       That margin is thin for layout and mismatch (``vod_margin``).
     - ``driver_dc`` prints ``headroom_upper_mv``, ``headroom_lower_mv``,
       ``headroom_sink_mv`` and ``headroom_reference_tail_mv``, held at 0 or more at every
       crossing by rows of ``signoff/crossed.toml``.
   * - D3
     - minor
     - The reference amplifier's tail ran in triode (Vsd 163 mV against 286 mV at
       ss_cold_rbcs_cwcs, 5.8 uA against its comment's 8 uA).
     - The tail copies a weak-inversion PMOS diode. It keeps 60.6 mV above vdss at
       ss_cold_rbcs_cwcs and carries 8.5 uA at tt.
     - ``headroom_reference_tail_mv`` of ``driver_dc`` and its row in
       ``signoff/crossed.toml``.

Review of the model's sampling point and CI time
------------------------------------------------

The landed logic and model were reviewed again with edited params files, the window-edge runs at
the corners and a fresh-clone ``.ci/run``. Two findings concern where the model samples, and one
the CPU time of CI. The figures of M6 and M7 are from the window-edge bench (``make lane-edges``)
on the schematic lane, trained on the model.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M6
     - critical
     - With ``instant_e_ps`` and ``instant_o_ps`` moved by 100 ps either way, model_wave,
       model_eye_height and model_eye_width stayed met, because the instant never reaches the
       pad waveform, and prbs passed, because the moved model trained to a code inside the
       transistor lane's window. Only the window-edge runs saw the instant, and they were out of
       sign-off.
     - The window-edge runs are two lane transients after one power-up, each stepping the code
       pins through the codes two outside and two inside one edge of the trained window, and
       the lane bench runs them in sign-off beside its lane run at tt.
     - Row ``window_edges`` at tt. The bench run by hand on params with both instants 100 ps
       later or earlier read 2 misses each (design notes, Sampling instants moved by 100 ps).
   * - M7
     - major
     - At ss_hot codes 47, 51, 76 and 80 read 28, 8, 0 and 13 errors where the model's window
       was 49 to 78, so the lane's low edge lay at least 3 codes inside the model's, which no
       shift of the instants or clock tables can fit.
     - The model decides over the slicer's aperture, a window of ``aperture_ps`` that closes at
       the sampling instant, and the budget places the aperture in the same way. At ss_hot the
       model's window became 52 to 77, and one-code steps put the lane's low edge at code 52
       too (code 51 read 4 errors of 64, code 52 none).
     - Row ``window_edges`` at tt, and the edge runs at all five corners recorded in the
       README (0 misses at each). ``tests/test_model.py`` checks samples on either side of a
       crossing and of the aperture after it. One-code steps at ff_cold, read by hand against
       the next bit, put the early edge of the window that training did not take there two codes
       later than the model's, so ``window_edges_corners`` stays open.
   * - C1
     - major
     - The fresh-clone CI of the previous release took 5168 s and about 34,000 CPU seconds with
       the window-edge runs and the model's fault still left out, against a budget of 25,000
       that must leave room for the drawn driver and the flow.
     - The lane bench makes only the block runs that training at the corner's temperature
       reads, the window-edge runs are two transients, the deskew fault reruns one model bench
       through its own row at tt, and Verilator builds that serve fewer than 20 cases are made
       at -Og. A looser simulator tolerance and a shorter deskew line were measured and not
       taken, because each moved a deskew row (design notes, Simulator tolerance and Length of
       the deskew line).
     - The fresh-clone CI of this release, with the edge runs and the fault in: 3671 s and
       21,667 CPU seconds (``/usr/bin/time``), recorded in the README with each bench's CPU at
       every corner. Its wall time is still over the 30-minute aim (``cpu_aims``).

Review of the finished logic, model and repaired driver
-------------------------------------------------------

The driver figures below are from ``driver_dc``, ``driver_ac``, ``driver_burst``, ``tx_dcd``,
``driver_loop`` and ``reference_step`` on the schematic, at the five corners, the seventeen
crossings and under 30 mismatch samples where named. The logic figures are from the logic
bench and the mutation test, and those of the measurement code from its tests.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G6
     - major
     - Trained at full rate, idle requested, and CTRL written with rx_enable and retrain once the
       IDLE had left die B. The given-up IDLE stopped die A's forwarded clock after die B's lanes
       had started again, the FIFOs kept their range error, and die B raised link_error one word
       clock after reaching the active state.
     - lane_run is held low for the first word clock of the clock check, after the WAKE's ACK,
       which clears every FIFO. SETTLE now counts from the WAKE message, so a WAKE held behind
       the given-up IDLE leaves the lanes their whole settling.
     - Case retrain_in_idle, which fails on the RTL without the lane_run change (design notes,
       FIFO range error after a retrain in idle).
   * - G7
     - major
     - A fallback to the resume's PRBS7 or to full rate, a search without a window that falls
       back only at the resume's time-out, lane 15 never moved to the spare, and TIMEOUT writes
       decoded on two address bits each passed every case. SETTLE was counted from the WAKE
       request against the block guide.
     - Cases fallback_prbs31_half, lane_dies_in_search (and a bound on the fallback in
       lane_dies_in_idle), lane15_both_sides and registers_in_training. The resume in
       lane15_both_sides showed that PATTERN_END could overtake the alignment on a sideband
       faster than 12 word clocks, and it now waits for the markers unless the WAKE's round trip
       shows a sideband of 16 word clocks (design notes, Resume late on a fast sideband).
     - The five changes are patches of the mutation test, each failing its case, and the logic
       bench passes all 44 cases.
   * - T4
     - major
     - The raw reader checked only the time axis, so NaN reached the block-run reductions. The
       wake settling time read 0 ns for a trace NaN over its last point, its last 5 ns or its
       whole span (``settle_ns`` fell from 319.9 to 5.6 ns with the driver and receiver traces
       NaN), the folded clock delay and the rck250 delay gave figures from half-NaN traces, and
       the pad-waveform reader took ``first_ps nan`` and ignored a wrong ``step_ps``.
     - ``spice.read_raw`` refuses a non-finite value in any trace, a variable given twice and a
       header line it cannot parse. Every reduction of the block runs, the clock bench's
       crossings, the noise spectrum reader and the lane comparison refuse non-finite input
       with their bench's own error, and the pad-waveform reader refuses a non-finite start, a
       step other than 1 ps and a point count that is not whole (design notes, NaN past the
       trace readers).
     - ``tests/test_trace_refusal.py`` (NaN over the last point, the last 5 ns, the second half
       and the whole trace of every reduction), ``tests/test_spice.py``,
       ``tests/test_raw_input.py``, ``tests/test_padwave.py``.
   * - T5
     - major
     - 21 of 110 one-line changes of the measurement code passed the tests: the lane bench's
       comparison (the model's eye height compared with itself, model_wave over 8 bits, the bit
       count, the lane's eye a quarter UI late), the block runs (the instant from one flip, the
       scan's clock edges not scaled to temperature, the cold slew for the jitter, the rck250
       pairing past one period), the comparison's input checks, the loop-gain bench's phase
       margin and five places that the last review named.
     - The comparison, the transmitter figures and those steps of the block runs are plain
       functions with known-answer tests on small generated and recorded inputs, and the block
       runs' printed figures are checked line by line on fake runs (design notes, One-line
       changes that passed the tests).
     - ``tests/test_lane_compare_case.py``, ``tests/test_lane_compare.py``,
       ``tests/test_modelruns.py``, ``tests/test_padwave.py``, ``tests/test_spice.py``,
       ``tests/test_clockpath.py``. A sweep of 1211 one-line changes of these files left 139
       survivors (334 before the new tests). Tests of the clock path at its bounds and on fake
       ngspice runs then left 29 of its 356 changes, so 74 survive in all and every one keeps
       the behaviour (design notes).
   * - D4
     - major
     - The upper source kept 7.6 mV above its vdss at ss_cold_rbcs_cwcs and the level-shift
       sink 8.7 mV at ff_hot_low, and mismatch put both in triode (-18.3 and -17.6 mV).
     - The PMOS gates hang an NMOS diode below the predriver loads, so their low level follows
       the NMOS threshold. The lower source runs at half density on a diode of its own, the
       switches are wider (360 and 70 um), and 380 ohm loads with a 3.2 kohm span keep the off
       switches leaking when hot, which holds VOD. Every stack and sink figure keeps 60.7 mV or
       more at the 21 corners, 48.7 mV or more with data flowing, and 51.3 mV or more over 30
       samples at ss_cold_rbcs_cwcs, ff_hot_low and ss_hot_rbcs_cwcs (fresh-clone CI of
       41a5f55; the sample draws move with the netlist, and a hand run on the cells before the
       loop's resistors changed gave 43.9 mV).
     - Rows ``crossed_headroom_upper``, ``_lower`` and ``_sink`` at 35 mV, their
       ``_mismatch`` rows and ``crossed_burst_headroom_*`` in ``signoff/crossed.toml``.
   * - D5
     - minor
     - The OTA tail ran 13.3 mV and the predriver tail 10.1 mV into triode at
       ss_hot_rbcs_cwcs.
     - Both tails at a third and a quarter of their density on diodes of their own, the OTA
       tail on one reference unit and the predriver tail on two. At least 48.5 mV nominal and
       42.7 mV over 30 samples at ss_hot_rbcs_cwcs (fresh-clone CI of 41a5f55).
     - Rows ``crossed_headroom_predriver_tail``, ``crossed_headroom_cmfb_tail`` and their
       ``_mismatch`` rows.
   * - D6
     - minor
     - ``driver_loop`` broke the loop with 50 ohm ports, which hold the common mode at 25 ohm,
       and read about 0 dB of loop gain. On the lane load the gain margin was 10.54 dB at ff,
       1.26 V, -20 C, wcs resistors and bcs capacitors and 11.24 dB at ff_cold (9.71 and
       10.47 dB before the second headroom pass).
     - The bench runs on the channel, pads and ``rxfe`` with a break corrected for the tap's
       impedance, and the margins are plain functions in ``rawhide/loopgain.py``. Fold and
       lower trim peaking resistors at 4 and 6 kohm. Phase margin at least 72.1 degrees and
       gain margin at least 12.58 dB (ff_cold_rwcs_cbcs, now a crossing).
     - Rows ``cm_loop_phase_margin`` and ``cm_loop_gain_margin`` in ``signoff/phy.toml`` and
       ``signoff/crossed.toml``, and ``tests/test_loopgain.py``, on which every one-line change
       of ``rawhide/loopgain.py`` fails a test or is equivalent.
   * - D7
     - minor
     - A 10 mV step on vref overshot node ``x`` by 31 % at ff_cold, 26 % at ff_cold_low and
       25 % at fs_cold_high, against the 16 to 22 % documented.
     - A 5 kohm resistor in series with the 2 pF dominant capacitor. Overshoot 4.0 to 9.6 %,
       and the model's wake run of the driver 311.8 ns at tt and 370.6 ns at ss_hot (317.2 and
       360.6 before).
     - Row ``reference_overshoot`` (at most 15 %) on ``reference_step`` in
       ``signoff/phy.toml`` and ``signoff/crossed.toml``.
   * - D8
     - minor
     - The block document said the predriver held all four switches in saturation, and the
       comments of the start-up pull-down, ``trim_n`` and the idle current did not match the
       devices.
     - Comments and the block document corrected from ``driver_dc``, which prints the switch
       and device currents and the idle current of a third driver with ``en`` low.
     - ``switch_p_saturation_mv``, ``start_pull_ua``, ``trim_n_ma`` and ``idle_supply_ua`` of
       ``driver_dc``, tabulated in the block document at every corner.

Review of the drawn driver
--------------------------

These findings came from the first extraction of the drawn driver, run through ``driver_ac``,
``driver_dc`` and ``driver_loop`` at the locked corners and compared with the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - major
     - The CMFB's upper trim diode, one 18 um finger in the schematic, was drawn as two 9 um
       fingers. Its current is a small difference of the fold, feed and pair currents, so the
       finger's mismatch with the 18 um fingers of the output's upper trim moved ``trim_p`` by
       22.5 mV, the loop Gm at 10 MHz from 29.2 to 26.7 mS and Scc11 at ss_hot from -13.81 to
       -11.34 dB (capacitance-only extraction). The split resistors' extra contact heads
       moved nothing measurable.
     - The diode drawn as one 18 um finger: 535.8 mV and 29.0 mS at ss_hot.
     - Rows ``scc11`` and ``vod_mismatch`` of ``signoff/phy.toml`` on the extracted driver,
       ``scc11_extracted`` of ``signoff/driver.toml``.
   * - P2
     - major
     - With the extracted wiring on the fold and trim nodes the loop on the lane load kept
       8.08 dB of gain margin at ff_cold, 10.03 dB at sf_cold and 10.09 dB at tt.
     - Peaking resistors halved (2, 2 and 3 kohm), drawn shorter: 13.36 dB at ff_cold and
       Scc11 at ss_hot from -11.37 to -11.77 dB (extracted). On the schematic the crossings
       keep at least 16.5 dB and -11.62 dB.
     - Rows ``cm_loop_gain_margin`` and ``cm_loop_phase_margin`` in ``signoff/phy.toml``
       (extracted) and ``signoff/crossed.toml`` (schematic).
   * - P3
     - major
     - With wire resistance Scc11 was -8.81 dB at ss_hot and missed three corners. The tap
       reached the CMFB's 4 pF bypass through 65 ohm of route.
     - The tap carried to the bypass capacitor on TopMetal1 (20 ohm), wider tap and trim
       tracks and stubs, two-cut vias and wider straps in the CMFB, and P2: -10.47 dB at ss_hot,
       the worst corner.
     - ``scc11_extracted`` with ``parasitics = "rc"`` in ``signoff/driver.toml``. Its margin is
       open (``txdrv_wire_resistance``).
   * - P4
     - minor
     - ``driver_dc`` and ``driver_ac`` read device currents and saturation voltages by device
       name, and ``driver_loop`` instantiated the driver's parts. On an extracted netlist,
       whose devices are numbered afresh, each run failed.
     - Device probes moved to ``driver_op``, which runs on the schematic in the crossed
       configuration; ``driver_loop`` cuts the loop in a copy of the netlist it is given,
       following a resistor drawn in series pieces.
     - ``tests/test_loopbreak.py`` (flat, hierarchical, pieces in series, a divider, missing or
       doubled devices); the loop rows on both configurations.
   * - P5
     - minor
     - LVS refuses ideal elements, and the schematic held estimated wire capacitors.
     - The estimated loads are gone from ``cells/txdrv.spice``; the extraction carries the
       wiring.
     - ``lvs`` of ``signoff/driver.toml`` and ``signoff/phy.toml``; the planted fault
       ``tap_bridge_short`` (a tap capacitor left off the bridge) is caught by ``lvs``.

