Half speed, idle and wake
=========================

The lane runs at half speed exactly as at full rate. The logic sends every bit twice at the 2 Gb/s
line rate, the forwarded clock stays at 1 GHz, and the receiver keeps the one of each bit's two
samples that lies nearer the centre of the 1 Gb/s eye. In idle the logic drops ``en`` of every
driver, receiver, clock receiver and deskew line, while txclk keeps running because the logic's
word clock comes from it. Wake raises the enables again, and the logic resumes from its kept
codes.

You run each mode by hand at one corner, outside sign-off and CI:

==================  ==============================================================================
Target              What it runs
==================  ==============================================================================
``make lane-half``  ``benches/lane_half.py``: the lane bench's block runs and params, case
                    train_half on the model (lane 0's code and sample choice), then the whole
                    transistor lane on doubled bits: idle, a marker of 16 ones and 16 zeros, a
                    16-bit 1010 burst, one PRBS7 period and a flush, 176 bits at 1 Gb/s
``make idle-power`` ``benches/idle_power.py``: the whole lane with every ``en`` tied low and the
                    logic's words at zero, each supply averaged from 20 to 60 ns
``make wake``       ``benches/wake.py``: the whole lane at code 68 with every ``en`` rising two
                    word clocks after the word clock starts, PRBS7 for 500 ns, then a marker and
                    one PRBS7 period, and the four resume cases on the model in Icarus
==================  ==============================================================================

Each target takes ``CORNER=X`` and prints ``name = number`` figures. The errors at half speed
are those of the kept slicer's decisions over the burst and the PRBS, an unread or unsettled bit
counting as an error. The demultiplexer's words are not compared at half speed. Energy per bit is
the supplies of the lane bench's eight blocks over the PRBS at the receiver pads, divided by the
bits at 1 Gb/s.

Half speed at tt
----------------

From one run of ``make lane-half`` at tt (extracted txdrv, the other cells from their schematics;
code and sample choice from the model). Training on the model gave code 45 in the window 2 to 89
with sample choice 0. The run cost 2160 CPU seconds: 370 for the block runs, 44 for training and
1738 for the lane transient of 352 line bits.

==========================================  ==============================  ==================
Figure                                      Half speed (1 Gb/s)             Full rate (2 Gb/s)
==========================================  ==============================  ==================
Eye height at the receiver pad              192.78 mV                       173.51 mV
Eye width at the receiver pad               0.9974 UI (997.4 ps)            0.9704 UI
Errors of the kept (even) slicer            0 of 143 bits                   0 of 159 bits
Errors of the other (odd) slicer            0 of 143 bits
Sample from the eye centre, even and odd    -10.7 and 489.4 ps
Energy per bit, transmit plus receive       12.236 pJ/bit                   6.262 pJ/bit
==========================================  ==============================  ==================

The full-rate column is the lane bench at tt in the fresh-clone CI of commit 24e6327, on the
extracted driver like the half-speed column. The lane bench reports its sampling point in other
terms, so that row is left empty at full rate.

Supply power over the PRBS at half speed: txclk 0.123 mW, ser8 0.098 mW, txdrv 7.004 mW, rxfe
0.664 mW, both slicers 0.215 mW, demux 0.199 mW, clkrx 2.193 mW and deskew 1.740 mW. Every
analog block draws the same power as at full rate, so energy per bit doubles.

Idle at tt
----------

From one run of ``make idle-power`` at tt (extracted txdrv, 465 CPU seconds, nearly all of it in
the power-up transient). The figures were read from the run's raw file by the bench's own
``lanemodes.supply_currents``, because the bench in that run looked for the raw file under a
wrong name. The bench has been corrected and not run again.

=======  ==============
Block    Supply current
=======  ==============
txclk    102.348 uA
ser8     18.462 uA
txdrv    1.915 uA
rxfe     0.005 uA
slicer   5.606 uA
demux    0.002 uA
clkrx    12.688 uA
deskew   0.009 uA
=======  ==============

The lane's idle power is 169.24 uW at 1.2 V, three quarters of it in txclk and ser8, which keep
switching on the local clock. The forwarded clock's serialiser and driver draw 142.854 uA more
(171.43 uW, shared by 17 lanes). That figure is high because the bench's forwarded serialiser
keeps sending 1010 with its driver off, while in idle the logic stops the forwarded clock.

The other four locked corners have not been run. At 465 CPU seconds a corner they are cheap
enough for ``make idle-power CORNER=X``.

Wake
----

The wake transient has not been run, so its figures are open. The block run of the model's wake
(``modelparams.wake_run``, a static bit with enables rising) at tt in the half-speed run above
gave 347.31 ns for the driver's common mode within 10 mV (extracted txdrv), 270.31 ns for the
receiver and 5.07 and 5.57 ns for the slicer clocks at code 127. The committed params
(``model/params/tt.txt``, schematic driver) hold 319.9 ns.
