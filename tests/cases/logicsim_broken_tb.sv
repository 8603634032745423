// Bench with a syntax error for the runner's tests
`timescale 1ps/1fs

module broken_tb;
  initial begin
    $display("case broken: PASS")
  end
endmodule
