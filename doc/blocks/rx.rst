Receiver front end and slicers
==============================

Each lane receives through one ``rxfe`` and two ``slicer`` cells. The front end terminates the line, lifts its common mode and amplifies the difference. The two slicers share the preamp outputs. Each one is a StrongARM latch fired by the rising edge of its own deskew chain, followed by an SR stage that holds the decision until the next rising edge.

Front end
---------

Two 50 ohm rppd halves terminate the line. Their centre tap goes only to a 2 pF cap_cmim to ground (80 ohm at 1 GHz), so the transmitter sets the DC common mode of the line and the tap loads the common mode at high frequency only.

At sf_cold the NMOS threshold is close to the 0.6 V line common mode, so each pad reaches its preamp gate through a divider to vdd. The gate sits 0.45 of the way from the pad to vdd, which is 0.86 V for a 0.6 V line at 1.2 V. The divider sources 20 uA into each pad, under 1 % of the driver current, and the driver's CMFB absorbs it. A 216 fF cap_cmim across the lower resistor and 30 fF from the gate to ground keep the high-frequency ratio equal to the DC ratio. The gate capacitance of the pair, with its Miller part, belongs to the lower arm of this capacitive divider, so you must retune the two capacitors whenever you resize the pair or its loads.

The divider passes 0.55 of the pad signal, so every offset behind it counts 1.8 times at the pad. For this reason the input pair is large (32 um by 0.35 um per side). The kit's mismatch model spreads L by 2 nm and W by 4 nm per device, and at minimum L that spread alone dominated the offset (see the design notes below).

The preamp is an NMOS pair with a 450 uA tail and 1.8 kohm rppd loads. The tail is a 10:1 mirror of a 45 uA reference set by vdd less one Vgs across a 14 kohm rppd resistor, so the load drop of about 0.42 V follows the rppd corner. The outputs sit at 0.74 to 0.78 V, which suits the slicers' NMOS input pair. The cell does not use ``vref``. The port stays in place for the block table, and it draws no current.

When ``en`` is low, an inverter opens the PMOS switch above both dividers and the switch of the reference, and pulls the mirror gate to ground. The supply current is then 8 nA at tt, and the pads are left to the termination alone.

Slicer
------

The latch has a clocked NMOS tail, an NMOS input pair (8 um by 0.15 um), cross-coupled NMOS and PMOS pairs and precharge devices on both the output and the inner nodes. While ``clk`` is low, all four nodes are precharged to vdd. The cross-coupled NMOS pair is wide (8 um) because the latch regenerates slowly at ss_hot. There both latch outputs first fall together to a level where the cross-coupled pairs are barely on, and the latch dwells there before it resolves. The wide NMOS pair shortens that dwell.

While the clock is low the tail switch is off, and without help the tail would sit where the pair's subthreshold current meets the switch's leakage (about 0.7 V). A 0.15 um by 8 um NMOS with its gate at vdd bleeds about 2 uA from the tail, so a real current sets it (0.43 V at tt). The bleed is shared by both sides, so it adds no offset, and the integration starts about 6 ps sooner because the tail has less to fall.

The output stage does not load the latch outputs with the SR feedback. ``xn`` low pulls ``qp`` up through a PMOS, and an inverter of ``xn`` pulls ``qn`` down, and the other side does the reverse. In the reset phase every driver is off and a weak cross-coupled keeper holds ``qp`` and ``qn``. Both outputs are complementary CMOS and hold for the whole cycle.

Ports
-----

rxfe:

==============  =========  ===============================================================
Port            Direction  As built
==============  =========  ===============================================================
``padp padn``   in         line at 0.6 V common mode, 100 ohm differential termination,
                           111 fF per pad at 1 GHz including 10 fF of route
``en``          in         CMOS, high enables, 8 nA when low
``vref``        in         not connected inside
``outp outn``   out        0.74 to 0.78 V common mode, 6.8 dB above the pad and 3.1 GHz
                           bandwidth at tt, ``outp`` rises with ``padp``
``vdd vss``     supply     0.66 mW at tt
==============  =========  ===============================================================

slicer:

==============  =========  ===============================================================
Port            Direction  As built
==============  =========  ===============================================================
``inp inn``     in         preamp outputs, 0.74 to 0.78 V common mode
``clk``         in         CMOS at 1 GHz, decides on the rising edge, precharges while low,
                           about 20 fF of switched gate
``qp qn``       out        complementary CMOS, ``qp`` high when ``inp`` was above ``inn``,
                           valid 134 to 139 ps after the clock at tt and 186 to 196 ps
                           at ss_hot, held until the next rising edge
``vdd vss``     supply     0.11 mW at tt with data that changes every cycle
==============  =========  ===============================================================

Offset bench
------------

``benches/rx_offset.spice`` holds ``rxfe`` and both slicers as transistors. A 0.6 V common mode source drives each pad through 50 ohm, ``vref`` comes through 3 kohm, ``en`` comes from ``sg13g2_tiehi``, and each slicer is clocked at 1 GHz by its own ``sg13g2_buf_4``. Each slicer output drives a ``sg13g2_dfrbpq_1`` D input and 5 fF. The channel is left out, because the test is at DC and the offset is read at the pads.

For each slicer the deck halves a differential source span of plus and minus 50 mV nine times with ``alterparam``. Every step is a 0.7 ns transient from the operating point, in which the slicer under test fires first and the other one fires 500 ps later. The decision is read from the held outputs at 0.7 ns. The trip point is then applied once more, and ``offset_mv`` is the absolute pad voltage in an operating point. The deck prints it once for the even slicer and once for the odd one, and it prints the preamp tail Vds and gm/Id of the input pair at the operating point.

The slicer pairs cannot be read at the operating point, because their tail switch is off while the clock is low. The deck therefore runs one more transient with no input signal and reads each slicer's tail voltage and the gm/Id of its ``xminp`` at the instant that slicer's clock passes 90 % of vdd, where the switch is fully on and the integration starts. The switch runs in triode there by design, so its Vds (58 to 118 mV over the corners and crossings) is not held to the 0.15 V that the preamp's current-source tail must keep. The gm/Id of 5.9 to 9.9 /V at the same instant shows that the pair carries its current at every crossing.

To run the bench at tt without and with the 30 mismatch samples, enter::

    signoff sim signoff/phy.toml rx_offset --corner tt --samples 0
    signoff sim signoff/phy.toml rx_offset --corner tt -j 1

By default ``signoff sim`` runs the samples on every core, so give ``-j 1`` on a shared machine.

Results
-------

All figures come from the schematics. The ``rx_offset`` rows come from ``signoff sim signoff/phy.toml rx_offset``. The other figures come from hand runs of a scratch deck that holds ``rxfe``, both slicers, the demux flop loads and the channel model with its pads from ``benches/lib/channel.spice``, driven by 50 ohm per side from a 0.6 V common mode. In the transient runs the source swings plus and minus 125 mV (about 100 mV peak at the pad) with 1 ns bits, and both slicers run at 1 GHz, 500 ps apart.

=============================================  =========  =========  =========  =========  =========  ====================
Figure                                         tt         ss_hot     ff_cold    sf_cold    fs_hot     Run
=============================================  =========  =========  =========  =========  =========  ====================
``offset_mv``, worst of 30 samples             10.7 mV    12.3 mV    10.2 mV    10.3 mV    11.8 mV    rx_offset, samples
``offset_mv``, no mismatch, from reset         0.34 mV    0.35 mV    0.24 mV    0.15 mV    0.44 mV    rx_offset
``preamp_tail_vds_mv``                         397 mV     379 mV     433 mV     343 mV     429 mV     rx_offset
``preamp_gm_id``                               12.3 /V    11.0 /V    12.7 /V    14.3 /V    10.4 /V    rx_offset
Slicer tail Vds, even / odd                    70/82 mV   77/88 mV   73/89 mV   64/76 mV   79/90 mV   rx_offset
Slicer pair gm/Id, even / odd                  8.1/7.7    7.8/7.4    8.0/7.4    9.5/8.9    7.3/7.0    rx_offset
CPU time of one run                            26 s       24 s       29 s       27 s       26 s       rx_offset
CPU time of 30 samples                         764 s      443 s      528 s      548 s      578 s      rx_offset, samples
Gain, pad to preamp output                     6.8 dB     4.8 dB     8.0 dB     7.3 dB     4.8 dB     hand ac
Bandwidth (-3 dB)                              3.1 GHz    3.1 GHz    2.9 GHz    3.0 GHz    3.2 GHz    hand ac
Delay, pad to preamp output                    62 ps      75 ps      54 ps      62 ps      67 ps      hand transient
Clock to ``qp``, rising / falling              134/139    186/196    99/102     156/166    150/153    hand transient
rxfe power                                     0.66 mW    0.49 mW    0.89 mW    0.57 mW    0.58 mW    hand transient
Slicer power, one slicer                       0.11 mW    0.10 mW    0.13 mW    0.10 mW    0.11 mW    hand transient
=============================================  =========  =========  =========  =========  =========  ====================

Clock-to-``qp`` times are in ps, from the clock crossing vdd/2 at the slicer pin to ``qp`` crossing vdd/2, with about 100 mV at the pad. The worst sample of the offset row was sample 7 at tt, 19 at ss_hot, sf_cold and fs_hot, and 13 at ff_cold. The tt samples, the runs without mismatch and the slicer rows come from runs with the tail bleed in place. They take longer than before, because the bench now runs one more transient and the machine was shared with other runs. The other sample runs and the hand runs in the table were made before the bleed, which shortens the latch decision by about 6 ps. The budgets at tt are 1.5 mW for ``rxfe`` and 0.25 mW for each slicer. The rxfe power includes the 40 uA of the dividers, which flows into the line.

Crossings
~~~~~~~~~

The specification holds over its whole range, not only at the five corners. The bench was run once without mismatch at every crossing of process, supply, temperature and passives in ``signoff/crossed.toml``:

::

    signoff sim signoff/crossed.toml rx_offset --corner ss_cold --samples 0

Both slicers gave the same trip point at every crossing, so the table gives one offset. The slicer columns give the even slicer first.

===================  ==========  ===========  ===========  ==============  ============  ======
Crossing             Offset      Preamp       Preamp       Slicer tail     Slicer        CPU
                                 tail Vds     gm/Id        Vds, e/o        gm/Id, e/o
===================  ==========  ===========  ===========  ==============  ============  ======
ss_cold              0.15 mV     327 mV       14.9 /V      58/71 mV        9.9/9.2       21 s
ss_hot_high          0.46 mV     414 mV       10.4 /V      82/95 mV        7.0/6.6       27 s
ff_hot_low           0.61 mV     442 mV       10.0 /V      91/106 mV       7.0/6.6       30 s
ff_hot_high          0.42 mV     478 mV       9.5 /V       99/118 mV       6.4/5.9       26 s
ff_cold_low          0.33 mV     395 mV       13.5 /V      67/81 mV        8.8/8.3       29 s
tt_hot_high          0.54 mV     447 mV       9.9 /V       88/103 mV       6.7/6.3       27 s
sf_hot_low           0.44 mV     393 mV       10.6 /V      85/100 mV       7.5/7.1       27 s
sf_hot_high          0.54 mV     429 mV       10.0 /V      91/109 mV       6.7/6.3       28 s
fs_cold_low          0.24 mV     380 mV       14.1 /V      59/68 mV        9.2/8.8       26 s
fs_cold_high         0.34 mV     418 mV       13.2 /V      64/75 mV        8.3/7.8       27 s
tt_rwcs_cbcs         0.35 mV     402 mV       12.6 /V      66/78 mV        8.3/7.8       26 s
tt_rbcs_cwcs         0.33 mV     392 mV       12.0 /V      73/86 mV        8.0/7.5       29 s
ss_cold_rwcs_cbcs    0.15 mV     327 mV       14.9 /V      58/71 mV        9.9/9.2       33 s
ss_cold_rbcs_cwcs    0.24 mV     318 mV       14.2 /V      64/79 mV        9.5/8.9       27 s
ss_hot_rwcs_cbcs     0.35 mV     379 mV       11.0 /V      77/88 mV        7.8/7.4       24 s
ss_hot_rbcs_cwcs     0.51 mV     368 mV       10.5 /V      85/97 mV        7.6/7.2       25 s
===================  ==========  ===========  ===========  ==============  ============  ======

The largest offset without mismatch is 0.61 mV (ff_hot_low) and the smallest preamp tail Vds is 318 mV (ss_cold_rbcs_cwcs). Every crossing leaves ample margin, so none has a row of its own.

The sampling instant is found by moving a single data edge until the even slicer's decision flips, 10 halvings of a 600 ps window. At the flip, the data crosses zero at the slicer input 34.5 ps after the clock crosses vdd/2 at the slicer pin, and at the pad 24.3 ps before it (tt, rising and falling data within 0.01 ps). With no driver attached, the dividers pull both pads to vdd (1.2 V at tt) through 29 kohm.

Near its trip point a slicer's decision also depends on the other slicer. The clocks are complementary, so one slicer samples while the other resets, and the reset kicks the shared preamp outputs with the other slicer's last decision. In a hand run of the offset deck with both slicers clocked for 6 ns at tt, the two slicers decided opposite values in every cycle for a source voltage from -2.5 mV to +0.5 mV (about -1.3 to +0.3 mV at the pad), and equal values at -5 mV and +3 mV. At tt each slicer therefore leans away from the other's last decision by about 1 mV at the pad.

The band is wider at the slow, hot corners. Hand runs at ss_hot and fs_hot used the offset deck's sources and loads without mismatch and with both slicers clocked continuously, and the pads held 20 mV of one sign for 10 ns before a step to a small level of the other sign. There the band in which the two slicers decide opposite values in every cycle spans several millivolts at the pad, and after the step a slicer did not follow 4 mV at the pad. Near the trip point you should therefore take the receiver's threshold as several millivolts at those corners, not as the ``offset_mv`` of the table.

``offset_mv`` is the trip point of one decision that starts from reset with the other slicer's last decision fixed, so it leaves this interaction out. At tt the bench finds both trip points at -0.5 mV at the source, inside the tt band. Several millivolts are still small against the eye at the pad, which is 150.72 mV at ss_hot in the lane with the extracted driver (rawhide-bond, Sign-off run of this release).

What the neighbours must provide
--------------------------------

- The transmitter must hold the line common mode while the receiver sources 20 uA into each pad. A pad left open floats to vdd.
- The lane and the model should place the sample with the front end's delay from the pad to the preamp output and with the sampling instant above. Both move with the corner.
- The demux samples ``qp`` on the falling edge of the slicer clock, 500 ps after the rising edge. ``qp`` is valid 196 ps after the rising edge at ss_hot for 100 mV at the pad, and later for data close to the trip point.
- Each slicer clock pin switches about 20 fF (23 fF in the hand transient deck, which has the demux flop's clock inverter on the same net).

The failures met while this block was designed are kept in the design notes.
