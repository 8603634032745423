// One direction of the sideband between the dies
`timescale 1ps/1fs

module sideband_channel #(
  parameter string NAME = "sideband"
) (
  input  logic        tx_clk,
  input  logic        tx_valid,
  input  logic [15:0] tx_data,
  output logic        tx_ready,
  input  logic        rx_clk,
  output logic        rx_valid,
  output logic [15:0] rx_data
);
  localparam int MAX_LATENCY = 16;

  int latency = MAX_LATENCY;
  int drop_type = 0;
  int drop_nth = 0;

  int unsigned taken = 0;
  int unsigned delivered = 0;
  int unsigned type_count[16];
  int unsigned dropped = 0;
  real last_drop_ps = 0.0;
  int waited = 0;
  bit unknown_seen = 1'b0;
  logic [15:0] message = '0;
  bit drop_message = 1'b0;

  // Set the latency and the dropped message
  // drop_type 0 drops nothing; drop_nth 0 drops every message of drop_type, N the Nth alone.
  task automatic configure(input int word_clocks, input int type_dropped, input int nth);
    if (word_clocks < 1 || word_clocks > MAX_LATENCY)
      $fatal(1, "%s: latency %0d outside 1 to %0d", NAME, word_clocks, MAX_LATENCY);
    latency = word_clocks;
    drop_type = type_dropped;
    drop_nth = nth;
  endtask

  function automatic string type_name(input logic [3:0] kind);
    case (kind)
      4'd1: return "WAKE";
      4'd2: return "IDLE";
      4'd3: return "PATTERN_START";
      4'd4: return "PATTERN_END";
      4'd5: return "REPAIR_MAP";
      4'd6: return "ACK";
      default: return "UNKNOWN";
    endcase
  endfunction

  initial begin
    foreach (type_count[i]) type_count[i] = 0;
    rx_valid = 1'b0;
    rx_data = '0;
  end

  assign tx_ready = (taken == delivered);

  // Take one message
  always @(posedge tx_clk) begin
    if (tx_valid === 1'b1 && taken == delivered) begin
      type_count[tx_data[15:12]]++;
      drop_message = drop_type != 0 && tx_data[15:12] == drop_type[3:0] &&
                     (drop_nth == 0 || type_count[tx_data[15:12]] == drop_nth);
      message = tx_data;
      if (drop_message) begin
        dropped++;
        last_drop_ps = $realtime;
      end
      if (drop_message)
        $display("%s: %s 0x%03h dropped at %0.1f ns", NAME, type_name(tx_data[15:12]), tx_data[11:0],
                 $realtime / 1000.0);
      else
        $display("%s: %s 0x%03h at %0.1f ns", NAME, type_name(tx_data[15:12]), tx_data[11:0],
                 $realtime / 1000.0);
      taken <= taken + 1;
    end else if (tx_valid !== 1'b0 && tx_valid !== 1'b1 && !unknown_seen) begin
      unknown_seen = 1'b1;
      $display("%s: tx_valid unknown at %0.1f ns", NAME, $realtime / 1000.0);
    end
  end

  // Deliver it after the latency as a one-clock pulse
  always @(posedge rx_clk) begin
    rx_valid <= 1'b0;
    if (taken != delivered) begin
      if (waited + 1 >= latency) begin
        rx_valid <= !drop_message;
        rx_data <= message;
        delivered <= delivered + 1;
        waited <= 0;
      end else begin
        waited <= waited + 1;
      end
    end
  end
endmodule
