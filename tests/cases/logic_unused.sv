// Unused input for the lint check

`timescale 1ps/1fs

module logic_unused (
  input  logic a,
  input  logic b,
  output logic q
);

  assign q = a;

endmodule
