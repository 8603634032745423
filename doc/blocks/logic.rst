Link logic
==========

``bond_logic`` is the synthesisable SystemVerilog of one die. It runs on the 125 MHz word clock
(clk125) for 16 data lanes and the spare (lane 16). Each die holds a sending side and a receiving
side, and each side is enabled by its own control bit. The receiving side leads: it trains the
lanes, decides the repair and drives idle and resume. The sending side follows the sideband
messages and answers each one with an acknowledgement. The sources are in ``logic/``, one module
a file, and ``logic/files.f`` lists them in compile order.

Data path
---------

On the sending side each logical lane has its own PRBS generator (PRBS7, PRBS15 or PRBS31,
Fibonacci form, lane-dependent seed), and the spare has one more. A lane word is the PRBS, the
marker word 0x00FF or user data. At half speed each word carries 8 new bits, each sent twice, so
a 16-bit user word takes two word clocks: tx_user is taken on the first and its upper byte is
held for the second. The transmit repair mux then places the logical lane named by the sending
side's map on the spare, and a gearbox per lane sends bits 0 to 7 of the word on the clk250 edge
between two clk125 edges and bits 8 to 15 on the next one.

On the receiving side each lane captures des_d on the rising edge of its rck250, pairs two bytes
into one 16-bit entry and writes it into a 16-entry FIFO with Gray pointers. The clk125 side
starts reading once it sees two entries and then reads one entry every word clock. At half speed
one of the two samples of each bit is kept (the sample choice), which leaves 8 bits a word. The
last two words form a window from which the aligned word is taken at the lane's bit slip (0 to 15,
0 to 7 at half speed). A self-synchronising PRBS checker and a marker detector at every slip
work on the same window.

Word alignment makes every used lane deliver the same word in the same word clock: each lane's
slip is set from the marker, and the early lanes skip FIFO reads until their markers coincide with
the latest lane's. The receive repair mux then returns the spare's word to the logical lane named
by the receiving side's map, and rx_user_valid marks every word clock (every second one at half
speed) that carries a whole 16-lane user word.

Training
--------

You start training by setting CTRL.tx_enable on the sending die and CTRL.rx_enable on the
receiving die. The receiving die then runs through the states below on its own. half_speed and
prbs_select are taken from the receiving die's CTRL when training starts and passed on in
PATTERN_START.

=====  ============  ========================================================================
State  Name          What happens
=====  ============  ========================================================================
0      off           Enables low. Leaves when rx_enable is set.
1      wake          rx_en and clkrx_en rise, WAKE is sent. Waits for the ACK and for SETTLE
                     word clocks after the WAKE.
2      clock check   lane_run is low for the first word clock, which starts every FIFO again,
                     and PATTERN_START without markers is sent. A lane whose rck250 does not
                     move within 32 word clocks (seen through the FIFO's synchronised write
                     pointer) counts as dead, and two such lanes end in link_error.
3      sweep         All lanes step through the 128 codes together. Each code is held for the
                     guard plus the checked words of the SWEEP register. A code passes when the
                     checked words have no PRBS error and at least one transition. Errors in the
                     guard between two passing codes mark a bit boundary (the sample moved to
                     the next bit, which drops or repeats one bit), and a window ends there. Each
                     lane keeps its passing window of at least 4 codes whose centre lies
                     farthest from both ends of the range and takes the centre. At half speed
                     both sample choices are checked at once and the better window decides the
                     choice. One more slot at the chosen codes fills the ERRORS registers.
4      repair        A lane with no window, no clock or errors at its chosen code is dead. One
                     dead data lane goes to the spare in the receive map, set on entry.
                     REPAIR_MAP is always sent (valid 0 when nothing is repaired). Two dead data
                     lanes, or one and a dead spare, end in link_error in the first word clock.
5      align         PATTERN_START with markers is sent. Each used lane takes its slip from the
                     first marker around which the PRBS checks without error (at half speed the
                     same slip must come again 8 or 9 words later), and the early lanes skip
                     reads until all markers coincide.
6      data start    PATTERN_END is sent. The state ends on the word clock in which every used
                     lane delivers the marker outside the frame position, and user data follow.
7      active        link_up and rx_user_valid. Setting idle_request starts idle.
8      idle          IDLE is sent. After its ACK rx_en and clkrx_en fall and STATUS.idle is set.
                     The codes stay on ``code``. Clearing idle_request starts resume.
9      resume        See below.
15     failed        link_error is set and error_code holds the reason and the state.
=====  ============  ========================================================================

Writing CTRL.retrain or clearing rx_enable returns the receiving side to state 0 from any state,
clears link_error and, with rx_enable set, starts a full training. The message that the receiving
side was waiting on is given up. If the sideband had already taken it, its ACK still comes back,
so the port holds the next message until that ACK arrives or SB_TIMEOUT runs out, and the ACK is
never taken for the next message's. A message given up while the sideband still holds it is sent
as it is and no longer stands for the next one, which follows it. The first WAKE after such a
retrain therefore waits up to one round trip of the sideband. An IDLE given up in this way still
stops the partner's forwarded clock after the receiving side has started its lanes, and the clock
check starts every FIFO again once the WAKE's ACK shows the clock running.

The sending side follows these messages:

====  =============  ===================================================================
Type  Message        Sending side
====  =============  ===================================================================
1     WAKE           Payload [1:0] PRBS. Raises fwd_en and txdrv_en and sends marker
                     frames with that PRBS and the last speed
2     IDLE           Drops fwd_en and txdrv_en
3     PATTERN_START  Payload [1:0] PRBS, [2] half speed, [3] marker frames. Restarts the
                     PRBS from its seed
4     PATTERN_END    Sends one marker word at the next frame position other than 0, then
                     user data
5     REPAIR_MAP     Payload [4:0] lane, [5] valid. Committed to the send map at once,
                     ahead of its ACK
6     ACK            Payload [3:0] the type acknowledged, sent for every message above
====  =============  ===================================================================

A marker frame is 8 words: the marker at frame position 0 and PRBS in the other seven. The PRBS
generator holds during a marker, so the receiving side can take the marker out of the checked
stream without a gap in the sequence. A marker pattern is taken out only when the plain reading
of the two words that hold it breaks the PRBS and the word without it does not, because at half
speed the pattern (4 ones, then 4 zeros) also occurs inside PRBS7.

The leading side waits for the ACK of each message for SB_TIMEOUT word clocks after the sideband
took it, resends it SB_RETRIES times, and then ends in link_error. The sideband's one-way latency
must be 16 word clocks or less, which SB_TIMEOUT (64) covers with margin. SETTLE is counted from
the WAKE message, so it must cover that latency as well as the lanes' own settling. The count
starts again each time the WAKE leaves the port, a resend included, and a WAKE that the port holds
behind a message given up by a retrain therefore still leaves the lanes the whole of SETTLE. The
count is taken as 3 when the WAKE leaves, the word clocks that a message needs to leave an idle
port, so SETTLE word clocks after the WAKE request are also SETTLE word clocks of the count.

Lane repair
-----------

Each die holds two repair maps. The receive map belongs to the receiving side, which sets it on
entering the repair state, and names the lane whose words come from the spare. The send map
belongs to the sending side, which takes it from REPAIR_MAP, and names the lane whose words the
spare sends. A die with both sides enabled sends and receives through its own maps, so the two
directions of a pair of dies can repair different lanes.

Neither map changes at a marked word, and neither needs to. While the receiving side is in the
repair state, the lanes carry the plain PRBS of the sweep without markers, the receiving side uses
none of the checked words, and rx_user_valid stays low until the active state. The receive map acts
only on the logical words, which nothing reads before the active state. The sending side commits the
send map in the word clock in which REPAIR_MAP arrives, before it queues the ACK. The receiving side
sends PATTERN_START with marker frames only after that ACK, and the sideband keeps the order of its
messages, so the spare carries the repaired lane before the first marker frame and every user word.
A REPAIR_MAP resent after a lost ACK carries the same map. A send map kept from an earlier training,
or a REPAIR_MAP given up by a retrain that still reaches the sending side, leaves a data lane's PRBS
on the spare during the next clock check and sweep. The self-synchronising checker takes it like the
spare's own, and the next REPAIR_MAP sets the map again.

Time-outs
---------

Every state but off, active and failed has a time-out register of its own, and idle has one only
until the enables have dropped. A state fails with reason 1 one word clock after it has run for
its register's value, which is the bound in the table. The reset values cover each state's own
work at both rates with SWEEP and SETTLE at their reset values, and every state that waits for an
ACK also outlasts the sideband's resends (144 word clocks at the reset SB_TIMEOUT and
SB_RETRIES), so that a lost message ends with reason 2. A larger SWEEP or SETTLE needs a larger
TIMEOUT 2 or TIMEOUT 0. The work column gives the word clocks that each state took in the logic
bench at tt (cases train_full, train_half and the resume cases).

==========  ==================  =====  =====  ===============================  ==========
State       Register            Reset  Bound  Work, measured                   Reason
==========  ==================  =====  =====  ===============================  ==========
wake        TIMEOUT 0, 0x040    256    257    ACK and SETTLE after WAKE, 66    1
clock       TIMEOUT 1, 0x044    256    257    ACK and 32 word clocks, 37-42    1, 4
check
sweep       TIMEOUT 2, 0x048    4096   4097   129 slots of 20 word clocks,     1
                                              2599
repair      TIMEOUT 3, 0x04C    256    257    REPAIR_MAP ACK, 38-43            1, 2, 3
align       TIMEOUT 4, 0x050    256    257    ACK and markers, 19-62           1
data start  TIMEOUT 5, 0x054    256    257    PATTERN_END and end marker,      1
                                              5-30
idle        TIMEOUT 6, 0x058    256    257    IDLE ACK, at most 48             1
resume      TIMEOUT 7, 0x05C    248    250    WAKE to link_up, 215-218         fall-back
==========  ==================  =====  =====  ===============================  ==========

The resume is timed from its WAKE message to link_up with the count of the RESUME register, over
the resume state and the alignment and data start that follow it. A resume that is not up when
the count reaches TIMEOUT 7 falls back to a full training from the clock check, two word clocks
later, instead of ending in link_error, and sets RESUME[16], as a resume does whose search finds
no window on a used lane. A resume that is up by then has its first good word within the
specification's 256 word clocks of the WAKE message, because the RESUME count runs one or two word
clocks ahead of that count (217 against 215 in case resume_full_hot). Every other time-out ends in
link_error.

Resume
------

On resume the receiving side raises its enables and sends WAKE with PRBS7 in its payload. The
sending side raises its enables and sends marker frames with PRBS7 and the trained speed, so no
other message is needed before alignment. A resume runs on PRBS7 whatever pattern was trained,
because a probe must hold the checker's history on top of its checked words: with PRBS31 at half
speed that history is four words, and a resume took 265 word clocks. A fall-back to full training
returns to the trained pattern.

After SETTLE word clocks every lane searches for the edges of its drifted window, starting from
the kept window. The probes are pipelined: each probe holds one code per lane for a slot of 5 word
clocks at full rate and 6 at half speed, and its result is taken from the checked words at the end
of the slot, SCAN (6) word clocks later, which leaves a guard for the code change, the checker's
history and a spread of two word clocks in the lanes' latency. Each slot checks one word at full
rate and two at half speed. The probes lie a step apart, 5 codes at full rate and 8 at half speed,
where the windows are twice as wide and only the coarse edges are taken.

======  =======================================================  ==================
Batch   Probes                                                   Slots
======  =======================================================  ==================
0       every step from 28 below the kept upper edge (43 below    12
        at half speed)
1       2 above the coarse upper edge (full rate), then every     6 (5 at half
        step from two steps above to two steps below the kept     speed)
        lower edge moved by the upper edge's drift
2       2 below the coarse lower edge (full rate only)            1
======  =======================================================  ==================

A run of passing probes ends at a failing probe or at a bit boundary, so that a window never spans
two bits. The upper edge is the end of a run nearest the kept upper edge, found from 28 codes below
to 26 above it at full rate and from 43 below to 44 above at half speed. A drift of more than half a
UI leaves the neighbouring bit's window nearer, and the search takes that one, because the word
alignment after the search finds the new bit boundary. A run that ends only because the next probe
lies above code 127 counts when no run ends inside the range. The upper edge is then held at the
top and understates the drift, so the lower probes start five steps above the moved lower edge
instead of two, unless the kept window started at code 0.

The lower run must start at its first probe, which lies inside the window below its upper edge. A
run that starts further down belongs to the bit before, and the lane then has no window. The lower
search covers a change of the window's width of up to about two steps. Lower probes that would lie
below code 0 are held at code 0. At half speed the eye can reach below the code range, so a run of
passing lower probes that reaches code 0 puts the lower edge there. When the kept window starts at
code 0 or the upper edge is held at the top, a run that passes on every lower probe ends at its
last probe, because the kept lower edge was never inside the range or the drift is understated.

When every used lane has found both edges, the new centres are applied. The word alignment starts
again SCAN + 4 word clocks later, when the new codes have reached the checkers, and takes its slips
and read skips from the marker frames that the sending side keeps up until PATTERN_END arrives.
Over a sideband of 16 word clocks PATTERN_END can be sent as soon as the search ends, and the
alignment at the final codes is done before the end marker arrives. Over a faster sideband the end
marker would pass first, so PATTERN_END is held until every used lane has its marker at the final
codes, or until the latency that the WAKE's round trip guarantees makes up 16 word clocks. That
latency is the word clocks from the WAKE to its ACK less 16 (the longest one-way latency) and the
7 word clocks of the two ports, so a sideband of 16 word clocks each way sends PATTERN_END at the
end of the search. The slips are not taken from markers seen during the search, for
two reasons. A probe in the neighbouring bit delivers the marker one bit off. A step down of the
delay by more than half a 1 GHz cycle drops an edge of the demux divider, which moves the word
boundary by two bits, and the return from the last upper probe to the kept code after batch 0 can
be such a step. If any used lane fails, the logic falls back to a full training from the clock
check, and RESUME[16] is set. The fallback does not set link_error.

At half speed one marker leaves a doubt of one word. A PRBS word equal to the marker just before
the real one also checks clean when it is taken out, so training finds each marker again one frame
later. A resume settles the doubt from the search instead. From the WAKE to the end of the search
each lane notes where its checked markers lie in the frame (the word clock modulo 8 and the slip,
64 bits), and a position is kept once two checked markers in a row agree within 2 bits. The PRBS
word lies a whole word early and does not recur in the next frame, so its position is not kept. At
the final codes the first checked marker of a lane is taken as real, unless it lies 5 to 12 bits
before the kept position. It is then the PRBS word, and the real marker follows one word later at
the same slip. The positions seen during the search spread over 3 bits on a lane. If a used lane
has no kept position when a half-speed search ends, that resume aligns as training does, and
PATTERN_END waits until every used lane has its marker confirmed one frame later.

The table gives the word clocks of each step from the WAKE message to link_up, with the sideband
at 16 word clocks each way and SETTLE at 64. A batch lasts its slots, the 6 word clocks by
which the results follow the codes, and one or two word clocks of hand-over. The step after the
search covers PATTERN_END on the sideband, the wait for a frame position other than 0, and the
latency of the lanes and of the receive FIFO.

=====================================  ===========  ===========
Step                                   Full rate    Half speed
=====================================  ===========  ===========
Settling (SETTLE and hand-over)        66           66
Batch 0, 12 slots                      69           81
Batch 1, 6 slots (5 at half speed)     39           39
Batch 2, 1 slot                        14           0
PATTERN_END to link_up                 33           33
Total                                  221          219
=====================================  ===========  ===========

The table gives the steps as designed. The RESUME register gives the count of each resume, and
the model bench measures it on the lane model against the specification's 256 word clocks. On
the two-die testbench with the tt params (Verilator) every resume case counts 214 to 216 word
clocks from the wake message to the first of 64 good words, at both rates, after training on
PRBS7, PRBS15 or PRBS31, resuming from 110 C to -20 C and back, and with the forced drift and the
skew step of the Verification section. A lane without a kept position at half speed adds the wait
for its first marker and for the second one a frame later.

Registers
---------

The registers sit on APB at clk125. pready is always high, and pslverr is set for an address
outside the map.

===========  ==========  ==================================================================
Address      Name        Bits
===========  ==========  ==================================================================
0x000        CTRL        [0] rx_enable, [1] tx_enable, [2] half_speed, [3] idle_request,
                         [5:4] prbs_select (0 PRBS7, 1 PRBS15, 2 PRBS31), [8] retrain
                         (write 1)
0x004        STATUS      [3:0] state, [4] link_up, [5] link_error, [6] repaired (a lane on
                         the spare in either map), [7] idle, [15:8] error_code (read only)
0x008        REPAIR      Receive map [4:0] lane taken from the spare, [5] valid. Send map
                         [12:8] lane sent on the spare, [13] valid (read only)
0x00C        SETTLE      Word clocks from WAKE to the first check, reset value 64
0x014        SB_TIMEOUT  Word clocks to wait for an ACK, reset value 64
0x018        SB_RETRIES  [3:0] resends before a missing ACK is an error, reset value 1
0x01C        SWEEP       [7:0] checked words per code (reset 16), [15:8] guard words per
                         code (reset 4, at least 2 for the bit boundary check)
0x020        RESUME      [15:0] word clocks from the last resume's WAKE to link_up, [16] the
                         last resume fell back to full training, late or without a window
                         (read only)
0x024        IRQ         [0] link came up, [1] link error; write 1 to clear. irq is their OR
0x028        SCAN        [3:0] word clocks from a code change to the first word collected
                         for it, reset value 6
0x040 + 4*k  TIMEOUT     [15:0] word clocks allowed in a state, k from 0 to 7 for wake, clock
                         check, sweep, repair, align, data start, idle and resume (see
                         Time-outs)
0x100 + 4*n  LANE        [6:0] code, [14:8] window low code, [22:16] window high code,
                         [24] half-speed sample choice, [31:28] bit slip (read only)
0x200 + 4*n  ERRORS      PRBS errors counted at the chosen code in the last training
                         (read only)
===========  ==========  ==================================================================

error_code is {reason, state}, where the reason is one of these:

======  ============================================================================
Reason  Meaning
======  ============================================================================
1       The state ran for the word clocks of its time-out register
2       No ACK after SB_RETRIES resends
3       Two dead data lanes, or one and a dead spare
4       No rck250 on two or more lanes
5       A used lane's FIFO left its range while active
======  ============================================================================

Ports
-----

==============  =========  ===========================================================
Port            Direction  Use
==============  =========  ===========================================================
clk125          in         Word clock
clk250          in         Gearbox clock, rises with clk125 on every other edge
rst_n           in         Asserted asynchronously, released inside in each clock
APB             in, out    psel, penable, pwrite, paddr, pwdata in, the rest out
ser_d[16:0]     out        To ser8 d0..d7, d0 first, launched on the rising edge of clk250
txdrv_en[16:0]  out        High while the sending side drives
fwd_en          out        Forwarded clock enable, same as txdrv_en
rck250[16:0]    in         Each lane's demux clock
des_d[16:0]     in         From the demux, changes on the falling edge of rck250
rx_en[16:0]     out        rxfe and deskew line enables
clkrx_en        out        Clock receiver enable
code[16:0]      out        Deskew codes, kept through idle
sb_tx_*         out/in     Sideband messages out, taken when valid and ready
sb_rx_*         in         Sideband messages in, one-cycle pulse
tx_user         in         16 logical lanes of 16 bits
rx_user         out        16 logical lanes of 16 bits, valid with rx_user_valid
link_up         out        Receiving side active, or sending side sending user data
link_error      out        Sticky until retrain, rx_enable low or reset
irq             out        OR of the IRQ register
==============  =========  ===========================================================

Clocking
--------

Both dies' clocks must come from one reference, because the receive FIFO only absorbs a phase
difference, not a frequency difference. The FIFO starts reading two entries behind the write
pointer as seen through the synchroniser and leaves its range when the seen level reaches 0 or
exceeds 13 entries. A slow wander of the receive clocks of up to 4 ns either way from their phase
at training is absorbed. clk125 and clk250 must rise in the same simulation step, and clk125
flops must not update before the clk250 flops sample in that step.

Verification
------------

``tests/test_logic_lint.py`` runs Verilator lint with every warning enabled on the whole logic and
a yosys synthesis through ``read_slang``, and fails on any message, error or latch. Two small
inputs in ``tests/cases`` (an unused input and a latch) show that each check can fail.

The two-die testbench (``tb/bond_tb.sv``) exercises training, repair, the error cases and resume
on the lane model, and the logic bench (``benches/logic.py``) runs its cases. Every case compares
whole 16-lane user words against the pattern that was sent. Every case that repairs a lane also
checks that die A's spare carries the repaired lane's bits on every ck250 edge from the arrival
of the marker frames of the last training (check spare_follows), which fails if the send map is
committed after the markers have started. A second set of 17 lane models with their own seeded
skews carries die B's lanes to die A for the case both_sides and stays idle otherwise.

Windows on the model
^^^^^^^^^^^^^^^^^^^^

The testbench works out every lane's window from the lane model, apart from the logic. While die
B is in the sweep, each lane model notes every decision against the bit that was sent, by code
and slicer, with the sample's lag. The lag is the index of the bit sent less the sample's own
count of bits (of bit pairs at half speed), so it moves by one where the sample crosses into the
next bit. A code passes on the model when every decision at it matched its bit, both levels came
up and the lag stayed put, and a move of the lag between two passing codes is a bit boundary. The
logic's own rule applied to that record gives each lane's window, sample choice and code. After
every training the testbench compares them with the LANE registers in the check
``model_windows``. The sample choice must be the same, and the window's edges and the code must
lie within one code of the model's. A lane without a window on the model must be the lane on the
spare.

The tolerance of one code comes from the model's noise. A code at a window's edge sees errors
only while its sample lies within a few picoseconds of the crossings, less than a code step. At tt
the crossings spread over 3.7 ps (a PRBS7 pad eye of 496.3 ps), with 0.61 ps of random jitter and
0.65 mV of noise. The model counts every decision of a slot and the logic only its 16 checked
words, so the two can disagree on that one code at each edge. Two windows whose scores differ by 4
or less can then swap, and the check accepts either of them. In the runs at tt every lane matched
the model's best window.

The check found that the sweep read the window trackers on the same edge on which they took the
result of code 127, so a window that closed at the last code was left out of the choice. At half
speed from 110 C, lanes 2, 5 and 14 kept the first sample's window 0 to 81 while the other
sample's window 40 to 126 was better. The sweep now reads the trackers one word clock later.

Two cases check the 4-code rule with a banded lane (fault 3 of the lane model), which decides at
random at every code outside its band. Each case trains once, places the band in the middle of
the lane's window on the model, trains again through CTRL.retrain and compares 256 whole user
words. The case also checks that exactly the band passed on the model.

The cases are window_three_codes (lane 4, 3 codes, moved to the spare) and window_four_codes
(lane 10, 4 codes, kept with the band as its window and the band's centre as its code).

Errors and time-outs
^^^^^^^^^^^^^^^^^^^^

Each error case of the logic bench (``benches/logic.py``) times its error from the entry of the
state that raised it, which the testbench reads through die B's hierarchy, and checks the reason
and the state in STATUS.error_code. A time-out passes between its register's value and 4 word
clocks more. Each state times out once in a case of its own, stalled by a longer SETTLE or SWEEP,
a message held back with SB_TIMEOUT raised to 4096 so that no resend comes first, or the
forwarded clock stopped on entry. The product is never changed for a case.

=====================  ===========================================================================
Case                   What it checks
=====================  ===========================================================================
no_clock               reason 4 in the clock check within the ACK round trip and 32 word clocks
two_bad_lanes          reason 3 in repair within 4 word clocks of its entry
lost_repair            reason 2 in repair within the sideband's resends (144 word clocks)
spare_fails            the spare dies after the repair, reason 1 in align at its bound
timeout_wake           SETTLE above TIMEOUT 0, reason 1 in wake
timeout_clock_check    the first PATTERN_START held back, reason 1 in the clock check
timeout_sweep          SWEEP at 64 checked words a code, reason 1 in the sweep
timeout_repair         REPAIR_MAP held back, reason 1 in repair
timeout_align          forwarded clock stopped in align, reason 1 in align
timeout_data_start     forwarded clock stopped in data start, reason 1 in data start
timeout_idle           IDLE held back, reason 1 in idle
timeout_resume         the resume's WAKE lost once, so that its resend at the reset SB_TIMEOUT
                       makes the resume late, full training from the clock check at the bound,
                       RESUME[16] set, no link_error, whole words compared
fallback_prbs31_half   as timeout_resume after training at half speed on PRBS31 with lane 8
                       dead, and each PATTERN_START of the fallback must carry half speed and
                       PRBS31, the repair must be lane 8 again in both maps
registers_in_training  training at half speed on PRBS31 with CTRL written to full rate and PRBS7
                       in the sweep and every TIMEOUT register written there with a value of its
                       own, which must read back, while the training keeps its rate and pattern
resume_prbs15_full,    training on PRBS15 and PRBS31 at both rates, then a 1 ms idle with the
resume_prbs15_half,    model's drift, held to 256 word clocks like the four resume cases on PRBS7
resume_prbs31_full,
resume_prbs31_half
resume_drift_full_hot  the model's drift scaled so that lane 0's clock path at its kept code moves
and _full_cold,        by 280 ps over the idle, at both rates and in both directions
resume_drift_half_hot
and _half_cold
resume_skew_step       lane 6's skew stepped by 250 ps (half a UI) in the idle
lane_dies_in_idle      lane 4 dies in the idle, the resume falls back to full training and repairs
                       it, RESUME[16] set, count printed beside the budget of 256. The clock
                       check must start within SETTLE and 128 word clocks of the resume
lane_dies_in_search    as lane_dies_in_idle, with lane 4 dying once the first probe batch has
                       started
half_then_full         training at half speed, whole words, retraining at full rate, whole words
=====================  ===========================================================================

Repair maps and the sideband
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

===================  ==========================================================================
Case                 What it checks
===================  ==========================================================================
both_sides           CTRL 0x3 on both dies, each die leading the training of its own receiving
                     side. Lane 5 is dead from A to B and lane 9 from B to A. Each die's send
                     map must match its partner's receive map, and 256 whole user words are
                     compared in each direction.
retrain_pending      The sideband at 16 word clocks each way. Die B retrains while its WAKE
                     waits for the ACK, and again while its REPAIR_MAP does, then trains with
                     lane 5 dead. Each ACK that a port reports must answer the last message
                     sent, that message must be the one the port holds, and every message must
                     have its ACK (check sideband_order).
lane_and_spare_dead  Lane 6 and the spare dead from the start. link_error must follow within 2
                     word clocks of the entry of the repair state, with error_code 0x34.
retrain_in_idle      The sideband at 16 word clocks. After training, idle_request is set, and
                     once die B's IDLE has left, CTRL is written with rx_enable and retrain.
                     The retraining must pass with no link_error and 256 whole user words.
lane15_both_sides    As both_sides with lane 15 dead in both directions, then both receiving
                     sides idle and resume at once. Neither resume may fall back, the maps must
                     be kept, and 256 whole words are compared in each direction again.
===================  ==========================================================================

Resume
^^^^^^

The forced drift uses ``drift_scale`` and ``drift_from_c`` of ``model/lane_params.sv``, which
scale every temperature figure of the model about the training temperature, and the skew step
uses ``extra_skew_ps`` of ``model/lane_model.sv``. These cases idle for 100 us, one period of die
B's clock wander, with the same temperature swing. Each of them checks that every data lane's
resumed code moved from its kept code toward the centre of the nearest new window, by at least
three quarters of the way, and lies 2 codes or more inside it. The new windows are the kept one
with each edge shifted by the model's drift at that edge over its mean code step, and its
neighbours one UI away, cut to the code range.

The bench prints ``resume_worst_word_clocks``, the worst resume over the four PRBS7 cases, the
PRBS15 and PRBS31 cases and the forced cases (``rawhide.logicsim.worst_resume``, tested in
``tests/test_resume_worst.py``). A case of that set that did not run, failed or printed no count
leaves the figure out, so that row resume_worst cannot pass.

``tests/test_resume_search.py`` runs ``logic/resume_search.sv`` on its own in Icarus
(``tests/cases/resume_search_tb.sv``) through scenarios of known windows and neighbours, each with
its expected edges or no window, and shows that four one-line changes of the search each fail a
scenario.

Results
^^^^^^^

In the run of the whole logic bench on the logic of this release (``signoff sim
signoff/phy.toml logic -j 3``, which runs ``python3 benches/logic.py --jobs 2``, tt params,
Verilator compile 205 CPU s, the 44 cases 364 CPU s) every case passed and the reset test found 0
unknown outputs. Each state's time-out fired 257 word clocks after its entry (4097 in the sweep),
and the late resume fell back 250 word clocks after the resume began, in timeout_resume and in
fallback_prbs31_half. no_clock failed 37 word clocks into the clock check, two_bad_lanes 1 into
repair and lost_repair 138. Every resume case counted 214 or 215 word clocks, so
``resume_worst_word_clocks`` was 215. In lane_dies_in_idle and lane_dies_in_search the clock check
started 189 word clocks after the resume began, and 64 good words followed 2937 word clocks after
the wake message. The hand runs of earlier releases on the params of the other four corners were
not repeated on this logic.

Planted bugs
^^^^^^^^^^^^

``tests/test_logic_mutations.py`` applies each patch of ``tests/cases/mutations`` with ``git
apply`` to a copy of ``logic/``, ``model/``, ``tb/``, ``rawhide/`` and ``benches/logic.py``. It
then runs the logic bench in the copy on the cases that the test names for that patch, and the
patch counts as caught when the bench reports a failure. A patch that does not apply, a case that
the bench does not know, patched sources that do not compile and a bench output without its
figures fail the test. A patch that the bench misses stays in the test's list of misses with its
reason and is reported as an expected failure. The patches run in parallel, at most
``MUTATION_JOBS`` at once (the number of CPUs unless set), and each bench runs one case at a time
with one Verilator build job.

=====================  ==========================================  =====================  =========
Patch                  Planted bug                                 Cases                  Result
=====================  ==========================================  =====================  =========
repair_map_shared      Both repair muxes of a die take one map,    both_sides             caught
                       the receive map when rx_enable is set
repair_map_late        The send map is committed at the            dead_lane              caught
                       PATTERN_START that starts the marker
                       frames
window_width           A window of any width is kept (MIN_WIDTH    window_three_codes     caught
                       of 1)
sample_choice          The half-speed sample choice is inverted    train_half             caught
search_result_dropped  A resume drops its search's result          resume_skew_step,      caught
                                                                   resume_drift_full_hot
prbs31_history         Every resume runs on PRBS31                 resume_prbs31_half     caught
timeout_width          A state's time-out is compared with twice   timeout_wake           caught
                       its value
fallback_prbs7         A resume's fallback trains on PRBS7         fallback_prbs31_half   caught
fallback_full_rate     A resume's fallback trains at full rate     fallback_prbs31_half   caught
fallback_late          A search without a window on a used lane    lane_dies_in_search    caught
                       falls back only at the resume's time-out
lane15_unrepaired      The repair state never moves lane 15 to     lane15_both_sides      caught
                       the spare
timeout_two_bits       A TIMEOUT write is decoded on two address   registers_in_training  caught
                       bits
=====================  ==========================================  =====================  =========

In the run of ``MUTATION_JOBS=3 python3 -m pytest -q tests/test_logic_mutations.py`` on the
logic of this release every patch was caught by the cases in the table. The twelve patches ran
three at once in 600 s and 1704 CPU s (``/usr/bin/time``), each 124 to 166 CPU s, most of it its
Verilator build. The seven patches of the previous release took 908 CPU s in the same way.

Each patch applied to a copy of the logic fails cases of the bench. With
``prbs31_history.patch`` resume_half_hot and resume_prbs31_half miss their time-out and fall back
(3024 word clocks), while resume_full_hot passes at 234. With ``search_result_dropped.patch`` the
four forced drift cases fail their tracking check and resume_skew_step falls back (3015 word
clocks), while resume_full_hot passes at 215. After 280 ps of drift the kept codes still carried
error-free words once the word alignment had found the neighbouring bit, so the skew step of half
a UI is the case in which the kept code fails outright. With ``timeout_width.patch`` spare_fails,
timeout_wake, timeout_align and timeout_idle fail after 513 word clocks and timeout_sweep without
an error, and with the planted fault spare_fails, timeout_wake and timeout_align fail.

The planted fault of the sign-off configuration, ``tests/faults/state_timeout_width.patch``,
compares the low 8 bits of the state timer, so that no state with a time-out above 255 word
clocks ever times out, and row logic_failures must fail on it.
