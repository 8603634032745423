// Word clocks of one die
`timescale 1ps/1fs

module die_clocks #(
  parameter real PHASE_PS = 0.0
) (
  output logic clk125,
  output logic clk250
);
  localparam real HALF_PERIOD_PS = 2000.0;
  localparam real PI = 3.14159265358979;

  real wander_ps = 0.0;
  real wander_period_ps = 1.0e8;
  real wander_start_ps = 0.0;
  real wander_base_ps = 0.0;
  real edge_ps;
  longint unsigned edges = 0;

  function automatic real phase_at(input real nominal_ps);
    return PHASE_PS + wander_base_ps +
           wander_ps * $sin(2.0 * PI * (nominal_ps - wander_start_ps) / wander_period_ps);
  endfunction

  // Start a sinusoidal phase wander from the present phase
  task automatic set_wander(input real amplitude_ps, input real period_ps);
    real nominal_ps;

    nominal_ps = (edges + 1) * HALF_PERIOD_PS;
    wander_base_ps = phase_at(nominal_ps) - PHASE_PS;
    wander_ps = amplitude_ps;
    wander_period_ps = period_ps;
    wander_start_ps = nominal_ps;
  endtask

  // Toggle both clocks from one process
  // clk125 changes in the same time step as the clk250 rising edge, so logic clocked on either
  // sees the other's old value, as the shared divider of a die gives it.
  initial begin
    clk125 = 1'b0;
    clk250 = 1'b0;
    forever begin
      edges = edges + 1;
      edge_ps = edges * HALF_PERIOD_PS + phase_at(edges * HALF_PERIOD_PS);
      #(edge_ps - $realtime);
      clk250 = ~clk250;
      if (edges % 2 == 1) clk125 = ~clk125;
    end
  end
endmodule
