// Tiny bench for the runner's tests
`timescale 1ps/1fs

module tiny_tb;
  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "pass";
    $display("check first: ok, always");
    if (mode == "crash") $fatal(1, "stopped on purpose");
    if (mode == "assert") $error("assertion on purpose");
    if (mode == "garbled") $display("count_words = %d", 4'bx01x);
    else $display("count_words = %0d", 12);
    if (mode == "fail") begin
      $display("check second: FAIL, on purpose");
      $display("case tiny: FAIL 1 checks, first second");
    end else if (mode != "silent") begin
      $display("case tiny: PASS");
    end
    $finish(0);
  end
endmodule
