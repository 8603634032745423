// Self-synchronising PRBS checker

`timescale 1ps/1fs

module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  select,
  input  logic        half_speed,
  input  logic        valid,
  input  logic [15:0] word,          // bit 0 received first
  input  logic [15:0] next_word,     // the word after it, looked at but not checked
  input  logic        marker_seen,   // a marker pattern lies across word and next_word
  input  logic [15:0] marker_free,   // word with the marker taken out, continued from next_word
  output logic        skip_next,     // the marker was real, so next_word is already used
  output logic        result_valid,
  output logic [4:0]  errors,        // bits of the last word that broke the sequence
  output logic        transitions    // the last word changed level at least once
);

  // history[0] is the latest bit received before this word
  logic [30:0] history;
  logic [30:0] plain_history;
  logic [30:0] free_history;
  logic [31:0] plain_wrong;
  logic [31:0] free_wrong;
  logic [15:0] toggled;
  logic        marker_real;
  logic [4:0]  count;
  logic [4:0]  width;

  // Compare every bit with the prediction from the bits before it
  function automatic logic [31:0] wrong_bits(input logic [30:0] past, input logic [31:0] bits,
                                             input logic [1:0] mode);
    logic [62:0] stream;
    logic        predicted;
    for (int j = 0; j < 31; j++)
      stream[30 - j] = past[j];
    stream[62:31] = bits;
    for (int k = 0; k < 32; k++) begin
      case (mode)
        2'd0:    predicted = stream[31 + k - 7] ^ stream[31 + k - 6];
        2'd1:    predicted = stream[31 + k - 15] ^ stream[31 + k - 14];
        default: predicted = stream[31 + k - 31] ^ stream[31 + k - 28];
      endcase
      wrong_bits[k] = predicted != stream[31 + k];
    end
  endfunction

  // History after a word of 8 or 16 bits
  function automatic logic [30:0] after(input logic [30:0] past, input logic [15:0] bits,
                                        input logic half);
    logic [46:0] stream;
    for (int j = 0; j < 31; j++)
      stream[30 - j] = past[j];
    stream[46:31] = bits;
    for (int j = 0; j < 31; j++)
      after[j] = half ? stream[38 - j] : stream[46 - j];
  endfunction

  always @(*) begin
    width = half_speed ? 5'd8 : 5'd16;

    // Take the marker as real only if the plain reading of both words breaks the sequence and
    // the word without the marker does not
    if (half_speed)
      plain_wrong = wrong_bits(history, {16'd0, next_word[7:0], word[7:0]}, select);
    else
      plain_wrong = wrong_bits(history, {next_word, word}, select);
    free_wrong = wrong_bits(history, {16'd0, marker_free}, select);
    if (half_speed)
      marker_real = marker_seen && plain_wrong[15:0] != '0 && free_wrong[7:0] == '0;
    else
      marker_real = marker_seen && plain_wrong != '0 && free_wrong[15:0] == '0;

    plain_history = after(history, word, half_speed);
    free_history = after(history, marker_free, half_speed);

    count = '0;
    for (int k = 0; k < 16; k++)
      if (k < int'(width))
        count = count + {4'd0, marker_real ? free_wrong[k] : plain_wrong[k]};

    toggled = '0;
    for (int k = 1; k < 16; k++)
      if (k < int'(width))
        toggled[k] = marker_real ? marker_free[k] != marker_free[k - 1] : word[k] != word[k - 1];
    toggled[0] = (marker_real ? marker_free[0] : word[0]) != history[0];
  end

  assign skip_next = valid && marker_real;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      result_valid <= 1'b0;
      errors <= '0;
      transitions <= 1'b0;
    end else begin
      result_valid <= valid;
      if (valid) begin
        history <= marker_real ? free_history : plain_history;
        errors <= count;
        transitions <= |toggled;
      end
    end
  end

endmodule
