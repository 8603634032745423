Design notes
============

Each note records a failure met while the lane was built, what caused it and how it was fixed,
with the run that showed it. Figures come from schematic runs unless a note says that they come
from the extracted layout of the driver, the one block that is drawn.

Lane bench
----------

Stand-in lane too slow to close
   The lane was first assembled with stand-ins (``benches/standin/``): behavioural sources for
   the driver, front end, slicer comparator and clock receiver, ideal switched loads for the
   deskew line, and standard-cell flip-flops for txclk, ser8 and the demultiplexer. The stand-in
   lane at tt had used 26 CPU minutes without finishing its 144 ns transient. A 2 ns profile of
   the same deck showed 9231 circuit equations and most of the time in device evaluation, because
   every standard-cell flip-flop adds about 26 PSP transistors. The transistor blocks were ready
   by then, so the loop was closed on them directly, and no complete stand-in lane run exists. The
   stand-ins stay for swapping one block at a time (``python3 benches/lane.py --standin NAME``).

Print step limits the time step
   ``.tran 2p 24n`` without a maximum step made ngspice take 2 ps steps, because its default
   maximum step is the print step. The txclk phase run took 40.8 CPU seconds at tt. With
   ``.tran 10p`` it took 8.5 s. Every deck now gives its step limit explicitly.

Whole lane at 7.7 CPU seconds a bit
   The first whole transistor lane at tt (code 64 given by hand, 224 bits) took 1718 CPU seconds,
   against the plan's one second a bit. A 2 ns profile showed 7670 equations and 80 % of the time
   in device evaluation. The logic's eight launch flip-flops became PWL sources behind
   ``sg13g2_buf_2`` that change 200 ps after the rising edge of ck250, timed from a short txclk
   run, so the edges of the interface stay as planned. The eight capture flip-flops became
   inverter loads, and the bench samples the demultiplexer outputs at the rising edge of rck250
   and counts a bit that is not settled 200 ps on both sides of the edge as an error. The
   sequence was cut from 224 to 208 bits.

Eye plot half a UI off
   The first eye plot put the crossings at 0 and 500 ps instead of at plus and minus 250 ps,
   because the fold added half a UI twice. The plot now folds on the eye centre.

Clock path too slow for every lane run
   The deskew bench measures all 128 codes in windows longer than the whole clock path (5 ns at
   tt), which took 2292 CPU seconds at tt and about an hour at ss_hot in one run. The bench now
   splits the codes over four ngspice runs side by side. The lane bench does not need every code:
   it measures every sixteenth code, picks the code from that table, and measures the eleven
   codes around it again before it settles.

Lane failures at three corners in the first sign-off run
   The first whole sign-off run (all five corners) failed the lane at three corners before any
   bit was sent. At sf_cold the sampling instant search stopped because a step close to the trip
   point left the slicer undecided 450 ps after its clock edge, which the search took as an error.
   It now reads the decision 800 ps after the edge and counts an open decision as a miss, which is
   all that the bisection needs (hand run at sf_cold afterwards: -3.8 ps). At ss_hot the coarse
   clock path table held code 127, where the line loses its clock at that corner (see the deskew
   notes), so the coarse table now stops at code 112. At ff_cold the lane deck ran to its end, but
   ngspice had printed "singular matrix" during gmin stepping on its way to the operating point,
   and the runner took that warning as a failure. Only Error lines, aborted runs and unknown
   models now void a run.

No operating point for the whole lane at sf_cold
   In the sign-off run in a fresh clone the lane passed at tt, ss_hot, ff_cold and fs_hot, but at
   sf_cold ngspice stopped at the initial time point ("timestep too small", trouble at the local
   clock buffer ``xck1g``) after gmin and source stepping failed. The clock path runs at the same
   corner converged only after ``.option rshunt=1e12`` was added to them (deskew notes), which
   points at nodes held only by off devices. Three hand runs of the same lane deck at sf_cold,
   stopped after the operating point, did not converge either: with ``.option rshunt=1e12``, with
   ``itl1=2000 gminsteps=200 srcsteps=200``, and with ``noopiter gminsteps=200``. Each printed
   NaN for every node and the same trouble node. This is open, the lane deck is unchanged, and the
   lane rows stay pending at that corner.

Sampling point away from the planned one
   The lane bench plans each slicer's sample from its block runs and then measures where the
   transistor lane really samples against the eye centre. In the first sign-off run the plan was
   within 3 ps of the centre at tt and fs_hot, while the lane sampled 33 ps (tt) and 53 ps
   (fs_hot) after the centre. The clock path runs drive the clock receiver from a source behind
   50 ohm with 60 ps edges, not from the forwarded clock's own serialiser and driver, so the
   receiver's delay in those runs differs from the lane's. This is open. The eye is 0.95 UI wide
   or more at both corners, so no bit was lost, but the model's sampling phase (review finding R1)
   must take the clock receiver's delay with the lane's own pad waveform.

CPU lines of the deskew parts
   The four parallel parts of the deskew bench each print the CPU time of their ngspice run, but
   the time is taken from the children's total, so each part's line also counts the parts that
   finished before it. The bench's own total (``deskew: ngspice took N CPU seconds``) is right.
   The per-part lines are left as they are until the runner reads each child's own usage.

Damaged raw files read without error
   The tests of ``rawhide.spice.read_raw`` showed that an ascii raw file cut short or with a
   garbled number raised the wrong error, and one cut inside its last number was read without
   complaint. The reader now checks the final newline and turns every parse error into
   ``SpiceError``.

Transmitter driver (txdrv)
--------------------------


These are the failures met while the block was designed, with the run that showed each.

- The trim feeds had no bias. ``cmfb.spice`` used ``ref_n`` without a port of that name, so the feeds floated, the trims were nearly off and the common mode was held by the main sources alone (hand ``driver_dc`` at tt, trims at 3 and 20 uA). The port was added.
- Resistive trim loads with cancelling current sources left the trims far from their DC values. The cancelling sources and the input devices sat at different Vds, so 30 to 50 uA flowed through the 1.2 kohm loads and the trims were pushed off, with loop Gm of 16 mS at 10 MHz (hand ``driver_ac`` at tt). The input stage became three devices with diode loads that are fingers of the trims, so the nodes subtract exact copies.
- The reference copy sat 23 mV low, because its PMOS source ran at 0.38 V of Vsd against 0.6 V in the reference branch (hand ``driver_dc`` at tt, vcm error 16 mV). The shift resistor now sits above the reference resistor, so every copy runs at the same Vsd.
- The reference amplifier had 7 mV of systematic offset from DIBL in 2 um loads with 0.3 V of Vds difference (hand ``driver_dc`` at tt, x at 607 mV). The loads are now 6 um long.
- The level-shift sinks ran in triode at the low PMOS gate level, so the PMOS gate swing was 0.25 V and the off switch leaked 10 % (hand ``driver_dc`` at tt, VOD 132 mV). The sinks got their own long, low-overdrive diode.
- Minimum-length input and fold devices loaded the trim nodes with their output resistance, and the loop Gm fell to 11 mS (hand ``driver_ac`` at tt). Both are now 0.26 um long.
- At fs_hot the tap-side input device went into triode, because the fold diode needed 0.67 V of Vsg at 1.14 V. Gm fell to 5.6 mS and the common mode was 64 mV off (hand ``driver_dc`` and ``driver_ac`` at fs_hot). The fold devices were widened and the input shift cut from 0.25 to 0.15 V.
- A separate copy of the reference branch for the OTA added the mismatch of one more source, and vcm_mismatch missed with 31.5 mV (``driver_dc`` at tt, sample 22). The OTA now takes its reference from the reference branch itself.
- At the start of a PRBS the pad common mode drifted 30 mV up over 30 ns, because the top node kicked the upper source gate through Cgd and the 1 uA reference amplifier could not pull it back (hand ``driver_tran`` at tt). The upper source gate got its own filter.
- In idle the driver drew 32 uA, and it did not wake within 400 ns. The clamped ``ref_p`` fed the amplifier's loads backwards through the input device, and the 1 uA amplifier slewed its 5 pF output for microseconds (hand idle and wake deck at tt). A switch now opens the loads in idle, and the amplifier runs at 10 uA with the OTA reference capacitor moved behind 20 kohm, out of the loop. The faster amplifier left its tail 140 mV at sf_cold, so the pair was made three times wider.

Return loss at ss_hot
~~~~~~~~~~~~~~~~~~~~~


The scc11 row was missed at ss_hot through three changes before it was met. Each line is a ``driver_ac`` run at ss_hot after the change named.

==========================================================  ==================
Change                                                      Worst Scc11
==========================================================  ==================
Tap 11 pF, trim diodes fed 100 uA                           -8.8 dB
Trim diodes fed 150 uA, trims 1.5 times wider, rebalanced   -9.4 dB
Constant-gm unit made one finger of the input devices       -9.6 dB
4 pF on the OTA reference gates, reverted                   -9.6 dB
Tap 12 pF                                                   -10.1 dB
==========================================================  ==================

Clock divider and serialiser (txclk, ser8)
------------------------------------------


**DCD window paired the wrong crossings.** The first tx_dcd scratch run (tt, stand-in driver) printed 2001 ps, because the window began on a falling crossing and each high width was taken from a fall to the rise before it. The window now starts 200 ps before the first rising crossing after 12 ns.

**Bench too slow.** With a 2 ps time step over 26 ns the deck took 156 s of CPU at tt, too long for 20 mismatch samples. The step is now 10 ps, the window 8 periods (16 bits) and the run 22 ns, which takes 43 to 63 s at every corner.

**Measured crossings printed as figures.** signoff listed every meas result (crossing times in seconds) as a figure of the bench. Every meas line now sends its output to /dev/null and only the echo lines print.

**Latch closing on its own input.** The first ser8 held the second bit in a latch closed by the rising edge of ck1g, whose input came from a flop on the same edge. The PRBS scratch run showed the input moving 37 ps after the closing edge at tt and 28 ps at ff_cold. The latch was replaced by a TSPC flop on ck1gb, which samples that input 500 ps after it moves.

**Mismatch window ran past the end of the run.** Two mismatch runs at tt gave 116 to 137 ps in some samples and no value in others. Mismatch moved the pad crossings a few ps later, so the ninth rising crossing of the window fell after the 21 ns end of the run, and the measure kept the previous value. The run now ends at 22 ns, and the 20-sample run has no such value.

**TSPC outputs float while selected.** The dumps for the case above showed the output of the retiming flop floating at 1.33 V while the output mux used it, and the output mux upsized for mismatch couples clock edges onto its gates. Every input of the output mux is now driven by a static inverter. The change was made while the previous failure was still unexplained. It stays because it removes the coupling.

**TSPC output dip.** An input flop that keeps a one dips to about 0.6 V for some 30 ps after each rising edge of ck250, and floats up to 1.34 V while ck250 is low. A clock-to-output criterion read the dip as a 50 ps capture, so setup and hold are judged on the settled value instead. The dip reaches the mux tree only about 400 ps before the retiming edge, and the PRBS runs show no error from it.

Receiver front end and slicer (rxfe, slicer)
--------------------------------------------


The failures met while the blocks were designed are listed in the order in which they were found.

#. SR latch on the latch outputs. In the first cut a NAND SR latch sat directly on ``xn`` and ``xp``. A hand run of the offset deck at tt with 20 mV at the source showed the odd slicer deciding high and then turning low 200 ps later. The SR latch started from its balanced operating point, and its output swing coupled back through the NAND input capacitance into the latch outputs while they were still close together. The SR stage now hangs behind inverters and PMOS drivers, and a weak keeper holds the state.

#. Slow slicer. The same first cut needed 335 ps from clock to ``qp`` at tt for 10 mV at the pad. A NOR SR latch behind skewed inverters was no faster. The PMOS and NMOS output drivers with a keeper brought it to 140 to 160 ps at tt, and the final sizes give 134 to 139 ps (hand transient runs).

#. Offset of the first cut. A 30-sample run of ``rx_offset`` at tt was stopped after 6 samples that gave 1.2 to 17.6 mV. A hand operating-point run of ``rxfe`` alone over 10 mismatch seeds gave 8.9 mV rms at the pad. The pair was 10 um by 0.13 um, where the 2 nm spread of L alone gives 1.5 % of current per device, and the 1 um wide loads had 1 % of width spread each. The divider's attenuation multiplies all of it by 1.8. The pair became 32 um by 0.35 um and the loads 4 um wide, which gave 3.7 mV rms at the pad over 20 seeds in the same hand run. Of that, 2.5 mV comes from the pair and 1.2 mV from the divider resistors.

#. Low preamp gain. The first cut gave 2.0 dB from pad to preamp output (hand ac run, tt). With 250 uA per side at minimum L the pair ran at a gm/Id of 10 or less, and the 0.3 V load drop left little gain after the divider. Lower current per width, longer L and 0.42 V of load drop raised it to 6.8 dB with 3.1 GHz of bandwidth.

#. Divider compensation. With 78 fF across the lower resistor, the pad-to-gate ratio drooped 1 dB at 1 GHz, because the gate capacitance was larger than estimated once the Miller part was counted. 216 fF holds the ratio within 0.1 dB of its DC value up to 1 GHz (hand ac run, tt).

#. Stale decisions at ss_hot. A mismatch run of ``rx_offset`` at ss_hot, stopped after 17 of its 30 samples, gave 26 mV for three of them, which is the end of the search span, and the log showed the even slicer deciding high for every step. The bench read the decision 330 ps after the clock edge, and near the trip point the latch had not resolved by then, so the read returned the state that the operating point left in the keeper. Two changes fixed it. The latch's cross-coupled NMOS pair grew from 3 um to 8 um, which cut the time from the clock edge to the resolved latch at ss_hot for 1.7 mV at the pad from 244 ps to 169 ps (hand transient runs). The bench now fires the slicer under test first and reads at 0.7 ns, after its clock has fallen.

#. Larger slicer pair. A 12 um input pair in the slicers cut the front end's bandwidth from 3.6 to 2.6 GHz and added 15 ps of delay for little gain in speed. The pair is 8 um wide.

#. Bench errors. ``meas`` at the exact end of a transient fails as out of interval, so the deck reads the last point of the vector instead. ``if $side eq e`` compared with the constant e, so the loop runs over numbers. Vectors made in an operating-point plot vanished after ``destroy all``, so the search keeps its state in the ``const`` plot.

Demultiplexer (demux)
---------------------


Word load raced the shift register at ss_hot
   The counter was first clocked on the rising edge of clke, so that rck250 would fall half a cycle away from the shift register. The edge run at ss_hot showed rck250 falling 563 ps after the rising edge, and the word register loading 194 to 200 ps after the falling edge, while the shift register moved 227 ps after it at the earliest. About 30 ps of hold was left, although every signoff run of the bench still passed. The counter now runs on the falling edge and the reset synchroniser on the rising edge, which puts the load 139 ps or more from either side of the shift at tt, ss_hot and ff_cold.

Word comparison always failed
   The first hand run at tt (30 ns) reported every word wrong although the outputs toggled correctly. ngspice reads `>` in a control line as output redirection, so `let word[0] = b0 > vh` wrote a file instead of comparing. The deck now uses `gt`, `lt`, `ge` and `ne` throughout.

Bench too slow
   The first signoff run at tt, with a 2 ps step limit and every node saved, had not finished after 10 minutes and was stopped. The same run also searched the whole sequence again for every word when the first word did not align. The step limit is now 10 ps, only the probed nodes are saved, and the alignment search runs on the first word only. The full run at tt then took 157 CPU seconds.

Clock receiver and deskew line (clkrx, deskew)
----------------------------------------------


Load per stage
   In a hand run of a four-stage test chain, eight separate 1-unit loads on one stage added 81 ps at tt, 101 ps at ss_hot and 54 ps at ff_cold, against 83, 109 and 54 ps for one 8-unit load, so the scaled loads track each other. A second 8 units on the same stage added only 60 ps more at tt and stopped the stage from settling at ss_hot. No stage may carry more than the 4 units that the line now uses.

Pulse loss at ss_hot
   The first line had 32 stages of 4 units with 0.6 um / 1.2 um inverters. In a hand run of the cell at ss_hot, driven by ``sg13g2_buf_4`` with 50 ps edges, ``clke`` stopped toggling from code 62 upward. Each node was too slow for the 500 ps half period, and the low pulses narrowed from stage to stage (the low level rose from 0.0 V at stage 2 to 1.03 V at stage 16 at code 127). The inverters were widened to 0.9 um / 1.8 um. The same run then gave 2138 ps from code 0 to code 127 at ss_hot, with all six codes of that run toggling.

Code sweep in ngspice
   ``alter vc0 dc={vdd}`` inside a ``.control`` block fails with "no such vector vdd" and keeps the old value, so a hand sweep built this way repeats one code without stopping. The bench sets its code with PWL sources and never uses ``alter``.

Code window
   An edge that is inside the line when the code changes sees the old code on the stages that it has passed and the new code on the rest. The code window is therefore longer than the longest delay of the path, which sets the CPU time of the bench (646 ns and 2292 CPU seconds at tt).

Receiver power
   The first ``clkrx`` had 320 uA tails, 2 kohm loads and 100 uA converters, and drew 2.45 mW at tt in a three-code hand run of the bench deck. The tails went to 240 uA with 2.7 kohm loads and the converters to 80 uA, which gave 2.17 mW in the same run and 2.20 mW in the deskew bench at tt. It is still over the 2.0 mW budget.

Pad swing
   The first source swing of 0.234 V a side gave 184 mV peak differential at the receiver pads at tt (three-code hand run of the bench deck), above the 150 mV aimed at. It was cut to 0.19 V after the tt and ff_cold runs.

Pulse loss at ss_hot, second line
   The line with 0.9 um / 1.8 um inverters still loses its high pulses at ss_hot from code 126 upward in the bench (16-code hand run, see the results above), and its step from 119 to 120 is 37 ps. A hand run of the line alone, driven by ``sg13g2_buf_4`` at 50 % duty, had passed code 127 at ss_hot. The bench differs in that ``clkrx`` drives the line in place of the buffer. This failure is open.

Operating point at sf_cold
   The 16-code hand run at sf_cold stopped before the transient, because ngspice found no operating point ("Timestep too small", gmin and source stepping failed). Holding the pads apart from time zero did not help. With the code at zero, every switched cap sits behind an off transmission gate, and at sf_cold the leakage alone does not define those nodes. The bench now adds ``.option rshunt=1e12`` (1 Tohm from every node to ground), and the same hand run then passed. The gm/Id and tail voltage of the ``clkrx`` pairs now come from a separate operating point of ``clkrx`` alone with both pads at 0.6 V behind 50 ohm, so that the transient can start with the pads apart and no clock net at mid-rail.


Every row at every corner
-------------------------

The notes below come from the second pass over the lane, which took the rows to every corner and
to the crossings of ``signoff/crossed.toml``. "Sweep" means ``signoff sim signoff/phy.toml BENCH
--corner C --samples 0`` at the five locked corners and ``signoff sim signoff/crossed.toml BENCH
--corner C`` at the sixteen crossings. Every figure is from the schematic.

Driver reference out of headroom when hot
   The common mode fell 417 mV and VOD to 8.7 mV at sf, 110 C, 1.26 V (``driver_dc`` at
   sf_hot_high, first cells), and 296 mV with 34.8 mV of VOD at ff_hot_high. The amplifier's
   output was ``ref_p``, one PMOS Vsg below vdd, which rises with the supply, while the PMOS
   pair's sources sit one weak-inversion Vsg above 0.6 V, which falls when hot. The input device
   was left with 5 to 47 mV of Vsd, the gain collapsed, ``x`` fell below vref, and the CMFB,
   which takes its reference from the same branch, pulled the tap down with it. The amplifier now
   drives the gate of an NMOS and ``ref_p`` hangs on a PMOS diode a fifth of the reference unit,
   so both pair drains sit one NMOS Vgs above ground. The pair became 120 um by 0.5 um on an
   8 uA tail, because the wider old tail left only 122 mV at ss_cold. Sweep: VOD 170.2 mV and
   14.2 mV of error at ff_hot_high, 155.8 mV and 7.9 mV at sf_hot_high. A 2 us power-up from
   zero (``driver_tran`` at every crossing) ends within 0.0001 mV of the operating point.

Return loss without margin
   Scc11 was -10.16 dB at ss_hot and -8.91 dB at ss_cold_rwcs_cbcs (``driver_ac``, first cells),
   with a loop Gm of 26 to 28 mS at 10 MHz and 8 to 10 mS at 1 GHz at the slow corners. The 1 pF
   bypass across the tap sense shift passed only 86 % of the tap to the OTA gate at 1 GHz, and
   the trim nodes have their poles near 1.5 GHz, so the tap capacitor alone set the dip at 0.4 to
   0.9 GHz. Each line below is the worst of a ``driver_ac`` sweep of the slow and crossed corners.

   ==========================================================  ===================
   Change                                                      Worst Scc11
   ==========================================================  ===================
   New reference, tap 12 pF                                    -8.9 dB
   Tap 20 pF                                                   -10.66 dB
   Tap 20 pF, sense bypass 2 pF                                -11.61 dB
   Tap 20 pF, input and fold devices two thirds as wide        -8.86 dB (Gm 20 mS)
   Tap 20 pF, sense bypass 4 pF                                -11.93 dB
   Tap 20 pF, sense bypass 4 pF, OTA tail 48 units             -12.36 dB, 0.34 mW
   Fold devices 0.5 um long                                    -8.71 dB
   Tap 12 pF with the final loop                               -8.67 dB
   Tap 12 pF with the final loop, OTA tail 48 units            -9.00 dB
   ==========================================================  ===================

   The tap stays at 20 pF with the 4 pF bypass and a 38-unit tail: worst -11.74 dB at
   ss_cold_rwcs_cbcs and -12.86 dB at ss_hot after the predriver change below. This is twice the
   "about 10 pF" of the specification, and the loop still misses the plan's Gm of 30 to 50 mS
   (26.8 to 52.8 mS) and lags 59 to 134 degrees at 1 GHz, so both stand in ``signoff/pending``.
   Moving the trim-node poles to 2.7 GHz is the fix that would bring the tap back.

Tap twice the specification
   With the tap at the specification's 10 pF the loop of the 20 pF design gave -7.72 dB at
   ss_cold_rwcs_cbcs and -7.93 dB at ss_hot_rwcs_cbcs. Current injected into each loop node of
   that deck, with the tap held by a large capacitor, put the fold node's pole at 1.38 GHz and
   the trim nodes' at 1.45 and 1.39 GHz, all in series on the tap-side path. The fold diode
   carried three 60 um by 0.26 um gates on its 1/gm, and each trim node carries the trim gates
   (about 120 and 95 fF) and as much again in the drains of the input, fold and feed devices.
   Each line below is the worst of ``driver_ac`` at ss_cold_rwcs_cbcs and ss_hot_rwcs_cbcs, the
   deck as signoff writes it run by hand on copies of the cells with the tap at 10 pF. The
   supply is ``driver_dc`` at tt.

   ==============================================================  ===================  ========
   Change at 10 pF                                                 Worst Scc11          Supply
   ==============================================================  ===================  ========
   As built                                                        -7.72 dB             5.68 mA
   Fold mirror 20 um by 0.13 um                                    -9.85 dB             5.69 mA
   Short fold, both trim diodes two fingers, feeds doubled         -6.39 dB (14.7 mS)   5.99 mA
   Short fold, OTA tail 57 units                                   -10.38 dB            6.28 mA
   Short fold, OTA tail 44 units                                   -10.07 dB            5.88 mA
   Short fold, tail 44, trim diode gates behind 4 and 8 kohm       -10.93 dB            5.88 mA
   Same, fold diode gate behind 8 kohm                             -11.87 dB            5.88 mA
   Fold 30 um by 0.13 um, tail 38, fold gate behind 6 kohm         -11.93 dB            5.69 mA
   ==============================================================  ===================  ========

   The short fold moved its pole to 5.1 GHz but left the trim nodes at 1.75 and 1.51 GHz and
   cost 3 mS of Gm in its output conductance, so the slow corners fell short at low frequency as
   well. Halving the trim ratios lifted the trim poles (about 30 degrees of lag at 1 GHz) and
   halved the Gm, which no affordable tail buys back. Input devices 0.35 um long and a fold at
   0.18 or 0.2 um each lost against the short fold, and 1 or 2 kohm of rppd between the feeds
   and the trim nodes gained nothing. With the tail at 44 units the tap had to be 12 pF for
   -11.02 dB, which stood until the peaking was found.

   The fix keeps the trim ratios and the tap. Each diode of the loop now takes its gate through
   an rppd resistor while the mirror gates stay on its drain, so above a few hundred MHz the
   diode looks like an inductor in series with its 1/gm and cancels part of the node
   capacitance. The resistors carry no DC current, so the trim currents are unchanged. With the
   20 um fold a 15 kohm fold resistor overshot at 1 GHz (-12.38 dB at ff_cold, Gm at 1 GHz
   77 mS against 52 mS at 10 MHz). That fold also left the tap-side input device at fs_hot with
   180 mV of Vds against 189 mV of Vdsat, the trap of the first cells, so the fold became 30 um
   wide (64 mV above Vdsat), and with it the tail needs no extra units. Its gate resistor is
   6 kohm, where the worst case was best against 4 and 8 kohm (-11.80 and -11.86 dB).

   Current injected as above now puts the trim nodes' -3 dB points at 2.33 and 2.17 GHz and the
   fold node's at 6.25 GHz (ss_cold_rwcs_cbcs). The sweep of the final cells (``driver_ac`` at
   every locked corner and crossing) gives -11.93 dB worst at ss_hot_rwcs_cbcs and -12.39 dB at
   ss_hot, with 13 to 40 degrees of lag at 1 GHz. Both worst cases sit near 100 MHz, where the
   loop Gm (24.5 and 25.1 mS at 10 MHz) is short of the plan's 30 to 50 mS. The short fold's
   outputs copy the diode's current at another Vds, which moves the trims' DC current and the
   loop's systematic offset: over the sweep VOD spans 117.7 to 172.6 mV (170.2 mV before at
   ff_hot_high) and the VCM error reaches 19.5 mV at ff_hot_high (14.2 mV before). Over 30
   mismatch samples at tt VOD spans 140.3 to 160.6 mV and the VCM error is at most 12.8 mV
   (138.8 to 156.0 mV and 9.9 mV before). At ff_cold the same 30 samples reach 187.5 mV and
   20.6 mV, against 179.8 and 14.5 mV with the long fold, 1.3 % inside the VOD row. A fold of
   60 um by 0.13 um, twice the area, gave 188.2 and 27.4 mV there and -10.93 dB, so the spread
   follows the short length rather than the area, and the 30 um fold stays (``vod_margin``).

Common-mode error taken for a unit slip
   With the 12 pF step of the loop, ``driver_dc`` at ss_hot_high, ff_hot_low and tt_rwcs_cbcs
   printed a VCM error of 0.094, 0.55 and 0.059 mV, and signoff left rows ``crossed_vcm`` and
   ``crossed_powerup_vcm`` unmeasured, taking a figure that far below 30 mV for one printed in
   volts. The figure is a distance from 0.6 V in mV that happens to land near zero. The
   ``driver_dc`` and ``driver_tran`` benches now list ``vcm_error_mv`` in ``as_printed``.

VOD spread at the crossings
   Once the reference held, VOD spanned 121.7 to 174.8 mV. Most of the spread was the trims' DC
   current: at ff_hot_high the upper trim carried 1361 uA against 673 uA at tt, because the
   OTA's reference-side device on the lower trim diode was left with 154 mV of Vds. The OTA's
   input shift went from 0.15 V to 50 mV and the reference resistor to 11.9 kohm. Five more
   changes (longer input devices, trim feeds of 100 uA, wider level-shift sinks, 70 um NMOS
   switches, 100 um PMOS switches) moved the ends by 1 to 8 mV the wrong way or raised the DCD.
   With the final cells VOD spans 118.8 mV (ss_cold_rbcs_cwcs) to 170.2 mV (ff_hot_high), 8 % and
   10 % inside the limits.

Source headroom at the crossings
   The upper source and its trim ran in triode at five crossings, worst at ss_hot_rbcs_cwcs with
   Vsd 105 mV short of their vdss, the sink under the low PMOS gate at nine (75 mV short at
   ff_hot_low), the lower source at ss_hot_rbcs_cwcs (8 mV short) and the reference amplifier's
   tail almost everywhere (128 mV short at ss_hot_rbcs_cwcs). VOD fell to 118.8 mV at
   ss_cold_rbcs_cwcs, where the upper source gave 73 % of its current. The on PMOS switch needed
   0.72 to 0.82 V of Vsg at 80 um, which pushed top up against the source, and the sinks ran at
   an overdrive whose vdss reached 0.23 V at 110 C. Each line below is a ``driver_dc`` sweep of
   all 21 corners (the eight tightest for the 240 um and third-density lines), with the smallest
   headroom (Vds less the device's own vdss) of each part.

   ==============================================================  =========  =========
   Change                                                          Upper      Sink
   ==============================================================  =========  =========
   First cells                                                     -105 mV    -75 mV
   PMOS switches 160 um                                            -37 mV     -75 mV
   Also sinks four times the W/L                                   -31 mV     -41 mV
   PMOS switches 240 um with the well on top                       +23 mV     -41 mV
   Switches 320 um, shift caps 1.6 pF, own tail diode, 63 ohm      +16 mV     +18 mV
   Upper source at a third of the unit's density, fed from ref_n   +47 mV     unchanged
   Drain resistors under the tail and sink diodes                  worse      worse
   PMOS switches 280 um, shift caps 0.8 pF, sinks 0.3 um long      +6.9 mV    +8.7 mV
   ==============================================================  =========  =========

   The 320 um switches with 1.6 pF shift caps slowed the pad edges from 110 to 161 ps (20 to
   80 %) and raised the DCD at tt from 0.77 to 3.65 ps (``tx_dcd``), and 1.4 pF gave 15.9 ps at
   ss_hot; 0.8 pF brought it back to 0.99 ps. The low-density upper source took its gate from an
   NMOS copy of ``ref_n`` whose Vds follows the supply, and VOD then spread over 61 mV, so it was
   not kept. The drain resistors, meant to give the diodes the Vds of their copies, widened the
   PMOS gate level's spread from 79 to 88 mV. The sinks' vdss stays near 0.16 V at 110 C at any
   width, and the PMOS gate level moves 90 mV between ff_hot_low and ss_cold_rbcs_cwcs at 1.14 V,
   because the predriver's tail and sinks copy their diodes at different Vds. That spread is what
   leaves only 6.9 mV (upper, ss_cold_rbcs_cwcs) and 8.7 mV (sink, ff_hot_low) in the final
   cells. The fixed sources went from 44 and 35 to 38 and 26 units, which centres VOD between
   122.7 mV (ss_cold) and 166.1 mV (ff_hot_high).

Driver headroom under mismatch and its tails
   With the resistor level shift the upper source kept 7.6 mV above its vdss at
   ss_cold_rbcs_cwcs and the level-shift sink 8.7 mV at ff_hot_low, and 30 mismatch samples put
   both in triode (``driver_dc``). The CMFB OTA tail was 13.3 mV and the predriver tail 10.1 mV
   into triode at ss_hot_rbcs_cwcs. The low PMOS gate level moved 90 mV the wrong way between the
   two tight corners, because the resistor times the sink current does not follow the PMOS
   switch's need. Each line below is a ``driver_dc`` sweep of the 21 corners (schematic), with the
   smallest headroom of each part.

   =========================================================  ========  ========  ==========
   Change                                                     Upper     Sink      VOD, mV
   =========================================================  ========  ========  ==========
   First cells                                                7.6 mV    8.7 mV    121 to 169
   NMOS diode shift, 0.15 mA sinks                            68.3 mV   11.8 mV   127 to 179
   Same, 0.1 mA sinks                                         40.8 mV   45.2 mV   127 to 178
   PMOS diode shift (well on its source)                      58.3 mV   5.1 mV    128 to 184
   Also OTA tail on a reference unit, 8 kohm across gates     25.8 mV   75.7 mV   124 to 175
   4.6 kohm, 0.12 mA sinks, 39 and 22 units                   46.3 mV   51.7 mV   122 to 170
   =========================================================  ========  ========  ==========

   The diode shift took away the off PMOS switch's leakage at the hot corners, which had held the
   high end of VOD, and VOD then reached 183.6 mV at ff_hot_high with the OTA tail on a low-density
   copy of gm_n. The OTA tail on a reference unit and a 4.6 kohm resistor across the PMOS gates
   brought it back. The tails went to a quarter (predriver) and a third (OTA) of their density on
   diodes of their own. The PMOS diode shift was dropped because it lowers the gate level at the
   fs corners, where the sinks are hot.

   Those cells still missed 35 mV in two places. While a 1010 burst ran (``driver_burst``), the
   upper source kept 29.3 mV and the lower 20.1 mV at ss_hot_rbcs_cwcs, and the lower 27.4 mV at
   sf_hot_low. Under 30 mismatch samples at ss_hot_rbcs_cwcs the lower source reached 28.3 mV
   and the sinks 28.0 mV. The sinks' spread came mostly from the predriver tail current (its
   gate levels moved 8 mV rms), which one reference unit fed. Each line below changes the line
   above unless it says it was dropped. Figures are from ``driver_dc`` and ``driver_burst`` at
   ss_hot_rbcs_cwcs and VOD at ss_cold and ff_hot_high (schematic).

   ===========================================================  ============  ==========  ==========
   Change                                                       Static, mV    Burst, mV   VOD, mV
   ===========================================================  ============  ==========  ==========
   First cells of this pass                                     46/39/52      29/20       122 to 170
   Lower source on a half-density diode of its own              46/48/52      29/29       not run
   Also 80 um NMOS switches, predriver tail on two units        46/79/52      28/56       123 to 174
   Upper source on a half-density PMOS diode, dropped           84/71/52      68/47       not run
   Upper diode with 56 um shift diodes, dropped                 67/78/80      44/54       120 to 185
   Upper on ref_p, 360 um PMOS switches, 56 um shift diodes     44/76/80      not run     124 to 176
   330 um and 70 um switches, 28 um shift, 3.5 kohm span        54/61/62      39/40       122 to 171
   360 um PMOS switches, 3.2 kohm span                          59/60/65      44/38       122 to 171
   Lower trim and its diode a third wider, dropped              58/70/65      43/48       124 to 174
   380 ohm predriver loads                                      47/68/82      32/50       121 to 167
   21 um shift diodes, 48-unit lower source                     61/69/64      49/51       122 to 168
   52-unit lower source, its feed on one reference unit         61/70/64      49/52       124 to 170
   ===========================================================  ============  ==========  ==========

   Static gives the upper source, the lower source and the sinks, Burst the upper and lower
   sources while data flows.

   The half-density upper source copied ref_n through an NMOS feed, and that chain carried
   2.39 mA at ff_hot_high against 2.04 mA for the ref_p copy, so VOD left its margin. Every
   other step that widened the stack (wider switches, a higher ``bottom``) also cut the off
   switches' leakage when hot and raised VOD at ff_hot_high. The 380 ohm loads gave that
   leakage back by shrinking the gate swing, which compressed VOD from both ends, and the
   narrower shift diodes returned the upper source the level that the smaller swing took. An
   input pair of 12 um raised the predriver tail to 105 mV under mismatch but took the sinks to
   29.4 mV, and was dropped. With the final cells every static and burst figure is at least
   48.5 mV at the 21 corners, and under 30 samples at ss_hot_rbcs_cwcs the stack keeps 54.4 mV
   (upper), 58.5 mV (lower) and 43.9 mV (sinks), the predriver tail 42.0 mV. ``dcd_mismatch``
   (``tx_dcd``, 20 samples at tt) rose from 18.05 to 21.93 ps. The smaller swing probably leaves
   each load and diode offset a larger share of the edge, which was not checked one device at a
   time.

Reference amplifier tail in triode
   The tail, a copy of the constant-gm PMOS gate, needs 0.29 to 0.42 V of Vsd and had 0.16 V at
   ss_cold_rbcs_cwcs, where it gave 5.8 uA for the 8 uA of its comment (``driver_dc``). It now
   copies a wide PMOS diode that a quarter of the gm_n diode current feeds, in weak inversion,
   and keeps at least 60.6 mV above its vdss at every corner with 4.5 uA (ss_cold) to 15.3 uA
   (ff_hot_high), 8.5 uA at tt. A 40 um by 1 um diode and tail at a fifth of the current
   delayed the power-up of ``driver_tran`` at ss_cold from 609 to 755 ns, because 4.7 uA had to
   charge their gates first. The 20 um by 0.5 um pair at a quarter gives 681 ns.

Duty-cycle distortion under mismatch
   With the new reference and loop, ``tx_dcd`` at tt with 20 samples gave 23.98 ps worst, and
   after the ser8 keepers and the driver's wire loads 34.8 ps (two samples over 25 ps), with a
   signed spread of 12 ps rms. Sensitivity runs of the nominal deck at tt showed the cause: a 1 %
   longer predriver load resistor moved the signed DCD by 5.6 ps, a 1 % longer level-shift
   resistor by 3.3 ps, and 2 nm more length on an input device by 0.5 ps. The 820 ohm loads and
   about 0.3 pF on each load node gave edges so slow that every millivolt of offset became
   picoseconds at the pads. Four times the resistor area had given no clear gain. The predriver
   now runs 0.9 mA into 410 ohm loads of twice the width, the same swing at twice the edge rate.
   The 20-sample run then gave 18.12 ps worst (1.03 to 18.12 ps, signed spread 6.9 ps rms), and
   the driver's static supply at tt rose from 5.29 to 5.68 mA (6.8 mW against the plan's 6.5 mW).

Resistor vmax warnings
   ngspice prints "voltage is greater than specified by vmax" for some rppd resistors. The kit's
   rppd card does not set vmax, so the r3_cmc default of 9.9e9 V holds, and the warning comes only
   from far-off Newton iterates of the operating-point search. Every converged rppd voltage to the
   substrate is below 1.26 V. It is harmless and nothing was changed.

Clock receiver duty
   The first ``clkrx`` gave 41.7 % duty on ``ckp`` at ss_hot and 45.5 % at tt. The mirror-load
   converter's output stayed high about 54 % of the time at every corner, and the enable gate's
   series NMOS pair drove the 6 um / 12 um output inverter with slow edges, a skew that changed
   sign between sf and fs. Cross-coupled inverters on the outputs, wider enable gates, separate
   keepers, a three-inverter driver and two two-inverter drivers of other ratios each left 2 to
   6 % of error at one corner or another (hand runs at code 0 with the full load). The design
   kept has the enable gate right after each converter, footed cross-coupled keepers between the
   converter outputs and between the rails, and a two-inverter driver at equal fan-out from each
   rail, whose PMOS and NMOS skews cancel. Duty is 49.1 to 51.6 % at every corner and crossing.
   The keepers first drew 0.5 to 0.67 mA in idle against the enable gate, and got NMOS footers on
   ``en``. With ``en`` low both outputs are now held high.

Deskew failure at ss_hot, "code 28" in CI
   ``code_delays`` named a failing window by its index in the list of codes it was given. The
   fourth of the four parallel parts held codes 96 to 127, so its window 28 was code 124, where
   the landing's own run lost the clock because of the receiver's duty. Both runs stopped at the
   same place. Errors now name the code itself.

Select lines too slow for short code windows
   The deskew bench ran 128 windows of 5 to 6.5 ns and cost 35 to 45 CPU minutes a corner. No
   step limit shortened the run, and ``reltol=1e-3`` or ``trtol=20`` moved the steps by 2 to
   30 ps (hand runs at tt). The bench now keeps, after each code change, only the edges that
   reach the first moved load after that bit's select lines have settled, so most windows are 1.6
   to 1.9 ns. The c6 select gates then took 1.3 ns to settle at ss_hot behind the line's one
   0.5 um inverter, so every bit got its own two inverters (10 % of the step within 0.45 ns). A
   first full run at ss_hot still gave a false 39.7 ps step at code 72, because one edge met the
   c3 loads 0.3 ns after the change, and the bench now waits for each bit by its own settling
   time plus 150 ps. The bench costs 876 to 1091 CPU seconds a corner against an aim of about
   720.

Balance deck at ff_hot_low
   The clock bench's balance operating point failed at ff_hot_low with both pads at exactly
   0.6 V, where the new keepers sit at their metastable point. The pads are now held 1 mV apart.

Receiver power
   With the duty fixed, ``clkrx`` drew 2.39 mW at tt. Tails of 180 uA with 3.6 kohm loads and
   60 uA converters brought it to 2.19 mW with the duty moved by under 0.1 %. The rest is mostly
   the 17 line inputs and the spine switched at 1 GHz, so the 2.0 mW budget is not met.

No operating point for tx_dcd at ss_cold
   The first ``tx_dcd`` run at ss_cold stopped before the transient, every node NaN. Both bench
   clocks started low, which left ser8's retiming outputs ``o``, ``e`` and ``el`` held by leakage
   alone. ser8 now has 0.15 um by 1 um keepers on the three nodes, and the bench's clocks start
   complementary. The first version named the new inverter's output ``eb``, which is already the
   8:4 mux output, and shorted the two nets. A 1010 pattern cannot show that in DCD, and it was
   found because ser8 drew 203 uW instead of 138 uW. The net is now ``e_inverted``.

Slicer tail held by leakage
   With the clock low the slicer tail sat where the subthreshold current of the pair met the
   leakage of the off tail switch (0.71 V at tt). A 0.15 um by 8 um NMOS with its gate at vdd now
   bleeds about 2 uA from the tail (0.43 V at tt, 0.35 V at sf, -20 C), which also lets the latch
   decide about 6 ps sooner. A hand operating point of the slicer alone at sf, -20 C converged
   both before and after, so the failure reported for it was not reproduced.

Eye taken by the sign of the samples
   ``measure.eye`` split the samples at the eye centre by their sign, not by the bit sent, so
   the height could never be negative. PRBS7 at 150 mV with one 1 at -70 mV and one 0 at +70 mV
   read 140 mV and 0.971 UI. The eye now takes the sent bits and their arrival time, scans every
   bit over two UIs on a 0.5 ps grid, and keeps the lowest one and the highest zero at each
   phase. The same case now reads 0 UI and -140 mV. On the lane at tt the old and new routines
   agree (164.5 mV, 0.9554 UI), and the same pad with the pair swapped reads 0 UI and -199.9 mV.

Bits that were never compared
   ``bits`` printed the length of the sent PRBS, and burst errors were only logged. An unsettled
   bit counted as an error only where a 0 had been sent. The compare now covers the burst and the
   PRBS (159 bits), an unsettled or missing bit is an error and is not counted as compared, and
   ``bits`` is the number of settled bits compared.

Tests that could not fail
   The old compare test placed one unknown bit under a 1 and one under a 0, which gives two
   errors with either mapping, and the origin test used a marker edge exactly on time. Every
   function of ``rawhide/lanemeasure.py`` now has tests with unequal cases in both orders, and
   each of the seven one-line changes found in review makes a test fail, as do 64 further changes
   of the measurement code, 20 of the clock path code and about 20 of the sampling plan.

Run time-outs and CPU seconds
   Every ngspice run had its own 3600 s wall-clock time-out, which stopped the lane in CI on a
   loaded machine, and CPU seconds came from the children's totals, so overlapping runs counted
   each other. ``run_deck`` has no time-out (signoff's ``minutes`` bounds a bench) and reaps each
   child with ``os.wait4``. An Error line after a blank line also gave an empty message, because
   ``^\s*Error`` spanned the newline.

No operating point for the whole lane at sf_cold
   ck1g and ck1gb both started low in the bench, which left both serialisers' retiming flops
   floating, and the unselected deskew loads and the slicer tails were held by leakage. ck1gb now
   starts high, and every lane-level deck (lane, txclk phase, clock path, sampling instants) runs
   ``optran 0 0 0 1n 400n 100n`` before its transient, so the lane starts from the same
   supply-ramped power-up at every corner. The fine clock path run then still failed at sf_cold,
   because its code pins started at zero and every switched load sat behind an off gate during
   the ramp. The code pins now hold the first code from time zero. The lane at sf_cold then met
   every row (0 errors in 159 bits, eye 153.4 mV and 0.956 UI, hand run of the bench).

Sampling point away from the plan
   The lane sampled 33 ps after the eye centre at tt against a plan of -3 ps. In the lane, clke
   rose 2300.8 ps after the forwarded clock's pad crossing, against 2256.7 ps in the clock path
   run behind the plan, which drove clkrx from a 50 ohm source with 60 ps edges and 150 mV peak.
   The forwarded clock arrives at about 95 mV peak with slower edges, and clkrx is 44 ps slower on
   it. The data eye centre lay 8.3 ps after the forwarded edge plus half a UI, and 44 - 8.3 - 3
   gives the 33 ps measured. The fine clock path run now sends the forwarded clock through its
   own ser8, txdrv and channel with the lane's loads, and matches the lane within 0.3 ps. The
   old sampling instant (9.8 ps) came from one slicer, one edge and a standard-cell clock; through
   the deskew line both slicers and both edges give 15 to 18 ps at tt. What is left between plan
   and lane is the data eye's own offset, about 8 ps at tt and sf_cold.

Clock edges moving with the data at fs_hot
   The first lane bench run at fs_hot stopped in the sampling instant search with "the clock
   edges moved with the data". The search placed its test edges against the clock edges of a run
   with the data held low, and refused a run whose edges moved by more than 2 ps. The slicer's
   clock pin load depends on the data that it holds, so the edges move by a few ps with the test
   edges. Each instant is taken from the run's own clock edge, so the move only shifts where the
   next test edge is placed, and the bound is now 10 ps.

Coarse clock path run losing an edge at ss_hot
   The first lane bench runs with the final cells at ss_hot stopped in the coarse clock path run
   ("delay jumps by 1393 ps, an edge was lost"). That run paired the n-th slicer clock edge with
   the n-th pad edge. Its codes lie 24 apart, about 400 ps at ss_hot, and at the step from code
   48 to 72 a 2 ns gap in clke showed that a pulse was swallowed while an edge was inside the
   line. The coarse table now comes from the deskew bench's own run (``measure_clock_path``),
   which keeps only the edges that reach the moved loads after their select lines settled. The
   same six codes then gave 2660 to 4535 ps at ss_hot in 104 CPU seconds. Its source is faster
   than the forwarded clock, and the fine runs measured 41 to 64 ps more at the five corners, so
   the coarse table is moved by 52 ps before the fine window is placed, and the fine run measures
   the real delays.

Operating point of the fine clock path run at every corner
   In the first sign-off run with the final cells, the fine clock path run found no operating
   point at sf_cold ("Transient op failed, timestep too small"), and the second fine run did not
   at ss_hot and ff_cold, while the first fine run at those corners did. Each of the old clkrx,
   the old txdrv or the old deskew line alone let the sf_cold deck converge, so no single block
   was the cause. The same sf_cold deck converged with the first step of ``optran`` at 100 ps in
   place of 1 ns, and so did the failing decks of ss_hot and ff_cold, the first fine decks of tt,
   ss_hot, ff_cold and fs_hot, and the whole lane deck at all five corners (hand runs, 1 to 2 ns
   after the operating point). Every lane-level deck now takes a 100 ps first step. The first
   lane bench run at ff_cold with the old clock cells had failed the same way in its lane deck.

Lane CPU time
   A profile of the lane deck at tt gave 15 CPU seconds a ns (6788 equations, 87 % in device
   evaluation), and the 20 ps step limit does not bind. ``reltol=1e-3`` halved the run and kept
   errors, DCD, energy and the eye, but moved VOD by 3.8 mV, the common mode by 3 mV and the
   clock path by 9.5 ps, so the lane keeps 1e-4. One neighbour load instance with the subcircuit
   multiplier ``m=4`` drew 72 uA against 134 uA for four copies, because the multiplier does not
   reach the kit's MOS models. The 16 neighbour loads in the lane stay as copies (the deskew
   bench passes ``m`` to the kit's devices themselves, which does work). The plan's fine run
   through the forwarded clock's transmitter made the whole bench about 620 CPU seconds longer.

CI over its time limit on a slower machine
   The fresh-clone CI of 1ea1656 took 7669 s of wall time and about 45,720 CPU seconds, and the
   same commit's CI elsewhere was stopped at its 7200 s limit. Only documents and one via had
   changed since the CI of 281f04a (5019 s, 29,484 CPU seconds). The machine had become slower.
   Alone, the deskew bench's clock path run at tt took 673 CPU seconds against 374 in the CI of
   41a5f55, and the logic bench's Verilator build took 280 against 158. The phy run also ended
   badly packed. Its window-edge bench came after the runs of every row of the specification, so
   it started 78 minutes into the run and went on for 37 minutes after the lanes had ended, with
   the faults after it. Two changes were made. First, the lane and model benches merge the
   extracted driver's identical parallel fingers into one kit transistor each with ``m``
   (``rawhide/fingers.py``), and the lane deck holds two drivers. ``m`` on the kit transistor
   reaches the PSP model, unlike ``m`` on a project subcircuit (note above), and a test compares
   the current of merged and separate fingers at one bias. Second, the lane bench at tt runs the
   two window-edge sweeps beside its lane run (``--edges-at tt``). They now share its block runs
   and training, and they start with the other lanes. The fresh-clone CI of e6bf3d9 then took
   5417 s and 38,623 CPU seconds, still over the budget of 25,000 (README, CPU time).

Logic
-----

Runs named here are Icarus or Verilator runs of the two-die testbench (``tb/bond_tb.sv``) on
``model/params/tt.txt`` or on the synthetic params of ``tests/cases/``, seed 1, unless a scratch
testbench with simple replaying lanes is named.

Every lane failed its sweep
   The first runs of the two-die testbench ended every training case with ``error_code`` 0x34
   (too many dead lanes), every lane reading code 0 and a window of 0 to 0. The testbench's clock
   generator toggled clk125 on every other rising edge of clk250, so the word clock ran at
   62.5 MHz, the gearbox repeated bytes and the line no longer carried a PRBS. clk125 now toggles
   on every rising edge of clk250.

Sweep windows one code off
   The scan collected each code's words a fixed delay after the code changed. The change reaches
   the checker 7 or 8 word clocks later depending on the lane's FIFO phase, so windows came out
   one code off in the scratch testbench. Collection starts 6 word clocks after the change
   (register SCAN) and each slot begins with guard words that cover the spread.

Windows joined across a bit boundary
   On the synthetic params lane 10 read a window of 0 to 85 codes, about two UI, and was repaired
   although healthy. A sample fails only within about 5 ps of a data crossing there, less than a
   code step, so no code failed at the boundary between two bits and the self-synchronising
   checker saw both bits' codes as one window. The bit that is dropped or repeated as the sample
   crosses the boundary shows only in the words right after the code change, which were guard
   words. Errors in the guard between two passing codes now split the window. The model's tt
   params fail two codes at each boundary (a sweep at skew -20 ps failed codes 44, 45, 89 and 90
   only), so the split is what keeps the window inside one bit where no code fails.

Half-speed resume fell back to a full sweep
   At half speed the marker (four ones and four zeros after the repetition is taken out) also
   occurs in PRBS7 about every 16 words. Such a false marker next to a code change was taken out
   of the checked stream and broke the check of the following probes. A marker is now taken out
   only when the word without it checks clean.

Resume aligned two bits off
   In the full-rate resume cases on the lane model die B never found the end marker after
   PATTERN_END and timed out in DATA_START (``STATUS`` 0x162f), and every lane's slip came out
   two bits above its trained slip. The alignment took each lane's marker at a probe code of the
   search. The demultiplexer's divider drops an edge when a step down in delay would leave a
   1 GHz cycle shorter than 500 ps, which moves the word boundary by two bits, and the search
   steps back from its last upper probe to the kept code by 462 to 500 ps in the cold table at
   tt. The slips found during the search therefore did not hold at the final codes. This was
   inferred from the slips and the table, not traced in the model. The alignment now stays off
   during the search, and after PATTERN_END die B waits for the final codes to reach the
   checkers and aligns from the marker frames that die A still sends. The scratch testbench
   with simple lanes had no divider and never showed it.

Half-speed resume found no lower edge
   At half speed the eye reaches below code 0 on 11 lanes at tt, so their windows start at
   code 0. After a drift every lower probe passed, or lay below code 0 and counted as a failure,
   and the search fell back to a full sweep (2975 word clocks). Lower probes are now held at
   code 0, and a run of passing probes that reaches code 0 puts the lower edge there.

Half-speed alignment after resume never completed
   At half speed the alignment waits for the same slip in two marker frames, to keep out a
   PRBS7 word that looks like the marker. After a resume the frames stop when die A takes
   PATTERN_END, and ALIGN timed out (``STATUS`` 0x152f). After a resume the first checked marker
   counts, because a marker is only taken when the stream checks clean without it. No case aims
   a false marker right after a resume.

Window closing at code 127 left out
   The check model_windows, which works out every lane's window from the lane model's record of
   the sweep, disagreed with die B's LANE registers in resume_half_hot (training at 110 C): lanes
   2, 5 and 14 kept the first sample's window of 0 to 81 while the other sample's window of 40 to
   126 scored higher. The sweep read the window trackers on the edge on which they took the result
   of code 127, so a window that closed at the last code never took part in the choice. The sweep
   now reads them one word clock later (scan_taken). The resume timing is unchanged.

Old ACK taken for the next message after a retrain
   With the sideband at 16 word clocks, a retrain while die B's WAKE waited for its ACK let that
   ACK arrive after the new WAKE was sent, and the port reported it as the new one's (case
   retrain_pending, check sideband_order, Icarus). The port now keeps the type of a message given
   up after it went out and holds the next message until that ACK or SB_TIMEOUT.

Lane model sample past the kept bits
   In both_sides the lanes from die B to die A are sampled on die B's wandering clock, and a
   sample landed a fraction of a picosecond past a word's 8 UI, which stopped the model on its
   assertion that the bit was not kept. Such a sample is now taken as the start of the next word.

Forced drift that leaves the kept code working
   With the model's drift scaled to 280 ps at lane 0's kept code, the kept codes still carried
   clean words at full rate once the word alignment found the neighbouring bit, because the eye
   is about 90 % of a UI wide. The drift cases therefore check that the resumed code moved toward
   the new window's centre, and resume_skew_step (a skew step of half a UI) is the case in which
   the kept code fails outright. With the search's result dropped, all four drift cases fail
   that check and resume_skew_step falls back to full training. To reach such drifts the search's
   probes are 5 codes apart at full rate and 8 at half speed, with the same slot counts, so the
   resume takes the same time and the upper edge is known to 2 codes instead of 1.

Spare check across a retrain
   window_three_codes trains once, then retrains with a banded lane, which goes to the spare. The
   spare check counted from the first marker frames of the first training, when the spare still
   carried its own PRBS, and failed on 5865 of 6391 edges. It now counts again from each
   PATTERN_START with markers. lane_dies_in_idle, whose fallback repairs a lane, failed the same
   way and passes with the same change.

Fallback held back by the resent WAKE
   timeout_resume held back the resume's WAKE with SB_TIMEOUT raised to 4096 word clocks. After
   the sideband port learnt to hold the next message until a given-up message's ACK or its
   time-out, the fallback's PATTERN_START waited those 4096 word clocks and the clock check timed
   out. The case now loses the WAKE once at the reset SB_TIMEOUT, whose resend makes the resume
   late.

Testbench build doubled by task inlining
   With 39 cases the Verilator build of the two-die testbench took 444 CPU seconds, of which most
   went into one 146 000-line C++ function, the coroutine of the initial block that runs the
   case. Verilator inlines a task at every call, so a run task called from six places was built
   six times with every task under it. Verilator's no_inline_task does not take tasks that use
   the module's variables, and splitting the cases over eight initial blocks built in 591 against
   666 CPU seconds on the same loaded machine. Each run task is now called from one place with
   the case's arguments: the largest file went from 11.5 to 5.1 MB and the build to 318 CPU
   seconds.

FIFO range error after a retrain in idle (G6)
   Die B was trained at full rate and asked for idle, and once its IDLE had left, CTRL was
   written with rx_enable and retrain (case retrain_in_idle, sideband at 16 word clocks). Die B
   started its lanes again at the WAKE while the given-up IDLE was still on its way, and the IDLE
   then stopped die A's forwarded clock. The FIFOs drained and kept their sticky range error, and
   one word clock after the active state die B failed with reason 5. The sequencer now holds
   lane_run low for the first word clock of the clock check, which follows the WAKE's ACK, so
   every FIFO starts again on a running clock. On the logic of the previous release the case
   failed user_words_after_retrain and no_link_error with STATUS 0x572f, one word clock after
   the active state (hand run of the present testbench on that logic, Verilator).

SETTLE counted from the WAKE request
   The wake and resume states counted SETTLE from the WAKE request, while the block guide said
   from the WAKE message. The port holds a WAKE behind a message given up by a retrain until that
   message's ACK or SB_TIMEOUT, so a held WAKE left the partner's lanes less settling than SETTLE,
   and none once the hold exceeded SETTLE. A user sets SETTLE for the lanes' settling after the
   partner wakes, so the RTL now follows the guide. The count starts again whenever the WAKE
   leaves, resends included, at the 3 word clocks that a message takes to leave an idle port, so
   a WAKE that is not held keeps its timing exactly. A first version that restarted the count at
   0 made every resume 4 word clocks longer, and at that timing resume_drift_full_hot lost lane
   15 in its search and fell back (2955 word clocks, full bench run). The search's margin at that
   drift was not studied further.

Resume late on a fast sideband
   lane15_both_sides resumes both directions at once with the seeded sideband latencies, 11 word
   clocks from die A to die B and 16 back. Die A's resume fell back to full training (RESUME
   0x10bac). PATTERN_END left at the end of the search, and over a fast sideband the end marker
   passed before the alignment at the final codes was done, so the data start state never saw
   it. resume_full_hot with both latencies at 1, 4 and 8 word clocks fell back (2930, 2946 and
   2962 word clocks to good words) and passed at 12 (214), in hand runs on a copy of the bench
   with the latency as an argument. PATTERN_END now leaves once every used lane has its marker at
   the final codes, or earlier by what the WAKE's round trip shows of the sideband's latency.
   The count from the WAKE to its ACK less the longest one-way latency (16) and the ports' 7
   word clocks is the least latency that PATTERN_END can meet (6, 20 and 36 word clocks passed
   from the WAKE leaving to its ACK at latencies of 1, 8 and 16, in hand runs of the same fix
   before the count started at 3), and PATTERN_END leaves once that latency and the word clocks since
   the end of the search make up 16. A resume over a sideband of 16 word clocks each way keeps
   its timing, and a shorter one waits for the markers. In the same hand runs on this logic,
   resume_full_hot counted 217, 220, 224 and 215 word clocks with both latencies at 1, 4, 8 and
   16, resume_half_hot 214 at 1, and lane15_both_sides passed at 1.

Lane model
----------

Package calls in Icarus
   ``lane_params::load(path);`` as a statement and an assignment to a package variable are syntax
   errors in Icarus 13, and a string in a case expression compared wrongly. ``load`` and
   ``set_temperature`` return an int, and names are matched with ``==`` in a loop.

Model too slow in Icarus
   The first model superposed the steps for every sample and drew Box-Muller Gaussians: 112 CPU
   seconds for 17 lanes over 128 codes of 24 words. The pad voltage is now tabulated once at load
   for every pattern of the bits that still move (one lookup and an interpolation per sample) and
   the Gaussians come from a table, 20 CPU seconds in Icarus and 0.2 s in Verilator.

rck250 lost after an idle
   The first capture after an idle with every enable low took the whole gap as the word period,
   so rck250 would have stayed low for the length of the idle. Only captures within 1.5 periods
   of the previous one set the period now, and a test runs an idle with every enable low.

Unequal step swings
   The first step run let the rising and the falling step end 0.73 mV apart. Over a PRBS7 that
   drifted the level by about 23 mV a period, spread the superposed crossings over 137 ps and gave
   a margin of 0.23 UI at tt. The step run now holds each level for 8 ns, keeps 6.3 ns of each
   step, bends the last nanosecond to the mean swing so that both end equal, and fails if they
   end more than 1 mV apart. The budget builds its waveform by the model's own rule (settled
   level of the oldest bit plus the moving steps).

Temperature of a block run
   signoff's header ends in its own ``.temp``. A second ``.temp`` after the header's include wins,
   while ``.options temp=`` does not override it (one NMOS at 0.6 V: 245.7 uA at 27 C,
   251.2 uA with ``.temp 110`` after the header, 245.7 uA with ``.options temp=110``). Each block
   run at -20 C or 110 C includes a small header of its own, and the model bench fails if the
   clock path's delay at code 0 does not grow from cold to hot.

Clock path runs with far-apart codes
   The clock path run pairs output edges with pad edges in order and takes a jump of more than
   half a period between adjacent codes for a lost edge. Code 64 to 127 jumped 696 ps at tt, and
   64 to 96 jumped 526 ps at ss, -20 C, both true delays. The codes are now 16 or fewer apart
   above code 32 (0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112, 127).

Forwarded clock against the bench source
   The clock path runs use a bench source, which differs from the forwarded clock's own pad
   waveform. A deck with a loaded clkrx on the forwarded clock's own ser8, txdrv and channel
   against one on the bench source gave 46.2 ps at tt, and a second deck gave the
   demultiplexer's load on the line's last stage, 4.1 ps. Their sum, 50.3 ps, puts code 68 at
   2767.0 ps (even) and 2767.8 ps (odd), against 2766.9 and 2767.0 ps in the lane bench's fine
   run at tt. A deck with both whole paths spent more than six CPU minutes in its operating
   point and was dropped.

Sampling instants
   A scan of data edges against slicer clocks with the clock path run's edges (55 ps, 20 to
   80 %) gave instants 3 to 4 ps above the lane bench's bisection, whose slicer clocks came
   through the line with the demultiplexer on them (68 ps). With the lane's own clock edges
   from the second offset deck the scan is within 2.1 ps of the lane bench's sample delay at tt.

Noise read as a square
   ngspice's ``onoise_total`` is the integrated rms voltage, not its square. Read as a square it
   gave 13.8 mV at the receiver pad. Integrating the spectrum squared gives 0.918 mV at the
   preamp output, which equals ``onoise_total``, and 0.42 mV at the pad.

Code rule
   The model built every code from the delay at code 0 plus the weight of each set bit, each
   weight measured at code 2**k. Against the deskew bench's full sweep that rule was off by up
   to 40.6 ps at code 127 at tt, 68.5 ps at ss_hot and 31.3 ps at ff_cold, because a loaded stage
   slows the edge into the next loaded stage and the loads do not add. It also put a false
   38.6 ps step between codes 63 and 64 at tt, which the budget counted as quantisation. Pair
   terms fitted from six two-bit codes still missed by 11.9 ps at ss_hot in an offline fit,
   because three set bits add less than their three pairs. Fitted offline on the recorded sweeps
   of the five corners, the rule of this release takes every multiple of 16 as measured, scales
   one term for the pairs of set low bits to code 15, and takes the term of bits 3 and 4 together
   from codes 112 and 127. It costs one more window (code 15) and lies within 0.28 of the largest
   measured step at every corner (``doc/model.rst``). At the codes that the logic trained on the
   model in the lane bench's hand runs, the sweeps put the old rule 13.8 ps short at ff_cold (code
   31) and 11.9 ps short at sf_cold (code 46), and the new one within 1.7 ps at all five corners.

True jump taken for a lost edge
   With the planted fault of half the c5 units, bit 5 weighs less than bit 4, and at ss_hot the
   delay of the clock path run at 110 C rises by 569 ps from code 48 to code 64 (model bench on
   the patched copy, schematic). The run took any jump of more than half a period between
   adjacent codes for a lost edge and stopped the model bench. Each code is now checked against the delay that the codes measured before it
   give, a bit not yet measured counting its unit count times the median weight per unit of the
   measured bits, so the true jump is followed and a shift of a whole period still stops the run.
   On the patched copy the model bench now runs to its end at all five corners.

Lane on the trained code
   The lane bench no longer plans its own code from a coarse and a fine clock path run and a
   sampling-instant search. It makes the model's block runs, trains the two-die testbench on the
   params (case train_full) and runs the transistor lane at lane 0's code, the seeded lane that
   the testbench now gives no skew. In hand runs at the five corners every lane row held at the
   trained code (0 errors in 159 bits, eye width 0.971 to 0.977 UI) and the model's eye width lay
   1.43 to 1.92 % above the lane's. The model's clock path at the trained code lay within 4.7 ps
   of the lane's at tt, ss_hot and fs_hot, but 14.4 ps short at ff_cold (code 31) and 11.3 ps
   short at sf_cold (code 46). At ff_cold the deskew bench measures codes 0, 1, 16, 32 and 64 on
   the params table less the constant lane offset, and code 31 13.8 ps longer than the sum of its
   bits' weights, so the difference is the code rule's (``model_code_rule``), not the offset. The
   slicers still sample within 10.1 ps of the lane's eye centre there. Each block run's figure is
   printed once, and the bench fails if any figure name it prints appears twice.

Model bench too long for CI
   The model bench's block runs cost 1925 to 2073 CPU seconds a corner in the first hand runs
   (clock path at 13 codes and the sampling-instant scan at each temperature, two decks for the
   forwarded clock against the bench source, the steps, the wake and the noise runs), against the
   plan's 600, and the Verilator compile of the two-die testbench added about 335. An estimate
   from the progress of the first fresh-clone CI with them put the whole run near two hours, the
   limit of CI's time, so the model bench was taken out of ``signoff/phy.toml`` for a while.

   Most of the cost was the supply-ramped operating point. Every block deck started with the lane
   decks' ``optran`` with a 100 ps first step, which took 50 of the 108 CPU seconds of the
   receiver deck at sf_cold (op-only hand run). A 1 ns first step gave the same node voltages
   within 2 uV in 15 seconds, while a 60 ns or 120 ns ramp left the forwarded clock's pads 0.27 V
   off, because the driver settles slowly. The block decks now take their own ``optran 0 0 0 1n
   400n 100n``, and the lane decks keep theirs. The measured spans of the offset decks and the
   wake runs were cut to what the reference waveforms showed settled, and the sampling-instant
   scan covers -9 to 45 ps (19 offsets on the same 3 ps grid) instead of -15 to 57 ps, because
   every flip at the five corners and three temperatures lay between 6 and 36 ps. A first scan of
   0 to 45 ps moved two instants by exactly one step (1.5 ps in the mean of both edges), because
   a test within the first three periods after the clocks start decided the other way. The
   final block runs (private script around ``modelruns.block_runs`` at every corner) move no
   clock delay by more than 0.46 ps and no instant by more than 0.05 ps from the earlier params,
   and cost 667 to 757 CPU seconds at the corners with two temperatures and 939 at tt (1437 for
   the earlier decks at tt on the same machine in the same hour). The three clock path runs alone
   take 369 seconds at tt. They use the deskew bench's own windows and warm-up, which were not
   changed, so the aim of 600 seconds is still missed (``cpu_aims``).

Planted deskew fault stopped the model bench
   The fault that builds the c5 loads from 2 units instead of 4 was entered against row
   resume_full. In the fresh-clone CI the patched model bench missed the row at tt (2952 word
   clocks, a fall-back to a full sweep), resumed normally at ff_cold (215, its window of 0 to 63
   stays below the false steps) and stopped in the clock path run at ss_hot: "code 64: delay
   jumps by 558 ps, an edge was lost". With half the c5 load, code 48 is that much shorter than
   code 64 at ss, so the jump is true, but the check takes any jump over half a period for a
   lost edge. signoff counts a stopped run as no catch, so the fault was not caught and the entry
   was taken out. A clock path run that places each code's window from the bit weights already
   measured would follow such a jump.

Half-rate resume at the other corners
   With the block-run params of ss_hot, sf_cold and fs_hot the half-rate resume from 110 C to
   -20 C never reached 64 good words (DATA_START time-out), and with those of ff_cold it fell
   back to a full sweep. At half speed a PRBS7 word just before a marker can equal the marker
   (0x0F after the repetition is taken out, about once in 127 frames a lane), and taking it out
   also leaves a clean stream, so one frame cannot tell the two positions apart. The check of a
   second marker one frame later had been switched off after a resume. It is on again, a second
   marker one word later than a frame also confirms the lane, and PATTERN_END leaves once every
   lane has its first marker. At ff_cold the trained half-speed windows start at code 0 and every
   lower probe passed, so a window that starts at code 0 now puts its lower edge at the last
   probe when all lower probes pass. The half-rate counts are 228 to 235 word clocks at the five
   corners, less than 10 % under the specification's 256 at tt and ff_cold.

Half-rate resume margin
   The 16 to 21 word clocks between full and half rate were the wait for a second marker frame
   and for the first marker of every lane before PATTERN_END. Each lane now notes where its
   checked markers lie in the frame (word clock modulo 8 and slip) from the WAKE to the end of the
   search, and keeps a position once two markers in a row agree within 2 bits. A PRBS7 word equal
   to the marker lies 8 bits early and does not repeat in the next frame, so it is never kept. At
   the final codes the first checked marker is taken, or the one a word later when it lies 5 to
   12 bits before the kept position, and PATTERN_END leaves at the end of the search as at full
   rate. A lane with no kept position falls back to the two-frame alignment. On each corner's
   params (``benches/model.py --params``, Verilator) half rate takes 214 to 215 word clocks, the
   same as full rate. A build with a print of each decision found every lane's first marker at
   its kept position in all 170 lane alignments of the ten half-rate resumes. The one-word-early
   path did not occur in those runs, so a private build stretched the settle time at ss_hot to put
   a known early word at the alignment of lanes 1, 9 and 13; each was taken one word later and
   the user words after the resume compared clean.

Verilator build of the two-die testbench
   The build cost about 200 to 335 CPU seconds for 54 MB of C++, 37 MB of it in the receive
   lanes, because the PRBS checker's bit loops were unrolled into each of the 68 checkers. The
   checker now predicts a whole word with two shifts and an XOR on a history kept in arrival order
   (23 MB of C++), and the generated code is built at -O1 instead of Verilator's -Os. The new
   checker matched the old one over 400 000 random word clocks (PRBS7, 15 and 31, both speeds,
   with errors and markers; a private Verilator bench of both modules). In the logic bench the
   build fell from 257 to 138 CPU seconds and the cases from 157 to 107. -O0 built in 104 seconds
   but ran the cases six times slower.

Testbench builds in the mutation test and the model bench
   The fresh-clone CI spent about 5000 CPU seconds in 13 Verilator builds of the two-die
   testbench: seven in the mutation test, whose patches run one or two cases each, one in the
   logic bench and one in the model bench at each corner for its four resume cases. A build was
   worth its cost only in the logic bench. Each use now takes the setting that cost it the least
   CPU in the runs below, and the generated C++ is built at -Og when a build serves fewer than
   20 cases (``logicsim.build_level``). The logic bench still builds at -O1, the model bench's
   resume cases build at -Og, and the mutation test builds every patched copy at -Og, since each
   serves one or two cases. Running five of its patches in Icarus instead, and the two resume
   patches in Verilator at -Og (the last column below), cost less again, but that change was
   measured after this release's CI had started and is not in this release. The run-time library stays at -O1 at every level,
   because at -O0 it made the cases 20 to 40 % slower for no saving in the build.

   Every figure is the user and system CPU of one hand run on the model (``model/params/tt.txt``,
   seed 1), one process at a time on the shared 8-core machine, with Verilator 5.046, gcc 12.4.0
   and Icarus 13.0. The machine's load changed from 4 to 25 during the session, and the same -O1
   build took 138 to 183 CPU seconds, so only large differences count. The fresh-clone CI
   measured about 440 CPU seconds a build under its full load; it was not run again.

   One build on the clean sources, in CPU seconds:

   ==============================================  ============  ================
   Setting                                         Front end     C++ compile
   ==============================================  ============  ================
   -O1, library -O1 (before)                       11.9 to 14.2  162.0 to 169.2
   -O0, library -O0                                11.5          73.1
   -O0, library -O1                                10.7, 14.4    72.9, 92.5
   -Og, library -O1                                14.2          94.7
   -O1, ``--x-initial fast``                       11.3, 11.5    149.0, 139.1
   -O1, ``--output-split 0``                       11.3          156.8
   Icarus, whole compile                           0.3
   ==============================================  ============  ================

   At -O1 the generated code took 127 of the 168 CPU seconds of the C++ compile, 26 of them in
   the coroutine that runs the case. ``--x-assign fast`` is Verilator's default and left the
   C++ unchanged. ``--x-initial fast`` replaces the 703 random resets of the constructors by the
   zeros that the default ``+verilator+rand+reset+0`` gives anyway, but those lie in the slow
   files, which are built without optimisation and took 11.6 CPU seconds in all. Its lower
   builds are therefore mostly the spread between runs, and it was not taken. Turning the
   output split off (``--output-split-cfuncs 0`` as well) saved nothing.

   Cases on the clean sources, in CPU seconds. Every case passed in every build and in Icarus,
   with the same training and resume counts:

   ======================  ======  ======  ====================  ======
   Case                    -O1     -Og     -O0, library -O1      Icarus
   ======================  ======  ======  ====================  ======
   both_sides              2.6     2.9     12.8                  93.1
   dead_lane               1.8     2.2     10.4                  36.4
   window_three_codes      3.4     4.1     18.6                  85.9
   train_half              1.9     2.2     10.5                  46.8
   resume_skew_step        3.6     4.2     18.0                  54.6
   resume_drift_full_hot   3.3     4.4     18.6                  52.2
   resume_prbs31_half      12.7    17.6    78.8                  161.3
   timeout_wake            0.2     0.3     1.3                   7.2
   resume_full_hot         12.6    18.0    74.5                  108.7
   resume_full_cold        12.2    18.1    73.1                  115.9
   resume_half_hot         12.4    17.3    73.9                  192.1
   resume_half_cold        12.4    17.3    74.8                  143.8
   ======================  ======  ======  ====================  ======

   The mutation test was run whole with ``MUTATION_JOBS=1`` before the change and with each
   patch in its cheaper simulator (Mixed). This release's form, every patch at -Og, took 642 CPU
   seconds for the whole test with ``MUTATION_JOBS=4`` (a hand run on the merged sources). Each
   patch's CPU below covers the logic bench on the patched copy (reset test, build and cases),
   and the Icarus and -Og columns are runs of every patch in that simulator. Every patch is still
   caught by each of its cases, which fail the same checks as before (resume, spare_follows,
   model_windows or error_time):

   =====================  ==========================================  ======  ======  ======  =====
   Patch                  Cases                                       Before  Icarus  -Og     Mixed
   =====================  ==========================================  ======  ======  ======  =====
   prbs31_history         resume_prbs31_half                          162     165     135     100
   repair_map_late        dead_lane                                   152     39      108     36
   repair_map_shared      both_sides                                  162     72      93      66
   sample_choice          train_half                                  145     50      92      43
   search_result_dropped  resume_skew_step, resume_drift_full_hot     156     168     103     94
   timeout_width          timeout_wake                                141     11      92      9
   window_width           window_three_codes                          141     81      94      65
   Whole test                                                         1059                    412
   =====================  ==========================================  ======  ======  ======  =====

   The other uses, in CPU seconds (build plus cases):

   =================================  ========================  ========================
   Use                                Before                    After
   =================================  ========================  ========================
   Model bench, four resume cases     141.8 + 48.3 at -O1       86.7 + 68.0 at -Og
   Logic bench, 38 Verilator cases    141.6 + 190.2 at -O1      163.6 + 216.5 at -O1
   =================================  ========================  ========================

   The model bench (``benches/model.py --params model/params/tt.txt``) printed the same figures
   before and after, among them resume counts of 215 and 215 word clocks at full rate and 214
   and 214 at half rate. The logic bench was left at -O1 because at -Og its whole run took
   99.1 + 259.7 CPU seconds against 141.6 + 190.2: -Og saved 42.5 seconds in the build and
   cost 1.8 seconds a case, so it pays below about 23 cases. Its after run printed the same
   figures as its before run, and its higher CPU came with the machine's load at 25.

CI beyond an hour
   The fresh-clone CI of the previous release took 6075 s, and this release adds the lane's four
   window-edge runs at tt (about 1200 CPU seconds each), block runs for the demultiplexer, the
   slicer's and the line's noise and a wake line at code 127, and code 15 in every clock path
   run. The attempts at cutting it, each measured on the schematic at tt:

   - The lane deck on the KLU solver with a 200 ps first step of its power-up took the 208-bit
     lane from 1880 to 1775 CPU seconds with every figure within 0.06 ps or 0.01 mV. Model
     evaluation is 85 to 90 % of the run at the header's reltol of 1e-4. Reltol 1e-3 halved
     the Newton iterations (836 CPU seconds) but moved the output common mode by 5 % and the
     slicer clocks by 8 ps, so it was not taken.
   - KLU in the clock path, source offset and sampling scan decks cut each by 7 to 10 % with
     delays within 0.25 ps.
   - A build cache of the two-die testbench shared by the lane, model and logic benches, and a
     cache of ngspice runs keyed by the deck's contents, which let the lane and model benches
     make their common block runs once (about 1000 CPU seconds a corner), both worked in hand
     runs. Benches share no results in this project, so neither is used across benches: the
     Verilator cache lies in each bench's own folder, and the run cache was not merged.
   - The lane bench trains in Icarus (about 80 to 100 CPU seconds for case train_full, the same
     code and window as Verilator at tt, 68 and 47 to 89) instead of a Verilator build of about
     330 CPU seconds for one case.
   - The block runs of a corner run three at a time, which does not cut their CPU but lets a
     bench use free cores, as in the faults phase.

   - The lane transient's longest step from 20 to 50 ps: over a 20 ns lane run at tt (40 bits,
     code 68) the transient took 181 CPU seconds against 247, with every slicer clock, word clock
     and ck250 edge within 0.46 ps and the driver's common mode within 0.01 mV. In the same
     comparison trtol=14 (141 CPU seconds) moved the slicer clocks by up to 3.7 ps, and a sine
     bench clock (165) moved the lane's phase, so neither was taken. The power-up (about 180 CPU
     seconds of the 430 of that run) is unchanged. One instance of the deskew load with lines=16
     in place of sixteen instances left the run's CPU unchanged (437 against 433 seconds).
   - ``make check`` runs the tests and the crossed configuration beside the phy configuration,
     which in the previous CI left most cores idle for its last 1500 s (its lane benches'
     transients and the model benches), instead of before it. The first form ran them at the
     lowest priority (``nice -n 19``), and its fresh-clone CI failed after 5760 s on the crossed
     configuration, whose log that CI did not keep. The cause taken is the one found by reading
     the configuration: signoff bounds each clock bench by 20 minutes of wall time, and a niced
     bench beside phy's eight busy bench slots gets a small share of a core. Run without phy,
     beside one lane bench, the crossed configuration passed in 795 s of wall time and 3340 CPU
     seconds. The tests and crossed now run at phy's priority.

   The estimate from the previous CI's phases is still well over an hour (``cpu_aims``). The
   planted deskew fault's ``[[fault]]`` entry reruns the model bench at all five corners, about
   9000 CPU seconds, which would bring CI near its 7200 s limit, so the entry waits
   (``fault_circuit_model``). The fresh-clone CI started on this release with the window-edge
   runs at tt had not finished its phy rows 48 minutes into them, with the lane benches still in
   their transients, so the edge runs were taken out of sign-off as well and are made by
   ``make lane-edges``. Its catch is recorded from hand runs of the patched
   model bench (resume_half fails at tt, ss_hot, sf_cold and fs_hot).

   Both came back into sign-off in the next release: the fault through its own row
   ``resume_half_hot_tt``, which reruns the model bench at tt alone, and the edge runs as the
   two-transient bench ``lane_edges`` at tt. With the cuts of that release its fresh-clone CI
   took 3671 s and 21,667 CPU seconds (README, CPU time).

Simulator tolerance
   Both configurations run every deck at ``reltol=1e-4``, a value first taken from the example
   in the sign-off tool's help on the specification table. To see whether a looser tolerance
   could cut CI, the lane and deskew benches were run at tt on the schematic at 1e-4, 3e-4 and
   1e-3 (``signoff sim`` with ``--samples 0`` on copies of the phy configuration that differ
   only in ``[spice] options``, at commit bea995c). Each figure's change is given below as a
   multiple of a tenth of its margin to the limit at 1e-4. A setting could be taken only if no
   figure moved by more than one tenth and training on the model found the same code and
   window, because a different code moves every lane figure. Row window_edges (bench
   lane_edges) was not run.

   ==================  ==============  ========  =======  ========  ======  ========  ======
   Row                 Limit           1e-4      Tenth    3e-4      Moved   1e-3      Moved
   ==================  ==============  ========  =======  ========  ======  ========  ======
   prbs, prbs_tt       at most 0       0         0        0         none    0         none
   prbs_bits           at least 127    159       3.2      159       0       159       0
   eye_height (mV)     at least 120    181.32    6.13     181.29    0.00    181.40    0.01
   eye_width (UI)      at least 0.65   0.9761    0.0326   0.9768    0.02    0.9749    0.04
   vcm (mV)            at most 30      0.72      2.93     0.62      0.03    0.69      0.01
   vod, low peak       110 to 190      143.15    3.32     142.80    0.11    141.41    0.52
   vod, high peak      110 to 190      147.80    3.78     147.86    0.02    147.84    0.01
   dcd (ps)            at most 25      0.34      2.47     0.59      0.10    0.30      0.02
   energy (pJ/bit)     at most 16      6.174     0.983    6.175     0.00    6.159     0.02
   model_eye_width     at most 20 %    2.30      1.77     2.24      0.03    2.44      0.08
   model_wave          at most 3 %     1.67      0.133    1.61      0.45    1.60      0.53
   model_eye_height    at most 1 %     0.15      0.085    0.14      0.12    0.20      0.59
   deskew_step (ps)    at most 35      17.49     1.75     18.20     0.40    37.51     11.4
   deskew_range (ps)   at least 500    1414.2    91.4     1409.7    0.05    1385.5    0.31
   deskew_rule_error   at most 0.5     0.197     0.0303   0.326     4.25    1.033     27.6
   Trained code                        68                 68        same    65        moved
   Trained window                      48 to 89           48 to 89  same    45 to 85  moved
   ==================  ==============  ========  =======  ========  ======  ========  ======

   The CPU seconds come from the benches' own ``cpu:`` lines, and those of each whole bench
   from the user and system time of its ``signoff sim`` call under ``/usr/bin/time``.

   =======  ==========  ========  =========  =====  =========  ======
   reltol   Block runs  Training  Lane tran  Lane   Deskew tr  Deskew
   =======  ==========  ========  =========  =====  =========  ======
   1e-4     371         41        779        1208   375        377
   3e-4     232         36        548        830    270        271
   1e-3     214         52        484        766    183        185
   =======  ==========  ========  =========  =====  =========  ======

   At 3e-4 every lane row stayed within half a tenth of its margin and training found the same
   code and window, but the deskew bench's rule error rose from 0.197 to 0.326 steps, 4.25
   tenths of its margin, with the fit residual from 1.13 to 2.89 ps and the smallest step from
   7.31 to 5.35 ps. At 1e-3 the deskew delays were no longer monotonic (smallest step -14.2 ps),
   so rows deskew_step and deskew_rule_error both missed their limits. The lane bench's block
   runs moved the model's clock paths by 8.5 and 12.3 ps, training found code 65 in the window
   45 to 85, and the transistor lane's slicer clocks moved by 7.9 and 8.8 ps. The earlier record
   that 1e-3 moved the output common mode by 5 % was not repeated, as the VCM error moved by
   0.03 mV.

   So 1e-4 stays in the phy configuration. It stays in the crossed configuration as well,
   because its clock bench measures the same clkrx and deskew clock path in the same kind of
   transient as the deskew bench, whose rule error is the figure that moved. Its driver and
   receiver benches were not run at other tolerances. At 3e-4 the two benches would have saved
   484 CPU seconds at tt (31 % of the lane bench and 28 % of the deskew bench), so the CI cut
   must come from elsewhere. Note also that the balance operating point of the clock receiver's
   converter stage depends on the tolerance: its tail sat at 232.4 mV at 1e-4 and 1e-3 but at
   294.1 mV at 3e-4, because with its inputs 1 mV apart that stage sits near its metastable
   point.

Tracking check at the top of the code range
   On the params of this release's code rule, case resume_drift_half_hot failed its tracking
   check on 7 of 16 lanes: each kept code near 82 resumed 9 codes up, where the check asked for
   three quarters of the way to the centre of the new window, 95, taken with its upper edge cut
   at code 127. The resume search finds an upper edge only at a probe, 8 codes apart at half
   speed from 43 below the kept upper edge, so a window that runs past the top of the range ends
   at the last probe below code 128 (120 to 122 for these lanes), as the search's description
   says. The check now cuts such a window at that probe instead of at code 127, and the lanes'
   resumed codes (90 to 92) lie three quarters of the way or more to that centre.

Window-edge miss at tt
   On the params of this release the lane bench at tt trained lane 0 to code 68 in the window 47
   to 89, and of its four window-edge runs code 91, two codes above the window, read no error in
   64 settled PRBS7 bits, so row window_edges reads one miss. On the previous release's params
   (window 48 to 90) code 92 read 12 errors. The model's lane 0 carries the slicer offsets of the
   worst rx_offset mismatch samples (8.67 and 10.68 mV) with seeded signs, while the transistor
   lane in the bench has no mismatch. With both offsets at 0.001 mV the same params train lane 0
   to the window 46 to 90 (Icarus, case train_full), one code wider at each edge. The lane bench
   now trains lane 0 on a copy of the params with the slicer offsets, noise and jitter at 0, the
   transistor lane's own, and ``make lane-edges CORNER=tt`` trained it to code 68 in the window
   46 to 90. Codes 44, 48, 88 and 92 read 28, 0, 0 and 12 errors of 64, so the row reads 0
   misses. The lane run cost 2198 CPU seconds and each edge run 1239 to 1293, on a machine
   loaded with about twelve runs. The same run at ss_hot, on the driver with the 20 pF tap,
   trained lane 0 to code 63 in the window 49 to 78, and codes 47, 51, 76 and 80 read 28, 8, 0
   and 13 errors. Code 51, two inside the low edge, fails where the model has it pass, so the
   model's low edge at ss_hot is optimistic by two codes or more. At ff_cold, on the driver
   with the 10 pF tap and the output stage before its headroom repair, lane 0 trained to code
   95 in the window 64 to 127, and codes 62, 66 and 125 read 28, 7 and 0 errors, so code 66
   misses in the same way. The cause has not been analysed, and the row's corners stay open
   (``window_edges_corners``).

Window narrower than the model's at ss_hot
   The window-edge runs at ss_hot read 8 errors of 64 at code 51, two codes inside the low edge
   of the window 49 to 78 that training found on the model, and none at code 76, two inside the
   high edge. The transistor lane's window was narrower on its early side, which no shift of the
   instants or clock tables gives. The rising and the falling flips of the sampling scan lie
   within 0.02 ps of each other at all three temperatures of the ss_hot model bench run, so
   separate instants would not narrow it either. The model decided at one point, while the
   slicer integrates its input over a window of 40.6 ps at ss_hot (``aperture_ps``). The scan
   run by hand with the receiver output and the slicer's drains saved puts the flip at 0.88 of
   the integration window at ss_hot and 1.07 at tt, so the window ends at or near the instant
   and lies before it. The model now needs one sign at the pad over ``aperture_ps`` before each
   sample and leaves a crossing inside that window to the offset and noise, as Sampling in the
   lane model's description gives. The budget places the aperture the same way instead of
   half early and half late, which leaves every margin as it was and moves the eye's centre
   later by half the aperture.

Sampling instants moved by 100 ps
   The pad waveform and eye rows do not see where the model samples, so a params file with
   ``instant_e_ps`` and ``instant_o_ps`` moved by 100 ps (0.2 UI) still met them, and prbs too,
   because the moved model trains to a code inside the transistor lane's window. Row
   ``window_edges`` sees it, now that sign-off runs the window-edge sweeps at tt. The bench was run
   by hand at tt on the params of a ``make lane-edges CORNER=tt`` run of this release with 100 ps
   added to, or taken from, every entry of both instants (``python3 benches/lane.py --edges
   --params FILE`` under ``signoff sim`` from a configuration that includes ``signoff/phy.toml``,
   schematic). The unmoved params trained lane 0 to code 68 in the window 48 to 89, and codes
   46, 50, 87 and 91 read 20, 0, 0 and 3 errors, 0 misses. With the instants 100 ps later lane 0
   trained to code 77 in the window 57 to 98, and codes 55, 59, 96 and 100 read 0, 0, 24 and 19
   errors, 2 misses (code 55 passes outside the model's window and code 96 fails inside it). With
   them 100 ps earlier it trained to code 59 in the window 39 to 80, and codes 37, 41, 78 and 82
   read 20, 24, 0 and 0 errors, 2 misses. Either file fails the row. The two runs cost 1249 and
   1437 CPU seconds (no block runs).

Window edges at the corners on the model with the aperture
   With the aperture closing at the sample, ``make lane-edges`` gave 0 misses at all five
   corners. The trained windows moved by up to three codes on their early side (49 to 52 at
   ss_hot, 46 to 48 at tt), and one-code steps at ss_hot (50 to 54, 64 bits each) read 18, 4, 0,
   0 and 0 errors, so the lane's low edge there lies at code 52, the model's. At ff_cold,
   training took the window 0 to 61 in place of 64 to 127, as the model's lane 0 has two windows
   of nearly the same width there (the second is now 65 to 127), so the bench tested only the late
   side of the eye. One-code steps 63 to 68 at ff_cold, read by hand against the next bit, gave
   10, 2 and 0 errors of 64 at codes 65, 66 and 67, so the lane's low edge of the second window
   lies at code 67, two codes (13.9 ps of sample) later than the model's, where ``aperture_ps``
   is 21.8 ps. The attempts on ``window_edges_corners`` so far:

   1. Decision at one point: code 51 at ss_hot (8 errors of 64) and code 66 at ff_cold (7)
      missed, two codes inside the low edge (make lane-edges, earlier four-run form).
   2. Decision over ``aperture_ps`` closing at the sample: every code of the bench agrees at
      every corner, and the low edge agrees to one code at ss_hot, but at ff_cold the model's
      early edge is still two codes optimistic. The bench's codes, two on either side of an
      edge, do not see a difference of two codes.

   The slicer's integration window on the lane line's edges has not been measured at ff_cold,
   so the cause is open.

NaN past the trace readers
   The raw reader refused a non-finite time axis and a non-finite trace only when it was looked
   up, and the block-run reductions and the pad-waveform reader took whatever they were given.
   On the previous release's code with the synthetic inputs of
   ``tests/test_trace_refusal.py`` (no simulation), a wake trace NaN over its last point, its
   last 5 ns, its second half or its whole span settled in 0 ns where the clean trace settles
   in 116 ns, a slicer clock NaN over its second half gave a folded delay of 300 ps and an
   rck250 NaN over its second half a delay of 923 ps, as the clean traces do, and the
   pad-waveform reader took ``first_ps nan`` and a step of 2 ps. The cause is that a comparison
   with NaN is false, so the samples drop out of every test that picks edges or settled
   points. ``spice.read_raw`` now refuses a non-finite value in any trace of the file, because
   every deck saves only the traces that its bench reads, and refuses a variable given twice
   and a header line it cannot parse. The reductions of the block runs, the clock bench's
   crossings and the lane comparison check their own inputs too, so that a trace built or
   edited after the read is caught with the bench's own error, and the pad-waveform reader
   refuses a non-finite start, a step other than 1 ps and a point count that is not whole.

One-line changes that passed the tests
   In review (T5), 21 of 110 one-line changes of the measurement code passed the tests, in the
   lane bench's comparison (which waveforms and bits each row took, where the lane's eye was
   placed), in the block runs (which flips gave the instant, how the scan's clock edges followed temperature,
   which slew the jitter took), in the rck250 pairing past one period and in the comparison's
   input checks. The comparison, the transmitter figures and those steps of the block runs
   are now plain functions (``lanecompare.receiver_eye``, ``model_figures``,
   ``clock_placement``, ``stream_figures``, the lane bench's ``transmit_figures``,
   ``modelruns.scan_clock_edges`` and ``slicer_instants``). They are tested on a synthetic lane
   run with known figures that ``tests/cases/make_lane_compare.py`` writes at test time, on the
   recorded bit captures of the tt lane and on fake block runs with known results, and the
   figures that the block runs print are checked line by line. On clean inputs the new code
   gives the same figures as the old: the model and lane run lists on the fake runs at tt and
   ss_hot, the recorded tt wake and noise, and every comparison figure of the synthetic run.
   A sweep of 1211 one-line changes (operators, comparisons, constants doubled, names swapped,
   a raise or a continue dropped) of ``modelruns``, ``lanecompare``, ``padwave``, ``spice``,
   ``clockpath`` without its deck text, and the comparison and figure code of the lane and
   model benches, each run against the tests of its file, left 334 survivors of 1212 before the
   tests above and 139 of 1211 after them (the raw reader's header parsing was rewritten in
   between), with 1070 changes failing a test and 2 hanging it. The 45
   survivors outside ``clockpath`` keep the behaviour:

   - messages: the ``flush`` of a log or figure line (``modelruns``, ``lanecompare``,
     ``padwave``, the lane bench), values that reach only a log line (the rule table's steps,
     a code's lead and its agreement in the window-edge log, the index in the raw reader's
     message), and a whole error count printed with one decimal;
   - defaults: ``BLOCK_JOBS`` and ``jobs`` left unset, which change only how many block runs
     share the cores, and a default bit count of 0 or -2 where every count is at least 1;
   - equality at a threshold, which a float time or delay meets exactly only by chance: the
     model's sample check, the settled spread of a window-edge code, the read delay at the end
     of the data, a spread of a quarter UI and a move of 0.9 UI;
   - values that cannot differ: crossings whose direction is 1 or -1 taken as ``>= 0``, the
     second bit of a run of four or more, the size of the levels for the size of the times, a
     half UI added or taken off inside a modulo of one UI, a window length past the span's end
     when the clock edges are already cut there, the forwarded clock's edges from 6 ns before
     the span in place of 3 ns, -2 in place of -1 for an unread bit, ``/`` for ``//`` on a
     field count that an odd count has already refused, a line end never found at 0 after a
     match, a file that begins with a line end, which the raw reader refuses either way, an
     empty slice past the data's end, the title line's first bytes, which are never read, and
     two guards that cannot fire (the settled levels and the runs follow one rule, and the
     marker alone gives each slicer 8 reads);
   - resolution: the RMS on a 2 ps grid, which moves ``model_wave_rms_pct`` on the synthetic
     run from 11.0927 to 11.0939 %, below the printed digits.

   Of the 94 in ``clockpath``, 27 keep the behaviour (8 use entries that are equal or bits
   that no code sets, 19 are equalities at a threshold). Of the other 67, two are the ``flush``
   of the clock run's progress lines, which is a message, and 65 are now caught by tests of
   ``tests/test_clockpath.py``:

   - the polarity check is read 0.2 ns before the clock starts, so a chain output that settles
     0.25 ns before the clock passes, one that settles 0.15 ns before fails, a glitch between
     the reading and the first edge is left out, and a run that ends before the clock fails;
   - the receiver duty is taken from the first code window to the last, on a run whose duty
     differs in the warm-up and in each window;
   - a slicer clock window opens one edge time before the first settled pulse, so a short pulse
     whose pad edge comes 20 ps after the code settled counts, one 100 ps before does not, and a
     window without a whole pulse fails;
   - ``measure_clock_path`` and ``measure_clock_duty`` run with ngspice replaced by recorded
     logs and a known waveform. The tests check their figures and CPU times, the deck text
     (pad sources, neighbour lines, code steps, span and saved nodes), the default codes 0
     and 127, the refusal of codes outside the line before any run and the error for a figure
     missing from a log;
   - the code windows and select line settling are checked against known widths for every
     process and every code bit.

   A new sweep of all 356 changes of ``clockpath`` (its deck text left out, as before) left 30
   survivors. They were the 27 above, the ``flush`` of the clock run's two progress lines and
   ``ENTRY_NODES[2]`` raised from 30 to 31, which the earlier count had merged with the same
   change of the equal entries beside it. A test of the window of each code bit was added for
   it, and the 30 were run again, so 29 remain. The two ``flush`` changes are messages and the
   other 27 keep the behaviour as above. With the 45 outside ``clockpath``, 74 changes pass
   the tests and none is open. The other files were not swept again.

Length of the deskew line
-------------------------

Each chain of the line has 32 loaded stages, and every stage switches on every clock edge of the
lane transient, the deskew and clock benches and each block run that holds a line. A shorter
line was measured as a way to cut CI time and the line's power, with the cell left as it is.
Every figure below is from the schematic at the corner header that ``signoff sim`` writes, one
ngspice run at a time with ``set num_threads=1``.

The shorter lines were scratch copies of ``deskew_chain`` under ``build/``, put in place of the
cell's in the netlist. Each run went through the benches' own code: ``benches/deskew.py`` and
``benches/clock.py`` on the copy's netlist, ``modelparams.clock_path_run`` at the rule codes,
the load and wake clock decks of ``rawhide/modelparams.py``, and ``lanedeck.lane_deck`` for a
lane transient. ``ENTRY_NODES`` and the stage count in ``rawhide/clockpath.py`` were set to each
copy's layout, and a stage with more than 12.8 fF of loads counted 1.4 times ``STAGE_DELAY`` in
the code windows. Such a stage took 1.34 to 1.36 times as long as a 4-unit stage in probe runs
at tt, ss_hot and ff_cold (codes 0 and 127, every node of the even chain saved). Run the same
way, the 32-stage cell gave the figures of ``signoff sim signoff/phy.toml deskew --corner tt
--samples 0`` to the last digit.

==========  ======  ==============================  ==================================================
Line        Stages  Unit                            Loads
==========  ======  ==============================  ==================================================
cell        32      3.2 fF, 1.4 um by 1.4 um        every stage 4 units, as in its block document
20 stages   20      2.4 fF, 1.21 um square          c6 and c5 on 12 stages of 8 units, c4 to c0 as in
                                                    the cell on the last 8 stages
16 stages   16      2.4 fF, 1.21 um square          c6 on 8 stages of 8 units, c5 on 4, c4 on 2, c3 with
                                                    4 units on each of the last two stages beside
                                                    c2 (2 and 2), c1 (1 and 1) and c0 (1)
==========  ======  ==============================  ==================================================

The unit of the shorter lines has 0.75 of the cell's cap_cmim area (about 2.4 fF) and switches
of 0.225 um (NMOS) and 0.34 um (PMOS), so the R times C of a unit is the cell's. The attempts
were each run at ss_hot first, because the heaviest stage fails there:

1. Both shorter lines with the cell's 3.2 fF unit, which keeps the range but puts 25.6 fF on a
   stage. The clock bench stopped at ss_hot on both with "code 119: no edge crosses the line
   within its window", and in the probe run at code 127 node n8 of the 16-stage line stopped
   toggling. Such a stage is too slow for the 500 ps half period at ss_hot.
2. The 16-stage line with a 2.8 fF unit (22.4 fF a stage) failed at ss_hot in the same way. Its
   clock bench at ff_cold gave 871 ps of range.
3. Both lines with a 2.4 fF unit (19.2 fF a stage) keep the clock at every corner that was run.
   Their figures are below. The kit's MIM.a and MIM.f rules (1.14 um width, 1.3 um² area) allow
   a unit down to about 0.66 of the cell's.

Figures of the third attempt against the cell, each from the deskew bench at the corner unless
the row names the clock bench, the block decks or the lane:

===============================================  ================  ================  ================
Figure                                           cell              20 stages         16 stages
===============================================  ================  ================  ================
Range at tt (ps)                                 1414              1088              1105
Range at ss_hot (ps)                             2132              1594              1596
Range at ff_cold (ps)                            947               728               739
Range at ff_hot_low, clock bench (ps)            1198              not run           934
Range at ff_hot_high, clock bench (ps)           1018              not run           795
Range at ff_cold_low, clock bench (ps)           1160              not run           903
Largest step at ss_hot (ps)                      28.3              40.3              32.0
Largest step at tt (ps)                          17.5              32.0              21.5
Rule error at tt, ss_hot, ff_cold (steps)        0.20, 0.29, 0.15  0.06, 0.38, 0.08  0.50, 0.69, 0.56
Residual at ss_hot (ps)                          6.0               21.2              9.0
High phase at code 127, ss_hot, clock bench      506 ps            not run           527 ps
Line power at tt over every code (mW)            1.95              1.41              1.30
Line supply current at tt (mA)                   1.62              1.17              1.09
Deskew bench CPU at tt (s)                       378, 435, 364     330               305, 272
Deskew bench CPU at ss_hot (s)                   317, 309          239               245, 213
Deskew bench CPU at ff_cold (s)                  440, 379          294               293, 305
Clock path at the 14 rule codes, tt, CPU (s)     63.1              not run           41.2
Load deck of the source offset, tt, CPU (s)      36.1, 36.5        not run           28.6, 22.9
Wake clock deck, tt, CPU (s)                     30.4, 28.7        not run           22.8, 19.1
Clock bench CPU at the three fast crossings (s)  54.5, 58.5, 54.2  not run           41.8, 38.1, 40.6
Lane transient of 40 bits at tt, CPU (s)         288.3             not run           252.1
Power-up alone of that deck, CPU (s)             76.8              not run           72.2
===============================================  ================  ================  ================

Where a CPU figure has several values, the same run was repeated on the shared machine, whose
load moved the CPU seconds by up to 15 %. The number of time points hardly changes (39823 and
40201 at tt in the deskew bench, 4841 and 4730 in the lane), so the saving comes from the
devices that each time point evaluates. The cell's clock bench CPU comes from ``signoff sim
signoff/crossed.toml clock --corner C``. The lane ran the cell at code 68, the code trained at
tt, and the 16-stage line at code 29, whose delay lies one clock period earlier. Its sequence
was two idle words, the marker and one 1010 word, with the stop of the lane bench (42.55 ns),
and the power-up alone is the same deck stopped 0.5 ns after it. From 10 ns to the stop the
lane's line drew 2.01 mW and 1.01 mW at those two codes.

Estimate for CI
~~~~~~~~~~~~~~~

The saving of the 16-stage line is estimated from the ratios above against the fresh-clone CI
of the finished logic and model in Simulation time of the architecture's budgets (about 34,000
CPU seconds, of which block runs 9,100, lane transients 7,050 and the deskew bench 4,150 over
the five corners). The block runs' share comes
from the lane bench's own run list at tt on the cell (``modelruns.block_runs`` with one job:
clock path 61.3, source offset 60.7, sampling instants 46.9, steps 37.9, wake 29.3, demultiplexer
16.5 and noise 11.1 CPU seconds), of which the decks with a line are about half. The model
bench adds one or two clock path runs and sampling scans a corner. The clock bench's share of
the crossed rows is taken from the 150 to 220 CPU seconds a crossing in the block document
Clock receiver and deskew line. No shorter line was run at sf_cold or fs_hot.

=========================  =========  ===================================  ==============
Bench                      CI CPU s   Ratio measured                       Saving, CPU s
=========================  =========  ===================================  ==============
Deskew bench               4,150      0.73 at tt, ss_hot and ff_cold       about 1,100
Block runs                 9,100      0.65 to 0.71 on the decks with a     about 1,450
                                      line, 0.83 to 0.85 a run list
Lane transients            7,050      0.86 for 208 bits, from the 40-bit   about 1,000
                                      run and the power-up
Clock bench, crossed       about      0.72 at the three fast crossings     about 800
                           2,800
Total                      34,000                                          about 4,400
=========================  =========  ===================================  ==============

The shorter line would thus give about half of the 9,000 CPU seconds that CI must lose to come
under 25,000, and save about 0.65 mW a lane (11 mW over 17 lanes at tt). The window-edge runs
and the model bench's fault reruns would gain too, and are outside the 34,000.

What it costs
~~~~~~~~~~~~~

Neither shorter line can be taken as it stands:

- The 16-stage line misses row deskew_rule_error at every corner that was run (0.50, 0.69 and
  0.56 steps against at most 0.5). The code rule is built on the cell's layout, with the loads of
  bits 0 to 3 on the last four stages and those of bit 4 on the four before, and in this line
  bits 0 to 3 share two stages of 7 and 8 units. The rule, its description and its tests would
  have to be built again for the layout, and a rule with more measured codes would take back
  part of the block runs' saving (not measured).
- The 20-stage line misses row deskew_step at ss_hot (40.3 ps at the carry from 63 to 64, and
  32.0 ps at tt), because a unit on an 8-unit stage delays more than a unit on a 4-unit stage,
  so c6 and c5 weigh more than the bits below them. Its chains also differ by 21.2 ps at ss_hot
  and its smallest step there is negative (-4.1 ps).
- Range at the fast corners is 739 ps at ff_cold and at least 795 ps at the fast crossings,
  which keeps more than 10 % over the specification's 500 ps (at least 550). It misses the
  800 ps at ff_cold (one UI and twice the drift) of Deskew and drift in the architecture's
  budgets, and also the 760 ps that one UI and twice the largest drift of the block runs
  (130 ps) need. With 19.2 fF the most that a stage
  takes at ss_hot (22.4 fF failed), 800 ps at ff_cold needs about 18 such stages at the
  measured 46 ps a stage (an estimate, not run).
- The step at ss_hot of the 16-stage line (32.0 ps) keeps 9 % to the 35 ps limit, against
  19 % for the cell. The crossings at ss and sf were not run on the shorter lines.

These recorded inputs and constants were made on the 32-stage line and would have to be made
again with a shorter one:

- ``ENTRY_NODES``, ``LINE_STAGES``, ``STAGE_DELAY`` and ``PATH_DELAY`` in
  ``rawhide/clockpath.py``, and ``ENTRY_SETTLE`` for the lighter select lines;
  ``LINE_STAGES`` (the root of 34 stages in the line jitter), the stage copied into the noise
  deck and its slew node ``n8`` in ``rawhide/modelparams.py``.
- The tests of the code windows and entry times in ``tests/test_clockpath.py`` (3, 17 and 33
  stages, node ``n30``).
- ``tests/cases/deskew_delays_tt.csv`` and ``deskew_delays_ss_hot.csv`` with the known answers
  of ``tests/test_modelparams.py`` (3.31 ps at code 27, 7.93 ps at code 107, the steps and the
  rule table's steps).
- ``tests/cases/block_runs_tt.json`` (wake settling with lines at codes 0, 64 and 127, the line
  stage's noise and jitter).
- ``model/params/tt.txt``, on which the logic bench trains.
- ``tests/faults/deskew_c5_half_units.patch``, whose hunks are the c5 loads of stages 17 to 24,
  and the catch figures recorded for it.
- ``tests/cases/lane_tt_pad.csv``, ``lane_tt_slicers.csv`` and ``lane_tt_words.csv``, recorded
  from a lane at trained code 69. They stay valid as inputs of their functions but would no
  longer come from the product's lane.
- The figures of the block document Clock receiver and deskew line, the README's CPU table
  and the window-edge runs.

The logic's recorded logs (``train_lanes_log.txt`` and the resume logs) test their parsers and
stay as they are.

Decision
~~~~~~~~

The line keeps its 32 stages for now, and shortening it is left for later as a design task of
its own. The lever is real (about 4,400 CPU seconds of CI and a third of the line's power), but
no line measured here meets every row: the 16-stage line misses the code rule row, the 20-stage
line misses the step row, and both fall short of the 800 ps that the architecture's budgets
give the range at ff_cold. A shorter line is worth taking once a layout of about 18 stages or
more, with at most 19.2 fF on a stage, and a code rule that fits it give at least 800 ps at
ff_cold, a step with margin at ss_hot and every crossing, and a rule error under 0.5 steps at
every corner.

Lane common-mode error read as a missing prefix
   The lane bench at tt printed ``vcm_error_mv = 0.72``, and signoff left row vcm unmeasured,
   because a figure that far under its 30 mV limit looks to it like a figure without its unit's
   prefix. The fresh-clone CI of the previous release printed 0.79 mV and passed, so the row
   would have failed on a small move of the common mode. The lane bench now lists
   ``vcm_error_mv`` in ``as_printed``, as the driver benches already did, and the fresh-clone CI
   of a94730e met row vcm at 0.72 to 8.83 mV.

Planted deskew fault without a figure
   The first aim of the deskew fault was the worst half-rate resume count at tt. On the patched
   copy case resume_half_hot fails, and the bench prints no worst count for a rate with a
   failing case, so the patched run would have left the row without a figure instead of with
   one over its limit, and a fault must turn a met row into a failing one. The fault is now
   aimed at row ``resume_half_hot_tt``, on that case's own count, which the bench prints whether
   the case passes or not (2962 word clocks patched, 214 clean at tt). The fresh-clone CI of
   a94730e caught it.

Common-mode loop margins on the lane load
   ``driver_loop`` broke the loop with the 50 ohm ports of ``driver_ac`` on the pads, which hold
   the common mode at 25 ohm, so it read about 0 dB of loop gain, and the block document took
   from that that the loop could not ring. On the lane load the far end floats in common mode
   and the loop has 31 to 42 dB at low frequency. With the bench moved to the channel, pads and
   ``rxfe``, the driver of the first headroom pass kept 9.71 dB of gain margin at ff, 1.26 V,
   -20 C with wcs resistors and bcs capacitors and 10.47 dB at ff_cold, against the 10 dB now
   held as a row, and that of the second pass 10.54 and 11.24 dB. The peaking resistors of the
   fold and lower trim diodes went from 6 and 8 kohm to 4 and 6 kohm, which gives 12.58 dB at
   that point (now crossing ``ff_cold_rwcs_cbcs``), 13.32 dB at ff_cold and at least 72.1
   degrees of phase margin everywhere (``driver_loop``, schematic). Scc11 lost 0.42 to 0.48 dB.
   The bench also corrects its voltage break for the tap's impedance against the CMFB input,
   which moved the gain margin at ff_cold from 10.78 to 10.90 dB on the driver before its
   headroom changes.

Reference amplifier overshoot
   A 10 mV step on vref overshot node ``x`` by 31 % at ff_cold, 26 % at ff_cold_low and 25 % at
   fs_cold_high (``reference_step``, schematic), against the 16 to 22 % the block document gave
   from a few corners. A dominant capacitor of 3 or 4 pF instead of 2 pF still gave 23 and 20 %
   at ff_cold. A 5 kohm rppd resistor in series with the 2 pF puts a zero near 16 MHz, and on
   the driver of the second headroom pass the overshoot is 4.0 to 9.6 % over the locked corners
   and crossings, against 17.9 to 33.0 % without it. The model's wake run of the driver settles
   in 311.8 ns at tt (317.2 without it) and 370.6 ns at ss_hot (360.6).

Mismatch samples follow the netlist
   With the zero resistor added, ``vcm_mismatch`` at tt went from 6.0 to 13.9 mV over the same 30
   samples, although the resistor carries no DC current. A resistor tied from vss to vss at the
   same place in the bias, which the circuit cannot see, gave the same 13.92 mV, so each added
   device changes the draws that the other devices get. A change in a mismatch row after a
   netlist edit is therefore not by itself an effect of the edit, and such rows are compared on
   their limit.

Lane VOD at ss_hot after the headroom repair
   In the fresh-clone CI of 41a5f55 the lane's lower settled VOD peak at ss_hot was 119.70 mV,
   8.8 % above the 110 mV of row vod, where the previous release gave 122.27 mV. ``driver_dc`` at
   ss_hot went from 129.3 to 127.5 mV with the repair, which moved the sources from 38 and 26 to
   39 and 22 units and added the span resistor across the PMOS gates to hold VOD under 171 mV at
   ff_hot_high. The lane's lower peak lies 7.8 mV below ``driver_dc`` (7.0 mV before), and its
   two peaks differ by 8.1 mV in both releases, so most of the loss follows the static VOD.
   Restoring the margin needs a smaller VOD spread between ss_hot and ff_hot_high rather than a
   larger current, because the high end has 10.6 % left. It was not attempted in this release.
   The row is met, and the shortfall against the 10 % margin is kept under ``vod_margin`` in the
   open items.

Drawn driver
------------

Upper trim diode split in two fingers
   The first extraction of the drawn driver (capacitance only) gave Scc11 of -11.34 dB at ss_hot
   against -13.81 dB on the schematic, and at 10 MHz already -14.0 against -16.1 dB, so the loss
   was a DC one. The loop Gm at 10 MHz had fallen from 29.2 to 26.7 mS, ``trim_p`` sat 22.5 mV
   higher and the supply current was 134 uA lower (a node-voltage deck on both netlists at
   ss_hot). Neither the model's ``pre_layout`` and ``postsim`` flags nor the junction areas moved
   it. Restoring schematic pieces one group at a time in the extracted netlist found the cause:
   the CMFB's upper trim diode, one 18 um finger, was drawn as two 9 um fingers. Its current is a
   small difference of three currents, so its mismatch with the 18 um fingers of the output's
   upper trim shows five times over in the trim. Drawn as one finger, ``trim_p`` is 535.8 mV and
   the Gm 29.0 mS at ss_hot.

Loop gain margin on the extracted wiring
   ``driver_loop`` on the extracted driver gave 8.08 dB of gain margin at ff_cold, against
   13.32 dB on the schematic, because the wiring on the fold and trim nodes lowered the phase
   crossover from about 1.7 to 1.6 GHz, where the peaked loop still had -3.2 dB of gain. A
   sweep of the three peaking resistors on the extracted netlist (all scaled by 0.5, 0.75 and 1,
   at ff_cold and ss_hot) gave 13.36, 10.45 and 8.08 dB at ff_cold and Scc11 at ss_hot of
   -11.77, -12.04 and -11.37 dB. Half the resistance was taken, since it gives both the most
   gain margin and a better Scc11 than the drawn values. On the schematic the worst Scc11 at the
   crossings moved from -12.93 to -11.62 dB (ss_hot_rwcs_cbcs), still 1.6 dB inside the row.

Scc11 with wire resistance
   With ``parasitics = "rc"`` the first layout gave -8.81 dB at ss_hot and missed three corners.
   Runs of the resistive netlist at ss_hot with one group of wire resistors scaled by 0.01 moved
   it by 0.1 to 0.6 dB each (tap, trims, supplies, the CMFB's internals, the output stack) and by
   2.7 dB all together. The tap reached the CMFB's 4 pF bypass through 65 ohm. The tap was carried
   to that capacitor on TopMetal1 (20 ohm), the channel's tap and trim tracks widened, and the
   output part's tap and trim stubs placed over the CMFB's. With the halved peaking resistors
   the worst corner was -10.04 dB (ss_hot). Most of the CMFB's remaining share was single via
   cuts at about 20 ohm each: with two cuts everywhere on its loop nets and wider straps and
   tracks the worst corner is -10.47 dB (ss_hot). The row is met with 0.47 dB, and the shortfall
   against the 1 dB kept for wiring is listed under ``txdrv_wire_resistance``.

Device probes on an extracted netlist
   ``driver_dc`` and ``driver_ac`` printed device currents and saturation voltages (@n...[ids],
   [vdss]), and ``driver_loop`` instantiated the driver's parts to break its loop. The extracted
   netlist is flat and numbers its devices afresh, so each of these runs failed on it. The
   device probes moved to ``driver_op``, which the crossed configuration runs on the schematic,
   and ``driver_loop`` became a command bench that cuts the loop in a copy of the netlist that
   signoff hands it. The layout draws the CMFB's 1 kohm shift resistor as two pieces, so the cut
   follows a chain of rppd pieces whose middle nets carry nothing else and cuts the piece at the
   tap.

Schematic fault on a drawn block
   The planted fault ``cmfb_sense_on_pad`` patches the schematic of txdrv. Once the lane
   configuration simulates the extracted layout, such a patch changes only what LVS compares, so
   row ``vcm_mismatch``, simulated on the extracted layout, cannot see it (not run). The fault is
   judged in the crossed configuration, which simulates the schematic, on row ``crossed_vcm``. The layout's own fault, ``tap_bridge_short``,
   patches the layout script and is caught by LVS.


Metal5 space beside a wide line
   The Metal5 landing of the tap's Metal5 to TopMetal1 via ended 0.23 um from the ``trim_n``
   stub, which is 0.8 um wide, and ran beside it for 1.6 um. Rule M5.e of the kit asks 0.24 um
   where one line is wider than 0.39 um and the run is longer than 1.0 um. The kit's KLayout deck,
   as ``signoff run signoff/driver.toml`` runs it, reported no error there: its Mn.e check is a
   separation of the metal against the metal's own wide part, and the wide line's own edge then
   shields the gap. A KLayout separation check with shielding off, run by hand on the GDS for
   Mn.e and Mn.f on Metal2 to Metal5, found this one place and no other. The via's right edge now
   stops at 56.85 um in the output part, 0.28 um from the stub, and the same check finds nothing.
   The via keeps its one column of TopVia1 cuts. Scc11 with wire resistance moved by at most
   0.0021 dB (ff_cold, ``signoff run signoff/driver.toml`` before and after the change).
