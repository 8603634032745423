// Latch for the synthesis check

`timescale 1ps/1fs

module logic_latch (
  input  logic enable,
  input  logic d,
  output logic q
);

  always_latch begin
    if (enable)
      q = d;
  end

endmodule
