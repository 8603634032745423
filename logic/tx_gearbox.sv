// Word to byte gearbox into clk250

`timescale 1ps/1fs

module tx_gearbox (
  input  logic        clk250,
  input  logic        rst_n,        // synchronous to clk250
  input  logic        word_toggle,  // clk125 flop that flips every word clock
  input  logic [15:0] word,         // clk125 flop
  output logic [7:0]  ser_d
);

  logic toggle_seen;

  // The clk250 edge between two clk125 edges sees the toggle changed and sends the low byte.
  // Both inputs are clk125 flops sampled one clk250 period or more after they change.
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      ser_d <= '0;
    end else begin
      toggle_seen <= word_toggle;
      ser_d <= (word_toggle != toggle_seen) ? word[7:0] : word[15:8];
    end
  end

endmodule
