// Outward search for the eye edges on resume

`timescale 1ps/1fs

module resume_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       coarse_only,     // half speed: the window is wide, coarse edges suffice
  input  logic [6:0] kept_low,
  input  logic [6:0] kept_high,
  // probe codes of the slot being sent
  input  logic       issue,           // first word clock of a slot
  input  logic [1:0] issue_batch,
  input  logic [3:0] issue_slot,
  output logic [6:0] probe_code,
  output logic       probe_in_range,
  // results of the slot being collected
  input  logic       result,
  input  logic [1:0] result_batch,
  input  logic [3:0] result_slot,
  input  logic       pass,
  input  logic       split,           // a bit boundary lies between this probe and the one before
  output logic       ok,
  output logic [6:0] low,
  output logic [6:0] high
);

  // Batch 0: 12 probes 4 codes apart, from 20 below the kept upper edge to 24 above it
  localparam int UPPER_FROM = -20;
  localparam int UPPER_PROBES = 12;
  // Batch 1: a bisection probe 2 above the upper coarse edge (full rate), then 5 probes 4 codes
  // apart around the kept lower edge moved by the drift of the upper edge
  localparam int LOWER_FROM = 8;
  localparam int LOWER_PROBES = 5;
  // Batch 2: a bisection probe 2 below the lower coarse edge (full rate)

  logic [UPPER_PROBES-1:0] upper_coarse;
  logic [LOWER_PROBES-1:0] lower_coarse;
  logic [UPPER_PROBES-1:0] upper_split;
  logic [LOWER_PROBES-1:0] lower_split;
  logic                    upper_fine;
  logic                    lower_fine;
  logic [11:0]             in_range;
  logic [3:0]              upper_index;
  logic [2:0]              lower_index;
  logic                    upper_found;
  logic                    lower_found;
  logic signed [9:0]       upper_step;
  logic signed [9:0]       lower_step;
  logic signed [9:0]       upper_edge;
  logic signed [9:0]       lower_edge;
  logic signed [9:0]       drift;
  logic signed [9:0]       code;
  logic [3:0]              lower_first;
  logic [6:0]              held_low;
  logic [6:0]              held_high;

  function automatic logic signed [9:0] wide(input logic [6:0] value);
    return signed'({3'd0, value});
  endfunction

  function automatic logic signed [9:0] count(input logic [3:0] value);
    return signed'({6'd0, value});
  endfunction

  // Each coarse search keeps the first run of passing probes, which ends at a failing probe or
  // at a bit boundary, so that the window never spans two bits
  always @(*) begin
    logic started;
    logic ended;
    started = 1'b0;
    ended = 1'b0;
    upper_index = '0;
    for (int j = 0; j < UPPER_PROBES; j++) begin
      if (!ended) begin
        if (upper_coarse[j] && !(started && upper_split[j])) begin
          started = 1'b1;
          upper_index = 4'(j);
        end else if (started) begin
          ended = 1'b1;
        end
      end
    end
    upper_found = ended;

    upper_step = wide(held_high) + 10'(UPPER_FROM) + count(upper_index) * 10'sd4;
    drift = upper_step - wide(held_high);

    started = 1'b0;
    ended = 1'b0;
    lower_index = '0;
    for (int j = 0; j < LOWER_PROBES; j++) begin
      if (!ended) begin
        if (lower_coarse[j] && !(started && lower_split[j])) begin
          started = 1'b1;
          lower_index = 3'(j);
        end else if (started) begin
          ended = 1'b1;
        end
      end
    end
    // Lower probes below code 0 are held at code 0. A run that passes down to code 0 ends there,
    // because the eye reaches below the code range. A run that passes on every probe ends at the
    // last one when the kept window already started at code 0. Its edge was never inside the
    // range, so the drift of the upper edge says nothing about it, and an upper edge held at the
    // top of the range understates the drift.
    lower_step = wide(held_low) + drift + 10'(LOWER_FROM) - count({1'b0, lower_index}) * 10'sd4;
    lower_found = ended || (started && (lower_step <= 10'sd0 || held_low == '0));

    upper_edge = upper_step;
    lower_edge = lower_step;
    if (!coarse_only && upper_fine)
      upper_edge = upper_step + 10'sd2;
    if (!coarse_only && lower_fine)
      lower_edge = lower_step - 10'sd2;
    if (lower_edge < 10'sd0)
      lower_edge = '0;

  end

  // Code of the slot being sent
  assign lower_first = coarse_only ? 4'd0 : 4'd1;

  always @(*) begin
    if (issue_batch == 2'd0)
      code = wide(held_high) + 10'(UPPER_FROM) + count(issue_slot) * 10'sd4;
    else if (issue_batch == 2'd2)
      code = lower_step - 10'sd2;
    else if (issue_slot < lower_first)
      code = upper_step + 10'sd2;
    else
      code = wide(held_low) + drift + 10'(LOWER_FROM) - (count(issue_slot) - count(lower_first)) * 10'sd4;
    if (issue_batch == 2'd1 && issue_slot >= lower_first && code < 10'sd0)
      code = '0;
    probe_in_range = code >= 10'sd0 && code <= 10'sd127;
    probe_code = code[6:0];
  end

  // Store each result, out-of-range probes count as failures
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      upper_coarse <= '0;
      lower_coarse <= '0;
      upper_split <= '0;
      lower_split <= '0;
      upper_fine <= 1'b0;
      lower_fine <= 1'b0;
      in_range <= '0;
      held_low <= '0;
      held_high <= '0;
    end else if (start) begin
      upper_coarse <= '0;
      lower_coarse <= '0;
      upper_split <= '0;
      lower_split <= '0;
      upper_fine <= 1'b0;
      lower_fine <= 1'b0;
      in_range <= '0;
      held_low <= kept_low;
      held_high <= kept_high;
    end else begin
      if (issue)
        in_range[issue_slot] <= probe_in_range;
      if (result) begin
        if (result_batch == 2'd0) begin
          upper_coarse[result_slot] <= pass && in_range[result_slot];
          upper_split[result_slot] <= split;
        end else if (result_batch == 2'd2) begin
          lower_fine <= pass && in_range[result_slot];
        end else if (result_slot < lower_first) begin
          upper_fine <= pass && in_range[result_slot];
        end else begin
          lower_coarse[3'(result_slot - lower_first)] <= pass && in_range[result_slot];
          lower_split[3'(result_slot - lower_first)] <= split && result_slot != lower_first;
        end
      end
    end
  end

  assign ok = upper_found && lower_found && upper_edge - lower_edge >= 10'sd3
              && lower_edge >= 10'sd0 && upper_edge <= 10'sd127;
  assign low = lower_edge[6:0];
  assign high = upper_edge[6:0];

endmodule
