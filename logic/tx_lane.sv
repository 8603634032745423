// Transmit word of one lane

`timescale 1ps/1fs

module tx_lane #(parameter logic [30:0] SEED = 31'h0000_0001) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        send,          // enables up, drive the pattern
  input  logic [1:0]  select,
  input  logic        half_speed,
  input  logic        reseed,
  input  logic        marker,        // send the marker word
  input  logic        user,          // send user data
  input  logic        upper_half,    // half speed: this word carries bits 8..15 of the user word
  input  logic [15:0] user_word,
  output logic [15:0] word
);

  logic [15:0] prbs;
  logic [7:0]  half_bits;
  logic [15:0] next_word;
  logic [7:0]  upper_held;

  prbs_gen #(.SEED(SEED)) generator (
    .clk(clk),
    .rst_n(rst_n),
    .select(select),
    .half_speed(half_speed),
    .reseed(reseed),
    .advance(send && !marker && !user),
    .bits(prbs)
  );

  // Pick the new bits of this word
  always @(*) begin
    if (marker)
      half_bits = 8'h0F;
    else if (user)
      half_bits = upper_half ? upper_held : user_word[7:0];
    else
      half_bits = prbs[7:0];

    if (!half_speed) begin
      if (marker)
        next_word = 16'h00FF;
      else if (user)
        next_word = user_word;
      else
        next_word = prbs;
    end else begin
      for (int i = 0; i < 8; i++) begin
        next_word[2 * i] = half_bits[i];
        next_word[2 * i + 1] = half_bits[i];
      end
    end

    if (!send)
      next_word = '0;
  end

  // Hold the upper half of a user word for the second word clock at half speed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      upper_held <= '0;
    end else begin
      word <= next_word;
      if (user && !upper_half)
        upper_held <= user_word[15:8];
    end
  end

endmodule
