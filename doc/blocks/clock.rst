Clock receiver and deskew line
==============================

The forwarded 1 GHz clock arrives at the ``clkrx`` pads, shared by all 17 lanes. ``clkrx`` turns it into the complementary CMOS clocks ``ckp`` and ``ckn``, which run along the clock spine to one ``deskew`` line in each lane. Each line holds two matched chains under one 7-bit code. The even chain takes ``ckp`` and gives ``clke``, the odd chain takes ``ckn`` and gives ``clko``, and each slicer fires on the rising edge of its own chain.

Every loaded stage of a chain shortens the shorter phase of the clock a little, and the loss grows quickly once that phase is short. The receiver therefore hands the line a clock of 50 % duty, within plus or minus 2 %, and the slicer clocks keep a high phase of at least 400 ps at code 127.

Clock receiver
--------------

Two 50 ohm rppd halves terminate the line, and their centre tap goes only to a 600 fF cap_cmim to ground. Each pad reaches its gate through a divider of 10 kohm to the gate and 14 kohm to vdd, which puts the gate at 0.85 V for a 0.6 V line at 1.2 V and passes 0.58 of the pad signal. Each divider sources 25 uA into its pad. An 84 fF cap_cmim across the lower leg and 52 fF from the gate to vdd, with the gate capacitance of the pair, keep the high-frequency ratio equal to the DC ratio. You must retune both capacitors if you resize the first pair.

Two NMOS differential stages follow, each with a 180 uA tail and 3.6 kohm rppd loads (0.65 V swing a side). The tails mirror a 40 uA reference set by vdd less one Vgs across a 12.5 kohm rppd resistor.

Each output has its own mirror-load converter with a 60 uA tail, whose output ``conv`` drives a NAND gate with ``en``. The NAND output is the rail of that side (``railp`` or ``railn``). The ``ckn`` converter is the ``ckp`` converter with its inputs swapped. A single converter stays high about 54 % of the time, and this error is the same on both sides, so the two sides are no longer complementary. Two weak cross-coupled keepers, one between the converter outputs (0.4 um / 0.8 um) and one between the rails (1 um / 2 um), pull the two sides back to complementary edges and bring the rails to within about 1 % of 50 %.

Each rail drives its output through two inverters (0.8 um / 1.3 um and 8 um / 16 um). Both inverters work at a fan-out of about 12, so the skew of one between PMOS and NMOS at the sf and fs corners cancels that of the other. The width ratio of the first inverter sets the remaining offset, and it is steep (about 3 % of duty for 0.1 um of NMOS). You must check the duty at every corner after any change of the output path or its load.

When ``en`` is low, the reference switch opens and the mirror gate is pulled to ground, so every tail is off. A small PMOS parks each converter output high, the NAND gates hold both rails high, and the keepers' NMOS footers open so that they draw no current. Both outputs are then held high. The dividers still draw 25 uA into each pad. ``vref`` is not connected inside.

Deskew line
-----------

Each chain is a NAND gate (clock and ``en``) followed by 32 identical inverters (0.9 um / 1.8 um) and a 2 um / 4 um output driver. The output of every inverter carries one switched load. A load is a cap_cmim from a local node to ground, joined to the chain node by a transmission gate. One unit is 1.4 um by 1.4 um of cap_cmim (3.2 fF) with a 0.3 um NMOS and a 0.45 um PMOS, and a load of n units scales all three by n. The gate sits on the top plate so that a load that is off adds only the junction capacitance of the gate. A switch at the bottom plate would leave that plate floating when off, clamped below ground by its drain junction on every falling edge, and the off load would then follow the leakage and the temperature.

The code weights are built from whole 4-unit stages wherever possible:

=====  =====  ======================================================
Bit    Units  Loads
=====  =====  ======================================================
c6     64     16 stages of 4 units (stages 1 to 16)
c5     32     8 stages of 4 units (stages 17 to 24)
c4     16     4 stages of 4 units (stages 25 to 28)
c3     8      2 stages of 4 units (stages 29 and 30)
c2     4      2 units on stage 31 and 2 units on stage 32
c1     2      1 unit on stage 31 and 1 unit on stage 32
c0     1      1 unit on stage 31
=====  =====  ======================================================

Every carry therefore swaps loads of equal size on equal stages. Each code bit is buffered inside the line by two inverters, one for the PMOS gates and one for the NMOS gates of both chains, sized for the load of that bit (3 um / 6 um and 2 um / 4 um for c6). Every select line reaches 10 % of its step within 0.45 ns of its code pin at ss_hot (hand run). The first line drove the PMOS gates of c6 from a 0.5 um inverter and took 1.3 ns.

When ``en`` is low, both NAND outputs stay high and both outputs stay low. Both chains are identical, so the residual between them comes from ``clkrx`` and the spine alone.

Ports
-----

clkrx:

==============  =========  ===============================================================
Port            Direction  As built
==============  =========  ===============================================================
``padp padn``   in         line at 0.6 V common mode, 100 ohm differential termination,
                           25 uA into each pad from the level-shift dividers
``en``          in         CMOS, high enables, both outputs held high when low
``vref``        in         not connected inside
``ckp ckn``     out        complementary CMOS at 1 GHz, ``ckp`` high when ``padp`` is above
                           ``padn``, drives 17 deskew inputs and 150 fF of spine on each
``vdd vss``     supply     see the results below
==============  =========  ===============================================================

deskew:

================  =========  ==============================================================
Port              Direction  As built
================  =========  ==============================================================
``ckp ckn``       in         CMOS clocks from ``clkrx``, one NAND input each plus 5 fF of
                             wire
``c0`` to ``c6``  in         CMOS code, c0 least significant, delay rises with the code,
                             one inverter input per pin (0.5 um / 1 um, 3 um / 6 um for c6)
``en``            in         CMOS, high enables, both outputs low when low
``clke clko``     out        CMOS, ``clke`` follows ``ckp`` and ``clko`` follows ``ckn``,
                             each drives one slicer clock pin and 15 fF of wire
``vdd vss``       supply     see the results below
================  =========  ==============================================================

Benches
-------

Both benches build their decks through ``rawhide/clockpath.py``, which the lane bench also uses. A differential source with 60 ps edges drives the channel of ``benches/lib/channel.spice`` through 50 ohm per side, with pads at both ends, and gives about 150 mV peak differential at the receiver pads. ``clkrx`` drives 150 fF of spine on each output (1 mm of wire), the input load of 16 neighbour lines and the lane's own ``deskew`` line. The neighbour load is one ``deskew_load`` instance of ``benches/lib/deskew_load.spice`` with ``lines=16``, whose devices are the line's input gate and first stage, each with a multiplier of 16. If you change the input of the line, you must change ``deskew_load`` with it. Each output of the line drives a ``slicer``. The code comes from PWL sources through ``sg13g2_buf_1`` cells.

A separate deck finds the operating point of ``clkrx`` alone with both pads at 0.6 V behind 50 ohm, and prints the tail voltage and gm/Id of every input pair. The converter pair is read on its mirror side, because at balance the keeper holds the other side's drain at a rail. Both decks start from a transient operating point with a supply ramp (``optran``), because the keepers and the loads behind off switches have no unique DC state.

In the transient the pads are held apart for 2 ns, and then the clock runs for 4 ns at code 0 before the first code window, so that the level shift and the line reach their steady pulse shape. The n-th output edge after the clock starts belongs to the n-th pad edge. The even chain is timed from the rising pad crossing and the odd chain from the falling one, each from the differential zero crossing at the receiver pads to the vdd/2 crossing at the slicer clock pin.

Deskew bench
~~~~~~~~~~~~

``benches/deskew.py`` measures all 128 codes and both chains in one ngspice run. An edge that is inside the line when the code changes sees the new code only on the loads that it has not yet reached. The bench therefore probes the input node of the first stage of each bit group (nodes ``n0``, ``n16``, ``n24``, ``n28`` and ``n30`` of both chains). For each code it averages only the edges that meet the first load moved by that code change after the select lines have settled, and that leave the line before the window ends. The settling time depends on the highest bit that changed:

=====================  ======  ======  ======  ======  ======  ======  ======
Highest changed bit    c0      c1      c2      c3      c4      c5      c6
=====================  ======  ======  ======  ======  ======  ======  ======
First loaded node      n30     n30     n30     n28     n24     n16     n0
Settling time          0.35    0.35    0.4     0.45    0.55    0.55    0.6 ns
=====================  ======  ======  ======  ======  ======  ======  ======

Each settling time is the time at which the select lines reach 10 % of their step at ss_hot, plus 150 ps for the charge that a newly joined cap shares with its node. A window holds that time, one clock period and the stages behind the first moved load, at 90 ps a stage at tt, 140 ps at ss, 120 ps at sf and fs and 65 ps at ff. Most windows are therefore between 1.6 and 1.9 ns, and only the change from code 63 to 64 waits for the whole line. The bench stops with an error if a window holds no such edge, if the delays within a window spread by more than a quarter period, if the delay jumps by more than half a period between codes, or if a probed node falls before its pad edge or after the output edge. The error names the code. If the netlist has no transistor line (a stand-in), every window holds the whole path instead. If you move a load of the line to another stage, you must change ``ENTRY_NODES`` in ``rawhide/clockpath.py`` with it.

The bench prints:

=======================================  ===================================================================
Figure                                   Meaning
=======================================  ===================================================================
``step_ps``                              largest delay step between adjacent codes, both chains
``step_min_ps``                          smallest step, negative if the delay is not monotonic
``range_ps``                             code 127 less code 0, the smaller of the two chains
``residual_ps``                          largest difference between the chains at the same code
``delay_min_ps``, ``delay_max_ps``       smallest and largest delay, pad to slicer clock pin
``clkrx_*_tail_vds_mv``, ``*_gm_id``     tail voltage and gm/Id of the two gain pairs and the converter pair
``clkrx_power_mw``, ``deskew_power_mw``  supply power of ``clkrx`` and of the line over all codes
=======================================  ===================================================================

It prints the CPU seconds of its balance run and of its transient, each from that run alone, and writes the delay of every code to ``deskew_delays.csv`` in its run folder.

Clock bench
~~~~~~~~~~~

``benches/clock.py`` (bench ``clock``) is the short bench for the crossed corners. It runs the same path twice, at code 0 and at codes 119, 120 and 127, with every window long enough for the whole path and one more period. It prints:

=========================================  ===============================================================
Figure                                     Meaning
=========================================  ===============================================================
``ckp_duty_pct``, ``ckn_duty_pct``         duty of each receiver output over the second run
``clke_high_ps``, ``clko_high_ps``         shortest high phase of each slicer clock at code 127
``range_ps``                               code 127 less code 0, the smaller of the two chains
``carry_step_ps``                          step from code 119 to code 120, the larger of the two chains
``clkrx_*_tail_vds_mv``, ``*_gm_id``       as in the deskew bench
``clkrx_power_mw``                         supply power of ``clkrx`` at code 0
=========================================  ===============================================================

The carry from 119 to 120 turns on c3 beside the loaded c4 stages, which gives one of the largest steps of the line. Its rows are in ``signoff/crossed/clock.toml``, and the bench takes 150 to 220 CPU seconds a corner.

Results
-------

All figures are from the schematic of the cells as they stand. The deskew figures come from ``signoff sim signoff/phy.toml deskew --corner C``. The clock figures at the crossings come from ``signoff sim signoff/crossed.toml clock --corner C``, with ``signoff/benches/clock.toml`` and ``signoff/crossed/clock.toml`` included in ``signoff/crossed.toml``.

Deskew bench at the locked corners:

======================  =========  =========  =========  =========  =========
Figure                  tt         ss_hot     ff_cold    sf_cold    fs_hot
======================  =========  =========  =========  =========  =========
Largest step (ps)       17.6       28.4       11.3       21.5       19.0
Smallest step (ps)      7.4        11.8       4.1        8.8        6.8
Range (ps)              1414       2131       947        1553       1628
Residual (ps)           0.9        6.5        0.6        0.9        1.6
Code 0 delay (ps)       1969       2654       1512       2150       2183
Code 127 delay (ps)     3385       4791       2459       3703       3813
clkrx power (mW)        2.19       1.75       2.67       1.91       1.95
Line power (mW)         1.95       1.77       2.13       1.75       1.76
CPU seconds             1090       876        1068       1091       1043
======================  =========  =========  =========  =========  =========

CPU seconds are those of the balance run and the transient, each counted from its own ngspice process.

Clock bench at the crossings:

=================  ========  ========  =========  =========  =======  ===============  ===========  =====
Corner             ckp duty  ckn duty  clke high  clko high  Range    Step 119 to 120  clkrx power  CPU s
=================  ========  ========  =========  =========  =======  ===============  ===========  =====
ss_cold            50.35 %   50.38 %   511 ps     512 ps     2083 ps  27.4 ps          1.75 mW      199
ss_hot_high        50.24 %   50.25 %   517 ps     517 ps     1756 ps  22.3 ps          2.27 mW      181
ff_hot_low         50.53 %   50.54 %   514 ps     514 ps     1198 ps  14.8 ps          2.12 mW      151
ff_hot_high        50.62 %   50.62 %   514 ps     514 ps     1018 ps  11.8 ps          2.71 mW      164
ff_cold_low        51.01 %   51.02 %   515 ps     515 ps     1160 ps  13.6 ps          2.10 mW      166
tt_hot_high        50.97 %   50.97 %   519 ps     519 ps     1339 ps  16.0 ps          2.46 mW      161
sf_hot_low         50.26 %   50.28 %   512 ps     512 ps     1589 ps  20.9 ps          1.90 mW      176
sf_hot_high        50.63 %   50.63 %   516 ps     516 ps     1326 ps  16.9 ps          2.43 mW      192
fs_cold_low        51.52 %   51.54 %   520 ps     520 ps     1577 ps  18.0 ps          1.93 mW      192
fs_cold_high       51.58 %   51.59 %   522 ps     522 ps     1259 ps  14.0 ps          2.49 mW      220
tt_rwcs_cbcs       51.28 %   51.29 %   520 ps     520 ps     1324 ps  15.2 ps          2.12 mW      193
tt_rbcs_cwcs       51.32 %   51.32 %   518 ps     518 ps     1504 ps  18.9 ps          2.24 mW      172
ss_cold_rwcs_cbcs  50.38 %   50.39 %   511 ps     511 ps     1837 ps  21.3 ps          1.75 mW      153
ss_cold_rbcs_cwcs  50.48 %   50.48 %   513 ps     513 ps     2082 ps  27.2 ps          1.83 mW      179
ss_hot_rwcs_cbcs   49.11 %   49.13 %   506 ps     506 ps     1887 ps  22.0 ps          1.74 mW      168
ss_hot_rbcs_cwcs   49.24 %   49.25 %   508 ps     508 ps     2134 ps  27.0 ps          1.82 mW      176
=================  ========  ========  =========  =========  =======  ===============  ===========  =====

The ss_cold run held two periods more in each window than the bench now does. At the locked corners the duty and the high phase at code 127 come from hand runs of ``measure_clock_duty`` in ``rawhide/clockpath.py`` at code 127 alone, with the kit's corner libraries and the corner's supply and temperature:

========  ========  ========  =========  =========  =====
Corner    ckp duty  ckn duty  clke high  clko high  CPU s
========  ========  ========  =========  =========  =====
tt        51.28 %   51.30 %   519 ps     519 ps     53
ss_hot    49.06 %   49.19 %   505 ps     508 ps     49
ff_cold   50.96 %   50.96 %   515 ps     515 ps     47
sf_cold   50.52 %   50.57 %   512 ps     512 ps     60
fs_hot    50.34 %   50.39 %   517 ps     518 ps     58
========  ========  ========  =========  =========  =====

Every row of ``signoff/crossed/clock.toml`` is met at every crossing. The duty stays within 49.0 % to 51.6 % everywhere, and the slicer clocks keep a high phase of more than 500 ps at code 127. The line's range at ff_cold leaves room for one UI and twice the drift (800 ps).

Operating point of the receiver pairs with the pads 1 mV apart (balance deck of ``rawhide/clockpath.py``, run at every corner by hand):

=================  ==========  =======  ==========  =======  ==================  ===========
Corner             Tail 1 Vds  gm/Id 1  Tail 2 Vds  gm/Id 2  Converter tail Vds  gm/Id conv.
=================  ==========  =======  ==========  =======  ==================  ===========
tt                 266.9 mV    11.63    258.7 mV    11.66    232.4 mV            11.32
ss_hot             255.3 mV    11.58    262.8 mV    11.57    291.1 mV            14.59
ff_cold            296.5 mV    11.33    267.9 mV    11.40    246.9 mV            10.77
sf_cold            208.5 mV    12.95    211.8 mV    12.96    241.5 mV            16.31
fs_hot             311.4 mV    10.70    286.8 mV    10.75    259.1 mV            10.42
ss_cold            194.7 mV    13.73    209.1 mV    13.70    182.9 mV            13.73
ss_hot_high        288.2 mV    10.91    303.8 mV    10.89    336.0 mV            13.71
ff_hot_low         324.9 mV    10.33    292.6 mV    10.40    273.6 mV            10.00
ff_hot_high        358.3 mV    9.82     333.6 mV    9.86     310.4 mV            9.31
ff_cold_low        263.0 mV    11.97    230.9 mV    12.06    214.4 mV            11.69
tt_hot_high        324.4 mV    10.21    318.9 mV    10.23    360.2 mV            12.56
sf_hot_low         270.4 mV    11.02    269.0 mV    11.04    304.5 mV            13.54
sf_hot_high        303.3 mV    10.42    310.2 mV    10.42    349.3 mV            12.74
fs_cold_low        248.8 mV    12.45    227.3 mV    12.52    260.3 mV            15.88
fs_cold_high       282.2 mV    11.77    264.1 mV    11.82    235.3 mV            11.18
tt_rwcs_cbcs       271.1 mV    11.87    254.7 mV    11.91    228.6 mV            11.46
tt_rbcs_cwcs       262.5 mV    11.37    263.4 mV    11.39    236.7 mV            11.16
ss_cold_rwcs_cbcs  194.7 mV    13.73    209.1 mV    13.70    182.9 mV            13.73
ss_cold_rbcs_cwcs  187.2 mV    13.17    216.4 mV    13.07    189.7 mV            13.35
ss_hot_rwcs_cbcs   255.3 mV    11.58    262.8 mV    11.57    291.1 mV            14.59
ss_hot_rbcs_cwcs   248.2 mV    11.15    273.5 mV    11.08    296.4 mV            14.01
=================  ==========  =======  ==========  =======  ==================  ===========

Every tail keeps 180 mV or more. The converter pair is a switching stage, so its gm/Id at balance only shows that it conducts.

``clkrx`` draws 2.19 mW at tt in the deskew bench, against a budget of 2.0 mW. About 1.0 mW of it drives the 17 line inputs and the spine on both outputs at 1 GHz, and 0.7 mW is the bias of the gain stages, converters and dividers. The line draws 1.95 mW at tt averaged over all codes, against a budget of 3.0 mW.

Neighbouring blocks
-------------------

The line and the receiver put these requirements on the blocks around them:

- After a code change, the logic must wait for the longest path delay plus the settling of the select lines before it trusts a sample, because edges inside the line see both codes. That is 5.4 ns at ss_hot (4.8 ns at code 127 and 0.6 ns), within one word clock.
- The model needs the two delays of every code, written to ``deskew_delays.csv`` by the deskew bench.
- Each ``clkrx`` pad takes 25 uA from the level-shift divider, which the forwarded-clock driver absorbs.
- Each slicer clock pin is driven by a 2 um / 4 um inverter sized for the present slicer (about 20 fF) and 15 fF of wire.
- With ``en`` low, ``clkrx`` holds ``ckp`` and ``ckn`` high. A lane whose line stays enabled then holds ``clke`` and ``clko`` high.

The failures met while this block was designed are kept in the design notes.
