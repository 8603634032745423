Transmitter driver
==================

``txdrv`` is the lane's current-steering driver. A PMOS upper source and an NMOS lower source feed a PMOS and an NMOS switch pair, which a CML predriver steers. The on switches run in triode at most corners, and the off switches stay barely on. A 100 ohm rppd source termination sits between the pads, and its centre tap carries 10 pF of cap_cmim. A symmetrical OTA compares the tap with the reference branch and drives small fast trim sources beside both main sources. The main sources are mirrors of vref over an rppd resistor, so the swing tracks the rppd sheet resistance of the terminations.

The block is a schematic in ``cells/txdrv.spice``, with one file for each part under ``cells/txdrv/``: ``predriver.spice``, ``output_stage.spice``, ``termination.spice``, ``cmfb.spice`` and ``bias.spice``.

Ports
-----

=========  =========  =============================================================
Port       Direction  Level and timing as built
=========  =========  =============================================================
``inp``    in         CMOS 0 to vdd from the serialiser's 2:1 mux, 2 Gb/s, 30 to 50 ps edges. High makes ``padp`` higher than ``padn``. Load is one 8 um NMOS gate.
``inn``    in         Complement of ``inp`` with the same edges and load
``en``     in         CMOS, high enables. Low turns every current off, and 0.41 uA is left at tt (see Idle). After a supply ramp of 100 ns and ``en`` rising 50 ns later, the pad common mode is within 5 mV of its final value 229 to 503 ns after ``en`` (``driver_tran`` at the crossed corners).
``vref``   in         0.6 V, one PMOS gate of 120 um by 0.5 um, no DC current
``padp``   out        0.6 V common mode, 150 mV differential peak into the lane load
``padn``   out        As ``padp``
``vdd``    supply     1.2 V plus or minus 5 %, 5.89 mA static at tt
``vss``    supply     Ground
=========  =========  =============================================================

Output stage
------------

The upper source is 39 reference units (312 um by 0.3 um) on ``ref_p``. The lower source (208 um by 0.3 um) copies a diode of its own, 8 um by 0.3 um and fed by one reference unit, so it runs at half the density of ``ref_n`` and its vdss leaves ``bottom`` about 33 mV more (ss_hot_rbcs_cwcs). At tt the upper source carries 1.85 mA and its trim 0.69 mA, the lower source 1.28 mA and its trim 1.31 mA. Over the 21 corners the upper trim carries 0.29 to 1.33 mA and the lower trim 0.96 to 1.89 mA. The gate of the upper source is fed through a 20 kohm, 1.5 pF filter. Every edge kicks the ``top`` node into that gate through Cgd, and without the filter the reference amplifier carried the charge for tens of ns.

Keep the upper source on ``ref_p``. A half-density copy through ``ref_n`` and a PMOS diode of its own gave the upper source 37 mV more at ss_hot_rbcs_cwcs, but that chain carried 2.39 mA at ff_hot_high against 2.04 mA and VOD reached 185 mV.

The switches are minimum length. The PMOS pair is 360 um with its n-well tied to ``top``, which takes the body effect off, and the NMOS pair is 70 um. With 280 um the upper source kept 29.3 mV above its vdss while data flowed at ss_hot_rbcs_cwcs, and with 60 um the lower trim kept 47.8 mV there without data. Do not widen the NMOS pair further: a higher ``bottom`` cuts the off switch's leakage when hot, and 80 um gave 173.7 mV of VOD at ff_hot_high. The on switches are in triode at most corners (``switch_p_saturation_mv`` and ``switch_n_saturation_mv`` of ``driver_op``: both -36.7 mV at tt, down to -156.6 mV for the PMOS at ff_hot_low and -175.5 mV for the NMOS at ff_hot_high, schematic), which costs nothing because the sources set the current. The trim sources are 90 um PMOS and 67.5 um NMOS at minimum length. They are mirrors of one finger of the CMFB's diode loads, so their DC currents are set by the reference and only their changes come from the loop.

Predriver
---------

A CML pair of 8 um NMOS devices steers 0.97 mA (tt) between two 380 ohm loads under a common 63 ohm resistor. The tail is 432 um by 0.5 um and copies a diode of its own (48 um by 0.5 um on two reference units), at a quarter of the density of the first design, so that it keeps its Vds at ss_hot_rbcs_cwcs. The second reference unit halves the spread of the tail current, which moves every gate level and with it the sinks' headroom. The load nodes drive the NMOS switch gates. The loads are low on purpose: with 820 ohm and 0.45 mA the edges at these nodes were so slow that a 1 % error in one load resistor moved the DCD at the pads by 5.6 ps, and ``dcd_mismatch`` missed its row. A 12 um pair raised the tail's headroom but left the sinks 29.4 mV under mismatch at ss_hot_rbcs_cwcs.

Each PMOS switch gate hangs one NMOS diode (21 um by 0.13 um) below its load node, and a sink of 0.12 mA (60 um by 0.3 um on a diode of 2.5 units less width) carries the diode's current. A 0.8 pF cap_cmim across each diode passes the edges to the wider PMOS gate. Do not make that capacitor larger: 1.4 pF gave 15.9 ps of DCD at ss_hot without mismatch (``tx_dcd``). The diode's Vgs follows the NMOS threshold, so the low PMOS gate level falls at slow and cold corners, where the on PMOS switch needs the most Vsg, and rises when hot, where the sinks' vdss is highest (about 0.16 V at 110 C at any width). The resistor shift of the first design moved that level the opposite way by 90 mV between ss_cold_rbcs_cwcs and ff_hot_low.

The gate swing sets the off switches' leakage when hot, and that leakage holds the high end of VOD. The 380 ohm loads and a 3.2 kohm rppd resistor between the two PMOS gates make the off PMOS switch leak 1.0 to 14.1 % of the on switch's current and the off NMOS switch 0.6 to 4.5 % over the corners. With 410 ohm loads and 80 um NMOS switches VOD reached 173.7 mV at ff_hot_high. The smaller swing also raises the low PMOS gate level, and the 21 um diodes, with their larger Vgs, bring it back down. With 28 um diodes the upper source kept only 32.3 mV with data at ss_hot_rbcs_cwcs.

Common-mode feedback
--------------------

Both OTA inputs are shifted up by 50 mV before they reach the gates. The tap input is a reference copy through 1 kohm into the tap, and the reference input is the node above the reference resistor, which carries the same current through the same 1 kohm. A 4 pF cap_cmim across the tap's shift resistor passes 96 % of the tap voltage to the input gate at 1 GHz. The reference input reaches the OTA through a 20 kohm, 2 pF filter, which keeps the capacitor out of the reference loop.

The shift is kept small on purpose. The input stage has one tap-side device and two reference-side devices on one 1.3 mA tail, all three 84 um by 0.26 um, and ``pair_ref_n`` drains into the lower trim diode, one NMOS Vgs above ground. With a 0.15 V shift that device was left with 154 mV of Vds at ff, 110 C and 1.26 V, the two reference-side currents parted by 150 uA, and both trims grew with the difference. The OTA tail is 312 um by 0.3 um on a diode of its own (12 um by 0.3 um) fed by one reference unit, 26 diode units or 1.20 mA at tt. Its density is a third of the first design's, and it keeps at least 48.5 mV above its vdss at every corner (Headroom). Vds alone is no measure of its margin: the first tail had 220 mV of Vds at ss_hot_rbcs_cwcs and still ran 13.3 mV into triode.

The tap-side current is folded by a PMOS mirror into both trim nodes, and each trim node also carries one reference-side device. Each node therefore receives the difference of the two currents. A diode-connected finger of the trim device (fed 150 uA from the reference) sets the node's DC level and impedance, so the trim's DC current is a ratio of the reference current. The tail follows the reference current (vref over rppd) rather than the constant-gm bias. On the constant-gm current the tail reached 2.2 mA at ff_hot_high, the two reference-side currents parted further and both trims grew until VOD reached 183.6 mV. The reference tail gives 1.08 mA at ss_hot and 1.52 mA at ff_hot_high, and the loop Gm at 10 MHz stays between 28.8 and 54.4 mS.

The tap capacitor is 10 pF, and the loop must hold the tap low on its own up to where the capacitor takes over near 1 GHz. Three nodes lie in the loop's path: the fold node and the two trim nodes. Each hangs on a diode whose 1/gm sees the gates of its mirror and the drains of the devices around it. The fold mirror is 30 um by 0.13 um, so that its three gates are small and its node reaches 6.25 GHz, while the tap-side device still keeps 64 mV above Vdsat at fs_hot. Each diode takes its own gate through an rppd resistor (2 kohm on the fold and on the upper trim, 3 kohm on the lower), and the mirror gates stay on the diode's drain. They were 4 and 6 kohm until the layout was drawn. With the extracted wiring on the trim and fold nodes the loop on the lane load kept only 8.08 dB of gain margin at ff_cold with those values, and halving them gave 13.36 dB there and a better Scc11 as well (Layout). Above a few hundred MHz the diode then looks like an inductor in series with its 1/gm and cancels part of the node capacitance. The resistors carry no DC current. With current injected into each node and the tap held by a large capacitor, the trim nodes fell by 3 dB at 2.33 and 2.17 GHz against 1.45 and 1.39 GHz in the 20 pF design (hand runs of the ``driver_ac`` deck at ss_cold_rwcs_cbcs with 6 kohm on the fold and 8 kohm on the lower trim, schematic). The loop lags 13 to 40 degrees at 1 GHz.

Do not make the gate resistors larger on their own. With a 20 um fold and a 15 kohm fold resistor the loop Gm at 1 GHz rose to 77 mS against 52 mS at 10 MHz at ff_cold, and Scc11 there fell back to -12.38 dB.

On the lane load the far end floats in common mode, so the loop has far more gain than against the 50 ohm ports of ``driver_ac``: 30.9 dB (ff_hot_high) to 41.6 dB (ss_cold_rwcs_cbcs) at low frequency. It falls through 0 dB between 245 MHz (ss_hot) and 519 MHz (ff_cold) with 72.1 to 78.0 degrees of phase margin, and passes -180 degrees between 1.53 and 2.08 GHz. The gain margin there is least at ff, 1.26 V, -20 C with wcs resistors and bcs capacitors, 12.58 dB, which is why that point is a crossing of its own (``ff_cold_rwcs_cbcs``), and at least 13.32 dB (ff_cold) at the locked corners (``driver_loop``, schematic, every corner and crossing). With 6 kohm on the fold and 8 kohm on the lower trim the same driver kept 10.54 dB at ff_cold_rwcs_cbcs and 11.24 dB at ff_cold, and the output stage before its second headroom pass 9.71 and 10.47 dB. The smaller resistors peak the loop less at its phase crossover. They took up to 3.3 degrees of phase margin (ss_cold_rwcs_cbcs) and the worst from 75.1 to 72.1 degrees, and together with the reference's zero resistor they moved the worst Scc11 by 0.42 dB at the locked corners (-14.20 to -13.78 dB, ss_hot) and by 0.48 dB at the crossings (-13.41 to -12.94 dB, ss_hot_rwcs_cbcs). Neither change carries DC current, and every static figure of ``driver_dc`` and ``driver_tran`` stayed within 0.0001 mV.

Bias and reference
------------------

A PMOS pair in weak inversion (120 um by 0.5 um, 8.5 uA tail at tt) compares vref with the top of an 11.9 kohm rppd resistor. The pair's output drives the gate of an NMOS (2 um by 4 um, 10 uA), and ``ref_p`` is a PMOS diode of a fifth of the reference unit on that NMOS. The loop sets the unit source to vref/R = 50 uA. The pair's loads are 1 um by 4 um NMOS devices at about the current density of the driving NMOS, so both pair drains sit one NMOS Vgs above ground at every supply and temperature. A 2 pF capacitor in series with a 5 kohm rppd resistor on the pair's output sets the dominant pole and a zero near 16 MHz.

A 10 mV step on vref (``reference_step``, schematic) moves node ``x`` by 9.83 to 9.98 mV and overshoots it by 4.0 % (ff_cold_rwcs_cbcs) to 9.6 % (ss_hot_rbcs_cwcs), at most 8.3 % at the locked corners (fs_hot). Node ``x`` stays within 2 % of its step from 76 ns (ff_cold) to 175 ns (ss_hot) after the step. With the capacitor alone the overshoot was 17.9 to 33.0 %, most at ff_cold_rwcs_cbcs (33.0 %), ff_cold (32.9 %) and ff_cold_low (28.0 %). On the driver before its headroom changes, 3 pF and 4 pF without the resistor still overshot by 23.3 and 19.7 % at ff_cold, a 3.5 kohm resistor by up to 10.7 % at the hot crossings, and 15 kohm by 14.8 % at ff_cold.

The zero leaves a slower part of the step, which peaks 100 to 150 ns after it when hot. The wake run of the model (``wake_driver_deck`` of ``rawhide/modelparams.py``, the driver's common mode within 10 mV) settles 311.8 ns after ``en`` at tt against 317.2 ns with the capacitor alone, and 370.6 ns at ss_hot against 360.6 ns. In ``driver_tran`` the slowest power-up is 652.6 ns (ss_cold) against 661.5 ns, and the largest increase is 3.1 % (ss_cold_rbcs_cwcs, 547.0 to 563.9 ns).

Do not hang ``ref_p`` on the pair itself. ``ref_p`` sits one PMOS Vsg below vdd and rises with the supply, while the pair's sources fall when hot, and in the first design the input device was left with 5 to 47 mV of Vsd at 110 C and 1.26 V. Its gain collapsed, the reference node fell below vref and the CMFB pulled the common mode down by up to 417 mV.

The tail is a 20 um by 0.5 um PMOS on a matched diode that a quarter of the gm_n diode current feeds. The diode sits in weak inversion, so the tail keeps at least 60.6 mV above its vdss (ss_cold_rbcs_cwcs). A copy of ``gm_p`` would need 0.29 to 0.42 V of Vsd and had 0.16 V. The tail current follows the constant-gm bias, 4.5 uA at ss_cold to 15.3 uA at ff_hot_high.

In idle, clamps pull the PMOS bias gates to vdd, the NMOS ones and the pair's output to ground.

Headroom
--------

``driver_op`` prints each headroom figure once for each of its two lanes (a static one and a static zero), because under mismatch either bit can be the worse one. Every figure is the device's Vds (or Vsd) less its own ``vdss``, the drain saturation voltage of the kit's PSP model. ``headroom_upper_mv`` is the smaller of the upper source and its trim, ``headroom_lower_mv`` the same for the lower side, ``headroom_sink_mv`` the smaller of the two level-shift sinks, ``headroom_predriver_tail_mv`` the predriver tail, ``headroom_cmfb_tail_mv`` the OTA tail and ``headroom_reference_tail_mv`` the reference amplifier's tail. The table gives the smallest figure of each at the tight corners (schematic, ``signoff sim benches/checks.toml driver_op --corner C --schematic`` at the locked corners and ``signoff sim signoff/crossed.toml driver_op --corner C --samples 0`` at the crossings).

=================  ======  ========  ========  ========  ==============  =========
Corner             vdd     Upper     Lower     Sink      Predriver tail  OTA tail
=================  ======  ========  ========  ========  ==============  =========
tt                 1.20 V  156.3 mV  140.4 mV  124.6 mV  183.9 mV        94.0 mV
ss_hot             1.14 V  88.8 mV   91.5 mV   68.6 mV   88.7 mV         69.1 mV
fs_hot             1.14 V  78.2 mV   107.4 mV  86.3 mV   119.2 mV        110.8 mV
ss_cold_rbcs_cwcs  1.14 V  89.6 mV   86.2 mV   77.1 mV   104.8 mV        48.5 mV
ss_hot_rbcs_cwcs   1.14 V  60.7 mV   69.8 mV   64.2 mV   52.6 mV         53.1 mV
ff_hot_low         1.14 V  128.6 mV  88.5 mV   91.3 mV   114.7 mV        122.3 mV
sf_hot_low         1.14 V  142.3 mV  74.6 mV   73.1 mV   88.5 mV         81.1 mV
=================  ======  ========  ========  ========  ==============  =========

Every figure is at least 48.5 mV at all 21 corners. Under 30 mismatch samples (``signoff sim signoff/crossed.toml driver_op --corner C --samples 30``) the smallest figures are:

=================  ========  ========  ========  ==============  =========
Corner             Upper     Lower     Sink      Predriver tail  OTA tail
=================  ========  ========  ========  ==============  =========
ss_cold_rbcs_cwcs  80.6 mV   73.5 mV   52.1 mV   93.1 mV         40.4 mV
ff_hot_low         121.4 mV  73.4 mV   69.0 mV   103.4 mV        113.9 mV
ss_hot_rbcs_cwcs   54.4 mV   58.5 mV   43.9 mV   42.0 mV         45.0 mV
=================  ========  ========  ========  ==============  =========

The sinks and the predriver tail spread most under mismatch, because the tail current sets every gate level and each shift diode's threshold moves its PMOS gate level one for one. The rows that hold these figures at 35 mV are listed in Benches.

``benches/driver_burst.spice`` sends 1010 at 2 Gb/s from two CMOS buffers into the driver with the lane load and reads ``top`` and ``bottom`` over the last 8 ns of a 14 ns run against the larger vdss of each source and its trim at the operating point. ``burst_headroom_upper_mv`` and ``burst_headroom_lower_mv`` use the mean over the burst, ``burst_upper_shift_mv`` and ``burst_lower_shift_mv`` give how far the burst moves the mean towards the source, and the ``_dip_`` figures use the lowest point. While data flows the mean headroom falls by up to 32 mV from its static value at the crossings. The smallest figures are 48.7 mV for the upper source and trim (ss_hot_rbcs_cwcs) and 51.2 mV for the lower ones (sf_hot_low), and every crossing keeps at least that much (schematic, ``signoff sim signoff/crossed.toml driver_burst --corner C``).

Idle
----

With ``en`` low, ``driver_dc`` draws ``idle_supply_ua`` from a third driver on its own supply. It is leakage of the wide output devices, and it grows with temperature.

=================  ========  =================  ========  =================  ========
Corner             Idle      Corner             Idle      Corner             Idle
=================  ========  =================  ========  =================  ========
tt                 0.41 uA   ff_hot_high        34.10 uA  ss_cold_rbcs_cwcs  0.005 uA
ss_hot             2.67 uA   ff_hot_low         31.86 uA  ss_cold_rwcs_cbcs  0.005 uA
ff_cold            0.25 uA   fs_cold_high       0.10 uA   ss_hot_high        2.87 uA
sf_cold            0.02 uA   fs_cold_low        0.09 uA   ss_hot_rbcs_cwcs   2.67 uA
fs_hot             17.33 uA  sf_hot_high        6.33 uA   ss_hot_rwcs_cbcs   2.67 uA
ss_cold            0.005 uA  sf_hot_low         5.91 uA   tt_hot_high        10.85 uA
ff_cold_low        0.21 uA   tt_rbcs_cwcs       0.41 uA   tt_rwcs_cbcs       0.41 uA
=================  ========  =================  ========  =================  ========

The start-up pull-down of the bias carries 9.2 uA at tt and 5.3 to 13.9 uA over the corners while enabled.

Swing
-----

About 2.5 mA steered into the 100 ohm source termination, against about 150 ohm through the line and the far-end termination, gives 147 mV at tt. Over the 21 corners VOD runs from 123.9 mV (ss_cold) to 169.8 mV (ff_hot_high), 12.6 % and 10.6 % inside the limits (``driver_dc``, schematic). The largest term of the spread is the trims' DC current, which follows the CMFB's constant-gm bias rather than the reference and at ff_hot_high is several times its value at ss_cold. The trim devices are minimum length and their diodes sit at a different Vds, and the OTA's reference-side currents still part by 120 uA at that corner. The off switches' leakage when hot takes part of the spread back (see Predriver). The fixed source counts (39 upper units and the 52-finger lower source) centre the spread between 121 and 171 mV. With 48 lower fingers VOD ran from 122.5 to 168.1 mV.

Benches
-------

``benches/driver_dc.spice`` holds two complete lanes, one with a static one and one with a static zero. Each has the driver, the pads, the channel of ``benches/lib/channel.spice`` and a far-end termination of two 50 ohm rppd halves whose centre tap goes only to a cap_cmim. vref comes from 0.6 V behind 5 kohm, and ``en`` and the data come from tie cells. It prints ``vod_mv`` and ``vcm_error_mv`` once for each lane, the supply current of one driver and the idle current of a third.

Once the driver is drawn, every bench of ``signoff/phy.toml`` simulates its flat extracted netlist, in which the devices are renumbered. Those benches therefore read only nets and the currents of their own sources. ``benches/driver_op.spice`` holds the same two lanes and prints every figure that needs a device: the headroom and leakage figures above, the stack voltages, the switch gate levels, the tail Vds and gm/Id of the OTA and reference pairs, the smaller Vsd of the two reference pair devices (``reference_pair_vsd_mv``), the reference tail's current (``reference_tail_ua``) and the device currents of the lane with a one. ``trim_p_nominal_ma`` and ``trim_n_nominal_ma`` are the trim currents that the CMFB's diode fingers set (5 and 9 fingers), to compare with ``trim_p_ma`` and ``trim_n_ma``. The bench runs only in ``signoff/crossed.toml``, which stays on the schematic. At a locked corner, run it on the schematic through the design checks:

.. code-block:: none

    signoff sim benches/checks.toml driver_op --corner ss_hot --schematic

``benches/driver_ac.spice`` places 50 ohm ports from both pads to one 0.6 V source that carries the ac stimulus, so only the common mode is excited. After the operating point of the loop it sweeps 10 MHz to 1 GHz and prints the worst return loss as ``scc11_db``, with Zcm the pad common mode over the sum of the port currents and 25 ohm as reference. ``cmfb_gm_ms`` is the driver's own common-mode current over the tap voltage at 10 MHz, after the pad capacitance and the termination current (with a termination half measured at the corner) are taken off the port current. Before the sweep it prints the loop's operating point from node voltages alone (``tap_mv``, ``pad_common_mv``, ``sense_offset_mv``, ``trim_p_mv`` and ``trim_n_mv``).

``benches/driver_loop.py`` measures the common-mode loop gain on the lane load. It is a command bench, because the loop must be broken inside the driver, and it works the same on the schematic and on a flat extracted netlist. It copies the netlist that signoff supplies and adds ``txdrv_loop_cut``, a copy of ``txdrv`` in which the CMFB's shift resistor and its bypass capacitor, which join the tap to ``xcmfb``'s ``sense_tap``, take a new port in place of the tap. The tap becomes a port as well. Wiring capacitance between the two nets moves with them. In a hierarchical netlist the new port is passed down to the subcircuit that holds the two devices, and the net names are compared as in the flat netlist (``xcmfb_sense_tap``, with ``xcmfb.sense_tap`` and the ``NET__*`` pieces of a resistive extraction also accepted). The bench fails before any simulation, with a message naming what it found, unless exactly one rppd and one cap_cmim join the two nets and no other device does. The cut is in ``rawhide/loopbreak.py``.

The deck ``benches/driver_loop.spice`` is run with the corner's header, the cut netlist and the kit's standard cells included after its title line. The pads drive the channel, the far pads, ``rxfe`` and both slicers in reset, as in the lane, and vref comes from 0.6 V behind 5 kohm with 2 pF. A 1 kH inductor from the tap to the CMFB input closes the loop for the operating point, and a 1 F capacitor drives the input from the ac source. A closed-loop ``txdrv`` with the same load checks the operating point (``tap_shift_mv``). The sweep runs from 100 kHz to 20 GHz at 40 points a decade, and a second sweep drives 1 A into the tap with the source off, for the tap's own impedance.

The break lies between the tap (two 50 ohm halves and 10 pF) and the CMFB input (1 kohm into a gate and a current source), so the injected voltage sees nearly the load that the tap sees in the closed loop. ``benches/driver_loop.py`` removes the rest: the tap is left open at the break, so it divides the returned voltage by 1 plus the ratio of the tap impedance to the CMFB input impedance, and it prints the largest ratio over the sweep as ``break_ratio_pct`` (1.8 to 4.4 %). The readings are plain functions of ``rawhide/loopgain.py``. Each margin is the worst over every crossing inside the sweep: the phase margin over every 0 dB crossing, with the phase taken modulo a turn, and the gain margin over every crossing of an odd multiple of -180 degrees, both interpolated linearly in log frequency. A sweep without either crossing, with a non-finite point, a frequency that does not rise, or a phase step of more than 90 degrees between points, fails the bench.

=======================  ===============================================
Figure                   Meaning
=======================  ===============================================
``dc_gain_db``           Loop gain at 100 kHz
``peak_gain_db``         Highest loop gain over the sweep
``unity_mhz``            0 dB crossing of the worst phase margin
``phase_margin_deg``     Worst phase margin
``phase_crossover_mhz``  Phase crossover of the worst gain margin
``gain_margin_db``       Worst gain margin
``gain_1g_db``           Loop gain at 1 GHz
``lag_1g_deg``           Phase lag at 1 GHz
``break_ratio_pct``      Largest tap impedance over CMFB input impedance
=======================  ===============================================

``benches/reference_step.spice`` holds the driver with the same lane load and steps vref by 10 mV, 20 ns after the operating point. It prints the step of node ``x`` (``x_step_mv``), its overshoot against that step (``reference_overshoot_pct``) and the time after the step from which ``x`` stays within 2 % (``reference_settle_ns``). The final value is the mean of the last 100 ns of the 1.5 us run, and the overshoot is printed only when ``x`` moves by less than 1 % of its step over that span, so that an unsettled run leaves the row without a figure.

``signoff/benches/driver_loop.toml`` holds both benches and three rows, which ``signoff/phy.toml`` judges at the five locked corners and ``signoff/crossed.toml`` at the crossings. ``make loop-check CORNER=C`` runs ``driver_loop`` at a locked corner.

=====================  ==========================================  ==============
Row                    Figure                                      Limit
=====================  ==========================================  ==============
cm_loop_phase_margin   ``driver_loop.phase_margin_deg``            at least 60 deg
cm_loop_gain_margin    ``driver_loop.gain_margin_db``              at least 10 dB
reference_overshoot    ``reference_step.reference_overshoot_pct``  at most 15 %
=====================  ==========================================  ==============

``benches/driver_tran.spice`` powers the driver up with the lane load and a static one. The supply and vref ramp from zero in 100 ns and ``en`` rises at 150 ns. The deck first solves the operating point from the same netlist, then runs 2 us from zero with ``uic``, and prints the final VOD and common mode, their distance from the operating point (``powerup_vod_shift_mv``, ``powerup_vcm_shift_mv``, and the same for ``ref_p`` and the trim nodes) and ``settle_ns``, the time from the start of the ramp until the common mode stays within 5 mV of the operating point. The bench runs only in ``signoff/crossed.toml``.

``benches/tx_dcd.spice`` (txclk, ser8, this driver, the channel and a far-end termination sending 1010) prints ``dcd_ps`` at the pads and, for diagnosis, the signed DCD at the pads (``dcd_signed_ps``) and at the serialiser outputs (``input_dcd_signed_ps``). The difference of the two signed figures is the driver's own share.

``signoff/crossed/driver.toml`` holds the rows of this block at the crossed corners:

============================  =======================================  ==============
Row                           Figure                                   Limit
============================  =======================================  ==============
crossed_scc11                 ``driver_ac.scc11_db``                   at most -10 dB
crossed_vcm                   ``driver_dc.vcm_error_mv``               at most 30 mV
crossed_vod                   ``driver_dc.vod_mv``                     110 to 190 mV
crossed_powerup_vcm           ``driver_tran.vcm_error_mv``             at most 30 mV
crossed_powerup_vod           ``driver_tran.vod_mv``                   110 to 190 mV
crossed_powerup_state         ``driver_tran.powerup_vcm_shift_mv``     at most 1 mV
crossed_headroom_*            ``driver_op.headroom_*_mv`` (five rows)  at least 35 mV
crossed_headroom_*_mismatch   the same figures, 30 samples             at least 35 mV
crossed_burst_headroom_*      ``driver_burst.burst_headroom_*_mv``     at least 35 mV
============================  =======================================  ==============

The row on the reference tail keeps its limit of 0 mV. The mismatch rows run at ss_cold_rbcs_cwcs, ff_hot_low and ss_hot_rbcs_cwcs for the sources and sinks and at ss_hot_rbcs_cwcs for the two tails.

To run one of them:

.. code-block:: none

    signoff sim signoff/crossed.toml driver_ac --corner ss_cold_rwcs_cbcs

Results
-------

The table below is the sweep of the current cells (schematic), ``signoff sim signoff/phy.toml BENCH --corner C --samples 0`` at the five locked corners and ``signoff sim signoff/crossed.toml BENCH --corner C`` at the seventeen crossings, for ``driver_dc`` and ``driver_ac``. Scc11 is the worst value from 10 MHz to 1 GHz, Gm is ``cmfb_gm_ms`` and the phase is that of the loop Gm at 1 GHz.

=================  ========================  ========  =========  =========  ========  ===========  =======
Corner             Process, vdd, temp, R/C   VOD       VCM error  Scc11      Gm        Phase 1 GHz  Supply
=================  ========================  ========  =========  =========  ========  ===========  =======
tt                 tt 1.20 V 27 C            146.8 mV  0.4 mV     -19.49 dB  41.1 mS   -20 deg      5.89 mA
ss_hot             ss 1.14 V 110 C wcs/wcs   127.5 mV  8.5 mV     -13.78 dB  29.2 mS   -29 deg      5.09 mA
ff_cold            ff 1.26 V -20 C bcs/bcs   168.6 mV  8.3 mV     -16.02 dB  54.7 mS   -12 deg      7.01 mA
sf_cold            sf 1.14 V -20 C           134.9 mV  8.2 mV     -19.88 dB  42.2 mS   -19 deg      5.47 mA
fs_hot             fs 1.14 V 110 C           143.3 mV  2.5 mV     -16.49 dB  33.3 mS   -18 deg      6.09 mA
ss_cold            ss 1.14 V -20 C wcs/wcs   123.9 mV  12.7 mV    -14.62 dB  35.3 mS   -30 deg      4.67 mA
ss_hot_high        ss 1.26 V 110 C wcs/wcs   142.3 mV  3.6 mV     -14.84 dB  32.7 mS   -27 deg      5.38 mA
ff_hot_low         ff 1.14 V 110 C bcs/bcs   151.4 mV  8.7 mV     -23.23 dB  40.1 mS   -9 deg       7.16 mA
ff_hot_high        ff 1.26 V 110 C bcs/bcs   169.8 mV  17.8 mV    -25.75 dB  44.0 mS   -10 deg      7.53 mA
ff_cold_low        ff 1.14 V -20 C bcs/bcs   152.0 mV  0.3 mV     -18.87 dB  49.9 mS   -13 deg      6.63 mA
tt_hot_high        tt 1.26 V 110 C           156.2 mV  10.9 mV    -19.29 dB  37.9 mS   -17 deg      6.36 mA
sf_hot_low         sf 1.14 V 110 C           133.0 mV  2.0 mV     -17.58 dB  34.9 mS   -16 deg      5.94 mA
sf_hot_high        sf 1.26 V 110 C           153.7 mV  8.4 mV     -19.45 dB  38.2 mS   -17 deg      6.27 mA
fs_cold_low        fs 1.14 V -20 C           137.9 mV  5.1 mV     -18.59 dB  41.3 mS   -22 deg      5.62 mA
fs_cold_high       fs 1.26 V -20 C           151.9 mV  4.6 mV     -21.54 dB  46.4 mS   -18 deg      5.95 mA
tt_rwcs_cbcs       tt 1.20 V 27 C wcs/bcs    146.9 mV  1.8 mV     -16.47 dB  38.8 mS   -22 deg      5.42 mA
tt_rbcs_cwcs       tt 1.20 V 27 C bcs/wcs    146.8 mV  1.2 mV     -23.39 dB  43.7 mS   -19 deg      6.45 mA
ss_cold_rwcs_cbcs  ss 1.14 V -20 C wcs/bcs   123.9 mV  12.7 mV    -13.87 dB  34.5 mS   -29 deg      4.67 mA
ss_cold_rbcs_cwcs  ss 1.14 V -20 C bcs/wcs   125.7 mV  15.4 mV    -18.16 dB  39.3 mS   -25 deg      5.61 mA
ss_hot_rwcs_cbcs   ss 1.14 V 110 C wcs/bcs   127.5 mV  8.5 mV     -12.93 dB  28.7 mS   -28 deg      5.09 mA
ss_hot_rbcs_cwcs   ss 1.14 V 110 C bcs/wcs   125.4 mV  12.4 mV    -15.52 dB  32.1 mS   -24 deg      6.05 mA
ff_cold_rwcs_cbcs  ff 1.26 V -20 C wcs/bcs   168.2 mV  10.8 mV    -18.87 dB  49.5 mS   -15 deg      5.91 mA
=================  ========================  ========  =========  =========  ========  ===========  =======

Every row of ``driver_dc``, ``driver_op``, ``driver_ac``, ``driver_tran`` and ``driver_burst`` in ``signoff/crossed/driver.toml`` holds at every crossing. The worst Scc11 is -12.93 dB (ss_hot_rwcs_cbcs), and the worst locked corner is ss_hot at -13.78 dB. VOD runs from 123.9 mV (ss_cold) to 169.8 mV (ff_hot_high), 12.6 % and 10.6 % inside the limits, and the VCM error reaches 17.8 mV at ff_hot_high. The loop Gm at 10 MHz is 28.7 to 54.7 mS, with a lag of 9.7 to 31.4 degrees at 1 GHz.

Under 30 mismatch samples (``signoff sim signoff/phy.toml driver_dc --corner C --samples 30``) the locked corners give:

=======  ==================  ============  ==================
Corner   VOD                 VOD sigma     VCM error, largest
=======  ==================  ============  ==================
tt       138.9 to 152.8 mV   3.0 mV        6.6 mV
ss_hot   121.8 to 131.7 mV   2.2 mV        15.2 mV
ff_cold  158.7 to 176.9 mV   3.9 mV        14.4 mV
sf_cold  127.0 to 140.2 mV   3.0 mV        14.9 mV
fs_hot   137.0 to 148.4 mV   2.5 mV        8.3 mV
=======  ==================  ============  ==================

At the two crossings where VOD is lowest and highest the same run gives 118.9 to 130.6 mV (ss_cold_rbcs_cwcs) and 162.3 to 178.4 mV (ff_hot_high), outside the 10 % margin lines of 121 and 171 mV. VOD follows the upper source current, a copy of ``ref_p`` (correlation 0.76 over the samples at ss_cold_rbcs_cwcs).

``tx_dcd`` without mismatch gives 0.13 ps at tt, 0.25 ps at ss_hot, 0.10 ps at ff_cold, 0.34 ps at sf_cold and 0.06 ps at fs_hot. Its 20-sample run at tt (``signoff sim signoff/phy.toml tx_dcd --corner tt --samples 20``) gives 0.77 to 21.93 ps, with a signed spread of 8.4 ps rms. A ``driver_dc`` run takes about 3 CPU seconds without mismatch and 50 with 30 samples, a ``driver_ac`` or ``driver_burst`` run about 3, a ``driver_tran`` run about 4, and a ``tx_dcd`` run about 52.

The static power at tt is 7.06 mW (5.89 mA at 1.2 V) against 6.5 mW in the plan. The reference units that feed the lower source's diode and the second half of the predriver tail's diode add 0.10 mA to the 5.71 mA of the previous cells, and the other 0.08 mA was not broken down.

Power-up
--------

At every crossed corner the power-up run ends within 0.0001 mV of the operating point for the pad common mode, VOD, ``ref_p`` and both trim nodes. The common mode stays within 5 mV of its final value from 379 ns (ff_hot_high) to 653 ns (ss_cold) after the start of the supply ramp, which is 229 to 503 ns after ``en`` rises (``driver_tran`` at the seventeen crossings on the current cells). Before the reference tail got its own diode the slowest was 609 ns at ss_cold.

Layout
------

The driver is drawn by ``layout/txdrv.py`` (``make layout`` writes ``build/gds/txdrv.gds``; ``make layout-picture`` renders ``doc/txdrv_layout.png`` from it). The script places the kit's PCells with the schematic's sizes and draws every wire and via. Each part is its own cell: ``txdrv_output`` (output stage and termination), ``txdrv_predriver``, ``txdrv_cmfb`` and ``txdrv_bias``.

.. image:: ../txdrv_layout.png
   :width: 600

The output part sits on the pad axis at the top, with the two termination halves, the switches, the pad straps and the two 5 pF tap capacitors mirrored about it. The tap joins both capacitors' top plates through a 28 um by 12 um TopMetal1 bridge. The predriver sits under the switches with its two halves mirrored, the bias to its left inside a substrate guard ring, and the CMFB to its right, under the output part's trim sources. A channel of Metal4 tracks joins the parts (3 um for the tap, 1.5 um for the trims), and two TopMetal1 rings carry the supplies (vss inside, vdd outside, 6 um each). The CMFB pair and fold mirror are in common centroid, the reference amplifier's pair is interdigitated in its own well, and the predriver's pair and loads are interleaved about the axis. Long resistors are drawn as series rppd pieces.

The drawn driver is 429.5 um by 251.7 um (1.081e5 um2 in signoff's area figure) and carries 2453 fF of wiring capacitance in the resistive extraction (``signoff run signoff/driver.toml``, which also runs DRC with zero errors and LVS with 93 devices and 8 ports matched). The pad straps carry about 105 fF each, most of it to node ``top`` through the PMOS switches' finger metal, against the 15 fF that the schematic estimated.

``signoff/driver.toml`` signs ``scc11_extracted`` off on the netlist with wire resistance (``parasitics = "rc"``). ``signoff/phy.toml`` simulates the capacitance-only extraction of the same layout in every bench, the lane's included, because the resistive netlist holds 4879 more elements. Scc11 at the locked corners (``driver_ac``; schematic from ``signoff sim signoff/phy.toml driver_ac --corner C --schematic``):

=======  ==========  =====================  ======================
Corner   Schematic   Extracted, C only      Extracted, R and C
=======  ==========  =====================  ======================
tt       -15.68 dB   -15.01 dB              -11.53 dB
ss_hot   -12.58 dB   -11.67 dB              -10.47 dB
ff_cold  -16.01 dB   -16.11 dB              -14.35 dB
sf_cold  -15.89 dB   -15.15 dB              -11.65 dB
fs_hot   -14.06 dB   -13.53 dB              -11.24 dB
=======  ==========  =====================  ======================

The wire resistance costs up to 3.5 dB and leaves 0.47 dB at ss_hot, less than the 1 dB that the schematic keeps for wiring. Runs of the resistive netlist at ss_hot with one group of wire resistors scaled by 0.01 found the loss spread over the tap, trim, supply and CMFB routes, with no one group worth more than 1.5 dB. Most of the CMFB's share was single via cuts, which the extraction puts at about 20 ohm each; two-cut vias and wider straps there took the trim nets from about 40 to 23 ohm and the sense net from 42.5 to 23.8 ohm. This is listed under ``txdrv_wire_resistance`` in the open items.

On the extracted driver (C only, hand runs of ``signoff sim signoff/phy.toml BENCH --corner C``) the loop on the lane load keeps 68.2 to 72.8 degrees of phase margin and 12.98 (ff_cold) to 17.14 dB (ss_hot) of gain margin, the reference step overshoots by 8.6 to 11.8 %, and ``driver_dc`` gives VOD of 145.98 mV at tt, 126.81 mV at ss_hot and 167.57 mV at ff_cold with 5.86 mA at tt. With the halved peaking resistors the schematic keeps at least 67.3 degrees and 16.5 dB at the seventeen crossings, and its worst Scc11 there is -11.62 dB (ss_hot_rwcs_cbcs). The Results table above was made with 4 and 6 kohm and its Scc11 column is from those cells.

The ``driver_op`` bench, which reads device currents and saturation voltages, runs on the schematic only (``signoff/crossed.toml``), because the extracted netlist numbers its devices afresh. ``driver_loop`` breaks the loop in a copy of whichever netlist it is given (``rawhide/loopbreak.py``); it follows the CMFB's shift resistor through the two pieces in which it is drawn and cuts the piece at the tap.

Resistor warnings
-----------------

ngspice can print "V(i2,c) voltage is greater than specified by vmax" for rppd devices of this block (the gate filter, the reference branch, the predriver loads). The r3_cmc model warns when a resistor end is more than vmax from its substrate terminal, vmax defaults to 9.9e9 V in ``r3_cmc.va``, and the kit's rppd card does not set it. Only the far iterates of the operating-point search reach such voltages, and the warning appears in some corner runs and not in others for the same netlist. You can ignore it. Every converged node of the block lies between 0 and vdd.

What is not met
---------------

One target of the plan is still missed although every row passes. The loop Gm at 10 MHz is 28.7 to 54.7 mS instead of 30 to 50 mS, low at the slow hot corners, and Scc11 at ss_hot_rwcs_cbcs and ss_hot is worst near 100 MHz for that reason. The loop lags at most 31.4 degrees at 1 GHz (ss_hot).

VOD leaves 12.6 % of margin at the low end (123.9 mV at ss_cold) and 10.6 % at the high end (169.8 mV at ff_hot_high) in ``driver_dc``. Under 30 mismatch samples it leaves the 10 % margin lines at ss_cold_rbcs_cwcs (118.9 mV) and ff_hot_high (178.4 mV), and at ff_cold it reaches 176.9 mV (6.9 %). The lane's settled peak, which row ``vod`` reads, was not rerun on these cells.

Under mismatch the DCD at the pads is mostly the driver's own. With the 820 ohm predriver ``dcd_mismatch`` gave 23.98 ps and then 34.8 ps over 20 samples at tt. Making the predriver's resistors and sinks four times larger in area, or the input pair four times larger, did not reduce that share. Runs of the nominal deck with one device changed at a time found the cause: 1 % more resistance in one load resistor moved the signed DCD by 5.6 ps, 1 % in one level-shift resistor by 3.3 ps, and 2 nm more length on one input device by 0.5 ps. Twice the current into half the load gave the same swing at twice the edge rate, and the 20-sample run then gave 18.12 ps. With the 380 ohm loads and the headroom changes it gives 21.93 ps, 12 % inside the row.

Requirements on neighbours
--------------------------

- The serialiser must deliver ``inp`` and ``inn`` as complementary full-swing CMOS with matched edges. The driver's duty-cycle distortion follows their skew one for one.
- The far end must terminate in 100 ohm of rppd with a floating common mode, as the receiver does. A grounded or lower termination changes VOD and moves the common mode away from the loop's sense.
