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

  // Batch 0: 12 probes a step apart, from 28 below the kept upper edge at full rate, 43 below
  // at half speed
  // Batch 1: a bisection probe 2 above the upper coarse edge (full rate), then 5 probes a step
  // apart from two steps above the kept lower edge moved by the drift of the upper edge. An
  // upper edge held at the top of the range understates the drift, so they start five steps
  // above then, unless the kept window started at code 0.
  // Batch 2: a bisection probe 2 below the lower coarse edge (full rate)
  // The step is 5 codes at full rate and 8 at half speed, where the windows are twice as wide
  // and only the coarse edges are taken.
  localparam int UPPER_PROBES = 12;
  localparam int LOWER_PROBES = 5;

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
  logic signed [9:0]       step;
  logic signed [9:0]       upper_from;
  logic signed [9:0]       lower_from;
  logic                    upper_held;

  function automatic logic signed [9:0] wide(input logic [6:0] value);
    return signed'({3'd0, value});
  endfunction

  function automatic logic signed [9:0] count(input logic [3:0] value);
    return signed'({6'd0, value});
  endfunction

  // Probe spacing of the rate
  assign step = coarse_only ? 10'sd8 : 10'sd5;
  assign upper_from = coarse_only ? -10'sd43 : -10'sd28;

  // A run of passing probes ends at a failing probe or at a bit boundary, so that the window
  // never spans two bits. The upper edge is the end of a run nearest the kept upper edge. After a
  // drift of more than half a UI that is the neighbouring bit's window, and the word alignment
  // after the search finds the new bit boundary. A run that reaches the top of the range is held
  // there only when no run ends inside the range, because its edge and drift are unknown.
  always @(*) begin
    logic              ended;
    logic              top;
    logic signed [9:0] reach;
    logic signed [9:0] nearest;
    upper_found = 1'b0;
    upper_held = 1'b0;
    upper_index = '0;
    nearest = '0;
    for (int j = 0; j < UPPER_PROBES - 1; j++) begin
      reach = upper_from + count(4'(j)) * step;
      if (reach < 10'sd0)
        reach = -reach;
      top = wide(held_high) + upper_from + count(4'(j + 1)) * step > 10'sd127;
      if (upper_coarse[j] && (top ? !upper_found : (!upper_coarse[j + 1] || upper_split[j + 1])
                                                   && (!upper_found || reach < nearest))) begin
        upper_found = 1'b1;
        upper_held = top;
        upper_index = 4'(j);
        nearest = reach;
      end
    end

    upper_step = wide(held_high) + upper_from + count(upper_index) * step;
    drift = upper_step - wide(held_high);
    lower_from = (upper_held && held_low != '0 ? 10'sd5 : 10'sd2) * step;

    // The lower run starts at the first lower probe, which lies inside the window below its upper
    // edge. A run that starts further down belongs to the bit before.
    ended = 1'b0;
    lower_index = '0;
    for (int j = 1; j < LOWER_PROBES; j++) begin
      if (!ended) begin
        if (lower_coarse[j] && !lower_split[j])
          lower_index = 3'(j);
        else
          ended = 1'b1;
      end
    end
    // Lower probes below code 0 are held at code 0. A run that passes down to code 0 ends there,
    // because the eye reaches below the code range. A run that passes on every probe ends at the
    // last one when the kept window already started at code 0 or the upper edge is held at the
    // top. The kept lower edge was then never inside the range, or the drift of the upper edge is
    // understated, so the window is taken no wider than the probes show.
    lower_step = wide(held_low) + drift + lower_from - count({1'b0, lower_index}) * step;
    lower_found = lower_coarse[0] && (ended || lower_step <= 10'sd0 || held_low == '0 || upper_held);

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
      code = wide(held_high) + upper_from + count(issue_slot) * step;
    else if (issue_batch == 2'd2)
      code = lower_step - 10'sd2;
    else if (issue_slot < lower_first)
      code = upper_step + 10'sd2;
    else
      code = wide(held_low) + drift + lower_from - (count(issue_slot) - count(lower_first)) * step;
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
