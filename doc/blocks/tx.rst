TX clock divider and serialiser
===============================

txclk divides the local 1 GHz clock into the clocks that ser8 and the logic need, and ser8 turns the 8-bit word at 250 MHz into the 2 Gb/s NRZ stream that drives txdrv. Both are CMOS and run from the same ck1g and ck1gb pair.

Divider
-------

txclk is a 3-bit synchronous counter on the rising edge of ck1g, built from static transmission-gate flip-flops (cells/txclk/dffr.spice) with an asynchronous reset to zero. q0 toggles every cycle, q1 toggles when q0 is high and q2 when both are high, so every divided clock steps a fixed flip-flop delay after a rising edge of ck1g. ck500 and ck250 are q0 and q1 inverted, so both rise together. Each true clock leaves through three inverters and each complement through the flop's own inverter and one more, which leaves about one gate delay of skew inside a pair.

por high holds every flop at zero. After por falls the counter starts on the next rising edge of ck1g. If por falls close to that edge only q0 can be caught half way, because q1 and q2 need q0 high before they move, so every outcome is a valid count and the relation between ck500 and ck250 always holds. The phase of ck125 against ck250 is not fixed by design.

Serialiser
----------

ser8 captures d0..d7 in eight TSPC flip-flops on the rising edge of ck250. Two levels of static select muxes (cells/ser8/mux.spice) then pick two bits in each ck1g cycle, on ck250 and then on ck500. Both streams are retimed by TSPC flip-flops on the rising edge of ck1g, one whole ck500 half period after the muxes switched. The same ck1g edge starts the divider, so the divider delay only moves the data inside a 1 ns window. A slow corner costs setup and a fast corner costs hold, and neither comes near zero. The second bit of each pair is delayed half a cycle by a TSPC flip-flop on ck1gb.

A TSPC output floats while its clock is low, and at power-up ck1g and ck1gb can both be low. The three retiming outputs (``o``, ``e`` and ``el``) therefore each carry a weak keeper of 0.15 um by 1 um. ``o`` and ``el`` are held through the static inverters that already drive the output mux, and ``e`` has a minimum inverter of its own (``e_inverted``). Without the keepers these nodes are set by leakage alone, and the tx_dcd deck found no operating point at the ss_cold crossing. The flops override the keepers within a few ps, and the keepers do not touch the output mux, so the pad edges and DCD are unchanged.

The last stage is two identical clocked-inverter muxes (cells/ser8/clockmux.spice), one for outp and one for outn. In each mux, ck1g and ck1gb each drive one NMOS and one PMOS, so both clock phases see the same load. The first bit of each pair is sent while ck1g is low and the second while it is high. With a 1010 pattern the data inputs are static and the pad edges come from the clocks alone. A rising differential edge then uses the ck1g NMOS path of outp and the ck1gb PMOS path of outn, and a falling edge the two others, so NMOS against PMOS skew cancels in the differential output. ck1gb carries dummy gates equal to the one retiming flop that only ck1g clocks.

Ports
-----

txclk:

=========  =========  =============================================================================
Port       Direction  Level and timing as simulated
=========  =========  =============================================================================
ck1g       in         CMOS 1 GHz, 50 % duty, clocks the counter and the ser8 output stage
ck1gb      in         CMOS, ck1g inverted, same load as ck1g to within the dummy gates
por        in         CMOS, high resets asynchronously, released at any time
ck500      out        CMOS 500 MHz, rises with ck250, 266 ps after a rising edge of ck1g at tt
ck500b     out        ck500 inverted
ck250      out        CMOS 250 MHz, rises 297 ps after a rising edge of ck1g at tt
ck250b     out        ck250 inverted
ck125      out        CMOS 125 MHz word clock, drives 55 fF (one sg13g2_buf_4 and 50 fF of wire)
vdd, vss   supply     1.2 V nominal
=========  =========  =============================================================================

ser8:

==================  =========  ======================================================================
Port                Direction  Level and timing as simulated
==================  =========  ======================================================================
d0..d7              in         CMOS, captured on the rising edge of ck250, setup 52 ps, hold 31 ps
ck1g, ck1gb         in         CMOS 1 GHz, both phases select the output mux
ck500, ck500b       in         from txclk
ck250, ck250b       in         from txclk
outp, outn          out        CMOS rail to rail, complementary, outp high for a one, d0 sent first
vdd, vss            supply     1.2 V nominal
==================  =========  ======================================================================

Setup and hold are taken at the d0 pin against ck250 at the ser8 pin, at tt. The criterion is the input flop output settled to within 10 % of the rail 300 ps after the edge, because the mux tree is next sampled about 600 ps later. The hold figure is for rising data and the setup figure for falling data.

Timing margins
--------------

The times below come from a scratch run of the tx_dcd deck with 17 PRBS7 words (135 bits compared at the pads, no errors at any of the three corners), with the real txdrv and channel. Each entry is the worst over the run, from the 50 % crossing of the clock at the ser8 pin.

===========================================================  =========  =========  =========
Edge                                                         tt         ss_hot     ff_cold
===========================================================  =========  =========  =========
d0..d7 settled before ck250 rises                            3714 ps    3603 ps    3794 ps
d0..d7 changed after ck250 rises (logic buffer and flop)     276 ps     385 ps     202 ps
ck500 rises after ck1g rises                                 266 ps     378 ps     190 ps
ck250 rises after ck1g rises                                 297 ps     420 ps     212 ps
Mux tree settled before the retiming ck1g edge               431 ps     188 ps     590 ps
Mux tree changed after the retiming ck1g edge                310 ps     439 ps     219 ps
Latency, capturing ck250 edge to the pad crossing of d0      1.41 ns    1.33 ns    1.47 ns
===========================================================  =========  =========  =========

The retiming setup shrinks at ss_hot and its hold shrinks at ff_cold, because both move with the divider delay. Pad crossings lay within 12 ps of a 500 ps grid in every run, which is ISI from the channel and the driver.

Results
-------

All figures are from the schematic, with txclk and ser8 as transistors, the channel model of benches/lib/channel.spice and the txdrv netlist of cells/txdrv.spice as it stood during these runs. The CPU time of the mismatch row is the sum over its 20 runs. Each run is `signoff sim signoff/phy.toml tx_dcd`.

==========================================  ==========  ===========  ===========  ========
Figure                                      Corner      Value        Limit        CPU
==========================================  ==========  ===========  ===========  ========
dcd_ps                                      tt          1.72 ps      25 ps        90 s
dcd_ps                                      ss_hot      1.06 ps      25 ps        44 s
dcd_ps                                      ff_cold     0.55 ps      25 ps        63 s
dcd_ps                                      sf_cold     1.90 ps      25 ps        62 s
dcd_ps                                      fs_hot      0.14 ps      25 ps        54 s
dcd_ps, 20 mismatch samples (max)           tt          21.2 ps      25 ps        958 s
dcd_ps, 20 mismatch samples (sigma)         tt          5.47 ps
txclk_power_mw                              tt          0.110 mW     0.6 mW
ser8_power_mw                               tt          0.142 mW     1.0 mW
==========================================  ==========  ===========  ===========  ========

The tt run without mismatch was repeated with the retiming keepers in place (1.72 ps against 1.71 ps before, ser8 power unchanged). The other corner runs and the 20 mismatch samples come from ser8 before the keepers. The mismatch samples vary the two sg13g2_buf_4 clock buffers of the bench and txdrv as well as txclk and ser8. The nominal DCD is below 2 ps at every corner, so the spread comes from mismatch. The worst of the 20 samples left 3.8 ps of margin with the first driver. The spread is the predriver's (see the table below and the txdrv block document), and with the faster predriver the 20 samples give 18.12 ps at most.

Crossings
~~~~~~~~~

The specification holds over its whole range, so tx_dcd was also run once without mismatch at every crossing of process, supply, temperature and passives in ``signoff/crossed.toml``, with the retiming keepers in place and txdrv as committed:

::

    signoff sim signoff/crossed.toml tx_dcd --corner ss_cold --samples 0

===================  =========  ===========  ==========  ======
Corner               dcd_ps     txclk power  ser8 power  CPU
===================  =========  ===========  ==========  ======
ss_cold              1.50 ps    0.097 mW     0.123 mW    106 s
ss_hot_high          2.73 ps    0.119 mW     0.154 mW    102 s
ff_hot_low           0.63 ps    0.104 mW     0.138 mW    102 s
ff_hot_high          1.97 ps    0.128 mW     0.167 mW    111 s
ff_cold_low          0.46 ps    0.101 mW     0.133 mW    109 s
tt_hot_high          1.25 ps    0.123 mW     0.161 mW    106 s
sf_hot_low           2.31 ps    0.100 mW     0.131 mW    97 s
sf_hot_high          7.41 ps    0.124 mW     0.158 mW    96 s
fs_cold_low          0.83 ps    0.099 mW     0.127 mW    97 s
fs_cold_high         0.54 ps    0.121 mW     0.157 mW    107 s
tt_rwcs_cbcs         2.39 ps    0.110 mW     0.142 mW    106 s
tt_rbcs_cwcs         0.56 ps    0.110 mW     0.142 mW    108 s
ss_cold_rwcs_cbcs    2.19 ps    0.097 mW     0.123 mW    117 s
ss_cold_rbcs_cwcs    1.23 ps    0.097 mW     0.123 mW    112 s
ss_hot_rwcs_cbcs     1.75 ps    0.097 mW     0.125 mW    87 s
ss_hot_rbcs_cwcs     1.01 ps    0.097 mW     0.125 mW    95 s
===================  =========  ===========  ==========  ======

Before the keepers the deck found no operating point at ss_cold, so that crossing has its own row (``dcd_crossed`` in ``signoff/crossed/receiver.toml``). Every other crossing leaves more than 10 % of margin to the 25 ps row. The largest figure is 7.41 ps at sf_hot_high, measured with the first driver, which lost its common mode and most of its swing there. With the redesigned driver the crossed sign-off run judges only ss_cold (``dcd_crossed``), and the driver's own DCD at the other crossings is given in the txdrv block document.

Sources of the DCD spread
~~~~~~~~~~~~~~~~~~~~~~~~~

To find which devices spread DCD under mismatch, hand runs of the tx_dcd deck at tt kept the kit's mismatch models in one group of devices and set ``mm_ok=0`` on every other device. The kit draws no random number for a device with ``mm_ok=0``, so equal seeds in different groups are different draws. Nominal DCD is 1.71 ps.

====================================================  ========  ========  ========
Mismatch kept in                                      Seed 1    Seed 2    Seed 3
====================================================  ========  ========  ========
txdrv predriver                                       0.71 ps   12.46 ps  1.95 ps
txdrv output stage                                    5.41 ps
txdrv bias, termination, CMFB, far-end termination    1.25 ps
txdrv apart from the predriver                        6.64 ps
ser8                                                  3.45 ps   0.05 ps
Bench clock buffers (two ``sg13g2_buf_4``)            3.60 ps
txclk                                                 1.07 ps
====================================================  ========  ========  ========

The predriver moves DCD most, by up to 11 ps, and the rest of txdrv (mostly its output stage) by up to 5 ps. ser8 and the bench clock buffers move it by about 2 ps and txclk by under 1 ps, because a 1010 pattern holds the data inputs of the output mux still and every pad edge comes from ck1g and ck1gb through the output mux alone. ser8 and txclk were therefore not resized for DCD.

Requirements on neighbours
--------------------------

- The duty cycle of ck1g and ck1gb at the ser8 pins goes straight to the pads, because the output mux switches on both edges. The local clock must hold its duty error well below the 25 ps row, and ck1g and ck1gb must cross at mid-rail.
- ck1g and ck1gb each carry about 11.5 um of gate width (2.7 um in txclk and 8.8 um in ser8) plus the route.
- The logic must change d0..d7 no earlier than 31 ps after ck250 rises at the ser8 pin and settle them 52 ps before the next rising edge. The bench logic (sg13g2_buf_2 clock buffer and sg13g2_dfrbpq_1) changed them 202 ps after the edge at ff_cold.
- txdrv sees rail-to-rail complementary inputs from inverters of 2.4/4.8 um. Its input was assumed to be about 30 fF.
- The largest DCD moves under mismatch came from txdrv's predriver and output stage (see Sources of the DCD spread), so the margin of the dcd_mismatch row rests mainly on them.

The failures met while this block was designed are kept in the design notes.
