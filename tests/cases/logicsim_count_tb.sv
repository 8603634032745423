// Bench with one parameter for the build cache's tests
`timescale 1ps/1fs

module count_tb #(parameter int WORDS = 12);
  initial begin
    $display("count_words = %0d", WORDS);
    $display("case count: PASS");
    $finish(0);
  end
endmodule
