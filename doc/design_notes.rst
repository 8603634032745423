Design notes
============

Each note records a failure met while the lane was built, what caused it and how it was fixed,
with the run that showed it. Figures come from schematic runs; none comes from a layout, because
no block is drawn yet.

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

