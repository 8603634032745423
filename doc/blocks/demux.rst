Receive demultiplexer
=====================

The demux turns the two half-rate slicer outputs into one 8-bit word at 250 MHz. It is built from static transmission-gate master-slave flip-flops (cells/demux/flop.spice) and has its own divide-by-four for rck250.

Operation
---------

qe is sampled on the falling edge of clke and qo on the falling edge of clko, half a cycle after each slicer fired and well inside the hold time of its SR latch. The odd sample is then retimed onto the falling edge of clke. The even sample passes through one more falling-edge flip-flop so that each even bit sits beside the odd bit that followed it on the line. Each stream then runs through a 4-stage shift register on the falling edge of clke.

A 2-bit Johnson counter on the falling edge of clke drives rck250 through a two-stage buffer. The output register is clocked from the rck250 pin and loads on its falling edge, which comes 243 to 481 ps after the falling edge of clke that stepped the counter (edge runs below). The register therefore samples the shift register well after it moved, and d0..d7 change only after rck250 has fallen at the pin. The logic captures on the rising edge of rck250, 2 ns later.

rst sets a two-stage synchroniser on the rising edge of clke, and the synchroniser holds the counter in reset. The counter is released on a rising edge and first steps on the next falling edge, so the phase of rck250 after reset is fixed by the time at which rst falls. Word alignment between lanes is left to the bit slip in the logic.

Ports
-----

=========  =========  ==================================================================
Port       Direction  Level and timing as simulated
=========  =========  ==================================================================
qe         in         CMOS, even slicer qp, sampled on the falling edge of clke
qo         in         CMOS, odd slicer qp, sampled on the falling edge of clko
clke       in         CMOS 1 GHz, one inverter of 1.0/1.5 um
clko       in         CMOS 1 GHz, nominally clke inverted, same input inverter as clke
rst        in         CMOS, high resets the divider asynchronously
d0..d7     out        CMOS, d0 first received, change 180 to 500 ps after rck250 falls
rck250     out        CMOS 250 MHz, 50 % duty, clke divided by four
vdd, vss   supply     1.2 V nominal
=========  =========  ==================================================================

The word order is d0 = e0, d1 = o0, d2 = e1, and so on up to d7 = o3, where e0 is the even bit sampled first and o0 the odd bit sampled 500 ps after it.

Timing margins
--------------

The edge times below come from hand runs of benches/demux_check.spice cut to 20 ns, with the internal nets written out, at tt, ss_hot and ff_cold. Times are from the 50 % crossing of clke or clko at the demux pins.

=====================================================  ===========  ===========  ===========
Edge                                                   tt           ss_hot       ff_cold
=====================================================  ===========  ===========  ===========
Shift register moves after clke falls                  163-243 ps   229-343 ps   116-173 ps
Odd sample moves after clko falls                      87-133 ps    125-192 ps   63-93 ps
rck250 falls after clke falls                          341-343 ps   478-481 ps   243-245 ps
Word register loads after clke falls                   436-440 ps   611-617 ps   312-315 ps
Word load setup to the shift register                  193 ps       268 ps       139 ps
Word load hold to the shift register                   723 ps       612 ps       801 ps
=====================================================  ===========  ===========  ===========

With the bench's slicer timing, qe is sampled about 350 ps after it settles and is held for about 650 ps more. The odd sample is retimed on the falling edge of clke that follows the falling edge of clko by half a cycle, so a late clko eats into its setup. At ss_hot the bench still passed with clko 300 ps late, where the odd sample settles about 8 ps after clke falls at the pin and just ahead of the internal clock, and with clko 300 ps early. These two runs were made before the counter moved to the falling edge, which does not touch this path.

A much heavier load on rck250 than the bench's (sg13g2_buf_4 input and 30 fF) delays the word load toward the next shift. d changes at most 500 ps after rck250 falls, so the logic has about 1.5 ns of setup and 2.2 ns of hold at the rising edge of the pin. The clock tree latency of the logic adds to the setup and comes off the hold.

Testbench
---------

benches/demux_check.spice drives clke and clko through sg13g2_buf_4 cells, and qe and qo through sg13g2_buf_2 cells 150 ps after their clocks. The data are PRBS7 (x^7 + x^6 + 1, seeded with all ones), the even bits on qe and the odd bits on qo. Each d output is loaded with an sg13g2_dfrbpq_1 and 10 fF, and rck250 with an sg13g2_buf_4 and 30 fF. The buffer drives the clocks of the eight capture flops.

The deck reads the capture flops 2 ns after each rising edge of the buffered rck250, from the first edge after 14 ns onwards (16 or 17 words). It aligns once on the first word and prints every word that differs from the sequence after that as a word error. It also prints the demux supply power from 10 ns, the rck250 period, the measured clko skew, and the earliest and latest change of any d output after rck250 falls. The skew of clko is set with the parameter `skew`:

::

   signoff sim signoff/phy.toml demux_check --corner tt --samples 0 --at skew=-50p,50p

Results
-------

All runs are signoff runs of benches/demux_check.spice on the schematic of cells/demux.spice, with the counter on the falling edge of clke. Each run checks 16 or 17 words (128 or 136 bits), depending on where the first rising edge of rck250 after 14 ns falls. CPU seconds are for the whole ngspice run.

==========  ==========  ======  ===========  ==========  ===========  ===========  ========
Corner      clko skew   words   word_errors  power (mW)  d delay min  d delay max  CPU (s)
==========  ==========  ======  ===========  ==========  ===========  ===========  ========
tt          0 ps        16      0            0.197       254 ps       353 ps       164
ss_hot      0 ps        16      0            0.174       359 ps       498 ps       178
ff_cold     0 ps        17      0            0.224       183 ps       251 ps       205
tt          -50 ps      16      0            0.197       254 ps       353 ps       184
tt          +50 ps      16      0            0.197       254 ps       353 ps       159
sf_cold     0 ps        16      0            0.177       271 ps       390 ps       154
fs_hot      0 ps        16      0            0.179       298 ps       400 ps       159
==========  ==========  ======  ===========  ==========  ===========  ===========  ========

The d delay is taken from the falling edge of rck250 at the pin to the 50 % crossing of each d output that changed. Two more runs at ss_hot with clko 300 ps late and 300 ps early, made before the counter moved to the falling edge, gave 0 word errors in 16 words each (209 and 246 CPU seconds).

The power at tt is 0.197 mW against a budget of 0.5 mW. The bench has no clock jitter, no supply noise and no mismatch, and 128 bits prove no low error rate.

Crossings
~~~~~~~~~

The specification holds over its whole range, so the bench was also run once at the crossings of process, supply and temperature in ``signoff/crossed.toml``:

::

   signoff sim signoff/crossed.toml demux_check --corner ss_cold --samples 0

Neither the demux nor its bench holds an rppd or a cap_cmim, so a crossing that differs from another only in its passives gives the same run. ss_hot_rwcs_cbcs stands for ss_hot_rbcs_cwcs, ss_cold for ss_cold_rwcs_cbcs and ss_cold_rbcs_cwcs, and the tt run above for tt_rwcs_cbcs and tt_rbcs_cwcs.

===================  =====  ======  =========  ===========  ===========  =======  ======
Corner               Words  Errors  Power      d delay min  d delay max  rck250   CPU
===================  =====  ======  =========  ===========  ===========  =======  ======
ss_cold              16     0       0.173 mW   351 ps       498 ps       4000 ps  340 s
ss_hot_high          16     0       0.214 mW   290 ps       402 ps       4000 ps  340 s
ff_hot_low           16     0       0.186 mW   228 ps       310 ps       4000 ps  292 s
ff_hot_high          17     0       0.230 mW   193 ps       261 ps       4000 ps  310 s
ff_cold_low          16     0       0.182 mW   223 ps       309 ps       4000 ps  356 s
tt_hot_high          16     0       0.221 mW   238 ps       326 ps       4000 ps  336 s
sf_hot_low           16     0       0.179 mW   275 ps       390 ps       4000 ps  316 s
fs_cold_low          16     0       0.177 mW   291 ps       401 ps       4000 ps  327 s
ss_hot_rwcs_cbcs     16     0       0.174 mW   359 ps       498 ps       4000 ps  329 s
===================  =====  ======  =========  ===========  ===========  =======  ======

sf_hot_high and fs_cold_high have not been run yet.

Every run checked its words without error. The latest d change is 498 ps after rck250 falls (ss_cold and ss_hot_rwcs_cbcs), at the end of the range given in the port table.

The failures met while this block was designed are kept in the design notes.
