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

  // Bits before this word in arrival order, history[30] the latest. Whole-word shifts keep the
  // checker free of bit loops, which Verilator would unroll in every lane.
  logic [30:0] history;
  logic [30:0] plain_history;
  logic [30:0] free_history;
  logic [31:0] plain_wrong;
  logic [15:0] free_wrong;
  logic [15:0] toggled;
  logic [15:0] in_word;
  logic [15:0] counted;
  logic [15:0] checked_word;
  logic        marker_real;
  logic [4:0]  count;

  // Compare every bit with the prediction from the bits before it
  function automatic logic [31:0] wrong_bits(input logic [30:0] past, input logic [31:0] bits,
                                             input logic [1:0] mode);
    logic [62:0] stream;
    logic [31:0] predicted;
    stream = {bits, past};
    case (mode)
      2'd0:    predicted = 32'(stream >> 24) ^ 32'(stream >> 25);
      2'd1:    predicted = 32'(stream >> 16) ^ 32'(stream >> 17);
      default: predicted = 32'(stream) ^ 32'(stream >> 3);
    endcase
    return predicted ^ bits;
  endfunction

  // History after a word of 8 or 16 bits
  function automatic logic [30:0] after(input logic [30:0] past, input logic [15:0] bits,
                                        input logic half);
    return half ? 31'({bits, past} >> 8) : 31'({bits, past} >> 16);
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] value);
    logic [4:0] total;
    total = '0;
    for (int k = 0; k < 16; k++)
      total = total + {4'd0, value[k]};
    return total;
  endfunction

  always @(*) begin
    in_word = half_speed ? 16'h00FF : 16'hFFFF;

    // Take the marker as real only if the plain reading of both words breaks the sequence and
    // the word without the marker does not
    if (half_speed)
      plain_wrong = wrong_bits(history, {16'd0, next_word[7:0], word[7:0]}, select);
    else
      plain_wrong = wrong_bits(history, {next_word, word}, select);
    free_wrong = 16'(wrong_bits(history, {16'd0, marker_free}, select));
    if (half_speed)
      marker_real = marker_seen && plain_wrong[15:0] != '0 && free_wrong[7:0] == '0;
    else
      marker_real = marker_seen && plain_wrong != '0 && free_wrong[15:0] == '0;

    plain_history = after(history, word, half_speed);
    free_history = after(history, marker_free, half_speed);

    counted = (marker_real ? free_wrong : plain_wrong[15:0]) & in_word;
    count = ones(counted);

    checked_word = marker_real ? marker_free : word;
    toggled = (checked_word ^ {checked_word[14:0], history[30]}) & in_word;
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
