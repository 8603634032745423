// Two-die logic testbench
`timescale 1ps/1fs

module bond_tb #(
  parameter int SEED = 1
);
  import lane_params::*;

  localparam int LANES = 17;
  localparam int DATA_LANES = 16;
  localparam int SPARE = 16;
  localparam real WORD_PS = 8000.0;

  // Register addresses
  localparam logic [11:0] CTRL = 12'h000;
  localparam logic [11:0] STATUS = 12'h004;
  localparam logic [11:0] REPAIR = 12'h008;
  localparam logic [11:0] SETTLE = 12'h00C;
  localparam logic [11:0] SB_TIMEOUT = 12'h014;
  localparam logic [11:0] SB_RETRIES = 12'h018;
  localparam logic [11:0] SWEEP = 12'h01C;
  localparam logic [11:0] RESUME = 12'h020;
  localparam logic [11:0] TIMEOUTS = 12'h040;

  // Control bits
  localparam logic [31:0] RX_ENABLE = 32'h001;
  localparam logic [31:0] TX_ENABLE = 32'h002;
  localparam logic [31:0] HALF_SPEED = 32'h004;
  localparam logic [31:0] IDLE_REQUEST = 32'h008;
  localparam logic [31:0] RETRAIN = 32'h100;

  // States of the receiving side and the reasons of error_code
  localparam logic [3:0] STATE_WAKE = 4'd1;
  localparam logic [3:0] STATE_CLOCK_CHECK = 4'd2;
  localparam logic [3:0] STATE_SWEEP = 4'd3;
  localparam logic [3:0] STATE_REPAIR = 4'd4;
  localparam logic [3:0] STATE_ALIGN = 4'd5;
  localparam logic [3:0] STATE_DATA_START = 4'd6;
  localparam logic [3:0] STATE_IDLE = 4'd8;
  localparam logic [3:0] STATE_RESUME = 4'd9;
  localparam logic [3:0] STATE_FAILED = 4'd15;
  localparam logic [3:0] STATE_TIMEOUT = 4'd1;
  localparam logic [3:0] NO_ACK = 4'd2;
  localparam logic [3:0] TOO_MANY_DEAD = 4'd3;
  localparam logic [3:0] NO_CLOCK = 4'd4;

  // Word clocks that a time-out may fire after its bound
  localparam int TIMEOUT_SLACK = 4;

  // Longest one-way latency of the sideband channel
  localparam int LONGEST_LATENCY = 16;

  // Sideband message types
  localparam logic [3:0] WAKE = 4'd1;
  localparam logic [3:0] IDLE = 4'd2;
  localparam logic [3:0] PATTERN_START = 4'd3;
  localparam logic [3:0] REPAIR_MAP = 4'd5;
  localparam logic [3:0] ACK = 4'd6;

  localparam real COLD_C = -20.0;
  localparam real HOT_C = 110.0;
  localparam real IDLE_PS = 1.0e9;
  localparam real SHORT_IDLE_PS = 1.0e8;
  localparam int IDLE_STEPS = 1000;
  localparam int RESUME_LIMIT = 256;
  localparam int RESUME_RUN = 64;
  localparam int COMPARE_WORDS = 256;
  localparam int SEARCH_DEPTH = 1024;
  localparam int REPAIR_ERROR_LIMIT = 2;

  // Phase wander of die B against die A
  localparam real WANDER_PS = 250.0;
  localparam real WANDER_PERIOD_PS = 1.0e8;
  localparam real LARGE_WANDER_PS = 4000.0;
  localparam real LARGE_WANDER_PERIOD_PS = 2.0e7;

  // Seeded lane spread
  function automatic int mix(input int seed, input int index);
    int x;
    x = seed * 1103515245 + index * 12345 + 1013904223;
    x = x ^ (x >>> 13);
    x = x * 1664525 + 1013904223;
    return x ^ (x >>> 16);
  endfunction

  function automatic int spread(input int seed, input int index, input int span);
    int r;
    r = mix(seed, index) % span;
    return r < 0 ? r + span : r;
  endfunction

  // Extreme lanes alternate the skew limits and step the divider phase, the spare last
  // Seeded lane 0 has no skew: it is the lane that the transistor lane bench models, whose
  // trained code that bench runs.
  function automatic int skew_of(input int lane, input bit extreme);
    if (extreme) return lane % 2 == 0 ? 60 : -60;
    if (lane == 0) return 0;
    return spread(SEED, lane, 121) - 60;
  endfunction

  function automatic int divider_phase_of(input int lane, input bit extreme);
    if (extreme) return lane == SPARE ? 3 : lane % 4;
    return spread(SEED + 7, lane, 4);
  endfunction

  // Lanes from die B to die A have their own seeded spread
  function automatic int reverse_skew_of(input int lane);
    return spread(SEED + 9, lane, 121) - 60;
  endfunction

  function automatic int reverse_divider_phase_of(input int lane);
    return spread(SEED + 11, lane, 4);
  endfunction

  // Known user pattern, different on every lane and in every word clock
  function automatic logic [15:0] user_word(input int unsigned count, input int lane);
    logic [31:0] x;
    x = count * 32'h9E3779B1 + lane * 32'h7F4A7C15 + 32'h1234567;
    x = x ^ (x >> 15);
    x = x * 32'h2C1B3C6D;
    x = x ^ (x >> 12);
    return x[15:0];
  endfunction

  // Clocks, reset and faults
  logic clk125_a, clk250_a, clk125_b, clk250_b;
  logic rst_n_a;
  logic rst_n_b;
  logic clock_blocked = 1'b0;
  logic [LANES-1:0][1:0] fault = '0;

  die_clocks #(.PHASE_PS(0.0)) clocks_a (.clk125(clk125_a), .clk250(clk250_a));
  localparam real PHASE_B_PS = 1.0 * spread(SEED + 3, 0, 8000);

  die_clocks #(.PHASE_PS(PHASE_B_PS)) clocks_b (
    .clk125(clk125_b), .clk250(clk250_b));

  // Die A, transmitting
  logic psel_a, penable_a, pwrite_a, pready_a, pslverr_a;
  logic [11:0] paddr_a;
  logic [31:0] pwdata_a, prdata_a;
  logic [LANES-1:0][7:0] ser_d_a, des_d_a;
  logic [LANES-1:0] txdrv_en_a, rck250_a, rx_en_a;
  logic [LANES-1:0][6:0] code_a;
  logic fwd_en_a, clkrx_en_a;
  logic sb_tx_valid_a, sb_tx_ready_a, sb_rx_valid_a;
  logic [15:0] sb_tx_data_a, sb_rx_data_a;
  logic [15:0][15:0] tx_user_a, rx_user_a;
  logic rx_user_valid_a, link_up_a, link_error_a, irq_a;

  apb_master apb_a (
    .clk(clk125_a), .psel(psel_a), .penable(penable_a), .pwrite(pwrite_a), .paddr(paddr_a),
    .pwdata(pwdata_a), .prdata(prdata_a), .pready(pready_a), .pslverr(pslverr_a));

  bond_logic #(.LANES(LANES)) die_a (
    .clk125(clk125_a), .clk250(clk250_a), .rst_n(rst_n_a),
    .psel(psel_a), .penable(penable_a), .pwrite(pwrite_a), .paddr(paddr_a), .pwdata(pwdata_a),
    .prdata(prdata_a), .pready(pready_a), .pslverr(pslverr_a),
    .ser_d(ser_d_a), .txdrv_en(txdrv_en_a), .fwd_en(fwd_en_a),
    .rck250(rck250_a), .des_d(des_d_a), .rx_en(rx_en_a), .clkrx_en(clkrx_en_a), .code(code_a),
    .sb_tx_valid(sb_tx_valid_a), .sb_tx_data(sb_tx_data_a), .sb_tx_ready(sb_tx_ready_a),
    .sb_rx_valid(sb_rx_valid_a), .sb_rx_data(sb_rx_data_a),
    .tx_user(tx_user_a), .rx_user(rx_user_a), .rx_user_valid(rx_user_valid_a),
    .link_up(link_up_a), .link_error(link_error_a), .irq(irq_a));

  // Die B, receiving and leading
  logic psel_b, penable_b, pwrite_b, pready_b, pslverr_b;
  logic [11:0] paddr_b;
  logic [31:0] pwdata_b, prdata_b;
  logic [LANES-1:0][7:0] ser_d_b, des_d_b;
  logic [LANES-1:0] txdrv_en_b, rck250_b, rx_en_b;
  logic [LANES-1:0][6:0] code_b;
  logic fwd_en_b, clkrx_en_b;
  logic sb_tx_valid_b, sb_tx_ready_b, sb_rx_valid_b;
  logic [15:0] sb_tx_data_b, sb_rx_data_b;
  logic [15:0][15:0] tx_user_b, rx_user_b;
  logic rx_user_valid_b, link_up_b, link_error_b, irq_b;

  apb_master apb_b (
    .clk(clk125_b), .psel(psel_b), .penable(penable_b), .pwrite(pwrite_b), .paddr(paddr_b),
    .pwdata(pwdata_b), .prdata(prdata_b), .pready(pready_b), .pslverr(pslverr_b));

  bond_logic #(.LANES(LANES)) die_b (
    .clk125(clk125_b), .clk250(clk250_b), .rst_n(rst_n_b),
    .psel(psel_b), .penable(penable_b), .pwrite(pwrite_b), .paddr(paddr_b), .pwdata(pwdata_b),
    .prdata(prdata_b), .pready(pready_b), .pslverr(pslverr_b),
    .ser_d(ser_d_b), .txdrv_en(txdrv_en_b), .fwd_en(fwd_en_b),
    .rck250(rck250_b), .des_d(des_d_b), .rx_en(rx_en_b), .clkrx_en(clkrx_en_b), .code(code_b),
    .sb_tx_valid(sb_tx_valid_b), .sb_tx_data(sb_tx_data_b), .sb_tx_ready(sb_tx_ready_b),
    .sb_rx_valid(sb_rx_valid_b), .sb_rx_data(sb_rx_data_b),
    .tx_user(tx_user_b), .rx_user(rx_user_b), .rx_user_valid(rx_user_valid_b),
    .link_up(link_up_b), .link_error(link_error_b), .irq(irq_b));

  // Sideband, one channel each way
  sideband_channel #(.NAME("sideband a>b")) sideband_ab (
    .tx_clk(clk125_a), .tx_valid(sb_tx_valid_a), .tx_data(sb_tx_data_a), .tx_ready(sb_tx_ready_a),
    .rx_clk(clk125_b), .rx_valid(sb_rx_valid_b), .rx_data(sb_rx_data_b));

  sideband_channel #(.NAME("sideband b>a")) sideband_ba (
    .tx_clk(clk125_b), .tx_valid(sb_tx_valid_b), .tx_data(sb_tx_data_b), .tx_ready(sb_tx_ready_b),
    .rx_clk(clk125_a), .rx_valid(sb_rx_valid_a), .rx_data(sb_rx_data_a));

  // Messages of each die against the ACKs that answer them
  lead_watch lead_a (
    .clk(clk125_a), .tx_valid(sb_tx_valid_a), .tx_ready(sb_tx_ready_a), .tx_data(sb_tx_data_a),
    .rx_valid(sb_rx_valid_a), .rx_data(sb_rx_data_a), .lead_done(die_a.sideband.lead_done),
    .held({die_a.sideband.held_type, die_a.sideband.held_payload}));

  lead_watch lead_b (
    .clk(clk125_b), .tx_valid(sb_tx_valid_b), .tx_ready(sb_tx_ready_b), .tx_data(sb_tx_data_b),
    .rx_valid(sb_rx_valid_b), .rx_data(sb_rx_data_b), .lead_done(die_b.sideband.lead_done),
    .held({die_b.sideband.held_type, die_b.sideband.held_payload}));

  // Spare of each sending die against its data lanes
  spare_watch #(.LANES(LANES)) spare_a (
    .clk125(clk125_a), .clk250(clk250_a), .sb_rx_valid(sb_rx_valid_a), .sb_rx_data(sb_rx_data_a),
    .ser_d(ser_d_a));

  spare_watch #(.LANES(LANES)) spare_b (
    .clk125(clk125_b), .clk250(clk250_b), .sb_rx_valid(sb_rx_valid_b), .sb_rx_data(sb_rx_data_b),
    .ser_d(ser_d_b));

  // Lanes, a seeded set and an extreme set
  // Both sets are built so that one compiled bench serves every case. The set that a case does
  // not use has its enables held low and stays idle.
  logic extreme = 1'b0;
  logic clock_on;
  logic [LANES-1:0] rck250_seeded, rck250_extreme;
  logic [LANES-1:0][7:0] des_d_seeded, des_d_extreme;

  assign clock_on = fwd_en_a & clkrx_en_b & ~clock_blocked;
  assign rck250_b = extreme ? rck250_extreme : rck250_seeded;
  assign des_d_b = extreme ? des_d_extreme : des_d_seeded;

  for (genvar i = 0; i < LANES; i++) begin : lane
    lane_model #(
      .LANE(i),
      .SKEW_PS(1.0 * skew_of(i, 1'b0)),
      .DIVIDER_PHASE(divider_phase_of(i, 1'b0)),
      .SEED(SEED * 100 + i + 1)
    ) model (
      .ck250_tx(clk250_a), .ser_d(ser_d_a[i]), .tx_on(txdrv_en_a[i] & ~extreme),
      .clock_on(clock_on & ~extreme), .rx_on(rx_en_b[i] & ~extreme), .code(code_b[i]),
      .fault(fault[i]), .rck250(rck250_seeded[i]), .des_d(des_d_seeded[i]));

    lane_model #(
      .LANE(i),
      .SKEW_PS(1.0 * skew_of(i, 1'b1)),
      .DIVIDER_PHASE(divider_phase_of(i, 1'b1)),
      .SEED(SEED * 100 + i + 51)
    ) extreme_model (
      .ck250_tx(clk250_a), .ser_d(ser_d_a[i]), .tx_on(txdrv_en_a[i] & extreme),
      .clock_on(clock_on & extreme), .rx_on(rx_en_b[i] & extreme), .code(code_b[i]),
      .fault(fault[i]), .rck250(rck250_extreme[i]), .des_d(des_d_extreme[i]));
  end

  // Lanes from die B to die A, idle unless both sides of both dies are enabled
  logic reverse = 1'b0;
  logic reverse_clock_on;
  logic [LANES-1:0][1:0] reverse_fault = '0;

  assign reverse_clock_on = fwd_en_b & clkrx_en_a & reverse;

  for (genvar i = 0; i < LANES; i++) begin : reverse_lane
    lane_model #(
      .LANE(i),
      .SKEW_PS(1.0 * reverse_skew_of(i)),
      .DIVIDER_PHASE(reverse_divider_phase_of(i)),
      .SEED(SEED * 100 + i + 71)
    ) model (
      .ck250_tx(clk250_b), .ser_d(ser_d_b[i]), .tx_on(txdrv_en_b[i] & reverse),
      .clock_on(reverse_clock_on), .rx_on(rx_en_a[i] & reverse), .code(code_a[i]),
      .fault(reverse_fault[i]), .rck250(rck250_a[i]), .des_d(des_d_a[i]));
  end

  // User pattern on die A
  // tx_count moves after each word clock edge, so die A samples the word of the old count.
  int unsigned tx_count = 0;

  always @(posedge clk125_a) tx_count <= tx_count + 1;

  for (genvar i = 0; i < DATA_LANES; i++) begin : pattern
    assign tx_user_a[i] = user_word(tx_count, i);
  end

  // Word clocks of die B
  int unsigned clock_b = 0;

  always @(posedge clk125_b) clock_b <= clock_b + 1;

  // User pattern on die B, other words than die A's
  for (genvar i = 0; i < DATA_LANES; i++) begin : reverse_pattern
    assign tx_user_b[i] = user_word(clock_b, DATA_LANES + i);
  end

  // Compare whole 16-lane words on die B
  // A word is good when every lane holds the pattern of one count, and that count follows the
  // last good word's by the stride. Any valid word that fails counts as bad, so markers or
  // training words delivered as user data show up too. At half speed a word takes two word
  // clocks on the lane, so die A takes every other tx_user word and die B delivers one valid
  // word every other clock.
  int unsigned stride = 1;
  bit locked = 1'b0;
  int unsigned expected_count = 0;
  int unsigned good_words = 0;
  int unsigned bad_words = 0;
  int unsigned valid_drops = 0;
  int unsigned good_run = 0;
  int unsigned run_start = 0;
  int unsigned run_found_at = 0;
  bit run_found = 1'b0;
  int reported = 0;
  int unsigned last_valid_at = 0;
  bit seen_valid = 1'b0;

  function automatic bit word_matches(input int unsigned count);
    for (int i = 0; i < DATA_LANES; i++)
      if (rx_user_b[i] !== user_word(count, i)) return 1'b0;
    return 1'b1;
  endfunction

  always @(posedge clk125_b) begin
    bit good;
    int unsigned found;

    if (rx_user_valid_b === 1'b1) begin
      good = 1'b0;
      if (seen_valid && clock_b - last_valid_at > stride) valid_drops++;
      seen_valid = 1'b1;
      last_valid_at = clock_b;
      if (locked && word_matches(expected_count)) begin
        good = 1'b1;
        found = expected_count;
      end else begin
        for (int unsigned back = 0; back < SEARCH_DEPTH && !good; back++) begin
          if (rx_user_b[0] === user_word(tx_count - back, 0) && word_matches(tx_count - back)) begin
            good = 1'b1;
            found = tx_count - back;
          end
        end
      end

      if (good) begin
        good_words++;
        if (!locked || found != expected_count) good_run = 0;
        if (good_run == 0) run_start = clock_b;
        good_run++;
        if (good_run == RESUME_RUN && !run_found) begin
          run_found = 1'b1;
          run_found_at = run_start;
        end
        locked = 1'b1;
        expected_count = found + stride;
      end else begin
        bad_words++;
        good_run = 0;
        locked = 1'b0;
        if (reported < 4) begin
          reported++;
          $display("bad word at word clock %0d: lane 0 0x%04h, lane 15 0x%04h", clock_b,
                   rx_user_b[0], rx_user_b[15]);
        end
      end
    end else if (clock_b - last_valid_at > stride) begin
      good_run = 0;
      locked = 1'b0;
    end
  end

  task automatic clear_compare();
    good_words = 0;
    bad_words = 0;
    valid_drops = 0;
    seen_valid = 1'b0;
    run_found = 1'b0;
    reported = 0;
  endtask

  // Compare whole 16-lane words on die A, sent by die B
  // Once locked, a word must carry the count that follows the last good word's, so a word
  // repeated or skipped counts as bad.
  int unsigned reverse_good = 0;
  int unsigned reverse_bad = 0;
  int unsigned reverse_drops = 0;
  int unsigned reverse_expected = 0;
  int unsigned reverse_last_at = 0;
  bit reverse_locked = 1'b0;
  bit reverse_seen = 1'b0;

  function automatic bit reverse_matches(input int unsigned count);
    for (int i = 0; i < DATA_LANES; i++)
      if (rx_user_a[i] !== user_word(count, DATA_LANES + i)) return 1'b0;
    return 1'b1;
  endfunction

  always @(posedge clk125_a) begin
    bit good;

    if (rx_user_valid_a === 1'b1) begin
      if (reverse_seen && tx_count - reverse_last_at > stride) reverse_drops++;
      reverse_seen = 1'b1;
      reverse_last_at = tx_count;
      good = reverse_locked && reverse_matches(reverse_expected);
      for (int unsigned back = 0; back < SEARCH_DEPTH && !reverse_locked && !good; back++) begin
        if (reverse_matches(clock_b - back)) begin
          good = 1'b1;
          reverse_expected = clock_b - back;
        end
      end
      if (good) begin
        reverse_good++;
        reverse_expected += stride;
      end else begin
        reverse_bad++;
        if (reverse_bad <= 4)
          $display("bad word on die A at word clock %0d: lane 0 0x%04h, lane 15 0x%04h", clock_b,
                   rx_user_a[0], rx_user_a[15]);
      end
      reverse_locked = good;
    end
  end

  // Wake message leaving die B
  bit wake_seen = 1'b0;
  int unsigned wake_at = 0;

  always @(posedge clk125_b)
    if (sb_tx_valid_b === 1'b1 && sb_tx_ready_b === 1'b1 && sb_tx_data_b[15:12] == WAKE &&
        !wake_seen) begin
      wake_seen = 1'b1;
      wake_at = clock_b;
    end

  // State of die B and the word clock at which it was entered
  // The state is read through the hierarchy one word clock late, which leaves the durations exact.
  logic [3:0] state_b = '0;
  logic [3:0] left_state = '0;
  int unsigned left_after = 0;
  int unsigned entered_at[16];

  initial foreach (entered_at[i]) entered_at[i] = 0;

  always @(posedge clk125_b) begin
    if (die_b.control.state !== state_b) begin
      left_state = state_b;
      left_after = clock_b - entered_at[state_b];
      $display("die B state %0d after %0d word clocks in state %0d", die_b.control.state, left_after,
               state_b);
      state_b = die_b.control.state;
      entered_at[state_b] = clock_b;
    end
  end

  // PATTERN_START messages reaching die A against the rate and pattern of the training
  int unsigned pattern_starts = 0;
  int unsigned pattern_wrong = 0;
  logic [2:0] pattern_expected = '0;

  always @(posedge clk125_a)
    if (sb_rx_valid_a === 1'b1 && sb_rx_data_a[15:12] == PATTERN_START) begin
      pattern_starts++;
      if (sb_rx_data_a[2:0] !== pattern_expected) begin
        pattern_wrong++;
        $display("PATTERN_START 0x%03h on die A at word clock %0d, rate and pattern %0d expected",
                 sb_rx_data_a[11:0], clock_b, pattern_expected);
      end
    end

  task automatic expect_patterns(input bit half, input logic [1:0] prbs);
    pattern_expected = {half, prbs};
    pattern_starts = 0;
    pattern_wrong = 0;
  endtask

  // Both messages of a training, the plain pattern and the marker frames, carry the trained ones
  task automatic check_patterns(input string name);
    check(name, pattern_starts >= 2 && pattern_wrong == 0,
          $sformatf("%0d PATTERN_START on die A, %0d without rate and pattern %0d", pattern_starts,
                    pattern_wrong, pattern_expected));
  endtask

  // Acknowledgement of the repair map reaching die B
  bit repair_acked = 1'b0;

  always @(posedge clk125_b)
    if (sb_rx_valid_b === 1'b1 && sb_rx_data_b[15:12] == ACK && sb_rx_data_b[3:0] == REPAIR_MAP)
      repair_acked = 1'b1;

  // Checks and the case verdict
  string case_name;
  int failures = 0;
  string first_failure = "";

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) $display("check %s: ok, %s", name, detail);
    else $display("check %s: FAIL, %s", name, detail);
    if (!ok) begin
      failures++;
      if (first_failure == "") first_failure = name;
    end
  endtask

  task automatic finish_case();
    if (apb_a.errors + apb_b.errors != 0) check("apb", 1'b0, "transfers without pready or with pslverr");
    if (failures == 0) $display("case %s: PASS", case_name);
    else $display("case %s: FAIL %0d checks, first %s", case_name, failures, first_failure);
    $finish(0);
  endtask

  // Register values read after reset, in word clocks
  // state_timeouts holds the TIMEOUT registers: wake, clock check, sweep, repair, align, data
  // start, idle and resume.
  int settle_clocks, sideband_timeout_clocks, sideband_retries;
  int state_timeouts[8];

  task automatic reset_dies();
    logic [31:0] value;
    bit known;

    rst_n_a = 1'b0;
    rst_n_b = 1'b0;
    repeat (8) @(posedge clk125_b);
    rst_n_a = 1'b1;
    rst_n_b = 1'b1;
    repeat (4) @(posedge clk125_b);

    apb_b.read(SETTLE, value);
    known = !$isunknown(value);
    settle_clocks = value;
    apb_b.read(SB_TIMEOUT, value);
    known &= !$isunknown(value);
    sideband_timeout_clocks = value;
    apb_b.read(SB_RETRIES, value);
    known &= !$isunknown(value);
    sideband_retries = value;
    foreach (state_timeouts[k]) begin
      apb_b.read(TIMEOUTS + 12'(4 * k), value);
      known &= !$isunknown(value) && value > 0;
      state_timeouts[k] = value;
    end
    check("reset_registers", known && settle_clocks == 64 && sideband_timeout_clocks == 64 &&
          state_timeouts[7] <= RESUME_LIMIT,
          $sformatf("SETTLE %0d, TIMEOUT %0d %0d %0d %0d %0d %0d %0d %0d, SB_TIMEOUT %0d",
                    settle_clocks, state_timeouts[0], state_timeouts[1], state_timeouts[2],
                    state_timeouts[3], state_timeouts[4], state_timeouts[5], state_timeouts[6],
                    state_timeouts[7], sideband_timeout_clocks));
  endtask

  // Time-out register of a state
  function automatic int timeout_of(input logic [3:0] state);
    case (state)
      STATE_WAKE: return state_timeouts[0];
      STATE_CLOCK_CHECK: return state_timeouts[1];
      STATE_SWEEP: return state_timeouts[2];
      STATE_REPAIR: return state_timeouts[3];
      STATE_ALIGN: return state_timeouts[4];
      STATE_DATA_START: return state_timeouts[5];
      STATE_IDLE: return state_timeouts[6];
      STATE_RESUME: return state_timeouts[7];
      default: return 0;
    endcase
  endfunction

  // Word clocks that training may take, each state bounded by its own time-out
  function automatic int training_bound();
    int bound;

    bound = 64;
    for (int k = 0; k < 6; k++) bound += state_timeouts[k];
    return bound;
  endfunction

  logic [31:0] ctrl_b = '0;

  task automatic enable_dies(input bit half, input logic [1:0] prbs);
    logic [31:0] speed;

    speed = half ? HALF_SPEED : 32'h0;
    stride = half ? 2 : 1;
    ctrl_b = RX_ENABLE | speed | {26'h0, prbs, 4'h0};
    apb_a.write(CTRL, TX_ENABLE | speed);
    apb_b.write(CTRL, ctrl_b);
  endtask

  // Wait for training, bounded
  task automatic wait_trained(output bit trained, output int clocks);
    int limit;

    limit = training_bound();
    trained = 1'b0;
    for (clocks = 0; clocks < limit; clocks++) begin
      @(posedge clk125_b);
      if (link_error_a === 1'b1 || link_error_b === 1'b1) break;
      if (link_up_a === 1'b1 && link_up_b === 1'b1 && rx_user_valid_b === 1'b1) begin
        trained = 1'b1;
        break;
      end
    end
  endtask

  // Print each lane's registers on die B
  task automatic print_lanes();
    logic [31:0] lane_value, errors;

    for (int i = 0; i < LANES; i++) begin
      apb_b.read(12'h100 + 12'(4 * i), lane_value);
      apb_b.read(12'h200 + 12'(4 * i), errors);
      $display("die B lane %0d: code %0d, window %0d to %0d, sample %0d, slip %0d, errors %0d", i,
               lane_value[6:0], lane_value[14:8], lane_value[22:16], lane_value[24],
               lane_value[31:28], errors);
    end
  endtask

  task automatic train(input string name, input bit half, input logic [1:0] prbs, output bit trained);
    int clocks;
    logic [31:0] status_a, status_b;

    enable_dies(half, prbs);
    wait_trained(trained, clocks);
    apb_a.read(STATUS, status_a);
    apb_b.read(STATUS, status_b);
    check(name, trained, $sformatf("%0d word clocks, STATUS 0x%04h on die A, 0x%04h on die B",
                                   clocks, status_a[15:0], status_b[15:0]));
    print_lanes();
    $display("%s_word_clocks = %0d", name, clocks);
    if (trained) check_model_windows(half);
  endtask

  // Compare a number of whole words, bounded
  task automatic compare_words(input string name, input int words);
    int clocks;

    clear_compare();
    for (clocks = 0; clocks < (stride + 1) * words + 64; clocks++) begin
      @(posedge clk125_b);
      if (good_words + bad_words >= words) break;
    end
    check(name, good_words == words && bad_words == 0 && valid_drops == 0,
          $sformatf("%0d good and %0d bad words of %0d, %0d drops of rx_user_valid", good_words,
                    bad_words, words, valid_drops));
  endtask

  // Die A's send map and die B's receive map
  task automatic check_repair(input int expected_lane);
    logic [31:0] repair_a, repair_b;

    apb_a.read(REPAIR, repair_a);
    apb_b.read(REPAIR, repair_b);
    if (expected_lane < 0) begin
      check("no_repair", repair_a[13] === 1'b0 && repair_b[5] === 1'b0,
            $sformatf("REPAIR 0x%04h on die A, 0x%04h on die B", repair_a[15:0], repair_b[15:0]));
    end else begin
      check("repair_map", repair_a[13:8] === {1'b1, 5'(expected_lane)} &&
            repair_b[5:0] === {1'b1, 5'(expected_lane)},
            $sformatf("lane %0d expected, REPAIR 0x%04h on die A, 0x%04h on die B", expected_lane,
                      repair_a[15:0], repair_b[15:0]));
      // The spare carries the repaired lane's bits from the first marker frames on
      check("spare_follows", spare_a.edges > 0 && spare_a.differ[expected_lane] == 0,
            $sformatf("die A's spare differs from lane %0d on %0d of %0d ck250 edges",
                      expected_lane, spare_a.differ[expected_lane], spare_a.edges));
    end
  endtask

  // Every message sent has its ACK, and no ACK was taken for another message
  task automatic check_sideband_order();
    check("sideband_order", lead_a.wrong == 0 && lead_b.wrong == 0 && lead_b.done > 0 &&
          lead_a.sent == lead_a.answered && lead_b.sent == lead_b.answered &&
          lead_a.received == lead_a.acks_sent && lead_b.received == lead_b.acks_sent,
          {$sformatf("die B sent %0d, %0d answered, %0d reported, %0d wrong; ", lead_b.sent,
                     lead_b.answered, lead_b.done, lead_b.wrong),
           $sformatf("die A sent %0d, %0d answered, %0d wrong; ", lead_a.sent, lead_a.answered,
                     lead_a.wrong),
           $sformatf("ACKs sent %0d of %0d by die A, %0d of %0d by die B", lead_a.acks_sent,
                     lead_a.received, lead_b.acks_sent, lead_b.received)});
  endtask

  // Wait for the error after a fault, bounded, and time it from the entry of the state that
  // raised it. A time-out passes between its bound and TIMEOUT_SLACK word clocks after it.
  real error_ps = 0.0;

  task automatic expect_error(input logic [3:0] reason, input logic [3:0] raised_in,
                              input int earliest, input int latest);
    int clocks;
    logic [31:0] status;

    for (clocks = 0; clocks < training_bound() && state_b != STATE_FAILED; clocks++)
      @(negedge clk125_b);
    error_ps = $realtime;
    $display("error_word_clocks = %0d", left_after);
    check("link_error", link_error_b === 1'b1 && state_b == STATE_FAILED && left_state == raised_in,
          $sformatf("state %0d left for %0d after %0d word clocks, state %0d expected", left_state,
                    state_b, left_after, raised_in));
    check("error_time", left_after >= earliest && left_after <= latest,
          $sformatf("%0d word clocks in state %0d against %0d to %0d", left_after, left_state,
                    earliest, latest));
    apb_b.read(STATUS, status);
    check("error_status", status[5] === 1'b1 && status[4] === 1'b0 &&
          status[15:8] === {reason, raised_in},
          $sformatf("STATUS 0x%04h, error_code 0x%02h expected", status[15:0], {reason, raised_in}));

    // Check that the flag is sticky
    repeat (64) @(posedge clk125_b);
    check("error_sticky", link_error_b === 1'b1 && link_up_b === 1'b0,
          $sformatf("link_error %b, link_up %b", link_error_b, link_up_b));
  endtask

  // Idle while the temperature moves, then wake and count
  // Cases beyond the specification's own idle the shorter idle_ps, one period of die B's wander.
  real idle_ps = IDLE_PS;
  logic [LANES-1:0][6:0] idle_codes;

  // Ask for idle and wait for the enables to drop, bounded
  task automatic enter_idle(input int clock_limit);
    logic [31:0] status;
    int clocks;
    bit idle;

    idle_codes = code_b;
    apb_b.write(CTRL, ctrl_b | IDLE_REQUEST);
    idle = 1'b0;
    for (clocks = 0; clocks < clock_limit && !idle; clocks += 8) begin
      repeat (8) @(posedge clk125_b);
      idle = rx_en_b === '0 && clkrx_en_b === 1'b0 && txdrv_en_a === '0 && fwd_en_a === 1'b0;
    end
    apb_b.read(STATUS, status);
    check("idle_entered", idle && status[7] === 1'b1,
          $sformatf("%0d word clocks, STATUS 0x%04h, rx_en %h, txdrv_en %h", clocks, status[15:0],
                    rx_en_b, txdrv_en_a));
  endtask

  // Move the temperature linearly across the idle time
  task automatic hold_idle(input real from_c, input real to_c);
    for (int step = 1; step <= IDLE_STEPS; step++) begin
      #(idle_ps / IDLE_STEPS);
      temperature_c = from_c + (to_c - from_c) * step / IDLE_STEPS;
    end
    check("codes_kept", code_b === idle_codes && rx_en_b === '0 && fwd_en_a === 1'b0,
          "codes unchanged and enables low through idle");
    $display("idle of %0.1f us ended at %0.1f C", idle_ps / 1.0e6, lane_params::temperature_c);
  endtask

  // Wake and wait for 64 good words, bounded by a fall-back to a full training
  task automatic wake_dies(output int clocks);
    wake_seen = 1'b0;
    clear_compare();
    apb_b.write(CTRL, ctrl_b);
    for (clocks = 0; clocks < training_bound() && !run_found && link_error_b !== 1'b1; clocks++)
      @(posedge clk125_b);
    check("wake_message", wake_seen, "WAKE sent by die B");
  endtask

  // Count the resume from the wake message to the first of 64 good words
  task automatic count_resume();
    logic [31:0] status, resume;
    int clocks;
    int resume_clocks;

    wake_dies(clocks);
    if (wake_seen && run_found && run_found_at < wake_at) begin
      check("resume", 1'b0, "user words before the wake message");
    end else if (wake_seen && run_found) begin
      resume_clocks = run_found_at - wake_at;
      $display("resume_word_clocks = %0d", resume_clocks);
      check("resume", resume_clocks <= RESUME_LIMIT,
            $sformatf("%0d word clocks from the wake message against %0d", resume_clocks,
                      RESUME_LIMIT));
    end else begin
      apb_b.read(STATUS, status);
      check("resume", 1'b0, $sformatf("no %0d good words in %0d word clocks, STATUS 0x%04h",
                                      RESUME_RUN, clocks, status[15:0]));
    end
    apb_b.read(RESUME, resume);
    check("resume_register", resume[16] === 1'b0,
          $sformatf("RESUME 0x%05h, %0d word clocks to link_up", resume[16:0], resume[15:0]));
    if (resume[16] === 1'b1)
      for (int i = 0; i < LANES; i++)
        if (die_b.control.search_ok[i] !== 1'b1)
          $display("lane %0d: no window in the resume search, edges %0d and %0d", i,
                   die_b.control.search_low[i], die_b.control.search_high[i]);
    print_lanes();
  endtask

  // Windows of the model's sweep
  // The lane models note every decision of die B's sweep against the bit that was sent. A code
  // passes on the model when the slicers in use decided at it, every decision matched its bit,
  // both levels came up and the lag did not move within the code. A move of the lag between two
  // passing codes is a bit boundary. The logic's own rule then picks the model's window, of at
  // least 4 codes with its centre farthest from both ends, and the better slicer at half speed.
  localparam int MIN_WINDOW = 4;
  localparam int MOST_WINDOWS = 8;

  // A code at a window's edge sees errors only while its sample lies within a few picoseconds of
  // the crossings (their spread, jitter and noise), less than a code step. The model's decisions
  // and the logic's checked words can therefore disagree on one code at each edge, and two
  // windows whose scores lie within twice that at both edges can swap.
  localparam int EDGE_TOLERANCE = 1;
  localparam int SCORE_TOLERANCE = 4;

  // Record the lanes' decisions through each sweep of die B
  int recorded = 0;

  always @(posedge clk125_b) begin
    if (die_b.control.state == STATE_SWEEP && !sweep_recording) recorded = lane_params::clear_sweep();
    sweep_recording = die_b.control.state == STATE_SWEEP;
  end

  // Windows of each lane on the model, with the index of the best
  int model_count[LANES];
  int model_best[LANES];
  int model_low[LANES][MOST_WINDOWS];
  int model_high[LANES][MOST_WINDOWS];
  int model_choice[LANES][MOST_WINDOWS];
  int model_score[LANES][MOST_WINDOWS];

  function automatic bit slicer_passes(input int lane, input int slicer, input int code,
                                       input bit half);
    int decided;

    decided = sweep_decisions[lane][slicer][code];
    return decided > 0 && sweep_wrong[lane][slicer][code] == 0 && sweep_ones[lane][slicer][code] > 0 &&
           sweep_ones[lane][slicer][code] < decided &&
           !(half ? sweep_pair_lag_moved[lane][slicer][code] : sweep_bit_lag_moved[lane][slicer][code]);
  endfunction

  // The lag moved from the code below
  function automatic bit slicer_crossed(input int lane, input int slicer, input int code,
                                        input bit half);
    if (half) return sweep_pair_lag[lane][slicer][code] != sweep_pair_lag[lane][slicer][code - 1];
    return sweep_bit_lag[lane][slicer][code] != sweep_bit_lag[lane][slicer][code - 1];
  endfunction

  function automatic bit code_passes(input int lane, input int code);
    return slicer_passes(lane, 0, code, 1'b0) && slicer_passes(lane, 1, code, 1'b0);
  endfunction

  task automatic add_model_window(input int lane, input int choice, input int low, input int high);
    int twice;

    if (high - low < MIN_WINDOW - 1) return;
    if (model_count[lane] == MOST_WINDOWS) begin
      check("model_windows", 1'b0, $sformatf("lane %0d has more than %0d windows", lane, MOST_WINDOWS));
      return;
    end
    twice = low + high;
    model_low[lane][model_count[lane]] = low;
    model_high[lane][model_count[lane]] = high;
    model_choice[lane][model_count[lane]] = choice;
    model_score[lane][model_count[lane]] = twice < CODES - 1 ? twice : 2 * (CODES - 1) - twice;
    if (model_best[lane] < 0 ||
        model_score[lane][model_count[lane]] > model_score[lane][model_best[lane]])
      model_best[lane] = model_count[lane];
    model_count[lane]++;
  endtask

  // Find every window of a lane, slicer 0 first, each in rising codes
  task automatic find_model_windows(input int lane, input bit half);
    bit in_run;
    bit pass;
    bit split;
    int start;

    model_count[lane] = 0;
    model_best[lane] = -1;
    for (int choice = 0; choice < (half ? 2 : 1); choice++) begin
      in_run = 1'b0;
      start = 0;
      for (int code = 0; code < CODES; code++) begin
        if (half) begin
          pass = slicer_passes(lane, choice, code, 1'b1);
          split = pass && in_run && slicer_crossed(lane, choice, code, 1'b1);
        end else begin
          pass = code_passes(lane, code);
          split = pass && in_run && (slicer_crossed(lane, 0, code, 1'b0) ||
                                     slicer_crossed(lane, 1, code, 1'b0));
        end
        if (in_run && (!pass || split)) add_model_window(lane, choice, start, code - 1);
        if (pass && (!in_run || split)) start = code;
        in_run = pass;
      end
      if (in_run) add_model_window(lane, choice, start, CODES - 1);
    end
  endtask

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  // Compare die B's LANE registers with the model's windows
  // A lane without a window on the model must be the lane on the spare. Every other lane must
  // hold one of the model's best windows within the tolerance, and that window's slicer.
  task automatic check_model_windows(input bit half);
    logic [31:0] lane_value, repair_b;
    int code, low, high, best, matched, mismatches, ties;
    bit choice, repaired, ok;
    string first;

    apb_b.read(REPAIR, repair_b);
    mismatches = 0;
    ties = 0;
    first = "";
    for (int i = 0; i < LANES; i++) begin
      find_model_windows(i, half);
      apb_b.read(12'h100 + 12'(4 * i), lane_value);
      code = lane_value[6:0];
      low = lane_value[14:8];
      high = lane_value[22:16];
      choice = lane_value[24];
      repaired = i != SPARE && repair_b[5:0] === {1'b1, 5'(i)};
      best = model_best[i];
      if (best < 0) begin
        $display("model lane %0d: no window", i);
        ok = repaired;
      end else begin
        $display("model lane %0d: code %0d, window %0d to %0d, sample %0d", i,
                 (model_low[i][best] + model_high[i][best]) / 2, model_low[i][best],
                 model_high[i][best], model_choice[i][best]);
        matched = -1;
        for (int w = 0; w < model_count[i]; w++)
          if (model_score[i][w] + SCORE_TOLERANCE >= model_score[i][best] &&
              model_choice[i][w] == choice && distance(low, model_low[i][w]) <= EDGE_TOLERANCE &&
              distance(high, model_high[i][w]) <= EDGE_TOLERANCE &&
              distance(code, (model_low[i][w] + model_high[i][w]) / 2) <= EDGE_TOLERANCE &&
              (matched < 0 || w == best))
            matched = w;
        ok = matched >= 0 && !repaired;
        if (ok && matched != best) ties++;
      end
      if (!ok) begin
        mismatches++;
        if (first == "") begin
          first = $sformatf("lane %0d with code %0d, window %0d to %0d, sample %0d", i, code, low,
                            high, choice);
          if (repaired) first = {first, ", on the spare"};
        end
      end
    end
    if (mismatches == 0)
      check("model_windows", 1'b1,
            $sformatf("%0d lanes within %0d code of the model's windows, %0d on a near tie", LANES,
                      EDGE_TOLERANCE, ties));
    else
      check("model_windows", 1'b0,
            $sformatf("%0d lanes off the model's windows, first %s", mismatches, first));
  endtask

  // Train again on die B's retrain bit, bounded
  task automatic retrain(input string name, output bit trained);
    int clocks;

    apb_b.write(CTRL, ctrl_b | RETRAIN);
    for (clocks = 0; clocks < 64 && link_up_b === 1'b1; clocks++)
      @(posedge clk125_b);
    check("retrain_started", link_up_b === 1'b0,
          $sformatf("link_up low %0d word clocks after retrain", clocks));
    wait_trained(trained, clocks);
    check(name, trained, $sformatf("%0d word clocks", clocks));
    print_lanes();
    $display("%s_word_clocks = %0d", name, clocks);
    if (trained) check_model_windows(1'b0);
  endtask

  // Train, then again with one lane passing only a band of codes inside its eye
  // The band is centred on the lane's code on the model's first sweep, half a window away from
  // either edge of the eye, so every code of the band passes and every other code decides at
  // random.
  task automatic run_band(input int lane, input int codes);
    bit trained;
    int centre, passing, first_code, last_code;
    logic [31:0] lane_value;

    train("training", 1'b0, 2'd0, trained);
    if (!trained) return;
    if (model_best[lane] < 0) begin
      check("band", 1'b0, $sformatf("lane %0d has no window on the model", lane));
      return;
    end
    centre = (model_low[lane][model_best[lane]] + model_high[lane][model_best[lane]]) / 2;
    band_low[lane] = centre - (codes - 1) / 2;
    band_codes[lane] = codes;
    fault[lane] = 2'd3;
    $display("lane %0d passes codes %0d to %0d only", lane, band_low[lane], band_low[lane] + codes - 1);
    retrain("retraining", trained);

    // Count the codes that passed on the model
    passing = 0;
    first_code = -1;
    last_code = -1;
    for (int code = 0; code < CODES; code++)
      if (code_passes(lane, code)) begin
        passing++;
        if (first_code < 0) first_code = code;
        last_code = code;
      end
    check("band", passing == codes && first_code == band_low[lane] &&
          last_code == band_low[lane] + codes - 1,
          $sformatf("%0d codes passed on the model, %0d to %0d", passing, first_code, last_code));

    if (codes < MIN_WINDOW) begin
      check_repair(lane);
    end else begin
      check_repair(-1);
      apb_b.read(12'h100 + 12'(4 * lane), lane_value);
      check("band_window", lane_value[14:8] == band_low[lane] &&
            lane_value[22:16] == band_low[lane] + codes - 1 &&
            lane_value[6:0] == band_low[lane] + (codes - 1) / 2,
            $sformatf("lane %0d code %0d, window %0d to %0d", lane, lane_value[6:0], lane_value[14:8],
                      lane_value[22:16]));
    end
    if (trained) compare_words("user_words", COMPARE_WORDS);
  endtask

  task automatic idle_and_resume(input real from_c, input real to_c, input int clock_limit);
    enter_idle(clock_limit);
    hold_idle(from_c, to_c);
    count_resume();
  endtask

  // Cases
  task automatic run_train(input bit half);
    bit trained;

    train("training", half, half ? 2'd1 : 2'd2, trained);
    if (trained) begin
      check_repair(-1);
      compare_words("user_words", COMPARE_WORDS);
    end
  endtask

  task automatic run_repair(input int bad_lane, input logic [1:0] kind);
    bit trained;

    fault[bad_lane] = kind;
    train("training", 1'b0, 2'd0, trained);
    check_repair(bad_lane);
    if (trained) compare_words("user_words", COMPARE_WORDS);
  endtask

  // Start with a fault and expect the error
  task automatic run_start_error(input logic [3:0] reason, input logic [3:0] raised_in, input int latest);
    enable_dies(1'b0, 2'd0);
    expect_error(reason, raised_in, 0, latest);
  endtask

  // Word clocks from sending a message to giving it up after every resend
  function automatic int give_up_bound();
    return (sideband_retries + 1) * (sideband_timeout_clocks + 4) + 8;
  endfunction

  // Word clocks from sending a message to its acknowledgement, both ways at the longest latency
  function automatic int round_trip_bound();
    return 2 * LONGEST_LATENCY + 8;
  endfunction

  // The error must follow the last lost message by the acknowledgement time-out
  task automatic check_lost_message_error();
    real after;

    after = (error_ps - sideband_ba.last_drop_ps) / WORD_PS;
    check("error_after_lost_message", sideband_ba.dropped > 0 &&
          after <= sideband_timeout_clocks + 32,
          $sformatf("%0d REPAIR_MAP dropped, link_error %0.0f word clocks after the last against %0d",
                    sideband_ba.dropped, after, sideband_timeout_clocks + 32));
  endtask

  task automatic run_spare_fails(input int bad_lane);
    int clocks;

    fault[bad_lane] = 2'd1;
    enable_dies(1'b0, 2'd0);
    for (clocks = 0; clocks < training_bound() && !repair_acked && link_error_b !== 1'b1; clocks++)
      @(posedge clk125_b);
    check("repair_acknowledged", repair_acked, $sformatf("%0d word clocks", clocks));
    fault[SPARE] = 2'd1;
    expect_error(STATE_TIMEOUT, STATE_ALIGN, timeout_of(STATE_ALIGN),
                 timeout_of(STATE_ALIGN) + TIMEOUT_SLACK);
  endtask

  task automatic run_resume(input bit half, input real from_c, input real to_c);
    run_resume_on(half, 2'd0, from_c, to_c);
  endtask

  task automatic run_resume_on(input bit half, input logic [1:0] prbs, input real from_c, input real to_c);
    bit trained;

    temperature_c = from_c;
    $display("training at %0.1f C", lane_params::temperature_c);
    train("training", half, prbs, trained);
    if (!trained) return;
    compare_words("user_words", RESUME_RUN);
    idle_and_resume(from_c, to_c, 256);
    compare_words("user_words_after_resume", COMPARE_WORDS);
  endtask

  task automatic run_repair_and_resume(input int bad_lane);
    bit trained;

    fault[bad_lane] = 2'd1;
    train("training", 1'b0, 2'd0, trained);
    check_repair(bad_lane);
    if (!trained) return;
    compare_words("user_words", COMPARE_WORDS);
    idle_and_resume(temperature_c, temperature_c, 256);
    compare_words("user_words_after_resume", COMPARE_WORDS);
  endtask

  task automatic run_fifo_wander();
    bit trained;
    int words;

    train("training", 1'b0, 2'd0, trained);
    if (!trained) return;

    // Wander either way from the phase at training, over one whole period
    clocks_b.set_wander(LARGE_WANDER_PS, LARGE_WANDER_PERIOD_PS);
    $display("wander %0.1f ps over %0.1f us from the phase at training", LARGE_WANDER_PS,
             LARGE_WANDER_PERIOD_PS / 1.0e6);
    words = LARGE_WANDER_PERIOD_PS / WORD_PS;
    compare_words("user_words_over_wander", words);
  endtask

  // Compare whole words in both directions, bounded
  task automatic compare_both_ways(input string name);
    int clocks;

    clear_compare();
    reverse_good = 0;
    reverse_bad = 0;
    reverse_drops = 0;
    reverse_seen = 1'b0;
    for (clocks = 0; clocks < 2 * COMPARE_WORDS + 64; clocks++) begin
      @(posedge clk125_b);
      if (good_words + bad_words >= COMPARE_WORDS && reverse_good + reverse_bad >= COMPARE_WORDS)
        break;
    end
    check(name, good_words >= COMPARE_WORDS && bad_words == 0 && valid_drops == 0 &&
          reverse_good >= COMPARE_WORDS && reverse_bad == 0 && reverse_drops == 0,
          {$sformatf("die B %0d good and %0d bad words, die A %0d good and %0d bad, of %0d, ",
                     good_words, bad_words, reverse_good, reverse_bad, COMPARE_WORDS),
           $sformatf("%0d and %0d drops of rx_user_valid", valid_drops, reverse_drops)});
  endtask

  // Each die's send map against its partner's receive map
  task automatic check_both_maps(input int bad_ab, input int bad_ba);
    logic [31:0] repair_a, repair_b;

    apb_a.read(REPAIR, repair_a);
    apb_b.read(REPAIR, repair_b);
    check("repair_maps", repair_a[13:8] === {1'b1, 5'(bad_ab)} &&
          repair_b[5:0] === {1'b1, 5'(bad_ab)} && repair_b[13:8] === {1'b1, 5'(bad_ba)} &&
          repair_a[5:0] === {1'b1, 5'(bad_ba)},
          $sformatf("lanes %0d and %0d, REPAIR 0x%04h on die A, 0x%04h on die B", bad_ab, bad_ba,
                    repair_a[15:0], repair_b[15:0]));
  endtask

  // Wait for user words in both directions, bounded
  task automatic wait_both_ways(output bit up, output int clocks);
    up = 1'b0;
    for (clocks = 0; clocks < training_bound() && !up; clocks++) begin
      @(posedge clk125_b);
      if (link_error_a === 1'b1 || link_error_b === 1'b1) break;
      up = rx_user_valid_a === 1'b1 && rx_user_valid_b === 1'b1;
    end
  endtask

  // Idle both receiving sides at once, then resume both, bounded
  task automatic idle_and_resume_both();
    int clocks;
    bit idle;
    bit up;
    logic [31:0] status_a, status_b, resume_a, resume_b;

    idle_codes = code_b;
    apb_a.write(CTRL, RX_ENABLE | TX_ENABLE | IDLE_REQUEST);
    apb_b.write(CTRL, ctrl_b | IDLE_REQUEST);
    idle = 1'b0;
    for (clocks = 0; clocks < 256 && !idle; clocks += 8) begin
      repeat (8) @(posedge clk125_b);
      idle = rx_en_a === '0 && rx_en_b === '0 && fwd_en_a === 1'b0 && fwd_en_b === 1'b0;
    end
    apb_a.read(STATUS, status_a);
    apb_b.read(STATUS, status_b);
    check("idle_entered", idle && status_a[7] === 1'b1 && status_b[7] === 1'b1,
          $sformatf("%0d word clocks, STATUS 0x%04h on die A, 0x%04h on die B", clocks,
                    status_a[15:0], status_b[15:0]));
    hold_idle(temperature_c, temperature_c);

    apb_a.write(CTRL, RX_ENABLE | TX_ENABLE);
    apb_b.write(CTRL, ctrl_b);
    wait_both_ways(up, clocks);
    apb_a.read(RESUME, resume_a);
    apb_b.read(RESUME, resume_b);
    check("resume", up && resume_a[16] === 1'b0 && resume_b[16] === 1'b0,
          $sformatf("user words both ways after %0d word clocks, RESUME 0x%05h on die A, 0x%05h on die B",
                    clocks, resume_a[16:0], resume_b[16:0]));
  endtask

  // Both sides of both dies enabled, each die leading the training of its receiving side
  task automatic run_both_sides(input int bad_ab, input int bad_ba, input bit resume);
    int clocks;
    bit trained;
    logic [31:0] status_a, status_b;

    fault[bad_ab] = 2'd1;
    reverse_fault[bad_ba] = 2'd1;
    stride = 1;
    ctrl_b = RX_ENABLE | TX_ENABLE;
    apb_a.write(CTRL, RX_ENABLE | TX_ENABLE);
    apb_b.write(CTRL, ctrl_b);

    // Wait for user words in both directions, bounded
    wait_both_ways(trained, clocks);
    apb_a.read(STATUS, status_a);
    apb_b.read(STATUS, status_b);
    check("training", trained, $sformatf("%0d word clocks, STATUS 0x%04h on die A, 0x%04h on die B",
                                         clocks, status_a[15:0], status_b[15:0]));
    $display("training_word_clocks = %0d", clocks);

    check_both_maps(bad_ab, bad_ba);
    check("spare_follows", spare_a.edges > 0 && spare_a.differ[bad_ab] == 0 &&
          spare_b.edges > 0 && spare_b.differ[bad_ba] == 0,
          {$sformatf("die A's spare differs from lane %0d on %0d of %0d ck250 edges, ", bad_ab,
                     spare_a.differ[bad_ab], spare_a.edges),
           $sformatf("die B's from lane %0d on %0d of %0d", bad_ba, spare_b.differ[bad_ba],
                     spare_b.edges)});

    if (trained) compare_both_ways("user_words");

    // Resume both directions on the kept maps
    if (trained && resume) begin
      idle_ps = SHORT_IDLE_PS;
      idle_and_resume_both();
      check_both_maps(bad_ab, bad_ba);
      compare_both_ways("user_words_after_resume");
    end
    check_sideband_order();
  endtask

  // Retrain die B once its message of a type is on the sideband, and note what the retrain gave up
  task automatic retrain_when_sent(input string name, input logic [3:0] kind);
    int clocks;
    bit sent;
    bit waiting;
    logic [3:0] held;

    sent = 1'b0;
    for (clocks = 0; clocks < training_bound() && !sent && link_error_b !== 1'b1; clocks++) begin
      @(posedge clk125_b);
      sent = sb_tx_valid_b === 1'b1 && sb_tx_ready_b === 1'b1 && sb_tx_data_b[15:12] == kind;
    end
    apb_b.write(CTRL, ctrl_b | RETRAIN);

    // The port sees the cancel a few word clocks after the write
    waiting = 1'b0;
    held = '0;
    for (int wait_clocks = 0; wait_clocks < 8; wait_clocks++) begin
      @(posedge clk125_b);
      if (die_b.sideband.lead_cancel === 1'b1) begin
        waiting = die_b.sideband.lead_waiting === 1'b1;
        held = die_b.sideband.held_type;
        break;
      end
    end
    check(name, sent && waiting && held == kind,
          $sformatf("type %0d sent after %0d word clocks, cancel found waiting %b with type %0d",
                    kind, clocks, waiting, held));
  endtask

  task automatic run_retrain_pending(input int bad_lane);
    bit trained;

    fault[bad_lane] = 2'd1;
    enable_dies(1'b0, 2'd0);
    retrain_when_sent("retrain_in_wake", WAKE);
    retrain_when_sent("retrain_in_repair", REPAIR_MAP);
    train("training", 1'b0, 2'd0, trained);
    check_repair(bad_lane);
    if (trained) compare_words("user_words", COMPARE_WORDS);
    check_sideband_order();
  endtask

  // Retrain once die B's IDLE is on the sideband, with idle_request clear. The given-up IDLE still
  // stops die A's forwarded clock after die B's lanes have started again.
  task automatic run_retrain_in_idle();
    bit trained;
    int clocks;
    logic [31:0] status;

    train("training", 1'b0, 2'd0, trained);
    if (!trained) return;
    compare_words("user_words", RESUME_RUN);
    apb_b.write(CTRL, ctrl_b | IDLE_REQUEST);
    retrain_when_sent("retrain_in_idle", IDLE);
    wait_trained(trained, clocks);
    apb_b.read(STATUS, status);
    check("retraining", trained, $sformatf("%0d word clocks, STATUS 0x%04h on die B", clocks,
                                           status[15:0]));
    $display("retraining_word_clocks = %0d", clocks);
    if (!trained) return;
    check_model_windows(1'b0);
    compare_words("user_words_after_retrain", COMPARE_WORDS);
    apb_b.read(STATUS, status);
    check("no_link_error", link_error_b === 1'b0 && status[5] === 1'b0 && status[4] === 1'b1,
          $sformatf("STATUS 0x%04h on die B", status[15:0]));
    check_sideband_order();
  endtask

  // Write the rate, the pattern and every TIMEOUT register in the sweep. The training keeps the
  // rate and pattern that it started with, and each TIMEOUT register reads back its own value.
  task automatic run_registers_in_training();
    bit trained;
    int clocks;
    bit same;
    logic [31:0] value;
    int written[8];
    string detail;

    expect_patterns(1'b1, 2'd2);
    enable_dies(1'b1, 2'd2);
    for (clocks = 0; clocks < training_bound() && state_b != STATE_SWEEP; clocks++)
      @(posedge clk125_b);
    apb_b.write(CTRL, RX_ENABLE);
    foreach (written[k]) begin
      written[k] = state_timeouts[k] + 8 * (k + 1);
      apb_b.write(TIMEOUTS + 12'(4 * k), written[k]);
    end
    same = 1'b1;
    detail = "TIMEOUT";
    foreach (written[k]) begin
      apb_b.read(TIMEOUTS + 12'(4 * k), value);
      same &= value === 32'(written[k]);
      detail = {detail, $sformatf(" %0d", value)};
    end
    check("timeout_registers", state_b == STATE_SWEEP && same,
          $sformatf("written in state %0d, %s read back", state_b, detail));
    wait_trained(trained, clocks);
    check("training", trained, $sformatf("%0d word clocks", clocks));
    $display("training_word_clocks = %0d", clocks);
    check_patterns("training_pattern");
    if (trained) compare_words("user_words", COMPARE_WORDS);
  endtask

  // A dead data lane and a dead spare end in link_error in the repair state
  task automatic run_lane_and_spare_dead(input int bad_lane);
    int clocks;
    logic [31:0] status;

    fault[bad_lane] = 2'd1;
    fault[SPARE] = 2'd1;
    enable_dies(1'b0, 2'd0);
    for (clocks = 0; clocks < training_bound() && die_b.control.state !== STATE_REPAIR &&
         link_error_b !== 1'b1; clocks++)
      @(posedge clk125_b);
    check("repair_entered", die_b.control.state === STATE_REPAIR,
          $sformatf("%0d word clocks", clocks));

    // Count from the entry, which the loop above sees one word clock late
    for (clocks = 0; clocks < REPAIR_ERROR_LIMIT && link_error_b !== 1'b1; clocks++)
      @(posedge clk125_b);
    $display("error_word_clocks = %0d", clocks);
    check("link_error", link_error_b === 1'b1,
          $sformatf("%0d word clocks from the entry of the repair state against %0d", clocks,
                    REPAIR_ERROR_LIMIT));
    apb_b.read(STATUS, status);
    check("error_code", status[5] === 1'b1 && status[4] === 1'b0 &&
          status[15:8] === {4'd3, STATE_REPAIR},
          $sformatf("STATUS 0x%04h, error_code 0x%02h expected", status[15:0],
                    {4'd3, STATE_REPAIR}));
    repeat (64) @(posedge clk125_b);
    check("error_sticky", link_error_b === 1'b1 && link_up_b === 1'b0,
          $sformatf("link_error %b, link_up %b", link_error_b, link_up_b));
  endtask

  // Stall a state so that its own time-out ends it
  // A held message is dropped once or every time, and the acknowledgement time-out is raised so
  // that no resend comes before the state's time-out.
  localparam int HELD_ACK_TIMEOUT = 4096;

  task automatic hold_message(input logic [3:0] kind, input int nth);
    apb_b.write(SB_TIMEOUT, HELD_ACK_TIMEOUT);
    sideband_ba.configure(sideband_ba.latency, kind, nth);
    $display("message type %0d held back, SB_TIMEOUT %0d", kind, HELD_ACK_TIMEOUT);
  endtask

  // Stop the forwarded clock when die B enters a state, bounded
  task automatic block_clock_in(input logic [3:0] stalled);
    for (int clocks = 0; clocks < training_bound() && state_b != stalled; clocks++)
      @(negedge clk125_b);
    clock_blocked = 1'b1;
    $display("forwarded clock stopped in state %0d", state_b);
  endtask

  task automatic run_training_timeout(input logic [3:0] stalled);
    case (stalled)
      STATE_WAKE: apb_b.write(SETTLE, timeout_of(STATE_WAKE) + 256);
      STATE_CLOCK_CHECK: hold_message(PATTERN_START, 1);
      STATE_SWEEP: apb_b.write(SWEEP, 32'h0000_0440);
      STATE_REPAIR: hold_message(REPAIR_MAP, 0);
      default: fork block_clock_in(stalled); join_none
    endcase
    enable_dies(1'b0, 2'd0);
    expect_error(STATE_TIMEOUT, stalled, timeout_of(stalled), timeout_of(stalled) + TIMEOUT_SLACK);
  endtask

  task automatic run_idle_timeout();
    bit trained;

    train("training", 1'b0, 2'd0, trained);
    if (!trained) return;
    hold_message(IDLE, 0);
    apb_b.write(CTRL, ctrl_b | IDLE_REQUEST);
    expect_error(STATE_TIMEOUT, STATE_IDLE, timeout_of(STATE_IDLE),
                 timeout_of(STATE_IDLE) + TIMEOUT_SLACK);
  endtask

  // A resume whose wake message is lost falls back to a full training at its time-out, on the
  // trained rate, pattern and repair
  task automatic run_resume_timeout(input bit half, input logic [1:0] prbs, input int bad_lane);
    bit trained;
    int clocks;
    int after;
    logic [31:0] resume;

    if (bad_lane >= 0) fault[bad_lane] = 2'd1;
    train("training", half, prbs, trained);
    check_repair(bad_lane);
    if (!trained) return;
    compare_words("user_words", RESUME_RUN);
    idle_ps = SHORT_IDLE_PS;
    enter_idle(256);
    expect_patterns(half, prbs);

    // Lose the resume's WAKE once, so that its resend at SB_TIMEOUT makes the resume late. A
    // longer SB_TIMEOUT would also hold back the PATTERN_START of the fallback, because the port
    // keeps a message given up with no ACK until that time-out.
    sideband_ba.configure(sideband_ba.latency, WAKE, 2);
    $display("the resume's WAKE dropped once, SB_TIMEOUT %0d", sideband_timeout_clocks);
    hold_idle(temperature_c, temperature_c);
    wake_dies(clocks);
    after = entered_at[STATE_CLOCK_CHECK] - entered_at[STATE_RESUME];
    $display("resume_timeout_word_clocks = %0d", after);
    check("resume_timeout", entered_at[STATE_CLOCK_CHECK] > entered_at[STATE_RESUME] &&
          after >= timeout_of(STATE_RESUME) && after <= timeout_of(STATE_RESUME) + TIMEOUT_SLACK,
          $sformatf("clock check %0d word clocks after the resume began, against %0d to %0d", after,
                    timeout_of(STATE_RESUME), timeout_of(STATE_RESUME) + TIMEOUT_SLACK));
    apb_b.read(RESUME, resume);
    check("resume_fallback", resume[16] === 1'b1 && link_error_b === 1'b0 && run_found,
          $sformatf("RESUME 0x%05h, link_error %b, %0d good words", resume[16:0], link_error_b,
                    good_words));
    check_patterns("fallback_pattern");
    check_repair(bad_lane);
    compare_words("user_words_after_fallback", COMPARE_WORDS);
  endtask

  // Kept codes and windows of die B, and the shift in codes that each window edge should take
  int kept_code[LANES];
  int kept_low[LANES];
  int kept_high[LANES];
  real low_shift[LANES];
  real high_shift[LANES];

  task automatic note_kept_windows();
    logic [31:0] value;

    for (int i = 0; i < LANES; i++) begin
      apb_b.read(12'h100 + 12'(4 * i), value);
      kept_code[i] = value[6:0];
      kept_low[i] = value[14:8];
      kept_high[i] = value[22:16];
    end
  endtask

  // Even clock path from the pad to the slicer's sampling instant
  function automatic real path_ps(input int code, input real celsius);
    return clock_e(code, celsius) - instant_e(celsius);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Each data lane's resumed code must move from its kept code toward the centre of the nearest
  // new window, by at least three quarters of the way, and lie 2 codes or more inside it. The new
  // windows are the kept one with each edge shifted as expected, and its neighbours one UI of
  // codes below and above, each cut to the code range. A window whose centre lies within 2 codes
  // of the nearest one counts as nearest too, since a shift of half a UI leaves two. The search
  // probes the upper edge from 28 codes below the kept one, 5 codes apart (43 and 8 at half
  // speed), so a window cut at the top of the range reaches only the last probe below code 128.
  task automatic check_tracking(input real unit_ps, input real celsius);
    logic [31:0] value;
    real period;
    real low[3];
    real high[3];
    real centre[3];
    real nearest;
    real target;
    int probe_step;
    int probe;
    int moved;
    int tracked;
    bit good;

    period = unit_ps / mean_step_ps(celsius);
    probe_step = unit_ps > 750.0 ? 8 : 5;
    tracked = 0;
    for (int i = 0; i < DATA_LANES; i++) begin
      probe = kept_high[i] - (unit_ps > 750.0 ? 43 : 28);
      while (probe + probe_step <= 127)
        probe += probe_step;
      nearest = 1.0e9;
      for (int n = 0; n < 3; n++) begin
        low[n] = kept_low[i] + low_shift[i] + (n - 1) * period;
        high[n] = kept_high[i] + high_shift[i] + (n - 1) * period;
        low[n] = low[n] < 0.0 ? 0.0 : low[n];
        high[n] = high[n] > 127.0 ? probe : high[n];
        centre[n] = 0.5 * (low[n] + high[n]);
        if (high[n] - low[n] >= 4.0 && magnitude(centre[n] - kept_code[i]) < nearest)
          nearest = magnitude(centre[n] - kept_code[i]);
      end
      apb_b.read(12'h100 + 12'(4 * i), value);
      moved = int'(value[6:0]) - kept_code[i];
      good = 1'b0;
      for (int n = 0; n < 3; n++) begin
        target = centre[n] - kept_code[i];
        if (high[n] - low[n] >= 4.0 && magnitude(target) <= nearest + 2.0 &&
            (magnitude(target) < 2.0 ? moved >= -3 && moved <= 3 :
             moved * target > 0.0 && magnitude(moved) >= 0.75 * magnitude(target)) &&
            value[6:0] >= low[n] + 2.0 && value[6:0] <= high[n] - 2.0)
          good = 1'b1;
      end
      if (good)
        tracked++;
      else
        $display("lane %0d: kept %0d in %0d to %0d, resumed %0d, new windows %0.1f to %0.1f, %0.1f to %0.1f, %0.1f to %0.1f",
                 i, kept_code[i], kept_low[i], kept_high[i], value[6:0], low[0], high[0], low[1],
                 high[1], low[2], high[2]);
    end
    check("tracking", tracked == DATA_LANES,
          $sformatf("%0d of %0d lanes moved toward the centre of the nearest new window, UI %0.1f codes",
                    tracked, DATA_LANES, period));
  endtask

  // Resume after an idle in which the clock path at lane 0's kept code moves by FORCED_DRIFT_PS
  localparam real FORCED_DRIFT_PS = 280.0;

  task automatic run_forced_drift(input bit half, input real from_c, input real to_c);
    bit trained;
    real unscaled_ps;

    temperature_c = from_c;
    $display("training at %0.1f C", lane_params::temperature_c);
    train("training", half, 2'd0, trained);
    if (!trained) return;
    compare_words("user_words", RESUME_RUN);
    note_kept_windows();
    unscaled_ps = path_ps(kept_code[0], to_c) - path_ps(kept_code[0], from_c);
    drift_from_c = from_c;
    drift_scale = FORCED_DRIFT_PS / magnitude(unscaled_ps);
    for (int i = 0; i < LANES; i++) begin
      low_shift[i] = (path_ps(kept_low[i], from_c) - path_ps(kept_low[i], to_c)) / mean_step_ps(to_c);
      high_shift[i] = (path_ps(kept_high[i], from_c) - path_ps(kept_high[i], to_c)) / mean_step_ps(to_c);
    end
    $display("drift scaled by %0.3f: lane 0's clock path at code %0d moves by %0.1f ps, %0.1f codes",
             drift_scale, kept_code[0], path_ps(kept_code[0], to_c) - path_ps(kept_code[0], from_c),
             (path_ps(kept_code[0], from_c) - path_ps(kept_code[0], to_c)) / mean_step_ps(to_c));
    idle_ps = SHORT_IDLE_PS;
    idle_and_resume(from_c, to_c, 256);
    check_tracking(half ? 1000.0 : 500.0, to_c);
    compare_words("user_words_after_resume", COMPARE_WORDS);
  endtask

  // Word clocks of the resume at full rate from the end of SETTLE to the search's result: the
  // WAKE leaving, the three probe batches with their hand-over and 3 word clocks to spare
  localparam int SEARCH_CLOCKS = 128;

  // Resume after one lane's skew steps in the idle
  localparam int SKEW_STEP_LANE = 6;
  localparam real SKEW_STEP_PS = 250.0;

  task automatic run_skew_step();
    bit trained;

    train("training", 1'b0, 2'd0, trained);
    if (!trained) return;
    compare_words("user_words", RESUME_RUN);
    note_kept_windows();
    foreach (low_shift[i]) low_shift[i] = 0.0;
    foreach (high_shift[i]) high_shift[i] = 0.0;
    low_shift[SKEW_STEP_LANE] = SKEW_STEP_PS / mean_step_ps(temperature_c);
    high_shift[SKEW_STEP_LANE] = low_shift[SKEW_STEP_LANE];
    idle_ps = SHORT_IDLE_PS;
    enter_idle(256);
    lane[SKEW_STEP_LANE].model.extra_skew_ps = SKEW_STEP_PS;
    $display("lane %0d: skew stepped by %0.1f ps in the idle, %0.1f codes", SKEW_STEP_LANE,
             SKEW_STEP_PS, low_shift[SKEW_STEP_LANE]);
    hold_idle(temperature_c, temperature_c);
    count_resume();
    check_tracking(500.0, temperature_c);
    compare_words("user_words_after_resume", COMPARE_WORDS);
  endtask

  // Kill a lane once die B's resume has issued the first slot of its first probe batch, bounded
  task automatic kill_in_search(input int dead_lane);
    int clocks;

    for (clocks = 0; clocks < training_bound() && !(die_b.control.state === STATE_RESUME &&
         die_b.control.step === 4'd3); clocks++)
      @(posedge clk125_b);
    fault[dead_lane] = 2'd1;
    $display("lane %0d died in the first probe batch, %0d word clocks into the resume", dead_lane,
             clock_b - entered_at[STATE_RESUME]);
  endtask

  // A lane that dies in the idle or in the resume search is repaired by the resume's fall-back to
  // a full training, which follows the end of the search
  task automatic run_lane_dies_in_idle(input int dead_lane, input bit in_search);
    bit trained;
    int clocks;
    int after;
    logic [31:0] resume;

    train("training", 1'b0, 2'd0, trained);
    if (!trained) return;
    check_repair(-1);
    compare_words("user_words", RESUME_RUN);
    idle_ps = SHORT_IDLE_PS;
    enter_idle(256);
    if (!in_search) begin
      fault[dead_lane] = 2'd1;
      $display("lane %0d died in the idle", dead_lane);
    end
    hold_idle(temperature_c, temperature_c);
    if (in_search) begin
      fork kill_in_search(dead_lane); join_none
    end
    wake_dies(clocks);
    after = entered_at[STATE_CLOCK_CHECK] - entered_at[STATE_RESUME];
    $display("fallback_start_word_clocks = %0d", after);
    check("fallback_start", entered_at[STATE_CLOCK_CHECK] > entered_at[STATE_RESUME] &&
          after <= settle_clocks + SEARCH_CLOCKS,
          $sformatf("clock check %0d word clocks after the resume began, against SETTLE and the search, %0d",
                    after, settle_clocks + SEARCH_CLOCKS));
    apb_b.read(RESUME, resume);
    check("resume_fallback", resume[16] === 1'b1 && link_error_b === 1'b0,
          $sformatf("RESUME 0x%05h, link_error %b", resume[16:0], link_error_b));
    if (wake_seen && run_found && run_found_at > wake_at)
      $display("fallback_word_clocks = %0d", run_found_at - wake_at);
    check("fallback", wake_seen && run_found && run_found_at > wake_at,
          $sformatf("%0d word clocks from the wake message to the first of %0d good words, beside the %0d of a resume, which a fall-back is not held to",
                    run_found_at - wake_at, RESUME_RUN, RESUME_LIMIT));
    check_repair(dead_lane);
    compare_words("user_words_after_fallback", COMPARE_WORDS);
  endtask

  // Train at half speed, then again at full rate
  task automatic run_half_then_full();
    bit trained;
    int clocks;

    train("training_half", 1'b1, 2'd0, trained);
    if (!trained) return;
    compare_words("user_words_half", COMPARE_WORDS);
    enable_dies(1'b0, 2'd0);
    apb_b.write(CTRL, ctrl_b | RETRAIN);
    for (clocks = 0; clocks < 64 && link_up_b !== 1'b0; clocks++) @(posedge clk125_b);
    check("retrain", link_up_b === 1'b0, $sformatf("link_up low %0d word clocks after the write", clocks));
    train("training_full", 1'b0, 2'd0, trained);
    if (trained) compare_words("user_words_full", COMPARE_WORDS);
  endtask

  // State that a time-out case stalls, 0 for any other case
  function automatic logic [3:0] stalled_state_of(input string name);
    if (name == "timeout_wake") return STATE_WAKE;
    if (name == "timeout_clock_check") return STATE_CLOCK_CHECK;
    if (name == "timeout_sweep") return STATE_SWEEP;
    if (name == "timeout_repair") return STATE_REPAIR;
    if (name == "timeout_align") return STATE_ALIGN;
    if (name == "timeout_data_start") return STATE_DATA_START;
    return 4'd0;
  endfunction

  // Case limit in word clocks
  // Every wait in a case is bounded by count; this is the last stop if one is not.
  int case_limit;

  // Assert both resets at time 0 as an event, so that flops with an asynchronous reset see it
  initial begin
    rst_n_a = 1'b0;
    rst_n_b = 1'b0;
  end

  initial begin
    string params_path;
    int loaded;
    bit half;
    bit hot;
    real from_c;
    real to_c;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=PATH");
    loaded = lane_params::load(params_path);
    $display("case %s, seed %0d, params %s", case_name, SEED, params_path);
    $display("die B phase %0.1f ps, wander %0.1f ps over %0.1f us", PHASE_B_PS, WANDER_PS,
             WANDER_PERIOD_PS / 1.0e6);
    extreme = case_name == "divider_phase";
    for (int i = 0; i < LANES; i++)
      $display("lane %0d: skew %0d ps, divider phase %0d", i, skew_of(i, extreme),
               divider_phase_of(i, extreme));
    reverse = case_name == "both_sides" || case_name == "lane15_both_sides";
    if (reverse)
      for (int i = 0; i < LANES; i++)
        $display("lane %0d from die B to die A: skew %0d ps, divider phase %0d", i,
                 reverse_skew_of(i), reverse_divider_phase_of(i));

    clocks_b.set_wander(WANDER_PS, WANDER_PERIOD_PS);
    if (case_name.substr(0, 6) == "resume_" || case_name == "sideband_latency" ||
        case_name == "divider_phase" || case_name == "retrain_pending" ||
        case_name == "retrain_in_idle") begin
      sideband_ab.configure(16, 0, 0);
      sideband_ba.configure(16, 0, 0);
    end else begin
      sideband_ab.configure(1 + spread(SEED + 5, 0, 16), 0, 0);
      sideband_ba.configure(1 + spread(SEED + 5, 1, 16), 0, 0);
    end
    $display("sideband latency %0d word clocks a>b, %0d b>a", sideband_ab.latency,
             sideband_ba.latency);

    reset_dies();
    case_limit = 2 * training_bound() + 4 * COMPARE_WORDS + 4096;
    if (case_name.substr(0, 6) == "resume_" || case_name == "sideband_latency" ||
        case_name == "divider_phase")
      case_limit += IDLE_PS / WORD_PS;
    if (case_name == "fifo_wander") case_limit += 2 * LARGE_WANDER_PERIOD_PS / WORD_PS;
    if (case_name == "lane_dies_in_idle" || case_name == "timeout_resume" ||
        case_name == "lane_dies_in_search" || case_name == "fallback_prbs31_half" ||
        case_name == "lane15_both_sides")
      case_limit += IDLE_PS / WORD_PS;
    fork
      begin
        repeat (case_limit) @(posedge clk125_b);
        check("case_limit", 1'b0, $sformatf("%0d word clocks", case_limit));
        finish_case();
      end
    join_none

    // Run the case
    // Each run task is called from one place with the case's arguments, because Verilator inlines
    // a task at every call, which multiplies the testbench's C++ and its compile time.
    half = case_name == "train_half" || case_name == "resume_half_hot" ||
           case_name == "resume_half_cold" || case_name == "resume_drift_half_hot" ||
           case_name == "resume_drift_half_cold" || case_name == "resume_prbs15_half" ||
           case_name == "resume_prbs31_half" || case_name == "fallback_prbs31_half" ||
           case_name == "registers_in_training";
    hot = case_name == "resume_full_hot" || case_name == "resume_half_hot" ||
          case_name == "resume_drift_full_hot" || case_name == "resume_drift_half_hot" ||
          case_name == "resume_prbs15_full" || case_name == "resume_prbs31_half";
    from_c = hot ? HOT_C : COLD_C;
    to_c = hot ? COLD_C : HOT_C;

    if (case_name == "train_full" || case_name == "train_half") run_train(half);
    else if (case_name == "dead_lane" || case_name == "narrow_lane")
      run_repair(case_name == "dead_lane" ? 5 : 11, case_name == "dead_lane" ? 2'd1 : 2'd2);
    else if (case_name == "window_three_codes" || case_name == "window_four_codes")
      run_band(case_name == "window_three_codes" ? 4 : 10, case_name == "window_three_codes" ? 3 : 4);
    else if (case_name == "no_clock" || case_name == "two_bad_lanes" || case_name == "lost_repair") begin
      if (case_name == "no_clock") begin
        clock_blocked = 1'b1;
        run_start_error(NO_CLOCK, STATE_CLOCK_CHECK, round_trip_bound() + 32);
      end else if (case_name == "two_bad_lanes") begin
        fault[3] = 2'd1;
        fault[12] = 2'd1;
        run_start_error(TOO_MANY_DEAD, STATE_REPAIR, 4);
      end else begin
        fault[7] = 2'd1;
        sideband_ba.configure(sideband_ba.latency, REPAIR_MAP, 0);
        run_start_error(NO_ACK, STATE_REPAIR, give_up_bound());
        check_lost_message_error();
      end
    end else if (case_name == "spare_fails") run_spare_fails(9);
    else if (case_name == "resume_full_hot" || case_name == "resume_full_cold" ||
             case_name == "resume_half_hot" || case_name == "resume_half_cold")
      run_resume(half, from_c, to_c);
    else if (case_name == "divider_phase" || case_name == "sideband_latency")
      run_repair_and_resume(case_name == "divider_phase" ? 2 : 14);
    else if (case_name == "fifo_wander") run_fifo_wander();
    else if (case_name == "both_sides" || case_name == "lane15_both_sides")
      run_both_sides(case_name == "both_sides" ? 5 : 15, case_name == "both_sides" ? 9 : 15,
                     case_name == "lane15_both_sides");
    else if (case_name == "retrain_pending") run_retrain_pending(5);
    else if (case_name == "retrain_in_idle") run_retrain_in_idle();
    else if (case_name == "registers_in_training") run_registers_in_training();
    else if (case_name == "lane_and_spare_dead") run_lane_and_spare_dead(6);
    else if (stalled_state_of(case_name) != '0) run_training_timeout(stalled_state_of(case_name));
    else if (case_name == "timeout_idle") run_idle_timeout();
    else if (case_name == "timeout_resume" || case_name == "fallback_prbs31_half")
      run_resume_timeout(half, case_name == "timeout_resume" ? 2'd0 : 2'd2,
                         case_name == "timeout_resume" ? -1 : 8);
    else if (case_name == "resume_prbs15_full" || case_name == "resume_prbs15_half" ||
             case_name == "resume_prbs31_full" || case_name == "resume_prbs31_half")
      run_resume_on(half, case_name.substr(0, 12) == "resume_prbs15" ? 2'd1 : 2'd2, from_c, to_c);
    else if (case_name == "resume_drift_full_hot" || case_name == "resume_drift_full_cold" ||
             case_name == "resume_drift_half_hot" || case_name == "resume_drift_half_cold")
      run_forced_drift(half, from_c, to_c);
    else if (case_name == "resume_skew_step") run_skew_step();
    else if (case_name == "lane_dies_in_idle" || case_name == "lane_dies_in_search")
      run_lane_dies_in_idle(4, case_name == "lane_dies_in_search");
    else if (case_name == "half_then_full") run_half_then_full();
    else check("case_name", 1'b0, {"unknown case ", case_name});
    finish_case();
  end
endmodule

// Leading messages of one die against the ACKs that answer them
// The sideband keeps the order of its messages, so the n-th ACK that reaches a die answers the
// n-th message it sent. When the port reports an ACK, the ACKs received must match the messages
// sent, and the last message sent must be the one that the port holds.
module lead_watch (
  input logic        clk,
  input logic        tx_valid,
  input logic        tx_ready,
  input logic [15:0] tx_data,
  input logic        rx_valid,
  input logic [15:0] rx_data,
  input logic        lead_done,
  input logic [15:0] held
);
  localparam logic [3:0] ACK = 4'd6;

  int unsigned sent = 0;
  int unsigned answered = 0;
  int unsigned received = 0;
  int unsigned acks_sent = 0;
  int unsigned done = 0;
  int unsigned wrong = 0;
  logic [15:0] last_sent = '0;

  always @(posedge clk) begin
    if (lead_done === 1'b1) begin
      done++;
      if (answered != sent || last_sent !== held) begin
        wrong++;
        $display("%m: ACK %0d reported after %0d messages, last 0x%04h, held 0x%04h at %0.1f ns",
                 answered, sent, last_sent, held, $realtime / 1000.0);
      end
    end
    if (tx_valid === 1'b1 && tx_ready === 1'b1) begin
      if (tx_data[15:12] == ACK) begin
        acks_sent++;
      end else begin
        sent++;
        last_sent = tx_data;
      end
    end
    if (rx_valid === 1'b1) begin
      if (rx_data[15:12] == ACK) answered++;
      else received++;
    end
  end
endmodule

// The spare's bits against each data lane's on one sending die, from the marker frames of the
// last training on
module spare_watch #(parameter int LANES = 17) (
  input logic                  clk125,
  input logic                  clk250,
  input logic                  sb_rx_valid,
  input logic [15:0]           sb_rx_data,
  input logic [LANES-1:0][7:0] ser_d
);
  localparam logic [3:0] PATTERN_START = 4'd3;

  bit          watching = 1'b0;
  int unsigned edges = 0;
  int unsigned differ[LANES-1];

  initial foreach (differ[i]) differ[i] = 0;

  // Count again from each PATTERN_START with markers, so that a retrain is judged on its own map
  always @(posedge clk125)
    if (sb_rx_valid === 1'b1 && sb_rx_data[15:12] == PATTERN_START && sb_rx_data[3] === 1'b1) begin
      watching = 1'b1;
      edges = 0;
      foreach (differ[i]) differ[i] = 0;
    end

  always @(posedge clk250)
    if (watching) begin
      edges++;
      for (int i = 0; i < LANES - 1; i++)
        if (ser_d[LANES-1] !== ser_d[i]) differ[i]++;
    end
endmodule
