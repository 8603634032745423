Clock receiver and deskew line
==============================

The forwarded 1 GHz clock arrives at the ``clkrx`` pads, shared by all 17 lanes. ``clkrx`` turns it into the complementary CMOS clocks ``ckp`` and ``ckn``, which run along the clock spine to one ``deskew`` line in each lane. Each line holds two matched chains under one 7-bit code. The even chain takes ``ckp`` and gives ``clke``, the odd chain takes ``ckn`` and gives ``clko``, and each slicer fires on the rising edge of its own chain.

Clock receiver
--------------

Two 50 ohm rppd halves terminate the line, and their centre tap goes only to a 600 fF cap_cmim to ground. Each pad reaches its gate through a divider of 10 kohm to the gate and 14 kohm to vdd, which puts the gate at 0.85 V for a 0.6 V line at 1.2 V and passes 0.58 of the pad signal. Each divider sources 25 uA into its pad. An 84 fF cap_cmim across the lower leg and 52 fF from the gate to vdd, with the gate capacitance of the pair, keep the high-frequency ratio equal to the DC ratio. You must retune both capacitors if you resize the first pair.

Two NMOS differential stages follow, each with a 240 uA tail and 2.7 kohm rppd loads. The tails are 6:1 mirrors of a 40 uA reference set by vdd less one Vgs across a 12.5 kohm rppd resistor. Each output has its own mirror-load converter (80 uA tail), an inverter, a NAND gate with ``en`` and a 6 um / 12 um driver. The ``ckn`` converter is the ``ckp`` converter with its inputs swapped, so both outputs rise through the same kind of transition. The converters are DC coupled. An AC-coupled, self-biased inverter was not used, because its bias drifts whenever the clock stops and it can then give extra edges on wake.

When ``en`` is low, the reference switch opens, the mirror gate is pulled to ground and both outputs are held low. The dividers still draw 25 uA into each pad. ``vref`` is not connected inside.

Deskew line
-----------

Each chain is a NAND gate (clock and ``en``) followed by 32 identical inverters (0.9 um / 1.8 um) and a 2 um / 4 um output driver. The output of every inverter carries one switched load. A load is a cap_cmim from a local node to ground, joined to the chain node by a transmission gate. One unit is 1.4 um by 1.4 um of cap_cmim (3.2 fF) with a 0.3 um NMOS and a 0.45 um PMOS, and a load of n units scales all three by n. The gate sits on the top plate so that a load that is off adds only the junction capacitance of the gate. A switch at the bottom plate would leave that plate floating when off, clamped below ground by its drain junction on every falling edge, and the off load would then follow the leakage and the temperature.

The code weights are built from whole 4-unit stages wherever possible:

=====  =====  ======================================================
Bit    Units  Loads
=====  =====  ======================================================
c6     64     16 stages of 4 units
c5     32     8 stages of 4 units
c4     16     4 stages of 4 units
c3     8      2 stages of 4 units
c2     4      2 units on stage 31 and 2 units on stage 32
c1     2      1 unit on stage 31 and 1 unit on stage 32
c0     1      1 unit on stage 31
=====  =====  ======================================================

Every carry therefore swaps loads of equal size on equal stages. The steps at tt lie between 7.0 and 17.1 ps against an average of 11.1 ps (deskew bench). The loads of c1, c2 and c3 each sit on one stage with a rising edge and one with a falling edge. Each select line drives the NMOS gates directly, and one shared inverter per bit drives the PMOS gates of both chains.

When ``en`` is low, both NAND outputs stay high and both outputs stay low. Both chains are identical, so the residual between them comes from ``clkrx`` and the spine alone.

Ports
-----

clkrx:

==============  =========  ===============================================================
Port            Direction  As built
==============  =========  ===============================================================
``padp padn``   in         line at 0.6 V common mode, 100 ohm differential termination,
                           25 uA into each pad from the level-shift dividers
``en``          in         CMOS, high enables, outputs low when low
``vref``        in         not connected inside
``ckp ckn``     out        complementary CMOS at 1 GHz, ``ckp`` high when ``padp`` is above
                           ``padn``, drives 17 deskew inputs and 150 fF of spine on each
``vdd vss``     supply     2.20 mW at tt (deskew bench), against a budget of 2.0 mW
==============  =========  ===============================================================

deskew:

================  =========  ==============================================================
Port              Direction  As built
================  =========  ==============================================================
``ckp ckn``       in         CMOS clocks from ``clkrx``, one NAND input each plus 5 fF of
                             wire
``c0`` to ``c6``  in         CMOS code, c0 least significant, delay rises with the code
``en``            in         CMOS, high enables, both outputs low when low
``clke clko``     out        CMOS, ``clke`` follows ``ckp`` and ``clko`` follows ``ckn``,
                             each drives one slicer clock pin and 15 fF of wire
``vdd vss``       supply     1.94 mW at tt averaged over all codes (deskew bench), against
                             a budget of 3.0 mW
================  =========  ==============================================================

Deskew bench
------------

``benches/deskew.py`` writes one ngspice deck through ``measure_clock_path`` in ``rawhide/clockpath.py``. The lane bench calls the same function. A differential source with 60 ps edges drives the channel of ``benches/lib/channel.spice`` through 50 ohm per side, with pads at both ends, and gives about 150 mV peak differential at the receiver pads (0.19 V source swing a side). ``clkrx`` drives 150 fF of spine on each output (1 mm of wire), 16 ``deskew_load`` cells from ``benches/lib/deskew_load.spice`` and the lane's own ``deskew`` line. Each output of the line drives a ``slicer``. The code comes from PWL sources through ``sg13g2_buf_1`` cells and steps through all 128 values in one transient.

A separate deck finds the operating point of ``clkrx`` alone with both pads at 0.6 V behind 50 ohm, and prints the tail voltages and gm/Id of both pairs. In the transient the pads are held apart for 6 ns so that the whole path settles, and then the clock starts. The n-th output edge after that point belongs to the n-th pad edge. An edge that is still inside the line when the code changes sees two codes, so the code window must hold the settling of the code, the longest delay of the path and one clock period. The window is 4 ns at ff, 5 ns at tt, 6 ns at sf and fs and 6.5 ns at ss. For each code, the delay from the differential zero crossing at the receiver pads to the vdd/2 crossing at the slicer clock pin is averaged over the edges that lie wholly inside the window. The even chain is timed from the rising pad crossing and the odd chain from the falling one. The script stops with an error if a window holds no such edge, if the delays within a window spread by more than a quarter period, or if the delay jumps by more than half a period between codes.

The bench prints:

==================  ===============================================================
Figure              Meaning
==================  ===============================================================
``step_ps``         largest delay step between adjacent codes, both chains
``step_min_ps``     smallest step, negative if the delay is not monotonic
``range_ps``        code 127 less code 0, the smaller of the two chains
``residual_ps``     largest difference between the chains at the same code
``delay_min_ps``    smallest delay, pad to slicer clock pin
``delay_max_ps``    largest delay, pad to slicer clock pin
``clkrx_*``         tail voltage (mV) and gm/Id of both ``clkrx`` pairs
``*_power_mw``      supply power of ``clkrx`` and of the line, averaged over all codes
==================  ===============================================================

It also writes the delay of every code to ``deskew_delays.csv`` in its run folder.

Results
-------

All figures are from the schematic. The deskew rows come from ``signoff sim signoff/phy.toml deskew`` at the named corner.

=====================  ===========  ===========
Figure                 tt           ff_cold
=====================  ===========  ===========
``step_ps``            17.1         11.3
``step_min_ps``        7.0          4.4
``range_ps``           1409         944
``residual_ps``        3.4          3.6
``delay_min_ps``       1705         1262
``delay_max_ps``       3118         2210
``clkrx_power_mw``     2.20         2.69
``deskew_power_mw``    1.94         2.12
CPU seconds            2292         1570
=====================  ===========  ===========

Both rows are met at tt and ff_cold, the range at ff_cold is above the 800 ps needed for drift, and the delay rises at every code. The signoff run at ss_hot was not made, because it takes about an hour of CPU. In its place, a hand run of the same deck at ss_hot with 16 codes (0, 1, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 119, 120, 126, 127) showed that the line fails there:

==========  ===============  ==========================================
Codes       Even chain step  Note
==========  ===============  ==========================================
0 to 1      14 ps            code 0 at 2380 ps
7 to 8      14 ps
15 to 16    13 ps
31 to 32    12 ps
95 to 96    29 ps
119 to 120  37 ps            above the 35 ps limit
126, 127    none             ``clke`` stops toggling
==========  ===============  ==========================================

The high time of ``clke`` at ss_hot falls from 420 ps at code 0 to 355 ps at code 96, 273 ps at code 120 and 211 ps at code 126, after which the pulse is lost. ``clko`` behaves alike. At ff_cold the high time stays at 470 ps at every code (same signoff run as the table). The narrowing grows with the load and is absent at ff_cold, which points to 4-unit stages that do not settle within the 500 ps half period at ss_hot. At code 0 the high time is already 420 ps. The fix needs fewer units per stage or stronger stages (which in turn need larger unit caps for the range at ff_cold), and a ``clkrx`` output nearer 50 % duty at ss_hot. It then needs the ss_hot signoff run, about an hour of CPU.

The same 16-code hand run passed at fs_hot and, after the fix described under "Operating point at sf_cold", at sf_cold:

=====================  ===========  ===========
Figure                 fs_hot       sf_cold
=====================  ===========  ===========
Code 0 delay           1957 ps      not kept
Range                  1626 ps      1551 ps
Largest step run       18.6 ps      22.3 ps
Residual               3.7 ps       2.6 ps
``clkrx`` power        1.94 mW      1.91 mW
Line power             1.66 mW      1.66 mW
CPU seconds            256          254
=====================  ===========  ===========

The largest step at both corners is the one from 95 to 96, and every code toggled.

The tt and ff_cold signoff runs used an earlier state of the bench, with a 0.234 V source swing (184 mV peak differential at the receiver pads at tt), the pads balanced at the operating point of the transient and no node shunt. The swing was then cut to 0.19 V for 150 mV, which the ss_hot and fs_hot hand runs used. Only the sf_cold hand run used the bench as it stands, with the separate balance deck and the 1 Tohm shunt. The committed bench has not yet been run through signoff.

At tt the largest steps (17.1 ps) fall where c3 turns on (codes 8, 24, 88, 112 and 120), and the smallest (7.0 ps) at code 32. The two c3 stages therefore give more delay than their weight. The step limit leaves room for this, and the delay rises at every code.

The operating point of the ``clkrx`` pairs, with balanced pads, at every corner (hand run of ``clkrx`` alone, .op):

=========  ==========  ========  ==========  ========  ===============  ===========
Corner     Tail 1 Vds  gm/Id 1   Tail 2 Vds  gm/Id 2   Converter tail   gm/Id conv.
=========  ==========  ========  ==========  ========  ===============  ===========
tt         246 mV      10.7      241 mV      10.7      261 mV           12.5
ss_hot     235 mV      10.7      247 mV      10.6      256 mV           12.4
ff_cold    274 mV      10.4      248 mV      10.5      279 mV           12.0
sf_cold    190 mV      11.9      197 mV      11.9      212 mV           13.9
fs_hot     289 mV      9.9       268 mV      9.9       288 mV           11.4
=========  ==========  ========  ==========  ========  ===============  ===========

``clkrx`` draws 2.20 mW at tt, 10 % over its budget of 2.0 mW. By design about 0.9 mW of it is the bias of the gain stages and converters (730 uA), and the rest drives the two outputs, each loaded by 17 line inputs and 150 fF of spine.

Neighbouring blocks
-------------------

The line and the receiver put these requirements on the blocks around them:

- After a code change, the logic must wait for the longest path delay plus 0.3 ns before it trusts a sample (3.1 ns at tt in the deskew bench, and 4.4 ns at code 120 at ss_hot in the 16-code hand run), because edges inside the line see both codes. One word clock covers it.
- The lane bench takes the clock path from ``measure_clock_path``, which hangs 16 ``deskew_load`` cells and 150 fF of spine on each ``clkrx`` output.
- The model needs the two delays of every code, written to ``deskew_delays.csv`` by the bench. The fixed delay of the path is large (1.7 ns at tt, 1.26 ns at ff_cold, 2.38 ns at ss_hot), so its drift between -20 C and 110 C should come from block runs at both temperatures rather than from the planned 150 to 280 ps.
- Each ``clkrx`` pad takes 25 uA from the level-shift divider, which the forwarded-clock driver absorbs.
- Each slicer clock pin is driven by a 2 um / 4 um inverter sized for the present slicer (about 20 fF) and 15 fF of wire.

The failures met while this block was designed are kept in the design notes.
