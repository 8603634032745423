// PRBS word generator

`timescale 1ps/1fs

module prbs_gen #(parameter logic [30:0] SEED = 31'h0000_0001) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  select,       // 0 PRBS7, 1 PRBS15, 2 PRBS31
  input  logic        half_speed,   // 8 new bits a word
  input  logic        reseed,
  input  logic        advance,
  output logic [15:0] bits          // next bits, bit 0 sent first
);

  logic [30:0] state;
  logic [30:0] state_after_8;
  logic [30:0] state_after_16;

  // Step the Fibonacci register once per bit
  function automatic logic [30:0] step(input logic [30:0] s, input logic [1:0] mode);
    logic b;
    case (mode)
      2'd0:    b = s[6] ^ s[5];
      2'd1:    b = s[14] ^ s[13];
      default: b = s[30] ^ s[27];
    endcase

    // Leave the all-zero state, which a mode change can land in
    if ((mode == 2'd0 && s[6:0] == '0) || (mode == 2'd1 && s[14:0] == '0) || s == '0)
      b = 1'b1;

    return {s[29:0], b};
  endfunction

  always @(*) begin
    logic [30:0] s;
    s = state;
    state_after_8 = state;
    for (int k = 0; k < 16; k++) begin
      s = step(s, select);
      bits[k] = s[0];
      if (k == 7)
        state_after_8 = s;
    end
    state_after_16 = s;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (reseed)
      state <= SEED;
    else if (advance)
      state <= half_speed ? state_after_8 : state_after_16;
  end

endmodule
