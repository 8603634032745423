Logic flow
==========

The logic of one die (``bond_logic`` with its 16 lanes and the spare, the sequencer, the registers
and the sideband port) is placed and routed by the stock ORFS flow in ``$FLOW_HOME`` with the
ihp-sg13g2 platform. Nothing of ORFS is copied into the repository. ``flow/run.sh`` runs ORFS's own
Makefile with ``flow/config.mk`` and writes every result under ``build/flow``, which is never
committed.

Running it
----------

You run the flow with::

    make flow

It uses 2 cores (``NUM_CORES=2``; set ``NUM_CORES`` to change it), prints its wall and CPU time
and, when ORFS has finished, records the SHA-256 of every logic source and flow file in
``build/flow/sources.sha256``. You then judge the routed result with::

    signoff sim signoff/phy.toml flow --corner tt

The ``flow`` bench (``benches/flow.py``) refuses a routed result whose recorded sources differ
from the ones in the tree, so you must run ``make flow`` again after any change to the logic or
to ``flow/``.

Settings
--------

The configuration follows the kit's known flow settings for ihp-sg13g2.

==========================  ====================================  ==========================================
Variable                    Value                                 Reason
==========================  ====================================  ==========================================
``SYNTH_HDL_FRONTEND``      slang                                 The sources are SystemVerilog
``CORNERS``                 slow fast                             Repair at both stdcell corners, not one
``HOLD_SLACK_MARGIN``       0.05 ns                               Margin above the derated hold checks
``CTS_CLUSTER_SIZE``        8                                     Liberty's fanout limit of 8 binds the tree
``CTS_BUF_DISTANCE``        100 um                                Buffers the tree's root within that limit
``MAKE_TRACKS``             ``flow/tracks.tcl``                   0.48 um in x and 0.42 um in y on Metal1 to
                                                                  Metal5, the cells' own grid
``FASTROUTE_TCL``           ``flow/fastroute.tcl``                Layer adjustment of 0.3
``SKIP_CTS_REPAIR_TIMING``  1                                     Timing is repaired in ``POST_CTS_TCL``
                                                                  after the SDC is read again on the tree
``REMOVE_ABC_BUFFERS``      1                                     See below
``FILL_CELLS``              sg13g2_fill_1 sg13g2_fill_2           No decap cells
``CORE_UTILIZATION``        40 %                                  Of the synthesised area
==========================  ====================================  ==========================================

ABC puts about 101,000 ``sg13g2_buf_1`` on the high-fanout nets of this logic (189,062 cells,
2.25 mm² after synthesis). The floorplan removes them and the placer's ``repair_design`` buffers
the nets again. Because ``CORE_UTILIZATION`` applies to the synthesised area, the core holds
1.51 mm² of cells in 5.62 mm² after the removal (27 %).

Constraints
-----------

``flow/bond_logic.sdc`` is read by the flow and by the bench. Every cell and net is derated by
5 %, early and late.

==================  ============  ===================================================================
Clock               Period        Source
==================  ============  ===================================================================
clk125              8 ns          txclk's ck125, the word clock
clk250              4 ns          txclk's ck250, the gearbox clock, rising with clk125
rck250_0 to _16     4 ns          Each lane's demux, asynchronous to the other clocks
==================  ============  ===================================================================

The analog boundaries come from the block benches.

========================  =================================================  =============================================
Ports                     Constraint                                         Source
========================  =================================================  =============================================
``ser_d``                 Output delay on clk250, 52 ps max and -31 ps min   ser8's setup and hold at d0 against ck250 at
                                                                             tt (TX clock divider and serialiser, Ports)
``des_d`` of lane *n*     Input delay on the falling edge of rck250_n,       demux_check at the five corners and the
                          180 ps min and 500 ps max                          crossings (Receive demultiplexer, Results:
                                                                             183 ps at ff_cold, 498 ps at ss_cold and
                                                                             ss_hot_rwcs_cbcs)
========================  =================================================  =============================================

ser8 takes ck250 from the same txclk net as the logic's clk250 port (the tx_dcd deck), so its
capture edge is the port's edge with no latency added, and the logic's tree latency comes off the
4 ns. The demux's rck250 pin is the logic's rck250 port. The ser8 figures are from tt alone, because
no other corner has been measured.

The word-clock ports (APB, sideband, user data, status, enables and codes) have 2 ns of input and
output delay, with a minimum of 0, counted from the mean clock arrival at the registers
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``). Each lane's crossings into and out of clk125
(the FIFO's Gray write pointer, its entries and the write side's reset) keep a bound of 4 ns with
``set_max_delay -ignore_clock_latency`` and no hold check. ``rst_n`` is asynchronous and keeps the
same bound.

Bench
-----

The bench opens one openroad session for each stdcell corner (slow 1.08 V 125 C, fast 1.32 V
-40 C). Each session reads that corner's Liberty, ``6_final.odb``, the flow's RCX extraction
``6_final.spef`` and the SDC, and ``flow/report.tcl`` writes the worst setup and hold slack, the
derates as the timer holds them, the antenna violations (``check_antennas``) and the nets of two
or more pins with no wire. The detailed router's last count of violations comes from its log.
``rawhide/flowreport.py`` turns these into the figures below, and any missing section is an error.

==================  ===================================================  ==================
Figure              Meaning                                              Row
==================  ===================================================  ==================
setup_slack_ns      Worst of the slow and fast corners                   setup_slack
hold_slack_ns       Worst of the slow and fast corners                   hold_slack
violations          Routing DRC, antenna violations and unrouted nets    route_violations
derate_pct          Smallest of the early and late cell and net derates  flow_derate
==================  ===================================================  ==================

The extraction has one set of RC rules (the platform's nominal ones), so both corners use the
same parasitics, and the 5 % net derate is the only wiring margin.

Results
-------

The first run on this logic (``make flow``, 2 cores, on a machine shared with CI runs) was
stopped in detailed routing. Its stage logs give these CPU seconds (user and system): synthesis
330, floorplan 128, global placement 605, resizing 208, detailed placement 205, clock tree 2154
and global routing 3426, about 7,060 in all and 74 minutes of wall time up to that point. The
first detailed-routing pass had reached 80 % with 23,840 violations after 33 minutes, and the
run was stopped there, 115 minutes after it began. No slack, violation count or total CPU time
of the routed logic has been measured, and rows setup_slack, hold_slack, route_violations and
flow_derate stay pending. At this size the flow does not fit CI's budget of 25,000 CPU seconds,
of which CI used 23,155 without it (fresh-clone CI of 24e6327). The synthesised netlist holds
189,062 cells, 101,000 of them buffers that ABC put on high-fanout nets and 13,037 flip-flops,
far more than the logic's plan, and its size is the first thing to cut.
