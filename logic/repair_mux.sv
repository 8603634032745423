// Lane repair muxes

`timescale 1ps/1fs

module repair_mux #(parameter int LANES = 17) (
  input  logic                         map_valid,
  input  logic [4:0]                   map_lane,     // physical lane replaced by the spare
  // transmit: logical words onto physical lanes
  input  logic [LANES-2:0][15:0]       tx_logical,
  input  logic [15:0]                  tx_spare,     // the spare's own pattern when unused
  output logic [LANES-1:0][15:0]       tx_physical,
  // receive: physical words back to logical lanes
  input  logic [LANES-1:0][15:0]       rx_physical,
  output logic [LANES-2:0][15:0]       rx_logical
);

  always @(*) begin
    for (int i = 0; i < LANES - 1; i++)
      tx_physical[i] = tx_logical[i];
    tx_physical[LANES-1] = tx_spare;
    if (map_valid && map_lane < 5'(LANES - 1))
      tx_physical[LANES-1] = tx_logical[map_lane[3:0]];

    for (int i = 0; i < LANES - 1; i++)
      rx_logical[i] = (map_valid && map_lane == 5'(i)) ? rx_physical[LANES-1] : rx_physical[i];
  end

endmodule
