// Lane repair muxes

`timescale 1ps/1fs

module repair_mux #(parameter int LANES = 17) (
  // transmit: logical words onto physical lanes
  input  logic                         tx_map_valid,
  input  logic [4:0]                   tx_map_lane,  // lane whose word the spare sends
  input  logic [LANES-2:0][15:0]       tx_logical,
  input  logic [15:0]                  tx_spare,     // the spare's own pattern when unused
  output logic [LANES-1:0][15:0]       tx_physical,
  // receive: physical words back to logical lanes
  input  logic                         rx_map_valid,
  input  logic [4:0]                   rx_map_lane,  // lane whose word comes from the spare
  input  logic [LANES-1:0][15:0]       rx_physical,
  output logic [LANES-2:0][15:0]       rx_logical
);

  always @(*) begin
    for (int i = 0; i < LANES - 1; i++)
      tx_physical[i] = tx_logical[i];
    tx_physical[LANES-1] = tx_spare;
    if (tx_map_valid && tx_map_lane < 5'(LANES - 1))
      tx_physical[LANES-1] = tx_logical[tx_map_lane[3:0]];

    for (int i = 0; i < LANES - 1; i++)
      rx_logical[i] = (rx_map_valid && rx_map_lane == 5'(i)) ? rx_physical[LANES-1]
                                                             : rx_physical[i];
  end

endmodule
