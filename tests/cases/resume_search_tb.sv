// Resume search on its own
`timescale 1ps/1fs

module resume_search_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       coarse_only = 1'b0;
  logic [6:0] kept_low = '0;
  logic [6:0] kept_high = '0;
  logic       issue = 1'b0;
  logic [1:0] issue_batch = '0;
  logic [3:0] issue_slot = '0;
  logic [6:0] probe_code;
  logic       probe_in_range;
  logic       result = 1'b0;
  logic [1:0] result_batch = '0;
  logic [3:0] result_slot = '0;
  logic       pass = 1'b0;
  logic       split = 1'b0;
  logic       ok;
  logic [6:0] low;
  logic [6:0] high;

  resume_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .coarse_only(coarse_only),
    .kept_low(kept_low), .kept_high(kept_high),
    .issue(issue), .issue_batch(issue_batch), .issue_slot(issue_slot),
    .probe_code(probe_code), .probe_in_range(probe_in_range),
    .result(result), .result_batch(result_batch), .result_slot(result_slot),
    .pass(pass), .split(split), .ok(ok), .low(low), .high(high));

  always #4000 clk = ~clk;

  // Eye after the idle: a window from eye_low to eye_high and, with a period, one every period
  // codes, each in a bit of its own
  int eye_low;
  int eye_high;
  int period;

  function automatic int bit_of(input int code);
    int offset;
    if (period == 0) return 0;
    offset = code - eye_low;
    return offset >= 0 ? offset / period : -((-offset + period - 1) / period);
  endfunction

  function automatic bit passes(input int code);
    int start_code;
    start_code = eye_low + bit_of(code) * period;
    return code >= start_code && code <= start_code + eye_high - eye_low;
  endfunction

  // Checks and the verdict
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit good, input string detail);
    checks++;
    if (good) $display("check %s: ok, %s", name, detail);
    else $display("check %s: FAIL, %s", name, detail);
    if (!good) failures++;
  endtask

  // Send one batch of probes as the sequencer's scan engine does, then return their results
  // A probe outside the code range leaves the previous code on the lane, and the lane reports
  // a pass there, which the search must not take.
  int applied = 64;

  task automatic run_batch(input int batch, input int slots, inout string codes);
    int code[12];
    bit passed[12];

    for (int slot = 0; slot < slots; slot++) begin
      @(negedge clk);
      issue = 1'b1;
      issue_batch = 2'(batch);
      issue_slot = 4'(slot);
      #1;
      if (probe_in_range) applied = probe_code;
      code[slot] = applied;
      passed[slot] = probe_in_range ? passes(applied) : 1'b1;
      if (probe_in_range) codes = {codes, $sformatf(" %0d%s", probe_code, passes(applied) ? "+" : "-")};
      else codes = {codes, " out"};
    end
    @(negedge clk);
    issue = 1'b0;

    for (int slot = 0; slot < slots; slot++) begin
      @(negedge clk);
      result = 1'b1;
      result_batch = 2'(batch);
      result_slot = 4'(slot);
      pass = passed[slot];
      split = slot > 0 && passed[slot - 1] && passed[slot] && bit_of(code[slot]) != bit_of(code[slot - 1]);
    end
    @(negedge clk);
    result = 1'b0;
  endtask

  // Run the whole search and compare its window with the expected one
  task automatic scenario(input string name, input bit half, input int kept_from, input int kept_to,
                          input int eye_from, input int eye_to, input int eye_period,
                          input bit expect_ok, input int expect_low, input int expect_high);
    string codes;

    coarse_only = half;
    eye_low = eye_from;
    eye_high = eye_to;
    period = eye_period;
    @(negedge clk);
    kept_low = 7'(kept_from);
    kept_high = 7'(kept_to);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    codes = "";
    run_batch(0, 12, codes);
    codes = {codes, " |"};
    run_batch(1, half ? 5 : 6, codes);
    if (!half) begin
      codes = {codes, " |"};
      run_batch(2, 1, codes);
    end
    $display("%s: probes%s", name, codes);
    if (expect_ok)
      check(name, ok === 1'b1 && low == 7'(expect_low) && high == 7'(expect_high),
            $sformatf("ok %b, window %0d to %0d, expected %0d to %0d", ok, low, high, expect_low,
                      expect_high));
    else
      check(name, ok === 1'b0, $sformatf("ok %b, window %0d to %0d, expected none", ok, low, high));
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Full rate, kept window 43 to 83
    scenario("full_no_drift", 1'b0, 43, 83, 43, 83, 0, 1'b1, 43, 82);
    scenario("full_drift_up_26", 1'b0, 43, 83, 69, 109, 0, 1'b1, 70, 107);
    scenario("full_drift_down_26", 1'b0, 43, 83, 17, 57, 0, 1'b1, 18, 57);
    scenario("full_nearer_neighbour", 1'b0, 43, 83, 73, 113, 46, 1'b1, 28, 67);
    scenario("full_first_end_farther", 1'b0, 43, 83, 63, 103, 46, 1'b1, 63, 102);
    scenario("full_bit_boundaries", 1'b0, 43, 83, 43, 83, 41, 1'b1, 43, 82);
    scenario("full_no_eye", 1'b0, 43, 83, 200, 201, 0, 1'b0, 0, 0);
    scenario("full_beyond_reach", 1'b0, 43, 83, 83, 123, 0, 1'b0, 0, 0);
    scenario("full_lower_run_in_bit_before", 1'b0, 43, 83, 58, 83, 46, 1'b0, 0, 0);

    // Half speed
    scenario("half_held_at_top", 1'b1, 39, 125, 69, 163, 106, 1'b1, 76, 122);
    scenario("half_edge_inside_before_top", 1'b1, 3, 94, -14, 65, 81, 1'b1, 0, 59);
    scenario("half_from_code_0_held_at_top", 1'b1, 0, 84, 20, 122, 106, 1'b1, 21, 121);

    $display("search_checks = %0d", checks);
    if (failures == 0) $display("case resume_search: PASS");
    else $display("case resume_search: FAIL %0d checks", failures);
    $finish(0);
  end
endmodule
