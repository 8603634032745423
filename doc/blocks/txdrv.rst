Transmitter driver
==================

``txdrv`` is the lane's current-steering driver. A PMOS upper source and an NMOS lower source feed a PMOS and an NMOS switch pair, and a CML predriver holds all four switches in saturation, so the off switch stays barely on. A 100 ohm rppd source termination sits between the pads, and its centre tap carries a 12 pF cap_cmim. A symmetrical OTA compares the tap with the 0.6 V reference and drives small fast trim sources beside both main sources. The main sources are mirrors of vref over an rppd resistor, so the swing tracks the rppd sheet resistance of the terminations.

The block is a schematic in ``cells/txdrv.spice``, with one file for each part under ``cells/txdrv/``: ``predriver.spice``, ``output_stage.spice``, ``termination.spice``, ``cmfb.spice`` and ``bias.spice``.

Ports
-----

=========  =========  =============================================================
Port       Direction  Level and timing as built
=========  =========  =============================================================
``inp``    in         CMOS 0 to vdd from the serialiser's 2:1 mux, 2 Gb/s, 30 to 50 ps edges. High makes ``padp`` higher than ``padn``. Load is one 8 um NMOS gate.
``inn``    in         Complement of ``inp`` with the same edges and load
``en``     in         CMOS, high enables. Low turns every current off (0.13 uA left at tt). VOD is within 10 % of its final value 190 ns after ``en`` rises, and the common mode is within 5 mV 345 ns after.
``vref``   in         0.6 V, one PMOS gate of 60 um by 1 um, no DC current
``padp``   out        0.6 V common mode, 150 mV differential peak into the lane load
``padn``   out        As ``padp``
``vdd``    supply     1.2 V plus or minus 5 %, 5.44 mA static at tt
``vss``    supply     Ground
=========  =========  =============================================================

The idle and wake figures come from a hand deck at tt that steps ``en`` through an sg13g2_buf_2 at 20 ns with the lane load. That deck is not part of the project.

Output stage
------------

The upper source is 44 reference units (352 um by 0.3 um) and the lower source 35 units. Each runs at about 0.24 V of Vds at tt, so both were counted against a 0.6 V reference Vds and carry about 10 % less than the unit ratio. The gate of the upper source is fed through a 20 kohm, 1.5 pF filter. Every edge kicks the ``top`` node into that gate through Cgd, and without the filter the slow reference amplifier carried the charge for tens of ns (see the notes below).

The switches are minimum length. The PMOS pair is 80 um and the NMOS pair 60 um, each for 2.5 mA at about 0.7 V of gate drive. The trim sources are 90 um PMOS and 67.5 um NMOS at minimum length. They are mirrors of one finger of the CMFB's diode loads, so their DC currents are set by the reference and only their changes come from the loop.

Predriver
---------

A CML pair of 8 um NMOS devices steers 0.45 mA between two 820 ohm loads under a common 130 ohm resistor. The load nodes drive the NMOS switch gates. A 3 kohm level-shift resistor carries 0.15 mA from each load node down to the PMOS switch gate, and a 0.4 pF cap_cmim across it passes the edges. The sinks under the level shift have their own long diode, because they must stay saturated at 0.15 V when the PMOS gate is low at 1.14 V.

The gate levels at tt are 0.61 to 0.96 V on the NMOS switches and 0.18 to 0.47 V on the PMOS switches. All levels follow vdd, so the split of the stack moves little with supply.

Common-mode feedback
--------------------

The OTA input devices cannot take the 0.6 V line common mode at sf_cold, so both inputs are shifted up by 0.15 V before they reach the gates. The shift is a reference current through an rppd resistor: the tap input is a 50 uA reference copy through 3 kohm into the tap, and the reference input is the node above the reference resistor, which carries the same current through the same 3 kohm. A divider to vdd was not used, because vref must not draw DC current. The reference input reaches the OTA through a 20 kohm, 2 pF filter, which keeps the capacitor out of the reference loop.

The input stage has one tap-side device and two reference-side devices on one 1.4 mA tail, all three 84 um by 0.26 um. The tap-side current is folded by a PMOS mirror into both trim nodes, and each trim node also carries one reference-side device. Each node therefore receives the difference of the two currents, which is zero at balance by construction. A diode-connected finger of the trim device (fed 150 uA from the reference) sets the node's DC level and impedance, so the trim's DC current is a ratio of the reference current.

The tap capacitor is 12 pF, which is above the 10 pF of the plan. The loop lags more than the planned 35 degrees at 1 GHz (56 to 96 degrees, see the table), and with 11 pF the return loss missed at ss_hot (-9.4 dB). The tail current follows a constant-gm bias whose unit is one finger of the input devices over a 1.9 kohm rppd resistor, so gm tracks 1/R of the rppd halves.

Bias and reference
------------------

A PMOS pair in weak inversion (60 um by 1 um, 10 uA tail) compares vref with the top of a 12 kohm rppd resistor and drives the gate of a unit PMOS source, so the unit carries vref/R = 50 uA. The pair's tail keeps at least 0.18 V at every corner. Its loads are 6 um long, so the 0.3 V difference of their Vds costs under 2 mV of offset. A 2 pF capacitor on the amplifier output sets the dominant pole.

In idle, clamps pull the PMOS bias gates to vdd and the NMOS ones to ground, and a switch opens the amplifier load. Without that switch the clamped ``ref_p`` fed the load backwards through the input device (32 uA idle, see below).

Headroom
--------

The table gives each device's share of the stack in the ``driver_dc`` bench with a static one, at each corner (schematic, ``signoff sim signoff/phy.toml driver_dc --corner C --samples 0``). The pads sit at 0.6 V plus or minus half the VOD.

=========  ======  ==========  ==========  ==========  ==========  ===========  ===========
Corner     vdd     Upper src   PMOS sw     NMOS sw     Lower src   PMOS leak    NMOS leak
=========  ======  ==========  ==========  ==========  ==========  ===========  ===========
tt         1.20 V  235 mV      295 mV      272 mV      248 mV      6.8 %        0.5 %
ss_hot     1.14 V  189 mV      289 mV      328 mV      208 mV      11.0 %       1.0 %
ff_cold    1.26 V  290 mV      294 mV      210 mV      295 mV      5.4 %        0.3 %
sf_cold    1.14 V  222 mV      245 mV      357 mV      176 mV      7.0 %        0.3 %
fs_hot     1.14 V  207 mV      274 mV      274 mV      247 mV      14.5 %       1.3 %
=========  ======  ==========  ==========  ==========  ==========  ===========  ===========

Leak is the off switch's current as a share of the on switch's. The PMOS off switch leaks most at fs_hot, where the slow PMOS needs more gate drive than the 0.27 V of swing gives.

Swing budget
------------

About 2.6 mA steered into the 100 ohm source termination, against about 150 ohm through the line and the far-end termination, gives 150 mV. The terms below move it. The channel term uses the channel bench's line (25 ohm) with 23 and 26 ohm, and the far-end term holds the driver's own rppd at typical.

=================================  ===================  =====================================================
Term                               Size                 Source
=================================  ===================  =====================================================
Reference and rppd sheet           -1.2 to +1.5 %       vref/R against both terminations, wcs and bcs, by hand
Mirror mismatch                    sigma 2.5 %          ``driver_dc`` tt, 30 samples, sigma 3.7 mV
Off-side leakage                   -5.7 to -15.8 %      ``leak_p_pct`` plus ``leak_n_pct`` at ff_cold and fs_hot
Channel resistance                 -1.1 to +0.5 %       23 and 26 ohm per line, by hand
CMFB trim current                  -11 to +15 %         lower trim 0.87 mA (ss_hot) and 1.58 mA (ff_cold) against 1.17 mA at tt
Far-end rppd spread                -2.8 to +2.6 %       100 ohm plus or minus 10 % with the near end fixed
=================================  ===================  =====================================================

Together they span 126 to 172 mV without mismatch (-16 to +15 % about 149 mV) and 121 to 183 mV with it, inside the plus or minus 25 % of the plan. The leakage and the trim current are the large terms, and both are process terms that move together: the slow corners leak more and carry less trim current.

Benches
-------

``benches/driver_dc.spice`` holds two complete lanes, one with a static one and one with a static zero. Each has the driver, the pads, the channel of ``benches/lib/channel.spice`` and a far-end termination of two 50 ohm rppd halves whose centre tap goes only to a cap_cmim. vref comes from 0.6 V behind 5 kohm, and ``en`` and the data come from tie cells. It prints ``vod_mv`` and ``vcm_error_mv`` once for each lane, the headroom and leakage figures above, the tail Vds and gm/Id of the OTA and reference pairs, and the supply current of one driver.

``benches/driver_ac.spice`` places 50 ohm ports from both pads to one 0.6 V source that carries the ac stimulus, so only the common mode is excited. After the operating point of the loop (tap, trim nodes and currents, input offset, tails) it sweeps 10 MHz to 1 GHz and prints the worst return loss as ``scc11_db``, with Zcm the pad common mode over the sum of the port currents and 25 ohm as reference. ``cmfb_gm_ms`` is the driver's own common-mode current over the tap voltage at 10 MHz, after the pad capacitance and the termination current (with a termination half measured at the corner) are taken off the port current.

``benches/driver_tran.spice`` is a hand check and is not a signoff bench. A PRBS7 from standard-cell flops at 2 GHz drives the driver through the channel into the far-end termination, and the deck writes the pad waveforms for an eye script. To run it by hand, put the corner's model lines and ``cells/txdrv.spice`` behind its title, as signoff's ``header.spice`` does.

Results
-------

All figures are from the schematic with estimated junction areas and no wire loads, run with ``signoff sim signoff/phy.toml BENCH --corner C``. CPU seconds are user time of the whole command.

==========  =======  ============  ==============  ========  =========  ===============  ===========  =======
Corner      VOD      VCM error     VOD, 30 smp     VCM, 30   Scc11      Gm at 10 MHz     Phase 1 GHz  Supply
==========  =======  ============  ==============  ========  =========  ===============  ===========  =======
tt          149 mV   4.9 mV        141 to 158 mV   14.8 mV   -11.1 dB   39.0 mS          -70 deg      5.44 mA
ss_hot      126 mV   0.9 mV        121 to 132 mV   10.2 mV   -10.2 dB   26.1 mS          -96 deg      4.71 mA
ff_cold     172 mV   9.7 mV        162 to 183 mV   19.8 mV   -11.8 dB   52.9 mS          -56 deg      6.49 mA
sf_cold     140 mV   2.9 mV        132 to 148 mV   9.9 mV    -10.7 dB   36.1 mS          -75 deg      4.95 mA
fs_hot      138 mV   9.8 mV        134 to 144 mV   19.2 mV   -11.1 dB   26.4 mS          -64 deg      5.70 mA
==========  =======  ============  ==============  ========  =========  ===============  ===========  =======

Rows vod_mismatch, vcm_mismatch and scc11 are met at all five corners. The mismatch columns give the range over both bits of 30 samples. A ``driver_dc`` run takes about 2 CPU seconds without mismatch and 30 to 43 CPU seconds with 30 samples, and a ``driver_ac`` run about 2 CPU seconds.

The OTA input devices keep 280 to 348 mV of tail Vds at gm/Id 11.2 (fs_hot) to 17.5 (sf_cold). The reference pair keeps 180 mV (sf_cold) to 307 mV (ff_cold) at gm/Id 18.6 to 27.3.

The static power at tt is 6.53 mW against 6.5 mW in the plan.

Transient check
---------------

A hand run of ``benches/driver_tran.spice`` at tt sent one PRBS7 period (127 bits, 64 transitions) at 2 Gb/s through the channel into the far-end termination, after 10 ns of bias settling. An eye script in the scratch area measured the differential waveforms from 10 ns to 73.5 ns. The run took 414 CPU seconds. ngspice's devices are silent in transient, so the eye holds no noise.

==========================  ==============  ==============
Figure                      Driver pads     Far-end pads
==========================  ==============  ==============
Eye height at the centre    254 mV          169 mV
Eye width at zero           0.969 UI        0.969 UI
Crossing spread             15.6 ps         15.7 ps
Duty-cycle distortion       0.0 to 2.1 ps   0.0 to 2.2 ps
==========================  ==============  ==============

The pad common mode averaged 603 mV with 12 mV peak to peak, against 595 mV in the static bench, and the driver drew 6.64 mW over the pattern. The inputs came from two flops on one clock edge through sg13g2_buf_4 cells, so the duty-cycle figure holds no skew from the serialiser.

The same run at ss_hot (372 CPU seconds) gave an eye of 217 mV and 0.971 UI at the driver pads and 148 mV and 0.971 UI at the far end, with 6.1 ps of duty-cycle distortion, of which the inputs already carried 2.6 ps. The pad common mode averaged 611 mV, and the driver drew 5.44 mW. The standard-cell pattern generator made only 58 transitions in that run, so it did not run a clean PRBS7 at 2 GHz at that corner.

What is not met
---------------

Two targets of the plan are missed although the rows pass. The loop Gm is 26 to 53 mS instead of 30 to 50 mS, low at the hot corners and high at ff_cold. The loop lags 56 to 96 degrees at 1 GHz instead of at most 35, because the trim nodes carry about 100 fF of trim gate, input drain and fold drain and reach their poles near 1.5 GHz. The larger tap capacitor makes up for both at every corner, with 0.16 dB of margin at ss_hot.

The common mode moves a little under switching. In the transient check the pad common mode sat 8 mV above its static value, so a lane run will show slightly more VCM error than ``driver_dc``.

Requirements on neighbours
--------------------------

- The serialiser must deliver ``inp`` and ``inn`` as complementary full-swing CMOS with matched edges. The driver's duty-cycle distortion follows their skew one for one.
- The far end must terminate in 100 ohm of rppd with a floating common mode, as the receiver does. A grounded or lower termination changes VOD and moves the common mode away from the loop's sense.
- vref must be 0.6 V. The driver loads it with one gate only.
- After ``en`` rises, the logic must wait at least 400 ns before it counts on the common mode.

The failures met while this block was designed are kept in the design notes.
