// Lane model test bench
`timescale 1ps/1fs

module lane_model_tb #(
  parameter real SKEW_PS = 0.0,
  parameter int  DIVIDER_PHASE = 0,
  parameter int  SEED = 3
);
  import lane_params::*;

  logic       ck250_tx = 1'b0;
  logic [7:0] ser_d = 8'h00;
  logic       tx_on = 1'b0;
  logic       clock_on = 1'b0;
  logic       rx_on = 1'b0;
  logic [6:0] code = 7'd64;
  logic [1:0] fault = 2'd0;
  wire        rck250;
  wire  [7:0] des_d;

  lane_model #(.LANE(0), .SKEW_PS(SKEW_PS), .DIVIDER_PHASE(DIVIDER_PHASE), .SEED(SEED)) lane (
    .ck250_tx(ck250_tx), .ser_d(ser_d), .tx_on(tx_on), .clock_on(clock_on), .rx_on(rx_on),
    .code(code), .fault(fault), .rck250(rck250), .des_d(des_d));

  always #2000 ck250_tx = ~ck250_tx;

  // Send PRBS7 words, d0 first, launched 200 ps after the rising edge
  int state = 'h7f;
  always @(posedge ck250_tx) begin
    logic [7:0] word;

    for (int j = 0; j < 8; j++) begin
      state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 'h7f;
      word[j] = state[0];
    end
    if (tx_on) $display("tx %.3f %02h", $realtime, ser_d);
    #200 ser_d = word;
  end

  always @(posedge rck250) $display("rx %.3f %02h", $realtime, des_d);
  initial #1 $display("offset_signs %0d %0d", int'(lane.offset_e_sign), int'(lane.offset_o_sign));
  always @(negedge rck250) $display("fall %.3f", $realtime);

  // Run the case chosen by plusargs
  initial begin
    string path;
    int    status;
    int    value;
    int    words;
    int    first;
    int    last;
    int    per_code;
    real   celsius;

    if (!$test$plusargs("noload")) begin
      if (!$value$plusargs("params=%s", path)) $fatal(1, "lane_model_tb: +params=PATH is missing");
      status = lane_params::load(path);
    end
    if ($value$plusargs("celsius=%f", celsius)) status = lane_params::set_temperature(celsius);
    if ($value$plusargs("code=%d", value)) code = value;
    if ($value$plusargs("fault=%d", value)) fault = value;
    if ($value$plusargs("band_low=%d", value)) band_low[0] = value;
    if ($value$plusargs("band_codes=%d", value)) band_codes[0] = value;
    if (!$value$plusargs("words=%d", words)) words = 200;
    if ($test$plusargs("code_x")) code = 'x;

    #10000;
    tx_on = 1'b1;
    clock_on = 1'b1;
    rx_on = 1'b1;
    $display("on %.3f", $realtime);

    // Sweep the codes, or hold one code with an optional step and clock gap
    if ($value$plusargs("sweep_first=%d", first)) begin
      if (!$value$plusargs("sweep_last=%d", last)) last = 127;
      if (!$value$plusargs("per_code=%d", per_code)) per_code = 24;
      #(400 * 4000);
      status = clear_sweep();
      sweep_recording = $test$plusargs("record");
      for (int c = first; c <= last; c++) begin
        code = c;
        $display("code %0d %.3f", c, $realtime);
        #(per_code * 4000);
      end
      sweep_recording = 1'b0;

      // Print the lane's own record of the sweep
      for (int c = first; c <= last; c++)
        for (int slicer = 0; slicer < 2; slicer++)
          if (sweep_decisions[0][slicer][c] > 0)
            $display("record %0d %0d %0d %0d %0d %0d %0d %0d %0d", c, slicer,
                     sweep_decisions[0][slicer][c], sweep_wrong[0][slicer][c], sweep_ones[0][slicer][c],
                     sweep_bit_lag[0][slicer][c], sweep_pair_lag[0][slicer][c],
                     sweep_bit_lag_moved[0][slicer][c], sweep_pair_lag_moved[0][slicer][c]);
    end else begin
      repeat (words / 2) @(posedge ck250_tx);
      if ($value$plusargs("step_to=%d", value)) begin
        #1000 code = value;
        $display("code %0d %.3f", value, $realtime);
      end
      if ($value$plusargs("gap_after=%d", value)) #(value);
      if ($value$plusargs("idle_ns=%d", value)) begin
        tx_on = 1'b0;
        clock_on = 1'b0;
        rx_on = 1'b0;
        $display("idle %.3f", $realtime);
        #(value * 1000);
        tx_on = 1'b1;
        clock_on = 1'b1;
        rx_on = 1'b1;
        $display("wake %.3f", $realtime);
      end
      if ($test$plusargs("clock_gap")) begin
        clock_on = 1'b0;
        $display("clock_off %.3f", $realtime);
        #(100 * 4000);
        clock_on = 1'b1;
        $display("clock_on %.3f", $realtime);
      end
      if ($test$plusargs("rx_gap")) begin
        rx_on = 1'b0;
        $display("rx_off %.3f", $realtime);
        #(100 * 4000);
        rx_on = 1'b1;
        $display("rx_on %.3f", $realtime);
      end
      repeat (words / 2) @(posedge ck250_tx);
    end
    $display("done %.3f", $realtime);
    $finish;
  end

endmodule
