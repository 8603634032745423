// Die-to-die link logic

`timescale 1ps/1fs

module bond_logic #(parameter int LANES = 17) (
  input  logic                    clk125,
  input  logic                    clk250,
  input  logic                    rst_n,
  // APB
  input  logic                    psel,
  input  logic                    penable,
  input  logic                    pwrite,
  input  logic [11:0]             paddr,
  input  logic [31:0]             pwdata,
  output logic [31:0]             prdata,
  output logic                    pready,
  output logic                    pslverr,
  // transmit pins
  output logic [LANES-1:0][7:0]   ser_d,
  output logic [LANES-1:0]        txdrv_en,
  output logic                    fwd_en,
  // receive pins
  input  logic [LANES-1:0]        rck250,
  input  logic [LANES-1:0][7:0]   des_d,
  output logic [LANES-1:0]        rx_en,
  output logic                    clkrx_en,
  output logic [LANES-1:0][6:0]   code,
  // sideband
  output logic                    sb_tx_valid,
  output logic [15:0]             sb_tx_data,
  input  logic                    sb_tx_ready,
  input  logic                    sb_rx_valid,
  input  logic [15:0]             sb_rx_data,
  // user data
  input  logic [15:0][15:0]       tx_user,
  output logic [15:0][15:0]       rx_user,
  output logic                    rx_user_valid,
  // status
  output logic                    link_up,
  output logic                    link_error,
  output logic                    irq
);

  localparam int DATA_LANES = LANES - 1;

  logic                   rst125_n;
  logic                   rst250_n;

  // Register fields
  logic                   rx_enable;
  logic                   tx_enable;
  logic                   half_speed_request;
  logic                   idle_request;
  logic [1:0]             prbs_select;
  logic                   retrain;
  logic [15:0]            settle;
  logic [7:0][15:0]       timeout;
  logic [15:0]            sb_timeout;
  logic [3:0]             sb_retries;
  logic [7:0]             sweep_check;
  logic [7:0]             sweep_settle;
  logic [3:0]             scan_delay;

  // Sideband
  logic                   lead_send;
  logic                   lead_cancel;
  logic [3:0]             lead_type;
  logic [11:0]            lead_payload;
  logic                   lead_sent;
  logic                   lead_done;
  logic                   lead_failed;
  logic                   message_valid;
  logic [3:0]             message_type;
  logic [11:0]            message_payload;
  logic                   ack_send;
  logic [3:0]             ack_type;

  // Transmit side
  logic                   drive;
  logic [1:0]             tx_select;
  logic                   tx_half_speed;
  logic                   reseed;
  logic                   send_marker;
  logic                   send_user;
  logic                   upper_half;
  logic                   tx_map_valid;
  logic [4:0]             tx_map_lane;
  logic                   sending_user;
  logic [DATA_LANES-1:0][15:0] tx_logical;
  logic [15:0]            tx_spare;
  wire  [LANES-1:0][15:0] tx_words;
  logic [LANES-1:0][15:0] tx_physical;
  logic                   word_toggle;

  // Receive side
  logic                   lane_run;
  logic [LANES-1:0]       choice;
  logic                   rx_half_speed;
  logic [1:0]             rx_select;
  logic                   marker_frames;
  logic [LANES-1:0]       used;
  logic                   rx_map_valid;
  logic [4:0]             rx_map_lane;
  logic [LANES-1:0]       stall;
  logic [LANES-1:0][3:0]  slip;
  wire  [LANES-1:0]       word_valid;
  wire  [LANES-1:0][15:0] word;
  wire  [LANES-1:0]       is_marker;
  wire  [LANES-1:0]       marker_hit;
  wire  [LANES-1:0][3:0]  marker_slip;
  wire  [LANES-1:0]       result_valid;
  wire  [LANES-1:0][4:0]  errors;
  wire  [LANES-1:0]       transitions;
  wire  [LANES-1:0]       other_errors;
  wire  [LANES-1:0]       other_transitions;
  wire  [LANES-1:0]       moved;
  wire  [LANES-1:0]       fifo_error;
  wire  [LANES-1:0]       marker_real;
  logic [LANES-1:0]       marker_checked;
  logic                   align_start;
  logic                   align_enable;
  logic                   align_apply;
  logic                   align_twice;
  logic                   align_resume;
  logic                   align_done;
  logic                   align_confirmed;
  logic [2:0]             frame_position;
  logic [DATA_LANES-1:0][15:0] rx_logical;
  logic [DATA_LANES-1:0][7:0]  low_half;
  logic                   upper_next;
  logic                   all_valid;

  // Status
  logic [3:0]             state;
  logic                   rx_link_up;
  logic [7:0]             error_code;
  logic                   idle;
  logic [LANES-1:0][6:0]  window_low;
  logic [LANES-1:0][6:0]  window_high;
  logic [LANES-1:0][15:0] lane_errors;
  logic [15:0]            resume_words;
  logic                   resume_fallback;

  // Release the reset in each clock
  reset_sync reset125 (.clk(clk125), .arst_n(rst_n), .rst_n(rst125_n));
  reset_sync reset250 (.clk(clk250), .arst_n(rst_n), .rst_n(rst250_n));

  apb_regs #(.LANES(LANES)) regs (
    .clk(clk125),
    .rst_n(rst125_n),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .pslverr(pslverr),
    .rx_enable(rx_enable),
    .tx_enable(tx_enable),
    .half_speed(half_speed_request),
    .idle_request(idle_request),
    .prbs_select(prbs_select),
    .retrain(retrain),
    .settle(settle),
    .timeout(timeout),
    .sb_timeout(sb_timeout),
    .sb_retries(sb_retries),
    .sweep_check(sweep_check),
    .sweep_settle(sweep_settle),
    .scan_delay(scan_delay),
    .state(state),
    .link_up(link_up),
    .link_error(link_error),
    .idle(idle),
    .error_code(error_code),
    .rx_map_valid(rx_map_valid),
    .rx_map_lane(rx_map_lane),
    .tx_map_valid(tx_map_valid),
    .tx_map_lane(tx_map_lane),
    .code(code),
    .window_low(window_low),
    .window_high(window_high),
    .choice(choice),
    .slip(slip),
    .lane_errors(lane_errors),
    .resume_words(resume_words),
    .resume_fallback(resume_fallback),
    .irq(irq)
  );

  sideband_port sideband (
    .clk(clk125),
    .rst_n(rst125_n),
    .ack_timeout(sb_timeout),
    .retries(sb_retries),
    .lead_send(lead_send),
    .lead_cancel(lead_cancel),
    .lead_type(lead_type),
    .lead_payload(lead_payload),
    .lead_sent(lead_sent),
    .lead_done(lead_done),
    .lead_failed(lead_failed),
    .message_valid(message_valid),
    .message_type(message_type),
    .message_payload(message_payload),
    .ack_send(ack_send),
    .ack_type(ack_type),
    .sb_tx_valid(sb_tx_valid),
    .sb_tx_data(sb_tx_data),
    .sb_tx_ready(sb_tx_ready),
    .sb_rx_valid(sb_rx_valid),
    .sb_rx_data(sb_rx_data)
  );

  // Transmit side
  tx_follower follower (
    .clk(clk125),
    .rst_n(rst125_n),
    .enable(tx_enable),
    .message_valid(message_valid),
    .message_type(message_type),
    .message_payload(message_payload),
    .ack_send(ack_send),
    .ack_type(ack_type),
    .drive(drive),
    .select(tx_select),
    .half_speed(tx_half_speed),
    .reseed(reseed),
    .marker(send_marker),
    .user(send_user),
    .upper_half(upper_half),
    .map_valid(tx_map_valid),
    .map_lane(tx_map_lane),
    .sending_user(sending_user)
  );

  for (genvar i = 0; i < DATA_LANES; i++) begin : tx_word
    tx_lane #(.SEED(31'((i + 1) * 2621))) lane (
      .clk(clk125),
      .rst_n(rst125_n),
      .send(drive),
      .select(tx_select),
      .half_speed(tx_half_speed),
      .reseed(reseed),
      .marker(send_marker),
      .user(send_user),
      .upper_half(upper_half),
      .user_word(tx_user[i]),
      .word(tx_words[i])
    );
  end

  tx_lane #(.SEED(31'(LANES * 2621))) tx_spare_word (
    .clk(clk125),
    .rst_n(rst125_n),
    .send(drive),
    .select(tx_select),
    .half_speed(tx_half_speed),
    .reseed(reseed),
    .marker(send_marker),
    .user(1'b0),
    .upper_half(1'b0),
    .user_word(16'd0),
    .word(tx_words[LANES-1])
  );

  assign tx_logical = tx_words[DATA_LANES-1:0];
  assign tx_spare = tx_words[LANES-1];

  repair_mux #(.LANES(LANES)) repair (
    .tx_map_valid(tx_map_valid),
    .tx_map_lane(tx_map_lane),
    .tx_logical(tx_logical),
    .tx_spare(tx_spare),
    .tx_physical(tx_physical),
    .rx_map_valid(rx_map_valid),
    .rx_map_lane(rx_map_lane),
    .rx_physical(word),
    .rx_logical(rx_logical)
  );

  // Mark the word clocks for the gearboxes
  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n)
      word_toggle <= 1'b0;
    else
      word_toggle <= !word_toggle;
  end

  for (genvar i = 0; i < LANES; i++) begin : gearbox
    tx_gearbox lane (
      .clk250(clk250),
      .rst_n(rst250_n),
      .word_toggle(word_toggle),
      .word(tx_physical[i]),
      .ser_d(ser_d[i])
    );
  end

  assign txdrv_en = {LANES{drive}};
  assign fwd_en = drive;

  // Receive side
  for (genvar i = 0; i < LANES; i++) begin : rx
    rx_lane lane (
      .rck(rck250[i]),
      .des_d(des_d[i]),
      .clk(clk125),
      .rst_n(rst125_n),
      .run(lane_run),
      .stall(stall[i]),
      .half_speed(rx_half_speed),
      .select(rx_select),
      .choice(choice[i]),
      .slip(slip[i]),
      .marker_frames(marker_frames),
      .word_valid(word_valid[i]),
      .word(word[i]),
      .is_marker(is_marker[i]),
      .marker_hit(marker_hit[i]),
      .marker_slip(marker_slip[i]),
      .marker_real(marker_real[i]),
      .result_valid(result_valid[i]),
      .errors(errors[i]),
      .transitions(transitions[i]),
      .other_errors(other_errors[i]),
      .other_transitions(other_transitions[i]),
      .moved(moved[i]),
      .fifo_error(fifo_error[i])
    );
  end

  word_align #(.LANES(LANES)) align (
    .clk(clk125),
    .rst_n(rst125_n),
    .start(align_start),
    .enable(align_enable),
    .apply(align_apply),
    .used(used),
    .word_valid(word_valid),
    .marker_hit(marker_hit),
    .marker_slip(marker_slip),
    .marker_checked(marker_checked),
    .twice(align_twice),
    .resume(align_resume),
    .slip(slip),
    .stall(stall),
    .done(align_done),
    .all_confirmed(align_confirmed),
    .frame_position(frame_position)
  );

  sequencer #(.LANES(LANES)) control (
    .clk(clk125),
    .rst_n(rst125_n),
    .rx_enable(rx_enable),
    .half_speed_request(half_speed_request),
    .prbs_request(prbs_select),
    .idle_request(idle_request),
    .retrain(retrain),
    .settle(settle),
    .timeout(timeout),
    .sweep_check(sweep_check),
    .sweep_settle(sweep_settle),
    .scan_delay(scan_delay),
    .lead_send(lead_send),
    .lead_cancel(lead_cancel),
    .lead_type(lead_type),
    .lead_payload(lead_payload),
    .lead_sent(lead_sent),
    .lead_done(lead_done),
    .lead_failed(lead_failed),
    .moved(moved),
    .result_valid(result_valid),
    .errors(errors),
    .transitions(transitions),
    .other_errors(other_errors),
    .other_transitions(other_transitions),
    .word_valid(word_valid),
    .is_marker(is_marker),
    .fifo_error(fifo_error),
    .align_start(align_start),
    .align_enable(align_enable),
    .align_apply(align_apply),
    .align_twice(align_twice),
    .align_resume(align_resume),
    .align_done(align_done),
    .align_confirmed(align_confirmed),
    .frame_position(frame_position),
    .rx_en(rx_en),
    .clkrx_en(clkrx_en),
    .lane_run(lane_run),
    .code(code),
    .choice(choice),
    .half_speed(rx_half_speed),
    .select(rx_select),
    .marker_frames(marker_frames),
    .used(used),
    .map_valid(rx_map_valid),
    .map_lane(rx_map_lane),
    .state(state),
    .link_up(rx_link_up),
    .link_error(link_error),
    .error_code(error_code),
    .idle(idle),
    .window_low(window_low),
    .window_high(window_high),
    .lane_errors(lane_errors),
    .resume_words(resume_words),
    .resume_fallback(resume_fallback)
  );

  // A marker counts when the checker took it out and the words around it checked clean
  always @(*) begin
    for (int i = 0; i < LANES; i++)
      marker_checked[i] = marker_real[i] && result_valid[i] && errors[i] == '0;
  end

  // User words, two word clocks each at half speed
  assign all_valid = (word_valid & used) == used;

  always_ff @(posedge clk125 or negedge rst125_n) begin
    if (!rst125_n) begin
      upper_next <= 1'b0;
      low_half <= '0;
    end else if (!rx_link_up) begin
      upper_next <= 1'b0;
    end else if (all_valid && rx_half_speed) begin
      upper_next <= !upper_next;
      for (int i = 0; i < DATA_LANES; i++)
        low_half[i] <= 8'(rx_logical[i]);
    end
  end

  always @(*) begin
    for (int i = 0; i < DATA_LANES; i++)
      rx_user[i] = rx_half_speed ? {8'(rx_logical[i]), low_half[i]} : rx_logical[i];
    rx_user_valid = rx_link_up && all_valid && (!rx_half_speed || upper_next);
  end

  assign link_up = rx_link_up || sending_user;

endmodule
