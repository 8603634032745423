Transmitter driver
==================

``txdrv`` is the lane's current-steering driver. A PMOS upper source and an NMOS lower source feed a PMOS and an NMOS switch pair, and a CML predriver holds all four switches in saturation, so the off switch stays barely on. A 100 ohm rppd source termination sits between the pads, and its centre tap carries 10 pF of cap_cmim. A symmetrical OTA compares the tap with the reference branch and drives small fast trim sources beside both main sources. The main sources are mirrors of vref over an rppd resistor, so the swing tracks the rppd sheet resistance of the terminations.

The block is a schematic in ``cells/txdrv.spice``, with one file for each part under ``cells/txdrv/``: ``predriver.spice``, ``output_stage.spice``, ``termination.spice``, ``cmfb.spice`` and ``bias.spice``.

Ports
-----

=========  =========  =============================================================
Port       Direction  Level and timing as built
=========  =========  =============================================================
``inp``    in         CMOS 0 to vdd from the serialiser's 2:1 mux, 2 Gb/s, 30 to 50 ps edges. High makes ``padp`` higher than ``padn``. Load is one 8 um NMOS gate.
``inn``    in         Complement of ``inp`` with the same edges and load
``en``     in         CMOS, high enables. Low turns every current off (0.12 uA left at tt). After a supply ramp of 100 ns and ``en`` rising 50 ns later, the pad common mode is within 5 mV of its final value 256 to 531 ns after ``en`` (``driver_tran`` at the crossed corners).
``vref``   in         0.6 V, one PMOS gate of 120 um by 0.5 um, no DC current
``padp``   out        0.6 V common mode, 150 mV differential peak into the lane load
``padn``   out        As ``padp``
``vdd``    supply     1.2 V plus or minus 5 %, 5.73 mA static at tt
``vss``    supply     Ground
=========  =========  =============================================================

Output stage
------------

The upper source is 38 reference units (304 um by 0.3 um) and the lower source 26 units. The upper one runs at 0.35 V of Vsd at tt and carries 1.79 mA, and the trims carry the rest of the 2.4 mA. The unit counts centre VOD in its limits over the 21 corners (see Swing). The gate of the upper source is fed through a 20 kohm, 1.5 pF filter. Every edge kicks the ``top`` node into that gate through Cgd, and without the filter the reference amplifier carried the charge for tens of ns.

The switches are minimum length. The PMOS pair is 280 um with its n-well tied to ``top``, which takes the body effect off and leaves 0.6 V of Vsg at 2.4 mA at tt. With 80 um the on switch needed 0.72 to 0.82 V, which pushed ``top`` so high that the upper source ran in triode at five crossings. The NMOS pair is 60 um for about 0.7 V of gate drive. The trim sources are 90 um PMOS and 67.5 um NMOS at minimum length. They are mirrors of one finger of the CMFB's diode loads, so their DC currents are set by the reference and only their changes come from the loop.

Predriver
---------

A CML pair of 8 um NMOS devices steers 0.93 mA (tt) between two 410 ohm loads under a common 63 ohm resistor. The tail copies a long NMOS diode of its own (12 um by 1 um on a reference unit). The load nodes drive the NMOS switch gates. The loads are low on purpose: with 820 ohm and 0.45 mA the edges at these nodes were so slow that a 1 % error in one load resistor moved the DCD at the pads by 5.6 ps, and ``dcd_mismatch`` missed its row (see What is not met). A 2.9 kohm level-shift resistor carries 0.15 mA from each load node down to the PMOS switch gate, and a 0.8 pF cap_cmim across it passes the edges to the wider PMOS gate. Do not make that capacitor larger: 1.4 pF gave 15.9 ps of DCD at ss_hot without mismatch (``tx_dcd``). The sinks under the level shift are 72 um by 0.3 um on a diode of a third of their width, so their vdss is 0.13 V at tt and about 0.16 V at 110 C. The shift sets the low PMOS gate level between what the sink needs and what the upper source leaves, and neither side has much to spare (see Headroom).

Common-mode feedback
--------------------

Both OTA inputs are shifted up by 50 mV before they reach the gates. The tap input is a reference copy through 1 kohm into the tap, and the reference input is the node above the reference resistor, which carries the same current through the same 1 kohm. A 4 pF cap_cmim across the tap's shift resistor passes 96 % of the tap voltage to the input gate at 1 GHz. The reference input reaches the OTA through a 20 kohm, 2 pF filter, which keeps the capacitor out of the reference loop.

The shift is kept small on purpose. The input stage has one tap-side device and two reference-side devices on one 1.3 mA tail, all three 84 um by 0.26 um, and ``pair_ref_n`` drains into the lower trim diode, one NMOS Vgs above ground. With a 0.15 V shift that device was left with 154 mV of Vds at ff, 110 C and 1.26 V, the two reference-side currents parted by 150 uA, and both trims grew with the difference. The OTA tail keeps at least 177 mV of Vds with the 50 mV shift (ss_cold_rbcs_cwcs).

The tap-side current is folded by a PMOS mirror into both trim nodes, and each trim node also carries one reference-side device. Each node therefore receives the difference of the two currents. A diode-connected finger of the trim device (fed 150 uA from the reference) sets the node's DC level and impedance, so the trim's DC current is a ratio of the reference current. The tail follows a constant-gm bias whose unit is one finger of the input devices over a 1.9 kohm rppd resistor, so gm tracks 1/R of the rppd halves.

The tap capacitor is 10 pF, and the loop must hold the tap low on its own up to where the capacitor takes over near 1 GHz. Three nodes lie in the loop's path: the fold node and the two trim nodes. Each hangs on a diode whose 1/gm sees the gates of its mirror and the drains of the devices around it. The fold mirror is 30 um by 0.13 um, so that its three gates are small and its node reaches 6.25 GHz, while the tap-side device still keeps 64 mV above Vdsat at fs_hot. Each diode takes its own gate through an rppd resistor (6 kohm on the fold, 4 kohm on the upper trim, 8 kohm on the lower), and the mirror gates stay on the diode's drain. Above a few hundred MHz the diode then looks like an inductor in series with its 1/gm and cancels part of the node capacitance. The resistors carry no DC current. With current injected into each node and the tap held by a large capacitor, the trim nodes fall by 3 dB at 2.33 and 2.17 GHz against 1.45 and 1.39 GHz in the 20 pF design (hand runs of the ``driver_ac`` deck at ss_cold_rwcs_cbcs, schematic). The loop lags 13 to 40 degrees at 1 GHz.

Do not make the gate resistors larger on their own. With a 20 um fold and a 15 kohm fold resistor the loop Gm at 1 GHz rose to 77 mS against 52 mS at 10 MHz at ff_cold, and Scc11 there fell back to -12.38 dB.

Bias and reference
------------------

A PMOS pair in weak inversion (120 um by 0.5 um, 8.5 uA tail at tt) compares vref with the top of an 11.9 kohm rppd resistor. The pair's output drives the gate of an NMOS (2 um by 4 um, 10 uA), and ``ref_p`` is a PMOS diode of a fifth of the reference unit on that NMOS. The loop sets the unit source to vref/R = 50 uA. The pair's loads are 1 um by 4 um NMOS devices at about the current density of the driving NMOS, so both pair drains sit one NMOS Vgs above ground at every supply and temperature. A 2 pF capacitor on the pair's output sets the dominant pole. A 10 mV step on vref overshoots by 16 to 22 % at the corners checked (tt, ss_hot, ss_cold, fs_cold_low, sf_hot_high, ff_hot_high, scratch deck).

Do not hang ``ref_p`` on the pair itself. ``ref_p`` sits one PMOS Vsg below vdd and rises with the supply, while the pair's sources fall when hot, and in the first design the input device was left with 5 to 47 mV of Vsd at 110 C and 1.26 V. Its gain collapsed, the reference node fell below vref and the CMFB pulled the common mode down by up to 417 mV.

The tail is a 20 um by 0.5 um PMOS on a matched diode that a quarter of the gm_n diode current feeds. The diode sits in weak inversion, so the tail keeps at least 60.6 mV above its vdss (ss_cold_rbcs_cwcs). A copy of ``gm_p`` would need 0.29 to 0.42 V of Vsd and had 0.16 V. The tail current follows the constant-gm bias, 4.5 uA at ss_cold to 15.3 uA at ff_hot_high.

In idle, clamps pull the PMOS bias gates to vdd, the NMOS ones and the pair's output to ground.

Headroom
--------

``driver_dc`` prints four headroom figures with a static one: Vds (or Vsd) less the device's own ``vdss``, the drain saturation voltage of the kit's PSP model. ``headroom_upper_mv`` is the smaller of the upper source and its trim, ``headroom_lower_mv`` the same for the lower side, ``headroom_sink_mv`` the smaller of the two level-shift sinks (the one under the low PMOS gate) and ``headroom_reference_tail_mv`` the reference amplifier's tail. The table gives them at the tight corners (schematic, ``signoff sim signoff/phy.toml driver_dc --corner C --samples 0`` and ``signoff sim signoff/crossed.toml driver_dc --corner C``). Leak is the off PMOS switch's current as a share of the on switch's.

=================  ======  ========  ========  ========  ==============  ==========
Corner             vdd     Upper     Lower     Sink      Reference tail  PMOS leak
=================  ======  ========  ========  ========  ==============  ==========
tt                 1.20 V  138.9 mV  130.2 mV  121.4 mV  169.9 mV        1.9 %
ss_hot             1.14 V  67.7 mV   66.3 mV   68.0 mV   119.1 mV        4.1 %
ff_cold            1.26 V  218.9 mV  170.4 mV  151.8 mV  246.4 mV        1.2 %
sf_cold            1.14 V  118.4 mV  77.0 mV   134.3 mV  125.3 mV        1.4 %
fs_hot             1.14 V  101.4 mV  94.6 mV   21.4 mV   125.1 mV        6.4 %
ss_cold_rbcs_cwcs  1.14 V  6.9 mV    68.6 mV   151.0 mV  60.6 mV         0.8 %
ss_hot_rbcs_cwcs   1.14 V  30.1 mV   38.1 mV   72.6 mV   107.8 mV        4.8 %
ff_hot_low         1.14 V  147.1 mV  82.2 mV   8.7 mV    181.6 mV        17.3 %
=================  ======  ========  ========  ========  ==============  ==========

Every figure is above zero at all 21 corners, and rows of ``signoff/crossed/driver.toml`` hold them there. The upper source is tightest at ss_cold_rbcs_cwcs and the sink at ff_hot_low. Both depend on the low PMOS gate level, which the level shift sets. That level moves 90 mV between those two corners at 1.14 V, because the predriver's tail and sinks copy their diodes at different Vds, and the sinks' vdss does not fall below about 0.16 V at 110 C. A shift that moved 10 mV either way would put one of them in triode. The PMOS off switch leaks most at ff_hot_low.

Swing
-----

About 2.4 mA steered into the 100 ohm source termination, against about 150 ohm through the line and the far-end termination, gives 146 mV at tt. Over the 21 corners VOD runs from 122.7 mV (ss_cold) to 166.1 mV (ff_hot_high), 11.5 % and 12.6 % inside the limits (``driver_dc``). The largest term of the spread is the trims' DC current, which follows the CMFB's constant-gm bias rather than the reference and at ff_hot_high is several times its value at ss_cold. The trim devices are minimum length and their diodes sit at a different Vds, and the OTA's reference-side currents still part by 120 uA at that corner. The second term is the off-switch leakage, 3.4 to 19.7 % on the PMOS side. The fixed source counts (38 and 26 units) were chosen to centre the spread between 121 and 171 mV.

Benches
-------

``benches/driver_dc.spice`` holds two complete lanes, one with a static one and one with a static zero. Each has the driver, the pads, the channel of ``benches/lib/channel.spice`` and a far-end termination of two 50 ohm rppd halves whose centre tap goes only to a cap_cmim. vref comes from 0.6 V behind 5 kohm, and ``en`` and the data come from tie cells. It prints ``vod_mv`` and ``vcm_error_mv`` once for each lane, the headroom and leakage figures above, the tail Vds and gm/Id of the OTA and reference pairs, the smaller Vsd of the two reference pair devices (``reference_pair_vsd_mv``), the four headroom figures of Headroom with the reference tail's current (``reference_tail_ua``) and the supply current of one driver.

``benches/driver_ac.spice`` places 50 ohm ports from both pads to one 0.6 V source that carries the ac stimulus, so only the common mode is excited. After the operating point of the loop it sweeps 10 MHz to 1 GHz and prints the worst return loss as ``scc11_db``, with Zcm the pad common mode over the sum of the port currents and 25 ohm as reference. ``cmfb_gm_ms`` is the driver's own common-mode current over the tap voltage at 10 MHz, after the pad capacitance and the termination current (with a termination half measured at the corner) are taken off the port current.

``benches/driver_loop.spice`` measures the common-mode loop gain itself. It connects the driver's parts as ``txdrv`` does, with the same wire loads, and with the CMFB's tap input on its own node. A 1 H inductor from the tap to that node closes the loop for the operating point, and a 1 F capacitor drives the node from the ac source. The 50 ohm ports of ``driver_ac`` load the pads. A closed-loop ``txdrv`` with the same load checks the operating point (``tap_shift_mv``). ``benches/driver_loop.py`` reads the raw file and prints the loop gain at 10 MHz (``loop_gain_db``), its highest value over the sweep (``loop_peak_db``), the gain and lag at 1 GHz (``loop_gain_at_db``, ``loop_lag_at_deg``), and the unity-gain frequency and phase margin where the gain falls through 0 dB. No row uses these figures, and ``make loop-check CORNER=C`` runs the bench at a locked corner.

=======  ============  ========  ============  ===========  ================
Corner   Gain 10 MHz   Peak      Gain 1 GHz    Lag 1 GHz    Unity, margin
=======  ============  ========  ============  ===========  ================
tt       -1.20 dB      -0.90 dB  -9.09 dB      104 deg      none
ss_hot   -4.46 dB      -4.37 dB  -13.96 dB     117 deg      none
ff_cold  1.55 dB       1.83 dB   -5.24 dB      93 deg       216 MHz, 147 deg
sf_cold  -1.87 dB      -1.61 dB  -9.75 dB      107 deg      none
fs_hot   -3.07 dB      -2.88 dB  -11.54 dB     106 deg      none
=======  ============  ========  ============  ===========  ================

Most of the lag at 1 GHz is the tap capacitor's pole against the termination and the ports. The peaking of the loop nodes lifts the gain by at most 0.3 dB over its 10 MHz value. Where the gain stays below 0 dB over the whole sweep the loop cannot ring, and where it crosses 0 dB (ff_cold) it keeps 147 degrees of margin (``make loop-check``, schematic).

``benches/driver_tran.spice`` powers the driver up with the lane load and a static one. The supply and vref ramp from zero in 100 ns and ``en`` rises at 150 ns. The deck first solves the operating point from the same netlist, then runs 2 us from zero with ``uic``, and prints the final VOD and common mode, their distance from the operating point (``powerup_vod_shift_mv``, ``powerup_vcm_shift_mv``, and the same for ``ref_p`` and the trim nodes) and ``settle_ns``, the time from the start of the ramp until the common mode stays within 5 mV of the operating point. The bench runs only in ``signoff/crossed.toml``.

``benches/tx_dcd.spice`` (txclk, ser8, this driver, the channel and a far-end termination sending 1010) prints ``dcd_ps`` at the pads and, for diagnosis, the signed DCD at the pads (``dcd_signed_ps``) and at the serialiser outputs (``input_dcd_signed_ps``). The difference of the two signed figures is the driver's own share.

``signoff/crossed/driver.toml`` holds the rows of this block at the crossed corners:

=======================  =======================================  ==============
Row                      Figure                                   Limit
=======================  =======================================  ==============
crossed_scc11            ``driver_ac.scc11_db``                   at most -10 dB
crossed_vcm              ``driver_dc.vcm_error_mv``               at most 30 mV
crossed_vod              ``driver_dc.vod_mv``                     110 to 190 mV
crossed_powerup_vcm      ``driver_tran.vcm_error_mv``             at most 30 mV
crossed_powerup_vod      ``driver_tran.vod_mv``                   110 to 190 mV
crossed_powerup_state    ``driver_tran.powerup_vcm_shift_mv``     at most 1 mV
crossed_headroom_*       ``driver_dc.headroom_*_mv`` (four rows)  at least 0 mV
=======================  =======================================  ==============

To run one of them:

.. code-block:: none

    signoff sim signoff/crossed.toml driver_ac --corner ss_cold_rwcs_cbcs

Results
-------

The table below is the sweep of the current cells (schematic), ``make bench-NAME CORNER=C`` at the five locked corners and ``make crossed-NAME CORNER=C`` at the sixteen crossings, for ``driver_dc`` and ``driver_ac``. Scc11 is the worst value from 10 MHz to 1 GHz, Gm is ``cmfb_gm_ms`` and the phase is that of the loop Gm at 1 GHz.

=================  ========================  ========  =========  =========  ========  ===========  =======
Corner             Process, vdd, temp, R/C   VOD       VCM error  Scc11      Gm        Phase 1 GHz  Supply
=================  ========================  ========  =========  =========  ========  ===========  =======
tt                 tt 1.20 V 27 C            146.7 mV  0.4 mV     -19.06 dB  40.9 mS   -23 deg      5.73 mA
ss_hot             ss 1.14 V 110 C wcs/wcs   129.3 mV  9.1 mV     -14.24 dB  29.8 mS   -33 deg      5.01 mA
ff_cold            ff 1.26 V -20 C bcs/bcs   168.0 mV  7.9 mV     -15.44 dB  55.0 mS   -13 deg      6.81 mA
sf_cold            sf 1.14 V -20 C           136.4 mV  6.0 mV     -17.82 dB  38.2 mS   -26 deg      5.18 mA
fs_hot             fs 1.14 V 110 C           142.6 mV  0.8 mV     -19.70 dB  35.2 mS   -19 deg      6.05 mA
ss_cold            ss 1.14 V -20 C wcs/wcs   121.1 mV  8.3 mV     -13.65 dB  30.5 mS   -38 deg      4.32 mA
ss_hot_high        ss 1.26 V 110 C wcs/wcs   143.3 mV  1.1 mV     -15.56 dB  35.5 mS   -29 deg      5.43 mA
ff_hot_low         ff 1.14 V 110 C bcs/bcs   145.2 mV  4.6 mV     -24.99 dB  43.7 mS   -10 deg      7.24 mA
ff_hot_high        ff 1.26 V 110 C bcs/bcs   169.3 mV  12.0 mV    -18.38 dB  50.4 mS   -8 deg       7.81 mA
ff_cold_low        ff 1.14 V -20 C bcs/bcs   152.3 mV  0.5 mV     -20.27 dB  47.7 mS   -16 deg      6.31 mA
tt_hot_high        tt 1.26 V 110 C           158.1 mV  6.5 mV     -21.36 dB  42.3 mS   -17 deg      6.52 mA
sf_hot_low         sf 1.14 V 110 C           137.6 mV  4.1 mV     -20.63 dB  37.0 mS   -19 deg      5.97 mA
sf_hot_high        sf 1.26 V 110 C           156.9 mV  4.8 mV     -20.78 dB  42.7 mS   -18 deg      6.46 mA
fs_cold_low        fs 1.14 V -20 C           136.5 mV  2.9 mV     -17.92 dB  37.8 mS   -26 deg      5.26 mA
fs_cold_high       fs 1.26 V -20 C           149.6 mV  5.2 mV     -18.21 dB  44.9 mS   -21 deg      5.69 mA
tt_rwcs_cbcs       tt 1.20 V 27 C wcs/bcs    146.0 mV  1.7 mV     -15.46 dB  38.6 mS   -25 deg      5.27 mA
tt_rbcs_cwcs       tt 1.20 V 27 C bcs/wcs    147.5 mV  1.2 mV     -25.31 dB  43.4 mS   -20 deg      6.28 mA
ss_cold_rwcs_cbcs  ss 1.14 V -20 C wcs/bcs   121.1 mV  8.3 mV     -12.85 dB  29.8 mS   -36 deg      4.32 mA
ss_cold_rbcs_cwcs  ss 1.14 V -20 C bcs/wcs   123.8 mV  10.2 mV    -18.45 dB  33.6 mS   -28 deg      5.19 mA
ss_hot_rwcs_cbcs   ss 1.14 V 110 C wcs/bcs   129.3 mV  9.1 mV     -13.45 dB  29.2 mS   -32 deg      5.01 mA
ss_hot_rbcs_cwcs   ss 1.14 V 110 C bcs/wcs   129.4 mV  12.7 mV    -17.51 dB  32.0 mS   -26 deg      5.94 mA
=================  ========================  ========  =========  =========  ========  ===========  =======

Every row of ``driver_dc``, ``driver_ac`` and ``driver_tran`` holds at every corner. The worst Scc11 is -12.85 dB (ss_cold_rwcs_cbcs), 2.85 dB inside the row and 1.85 dB beyond the -11 dB that the project keeps for layout, and the worst locked corner is ss_hot at -14.24 dB. VOD runs from 121.1 mV (ss_cold) to 169.3 mV (ff_hot_high), 10.1 % and 10.9 % inside the limits, and the VCM error reaches 12.7 mV at ss_hot_rbcs_cwcs.

Under mismatch at tt (``signoff sim signoff/phy.toml driver_dc --corner tt --samples 30``) VOD is 140.3 to 160.6 mV and the VCM error at most 12.8 mV over both bits of 30 samples. ``tx_dcd`` at tt gives 0.78 ps without mismatch (0.76 ps with the 20 pF tap). Its 20-sample run (``signoff sim signoff/phy.toml tx_dcd --corner tt --samples 20``) was not repeated for the current loop, and gave 1.03 to 18.12 ps with the 20 pF tap. A ``driver_dc`` run takes about 2.5 CPU seconds without mismatch and 49 with 30 samples, a ``driver_ac`` run about 2.5, a ``driver_tran`` run about 4, and a ``tx_dcd`` run about 100.

The OTA input devices keep 177 mV (ss_cold_rbcs_cwcs) to 284 mV (ff_hot_low) of tail Vds at gm/Id 11.1 to 19.8. The reference pair keeps 163 mV (ss_cold_rbcs_cwcs) to 474 mV (ff_hot_high) of tail Vsd at gm/Id 22.2 to 35.9, and each of its devices keeps at least 176 mV of Vsd (sf_hot_low), figures from the sweep before the loop change, which left the reference alone.

With the final predriver and the wire loads, the same sweeps gave a worst Scc11 of -11.74 dB (ss_cold_rwcs_cbcs) and -12.86 dB at ss_hot, VOD from 118.8 mV (ss_cold_rbcs_cwcs) to 170.2 mV (ff_hot_high) and a VCM error of at most 14.2 mV (ff_hot_high). ``tx_dcd`` at tt gave 0.76 ps without mismatch and 1.03 to 18.12 ps over 20 samples, and ``driver_dc`` over 30 samples gave VOD from 138.8 to 156.0 mV and a VCM error of at most 9.9 mV. The sign-off run (README, Results) holds the figures of record.

After the headroom changes (Headroom, and the design notes' "Source headroom at the crossings"), the same sweeps gave VOD from 122.7 mV (ss_cold) to 166.1 mV (ff_hot_high), a VCM error of at most 7.8 mV (ss_hot_rbcs_cwcs), a worst Scc11 of -11.85 dB (ss_cold_rwcs_cbcs) and every row of ``signoff/crossed/driver.toml`` met at the sixteen crossings. The reference tail's larger current when hot leaves each reference pair device at least 152.8 mV of Vsd (ff_hot_high), against 174.0 mV (sf_hot_low) before. ``tx_dcd`` without mismatch gave 0.66 ps at tt (0.77 before), 1.00 ps at ss_hot (1.58), 1.84 ps at ff_cold, 1.99 ps at sf_cold and 0.65 ps at fs_hot. The pad edges at tt (20 to 80 % of the differential swing, a hand edit of the ``tx_dcd`` deck) went from 110 to 151 ps, because the wider PMOS gates load the predriver. Under mismatch ``tx_dcd`` with 20 samples at tt gave 0.72 to 18.05 ps (1.03 to 18.12 before), and ``driver_dc`` with 30 samples gave VOD from 140.3 to 152.8 mV at tt, 124.6 to 135.4 mV at ss_hot and 159.2 to 174.0 mV at ff_cold, with a VCM error of at most 11.4 mV. The other two locked corners were not run under mismatch.

The loop of the 10 pF tap and the repaired output stage were designed apart and then put together. On the two together ``driver_dc``, ``driver_ac`` and ``driver_tran`` at the five corners and sixteen crossings (``signoff sim``, schematic) gave VOD from 121.1 mV (ss_cold) to 169.3 mV (ff_hot_high), a VCM error of at most 12.7 mV (ss_hot_rbcs_cwcs), a worst Scc11 of -12.85 dB (ss_cold_rwcs_cbcs), a loop Gm at 10 MHz of 29.2 to 55.0 mS with a lag of 7.9 to 37.5 degrees at 1 GHz, and at least 7.6 mV above vdss for the upper source (ss_cold_rbcs_cwcs) and 8.7 mV for the level-shift sink (ff_hot_low). The supply current at tt is 5.73 mA. Mismatch runs and ``tx_dcd`` were not repeated on the two together.

The static power at tt is 6.87 mW (5.73 mA at 1.2 V) against 6.5 mW in the plan. The faster predriver added 0.39 mA, and the headroom changes 0.04 mA: fewer fixed source units, and new reference-unit branches for the predriver tail and the reference tail.

Power-up
--------

At every crossed corner the power-up run ends within 0.0001 mV of the operating point for the pad common mode, VOD, ``ref_p`` and both trim nodes. The common mode stays within 5 mV of its final value from 406 ns (ff_hot_high) to 681 ns (ss_cold) after the start of the supply ramp, which is 256 to 531 ns after ``en`` rises. Before the reference tail got its own diode the slowest was 609 ns at ss_cold.

Resistor warnings
-----------------

ngspice can print "V(i2,c) voltage is greater than specified by vmax" for rppd devices of this block (the gate filter, the reference branch, the predriver loads). The r3_cmc model warns when a resistor end is more than vmax from its substrate terminal, vmax defaults to 9.9e9 V in ``r3_cmc.va``, and the kit's rppd card does not set it. Only the far iterates of the operating-point search reach such voltages, and the warning appears in some corner runs and not in others for the same netlist. You can ignore it. Every converged node of the block lies between 0 and vdd.

What is not met
---------------

Two targets of the plan are still missed although every row passes. The loop Gm at 10 MHz is 24.5 to 49.8 mS instead of 30 to 50 mS, low at the slow corners, and Scc11 at ss_hot_rwcs_cbcs and ss_hot is worst near 100 MHz for that reason. The loop lags up to 40 degrees at 1 GHz (ss_cold) instead of at most 35.

VOD leaves 11.5 % of margin at the low end (122.7 mV at ss_cold) and 12.6 % at the high end (166.1 mV at ff_hot_high) in ``driver_dc``. Under mismatch the high end reaches 174.0 mV at ff_cold (8.4 %, 30 samples). The lane's settled peak, which row ``vod`` reads, was not rerun on these cells.

The upper source keeps only 6.9 mV above its vdss at ss_cold_rbcs_cwcs and the level-shift sink 8.7 mV at ff_hot_low, too little for layout and mismatch, see Headroom.

Under mismatch the driver added up to 18 ps of its own to the serialiser's DCD, and with the 820 ohm predriver ``dcd_mismatch`` gave 23.98 ps and then 34.8 ps over 20 samples at tt. Making the predriver's resistors and sinks four times larger in area, or the input pair four times larger, did not reduce that share. Runs of the nominal deck with one device changed at a time found the cause: 1 % more resistance in one load resistor moved the signed DCD by 5.6 ps, 1 % in one level-shift resistor by 3.3 ps, and 2 nm more length on one input device by 0.5 ps. Twice the current into half the load gives the same swing at twice the edge rate, and the 20-sample run then gave 18.12 ps, 28 % inside the row, for 0.47 mW more power.

Requirements on neighbours
--------------------------

- The serialiser must deliver ``inp`` and ``inn`` as complementary full-swing CMOS with matched edges. The driver's duty-cycle distortion follows their skew one for one.
- The far end must terminate in 100 ohm of rppd with a floating common mode, as the receiver does. A grounded or lower termination changes VOD and moves the common mode away from the loop's sense.
