// Training sequencer of the receiving side

`timescale 1ps/1fs

module sequencer #(parameter int LANES = 17) (
  input  logic                   clk,
  input  logic                   rst_n,
  // control
  input  logic                   rx_enable,
  input  logic                   half_speed_request,
  input  logic [1:0]             prbs_request,
  input  logic                   idle_request,
  input  logic                   retrain,
  input  logic [15:0]            settle,
  input  logic [7:0][15:0]       timeout,        // in the order of the TIMEOUT registers
  input  logic [7:0]             sweep_check,
  input  logic [7:0]             sweep_settle,
  input  logic [3:0]             scan_delay,     // word clocks from a code change to its checker result
  // sideband, leading side
  output logic                   lead_send,
  output logic                   lead_cancel,
  output logic [3:0]             lead_type,
  output logic [11:0]            lead_payload,
  input  logic                   lead_sent,
  input  logic                   lead_done,
  input  logic                   lead_failed,
  // lanes
  input  logic [LANES-1:0]       moved,
  input  logic [LANES-1:0]       result_valid,
  input  logic [LANES-1:0][4:0]  errors,
  input  logic [LANES-1:0]       transitions,
  input  logic [LANES-1:0]       other_errors,
  input  logic [LANES-1:0]       other_transitions,
  input  logic [LANES-1:0]       word_valid,
  input  logic [LANES-1:0]       is_marker,
  input  logic [LANES-1:0]       fifo_error,
  // alignment
  output logic                   align_start,
  output logic                   align_enable,
  output logic                   align_apply,
  output logic                   align_twice,
  output logic                   align_resume,
  input  logic                   align_done, align_confirmed,
  input  logic [2:0]             frame_position,
  // lane control
  output logic [LANES-1:0]       rx_en,
  output logic                   clkrx_en,
  output logic                   lane_run,
  output logic [LANES-1:0][6:0]  code,
  output logic [LANES-1:0]       choice,
  output logic                   half_speed,
  output logic [1:0]             select,
  output logic                   marker_frames,
  output logic [LANES-1:0]       used,
  output logic                   map_valid,
  output logic [4:0]             map_lane,
  // status
  output logic [3:0]             state,
  output logic                   link_up,
  output logic                   link_error,
  output logic [7:0]             error_code,
  output logic                   idle,
  output logic [LANES-1:0][6:0]  window_low,
  output logic [LANES-1:0][6:0]  window_high,
  output logic [LANES-1:0][15:0] lane_errors,
  output logic [15:0]            resume_words,
  output logic                   resume_fallback
);

  // States as read in STATUS
  localparam logic [3:0] OFF = 4'd0;
  localparam logic [3:0] WAKE = 4'd1;
  localparam logic [3:0] CLOCK_CHECK = 4'd2;
  localparam logic [3:0] SWEEP = 4'd3;
  localparam logic [3:0] REPAIR = 4'd4;
  localparam logic [3:0] ALIGN = 4'd5;
  localparam logic [3:0] DATA_START = 4'd6;
  localparam logic [3:0] ACTIVE = 4'd7;
  localparam logic [3:0] IDLE = 4'd8;
  localparam logic [3:0] RESUME = 4'd9;
  localparam logic [3:0] FAILED = 4'd15;

  // Error reasons, error_code[7:4]
  localparam logic [3:0] STATE_TIMEOUT = 4'd1;
  localparam logic [3:0] NO_ACK = 4'd2;
  localparam logic [3:0] TOO_MANY_DEAD = 4'd3;
  localparam logic [3:0] NO_CLOCK = 4'd4;
  localparam logic [3:0] FIFO_RANGE = 4'd5;

  // Sideband message types
  localparam logic [3:0] MSG_WAKE = 4'd1;
  localparam logic [3:0] MSG_IDLE = 4'd2;
  localparam logic [3:0] MSG_PATTERN_START = 4'd3;
  localparam logic [3:0] MSG_PATTERN_END = 4'd4;
  localparam logic [3:0] MSG_REPAIR_MAP = 4'd5;

  // Scan kinds
  localparam logic [1:0] SCAN_SWEEP = 2'd0;
  localparam logic [1:0] SCAN_CONFIRM = 2'd1;
  localparam logic [1:0] SCAN_RESUME = 2'd2;

  // A resume runs on PRBS7 whatever pattern was trained, because its probes are only as short as
  // the checker's history allows
  localparam logic [1:0] RESUME_PATTERN = 2'd0;

  // TIMEOUT registers, one a state
  localparam int WAKE_TIME = 0;
  localparam int CHECK_TIME = 1;
  localparam int SWEEP_TIME = 2;
  localparam int REPAIR_TIME = 3;
  localparam int ALIGN_TIME = 4;
  localparam int START_TIME = 5;
  localparam int IDLE_TIME = 6;
  localparam int RESUME_TIME = 7;

  localparam int CLOCK_WINDOW = 32;

  // Word clocks from a request to its message leaving an idle port
  localparam int PORT_CLOCKS = 3;

  // PATTERN_END after a resume
  // The alignment at the final codes is done before the end marker arrives when PATTERN_END
  // leaves at the end of the search over a sideband of END_LEAD word clocks or more. The WAKE's
  // count to its ACK less the longest one-way latency and the ports' own word clocks is the least
  // that PATTERN_END can take, and PATTERN_END waits for the rest of END_LEAD or for every used
  // lane's marker, whichever comes first.
  localparam int END_LEAD = 16;
  localparam int LONGEST_LATENCY = 16;
  localparam int TRIP_OVERHEAD = PORT_CLOCKS + 4;
  localparam int SPARE = LANES - 1;

  logic [3:0]             step;
  logic                   acked;
  logic                   resuming;
  logic                   end_sent;
  logic [15:0]            state_timer;
  logic [15:0]            state_limit;
  logic                   timed;
  logic                   resume_late;
  logic                   search_failed;
  logic [1:0]             pattern;
  logic [15:0]            counter;
  logic                   counting_resume;
  logic [7:0]             trip;
  logic [7:0]             end_lead;
  logic [LANES-1:0]       clock_seen;
  logic [LANES-1:0]       no_clock;
  logic [LANES-1:0]       dead;
  logic [LANES-1:0][6:0]  trained;

  // Scan engine: each slot holds one code per lane for scan_length word clocks, and its results
  // are collected scan_delay word clocks later. The first scan_guard words of a slot decide
  // nothing but a bit boundary. The window trackers take the last slot's result on the edge that
  // raises scan_done, so the sweep reads them on scan_taken, one word clock later.
  logic                   scan_start;
  logic [1:0]             scan_kind;
  logic [1:0]             scan_batch;
  logic [7:0]             scan_slots;
  logic [7:0]             scan_length;
  logic [7:0]             scan_guard;
  logic                   issuing;
  logic [6:0]             issue_slot;
  logic [7:0]             issue_cycle;
  logic                   collecting;
  logic [7:0]             collect_wait;
  logic [6:0]             collect_slot;
  logic [7:0]             collect_cycle;
  logic                   slot_result;
  logic [6:0]             result_slot;
  logic                   scan_done;
  logic                   scan_taken;
  logic [LANES-1:0]       any_word;
  logic [LANES-1:0]       any_error;
  logic [LANES-1:0]       any_transition;
  logic [LANES-1:0]       other_any_error;
  logic [LANES-1:0]       other_any_transition;
  logic [LANES-1:0][15:0] error_sum;
  logic [LANES-1:0]       guard_error;
  logic [LANES-1:0]       other_guard_error;
  logic [LANES-1:0]       last_pass;
  logic [LANES-1:0]       other_last_pass;
  logic [LANES-1:0]       split;
  logic [LANES-1:0]       other_split;
  logic [LANES-1:0]       pass;
  logic [LANES-1:0]       other_pass;
  logic [LANES-1:0]       pass_held;
  logic [LANES-1:0][15:0] error_sum_held;

  // Window trackers and resume searches
  logic [LANES-1:0]       found;
  logic [LANES-1:0][6:0]  found_low;
  logic [LANES-1:0][6:0]  found_high;
  logic [LANES-1:0][7:0]  found_score;
  logic [LANES-1:0]       other_found;
  logic [LANES-1:0][6:0]  other_low;
  logic [LANES-1:0][6:0]  other_high;
  logic [LANES-1:0][7:0]  other_score;
  logic [LANES-1:0][6:0]  probe_code;
  logic [LANES-1:0]       probe_in_range;
  logic [LANES-1:0]       search_ok;
  logic [LANES-1:0][6:0]  search_low;
  logic [LANES-1:0][6:0]  search_high;
  logic                   search_start;

  // Resume probes: the checked words follow a guard that covers the spread of the lanes' latency
  // (two word clocks), the word that straddles the code change and the checker's history
  logic [7:0] probe_check;
  logic [7:0] history_words;
  logic [7:0] probe_length;

  always @(*) begin
    probe_check = half_speed ? 8'd2 : 8'd1;
    case ({half_speed, select})
      3'b0_10: history_words = 8'd2;
      3'b1_01: history_words = 8'd2;
      3'b1_10: history_words = 8'd4;
      default: history_words = 8'd1;
    endcase
    probe_length = 8'd3 + history_words + probe_check;
  end

  function automatic logic [4:0] count_ones(input logic [LANES-1:0] v);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < LANES; i++)
      n = n + {4'd0, v[i]};
    return n;
  endfunction

  function automatic logic [6:0] middle(input logic [6:0] low, input logic [6:0] high);
    return 7'(({1'b0, low} + {1'b0, high}) >> 1);
  endfunction

  // Time-out of the present state
  // Off, active, failed and a held idle have none. A resume is timed from its wake message to
  // link_up over the states that it passes through, and a resume that is late or finds no window
  // on a used lane falls back to a full training.
  always @(*) begin
    timed = 1'b1;
    case (state)
      WAKE: state_limit = timeout[WAKE_TIME];
      CLOCK_CHECK: state_limit = timeout[CHECK_TIME];
      SWEEP: state_limit = timeout[SWEEP_TIME];
      REPAIR: state_limit = timeout[REPAIR_TIME];
      ALIGN: state_limit = timeout[ALIGN_TIME];
      DATA_START: state_limit = timeout[START_TIME];
      IDLE: begin
        state_limit = timeout[IDLE_TIME];
        timed = step != 4'd2;
      end
      default: begin
        state_limit = '0;
        timed = 1'b0;
      end
    endcase
    resume_late = state != FAILED && counting_resume && !resume_fallback
                  && resume_words >= timeout[RESUME_TIME];
    search_failed = state == RESUME && step >= 4'd8 && (search_ok & used) != used;
    end_lead = trip > 8'(LONGEST_LATENCY + TRIP_OVERHEAD) ? trip - 8'(LONGEST_LATENCY + TRIP_OVERHEAD)
                                                          : 8'd0;
  end

  // Window of every lane in the sweep
  for (genvar i = 0; i < LANES; i++) begin : lane_search
    window_track track (
      .clk(clk),
      .rst_n(rst_n),
      .clear(scan_start && scan_kind == SCAN_SWEEP),
      .result(slot_result && scan_kind == SCAN_SWEEP),
      .code(result_slot),
      .pass(pass[i]),
      .split(split[i]),
      .found(found[i]),
      .low(found_low[i]),
      .high(found_high[i]),
      .score(found_score[i])
    );

    window_track track_other (
      .clk(clk),
      .rst_n(rst_n),
      .clear(scan_start && scan_kind == SCAN_SWEEP),
      .result(slot_result && scan_kind == SCAN_SWEEP && half_speed),
      .code(result_slot),
      .pass(other_pass[i]),
      .split(other_split[i]),
      .found(other_found[i]),
      .low(other_low[i]),
      .high(other_high[i]),
      .score(other_score[i])
    );

    resume_search search (
      .clk(clk),
      .rst_n(rst_n),
      .start(search_start),
      .coarse_only(half_speed),
      .kept_low(window_low[i]),
      .kept_high(window_high[i]),
      .issue(issuing && issue_cycle == '0 && scan_kind == SCAN_RESUME),
      .issue_batch(scan_batch),
      .issue_slot(issue_slot[3:0]),
      .probe_code(probe_code[i]),
      .probe_in_range(probe_in_range[i]),
      .result(slot_result && scan_kind == SCAN_RESUME),
      .result_batch(scan_batch),
      .result_slot(result_slot[3:0]),
      .pass(pass[i]),
      .split(split[i]),
      .ok(search_ok[i]),
      .low(search_low[i]),
      .high(search_high[i])
    );
  end

  // Pass needs checked words, no error and at least one transition. Errors in the guard between
  // two passing codes mean that the sample crossed a bit boundary, which drops or repeats a bit.
  always @(*) begin
    for (int i = 0; i < LANES; i++) begin
      pass[i] = any_word[i] && !any_error[i] && any_transition[i];
      other_pass[i] = any_word[i] && !other_any_error[i] && other_any_transition[i];
      split[i] = last_pass[i] && guard_error[i];
      other_split[i] = other_last_pass[i] && other_guard_error[i];
    end
  end

  // Scan engine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issuing <= 1'b0;
      issue_slot <= '0;
      issue_cycle <= '0;
      collecting <= 1'b0;
      collect_wait <= '0;
      collect_slot <= '0;
      collect_cycle <= '0;
      slot_result <= 1'b0;
      result_slot <= '0;
      scan_done <= 1'b0;
      scan_taken <= 1'b0;
      any_word <= '0;
      any_error <= '0;
      any_transition <= '0;
      other_any_error <= '0;
      other_any_transition <= '0;
      error_sum <= '0;
      guard_error <= '0;
      other_guard_error <= '0;
      last_pass <= '0;
      other_last_pass <= '0;
    end else begin
      slot_result <= 1'b0;
      scan_done <= 1'b0;
      scan_taken <= scan_done;

      if (slot_result) begin
        last_pass <= pass;
        other_last_pass <= other_pass;
        guard_error <= '0;
        other_guard_error <= '0;
        any_word <= '0;
        any_error <= '0;
        any_transition <= '0;
        other_any_error <= '0;
        other_any_transition <= '0;
        error_sum <= '0;
      end

      if (scan_start) begin
        issuing <= 1'b1;
        issue_slot <= '0;
        issue_cycle <= '0;
        collecting <= scan_delay == '0;
        collect_wait <= {4'd0, scan_delay};
        collect_slot <= '0;
        collect_cycle <= '0;
        any_word <= '0;
        any_error <= '0;
        any_transition <= '0;
        other_any_error <= '0;
        other_any_transition <= '0;
        error_sum <= '0;
        guard_error <= '0;
        other_guard_error <= '0;
        last_pass <= '0;
        other_last_pass <= '0;
      end else begin
        // Send the slots
        if (issuing) begin
          if (issue_cycle == scan_length - 1'b1) begin
            issue_cycle <= '0;
            if (issue_slot == 7'(scan_slots - 1'b1))
              issuing <= 1'b0;
            else
              issue_slot <= issue_slot + 1'b1;
          end else begin
            issue_cycle <= issue_cycle + 1'b1;
          end

          if (collect_wait != '0) begin
            collect_wait <= collect_wait - 1'b1;
            if (collect_wait == 8'd1)
              collecting <= 1'b1;
          end
        end else if (collect_wait != '0 && !collecting) begin
          collect_wait <= collect_wait - 1'b1;
          if (collect_wait == 8'd1)
            collecting <= 1'b1;
        end

        // Collect the results of each slot
        if (collecting) begin
          if (collect_cycle < scan_guard) begin
            for (int i = 0; i < LANES; i++) begin
              if (result_valid[i] && errors[i] != '0)
                guard_error[i] <= 1'b1;
              if (result_valid[i] && other_errors[i])
                other_guard_error[i] <= 1'b1;
            end
          end else begin
            for (int i = 0; i < LANES; i++) begin
              if (result_valid[i]) begin
                any_word[i] <= 1'b1;
                if (errors[i] != '0)
                  any_error[i] <= 1'b1;
                if (transitions[i])
                  any_transition[i] <= 1'b1;
                if (other_errors[i])
                  other_any_error[i] <= 1'b1;
                if (other_transitions[i])
                  other_any_transition[i] <= 1'b1;
                if (error_sum[i] < 16'hFFE0)
                  error_sum[i] <= error_sum[i] + {11'd0, errors[i]};
              end
            end
          end

          if (collect_cycle == scan_length - 1'b1) begin
            collect_cycle <= '0;
            slot_result <= 1'b1;
            result_slot <= collect_slot;
            if (collect_slot == 7'(scan_slots - 1'b1)) begin
              collecting <= 1'b0;
              scan_done <= 1'b1;
            end else begin
              collect_slot <= collect_slot + 1'b1;
            end
          end else begin
            collect_cycle <= collect_cycle + 1'b1;
          end
        end
      end
    end
  end

  // Deskew codes: the sweep's code, a resume probe, or the trained code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
    end else begin
      for (int i = 0; i < LANES; i++) begin
        if (issuing && scan_kind == SCAN_SWEEP)
          code[i] <= issue_slot;
        else if (issuing && scan_kind == SCAN_RESUME) begin
          if (probe_in_range[i])
            code[i] <= probe_code[i];
        end else
          code[i] <= trained[i];
      end
    end
  end

  // Training, idle and resume
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      step <= '0;
      acked <= 1'b0;
      resuming <= 1'b0;
      end_sent <= 1'b0;
      state_timer <= '0;
      counter <= '0;
      counting_resume <= 1'b0;
      trip <= '0;
      lead_send <= 1'b0;
      lead_cancel <= 1'b0;
      lead_type <= '0;
      lead_payload <= '0;
      rx_en <= '0;
      clkrx_en <= 1'b0;
      lane_run <= 1'b0;
      half_speed <= 1'b0;
      select <= '0;
      pattern <= '0;
      marker_frames <= 1'b0;
      used <= '0;
      map_valid <= 1'b0;
      map_lane <= '0;
      link_error <= 1'b0;
      error_code <= '0;
      clock_seen <= '0;
      no_clock <= '0;
      dead <= '0;
      trained <= '0;
      choice <= '0;
      window_low <= '0;
      window_high <= '0;
      lane_errors <= '0;
      resume_words <= '0;
      resume_fallback <= 1'b0;
      scan_start <= 1'b0;
      scan_kind <= SCAN_SWEEP;
      scan_batch <= '0;
      scan_slots <= '0;
      scan_length <= '0;
      scan_guard <= '0;
      search_start <= 1'b0;
      align_start <= 1'b0;
      align_enable <= 1'b0;
      align_apply <= 1'b0;
      pass_held <= '0;
      error_sum_held <= '0;
    end else begin
      lead_send <= 1'b0;
      lead_cancel <= 1'b0;
      scan_start <= 1'b0;
      search_start <= 1'b0;
      align_start <= 1'b0;
      state_timer <= (state_timer == 16'hFFFF) ? state_timer : state_timer + 1'b1;
      counter <= (counter == 16'hFFFF) ? counter : counter + 1'b1;

      if (lead_done)
        acked <= 1'b1;

      if (counting_resume && resume_words != 16'hFFFF)
        resume_words <= resume_words + 1'b1;

      if (slot_result) begin
        pass_held <= pass;
        error_sum_held <= error_sum;
      end

      if (!rx_enable || retrain) begin
        // Start again from the beginning
        if (state != OFF) begin
          state <= OFF;
          step <= '0;
          lead_cancel <= 1'b1;
        end
        rx_en <= '0;
        clkrx_en <= 1'b0;
        lane_run <= 1'b0;
        link_error <= 1'b0;
        error_code <= '0;
        align_enable <= 1'b0;
        marker_frames <= 1'b0;
        counting_resume <= 1'b0;
      end else if (state != FAILED && lead_failed) begin
        state <= FAILED;
        link_error <= 1'b1;
        error_code <= {NO_ACK, state};
      end else if (resume_late || search_failed) begin
        // Fall back to a full training from the clock check on the trained pattern
        resuming <= 1'b0;
        end_sent <= 1'b0;
        resume_fallback <= 1'b1;
        align_enable <= 1'b0;
        select <= pattern;
        state <= CLOCK_CHECK;
        state_timer <= '0;
        step <= '0;
      end else if (timed && state_timer >= state_limit) begin
        state <= FAILED;
        link_error <= 1'b1;
        error_code <= {STATE_TIMEOUT, state};
      end else if (state == ACTIVE && (fifo_error & used) != '0) begin
        state <= FAILED;
        link_error <= 1'b1;
        error_code <= {FIFO_RANGE, state};
      end else begin
        case (state)
          OFF: begin
            state_timer <= '0;
            if (rx_enable) begin
              state <= WAKE;
              step <= '0;
              resuming <= 1'b0;
              end_sent <= 1'b0;
              half_speed <= half_speed_request;
              pattern <= prbs_request == 2'd3 ? 2'd2 : prbs_request;
              select <= prbs_request == 2'd3 ? 2'd2 : prbs_request;
            end
          end

          // Wake both sides, then wait SETTLE word clocks from the WAKE message
          // The port can hold the WAKE behind a message given up by a retrain, so the count
          // starts again each time the WAKE leaves, resends included, at the PORT_CLOCKS that a
          // message takes to leave an idle port.
          WAKE: begin
            case (step)
              4'd0: begin
                rx_en <= '1;
                clkrx_en <= 1'b1;
                lane_run <= 1'b1;
                lead_send <= 1'b1;
                lead_type <= MSG_WAKE;
                lead_payload <= {10'd0, select};
                acked <= 1'b0;
                counter <= '0;
                step <= 4'd1;
              end
              default: begin
                if (lead_sent)
                  counter <= 16'(PORT_CLOCKS);
                if (acked && counter >= settle) begin
                  state <= CLOCK_CHECK;
                  state_timer <= '0;
                  step <= '0;
                end
              end
            endcase
          end

          // Restart the lanes, watch every demux clock and ask for the plain pattern
          // The WAKE's ACK shows the partner's clock running, but an IDLE given up by a retrain
          // may have stopped it since the lanes started, and the drained FIFOs keep their range
          // error. Holding lane_run low for this word clock clears them.
          CLOCK_CHECK: begin
            case (step)
              4'd0: begin
                lane_run <= 1'b0;
                lead_send <= 1'b1;
                lead_type <= MSG_PATTERN_START;
                lead_payload <= {8'd0, 1'b0, half_speed, select};
                acked <= 1'b0;
                clock_seen <= '0;
                counter <= '0;
                marker_frames <= 1'b0;
                step <= 4'd1;
              end
              default: begin
                lane_run <= 1'b1;
                clock_seen <= clock_seen | moved;
                if (acked && counter >= 16'(CLOCK_WINDOW)) begin
                  no_clock <= ~clock_seen;
                  if (count_ones(~clock_seen) > 5'd1) begin
                    state <= FAILED;
                    link_error <= 1'b1;
                    error_code <= {NO_CLOCK, CLOCK_CHECK};
                  end else begin
                    state <= SWEEP;
                    state_timer <= '0;
                    step <= '0;
                  end
                end
              end
            endcase
          end

          // Sweep every code on all lanes at once, then check each lane at its chosen code
          SWEEP: begin
            case (step)
              4'd0: begin
                choice <= '0;
                scan_start <= 1'b1;
                scan_kind <= SCAN_SWEEP;
                scan_slots <= 8'd128;
                scan_length <= sweep_settle + sweep_check;
                scan_guard <= sweep_settle;
                step <= 4'd1;
              end
              4'd1: begin
                if (scan_taken) begin
                  for (int i = 0; i < LANES; i++) begin
                    if (half_speed && other_found[i] && (!found[i] || other_score[i] > found_score[i])) begin
                      choice[i] <= 1'b1;
                      window_low[i] <= other_low[i];
                      window_high[i] <= other_high[i];
                      trained[i] <= middle(other_low[i], other_high[i]);
                    end else begin
                      choice[i] <= 1'b0;
                      window_low[i] <= found_low[i];
                      window_high[i] <= found_high[i];
                      trained[i] <= middle(found_low[i], found_high[i]);
                    end
                    dead[i] <= !(found[i] || (half_speed && other_found[i])) || no_clock[i];
                  end
                  step <= 4'd2;
                end
              end
              4'd2: begin
                scan_start <= 1'b1;
                scan_kind <= SCAN_CONFIRM;
                scan_slots <= 8'd1;
                scan_length <= sweep_settle + sweep_check;
                scan_guard <= sweep_settle;
                step <= 4'd3;
              end
              4'd3: begin
                if (scan_done)
                  step <= 4'd4;
              end
              default: begin
                lane_errors <= error_sum_held;
                dead <= dead | ~pass_held;
                state <= REPAIR;
                state_timer <= '0;
                step <= '0;
              end
            endcase
          end

          // Move one dead data lane onto the spare, on both sides
          REPAIR: begin
            case (step)
              4'd0: begin
                if (count_ones(dead & ~(LANES'(1) << SPARE)) > 5'd1
                    || (count_ones(dead & ~(LANES'(1) << SPARE)) == 5'd1 && dead[SPARE])) begin
                  state <= FAILED;
                  link_error <= 1'b1;
                  error_code <= {TOO_MANY_DEAD, REPAIR};
                end else begin
                  map_valid <= 1'b0;
                  map_lane <= '0;
                  for (int i = 0; i < LANES - 1; i++) begin
                    if (dead[i]) begin
                      map_valid <= 1'b1;
                      map_lane <= 5'(i);
                    end
                  end
                  step <= 4'd1;
                end
              end
              4'd1: begin
                lead_send <= 1'b1;
                lead_type <= MSG_REPAIR_MAP;
                lead_payload <= {6'd0, map_valid, map_lane};
                acked <= 1'b0;
                step <= 4'd2;
              end
              default: begin
                if (acked) begin
                  for (int i = 0; i < LANES; i++)
                    used[i] <= (i == SPARE) ? map_valid : !dead[i];
                  state <= ALIGN;
                  state_timer <= '0;
                  step <= '0;
                end
              end
            endcase
          end

          // Ask for marker frames unless resuming, then align every used lane
          ALIGN: begin
            if (resuming && !end_sent && (align_confirmed || counter + 16'(end_lead) >= 16'(END_LEAD))) begin
              lead_send <= 1'b1;
              lead_type <= MSG_PATTERN_END;
              lead_payload <= '0;
              acked <= 1'b0;
              end_sent <= 1'b1;
            end
            case (step)
              4'd0: begin
                // Align again once the final codes reach the checker. A step down of the delay
                // during the search can drop a divider edge and move the word boundary by two
                // bits, so markers found at the probe codes do not hold at the final ones.
                if (resuming) begin
                  if (counter >= 16'(scan_delay) + 16'd4) begin
                    align_start <= 1'b1;
                    align_enable <= 1'b1;
                    align_apply <= 1'b1;
                    step <= 4'd3;
                  end
                end else begin
                  lead_send <= 1'b1;
                  lead_type <= MSG_PATTERN_START;
                  lead_payload <= {8'd0, 1'b1, half_speed, select};
                  acked <= 1'b0;
                  step <= 4'd1;
                end
              end
              4'd1: begin
                if (acked)
                  step <= 4'd2;
              end
              4'd2: begin
                marker_frames <= 1'b1;
                align_start <= 1'b1;
                align_enable <= 1'b1;
                align_apply <= 1'b1;
                step <= 4'd3;
              end
              default: begin
                if (align_done) begin
                  state <= DATA_START;
                  state_timer <= '0;
                  step <= '0;
                end
              end
            endcase
          end

          // End the pattern and wait for the marker ahead of user data
          DATA_START: begin
            case (step)
              4'd0: begin
                if (!end_sent) begin
                  lead_send <= 1'b1;
                  lead_type <= MSG_PATTERN_END;
                  lead_payload <= '0;
                  acked <= 1'b0;
                end
                step <= 4'd1;
              end
              default: begin
                if ((is_marker & word_valid & used) == used && frame_position != '0) begin
                  state <= ACTIVE;
                  state_timer <= '0;
                  step <= '0;
                  if (counting_resume)
                    counting_resume <= 1'b0;
                end
              end
            endcase
          end

          ACTIVE: begin
            state_timer <= '0;
            if (idle_request) begin
              state <= IDLE;
              step <= '0;
            end
          end

          // Tell the sending side, then drop the enables and keep the codes
          IDLE: begin
            case (step)
              4'd0: begin
                lead_send <= 1'b1;
                lead_type <= MSG_IDLE;
                lead_payload <= '0;
                acked <= 1'b0;
                step <= 4'd1;
              end
              4'd1: begin
                if (acked) begin
                  rx_en <= '0;
                  clkrx_en <= 1'b0;
                  lane_run <= 1'b0;
                  align_enable <= 1'b0;
                  marker_frames <= 1'b0;
                  step <= 4'd2;
                end
              end
              default: begin
                state_timer <= '0;
                if (!idle_request) begin
                  state <= RESUME;
                  step <= '0;
                end
              end
            endcase
          end

          // Wake, settle, then search outward from the kept windows
          RESUME: begin
            case (step)
              4'd0: begin
                rx_en <= '1;
                clkrx_en <= 1'b1;
                lane_run <= 1'b1;
                lead_send <= 1'b1;
                lead_type <= MSG_WAKE;
                lead_payload <= {10'd0, RESUME_PATTERN};
                select <= RESUME_PATTERN;
                acked <= 1'b0;
                counter <= '0;
                resume_words <= '0;
                counting_resume <= 1'b1;
                trip <= '0;
                resume_fallback <= 1'b0;
                marker_frames <= 1'b1;
                search_start <= 1'b1;
                align_start <= 1'b1;
                align_enable <= 1'b0;
                step <= 4'd1;
              end
              4'd1: begin
                if (lead_sent)
                  counter <= 16'(PORT_CLOCKS);
                if (lead_done)
                  trip <= counter > 16'd255 ? 8'd255 : counter[7:0];
                if (acked && counter >= settle)
                  step <= 4'd2;
              end
              4'd2, 4'd4, 4'd6: begin
                scan_start <= 1'b1;
                scan_kind <= SCAN_RESUME;
                scan_batch <= 2'(step[3:1] - 3'd1);
                scan_length <= probe_length;
                scan_guard <= probe_length - probe_check;
                case (step)
                  4'd2: scan_slots <= 8'd12;
                  4'd4: scan_slots <= half_speed ? 8'd5 : 8'd6;
                  default: scan_slots <= 8'd1;
                endcase
                step <= step + 1'b1;
              end
              4'd3: begin
                if (scan_done)
                  step <= 4'd4;
              end
              4'd5: begin
                if (scan_done)
                  step <= half_speed ? 4'd8 : 4'd6;
              end
              4'd7: begin
                if (scan_done)
                  step <= 4'd8;
              end
              default: begin
                for (int i = 0; i < LANES; i++) begin
                  if (search_ok[i]) begin
                    window_low[i] <= search_low[i];
                    window_high[i] <= search_high[i];
                    trained[i] <= middle(search_low[i], search_high[i]);
                  end
                end
                if (end_lead >= 8'(END_LEAD)) begin
                  lead_send <= 1'b1;
                  lead_type <= MSG_PATTERN_END;
                  lead_payload <= '0;
                  acked <= 1'b0;
                end
                end_sent <= end_lead >= 8'(END_LEAD);
                counter <= '0;
                resuming <= 1'b1;
                state <= ALIGN;
                state_timer <= '0;
                step <= '0;
              end
            endcase
          end

          default: begin
            state_timer <= '0;
          end
        endcase
      end
    end
  end

  // Confirm every marker one frame later at half speed. A PRBS word equal to the marker right
  // before the real one also reads as a clean marker there, one word early.
  assign align_twice = half_speed;

  // Note the marker positions in the resume search and settle the doubt with them
  assign align_resume = state == RESUME || resuming;

  assign link_up = state == ACTIVE;
  assign idle = state == IDLE && step == 4'd2;

endmodule
