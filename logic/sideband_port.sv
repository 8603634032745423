// Sideband message port

`timescale 1ps/1fs

module sideband_port (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] ack_timeout,
  input  logic [3:0]  retries,
  // leading side: one message at a time, acknowledged
  input  logic        lead_send,
  input  logic        lead_cancel,
  input  logic [3:0]  lead_type,
  input  logic [11:0] lead_payload,
  output logic        lead_sent,
  output logic        lead_done,
  output logic        lead_failed,
  // following side: messages in, acknowledgements out
  output logic        message_valid,
  output logic [3:0]  message_type,
  output logic [11:0] message_payload,
  input  logic        ack_send,
  input  logic [3:0]  ack_type,
  // sideband
  output logic        sb_tx_valid,
  output logic [15:0] sb_tx_data,
  input  logic        sb_tx_ready,
  input  logic        sb_rx_valid,
  input  logic [15:0] sb_rx_data
);

  localparam logic [3:0] ACK = 4'd6;

  logic        ack_pending;
  logic [3:0]  ack_pending_type;
  logic        lead_pending;
  logic        lead_waiting;
  logic        sending_lead;
  logic [3:0]  held_type;
  logic [11:0] held_payload;
  logic [15:0] timer;
  logic [3:0]  tries;
  logic        stale;
  logic [3:0]  stale_type;
  logic        taken;
  logic        ack_in;
  logic        lead_out;

  assign taken = sb_tx_valid && sb_tx_ready;
  assign ack_in = sb_rx_valid && sb_rx_data[15:12] == ACK;

  // The held message, first or resent, leaves in this word clock
  assign lead_sent = taken && sending_lead && !lead_send && !lead_cancel;

  // The held message is with the sideband or the partner, and its ACK has not come
  assign lead_out = (lead_waiting && !(ack_in && sb_rx_data[3:0] == held_type))
                    || (sb_tx_valid && sending_lead);

  // Decode received messages
  assign message_valid = sb_rx_valid && sb_rx_data[15:12] != ACK;
  assign message_type = sb_rx_data[15:12];
  assign message_payload = sb_rx_data[11:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_pending <= 1'b0;
      ack_pending_type <= '0;
      lead_pending <= 1'b0;
      lead_waiting <= 1'b0;
      sending_lead <= 1'b0;
      held_type <= '0;
      held_payload <= '0;
      timer <= '0;
      tries <= '0;
      stale <= 1'b0;
      stale_type <= '0;
      lead_done <= 1'b0;
      lead_failed <= 1'b0;
      sb_tx_valid <= 1'b0;
      sb_tx_data <= '0;
    end else begin
      lead_done <= 1'b0;
      lead_failed <= 1'b0;

      // Queue an acknowledgement
      if (ack_send) begin
        ack_pending <= 1'b1;
        ack_pending_type <= ack_type;
      end

      // Keep the type of a message given up after it went out. Its ACK still comes and must not
      // be taken for the next message's, so the next message waits for it or for the time-out.
      if ((lead_send || lead_cancel) && lead_out) begin
        stale <= 1'b1;
        stale_type <= held_type;
        timer <= '0;
      end else if (stale) begin
        if (ack_in && sb_rx_data[3:0] == stale_type)
          stale <= 1'b0;
        else if (timer >= ack_timeout)
          stale <= 1'b0;
        else if (!sb_tx_valid)
          timer <= timer + 1'b1;
      end

      // Take a new leading message
      if (lead_send) begin
        lead_pending <= 1'b1;
        lead_waiting <= 1'b0;
        held_type <= lead_type;
        held_payload <= lead_payload;
        tries <= '0;
      end else if (lead_cancel) begin
        lead_pending <= 1'b0;
        lead_waiting <= 1'b0;
      end

      // Count the wait for the acknowledgement, resend or give up
      if (lead_waiting && !lead_send && !lead_cancel) begin
        if (ack_in && sb_rx_data[3:0] == held_type) begin
          lead_waiting <= 1'b0;
          lead_done <= 1'b1;
        end else if (timer >= ack_timeout) begin
          lead_waiting <= 1'b0;
          if (tries < retries) begin
            tries <= tries + 1'b1;
            lead_pending <= 1'b1;
          end else begin
            lead_failed <= 1'b1;
          end
        end else begin
          timer <= timer + 1'b1;
        end
      end

      // A message given up while the sideband holds it no longer stands for the held one
      if (lead_send || lead_cancel)
        sending_lead <= 1'b0;

      // Hand the next message to the sideband, acknowledgements first
      if (taken) begin
        sb_tx_valid <= 1'b0;
        if (sending_lead && !lead_send && !lead_cancel) begin
          lead_pending <= 1'b0;
          lead_waiting <= 1'b1;
          timer <= '0;
        end
      end else if (!sb_tx_valid) begin
        if (ack_pending && !ack_send) begin
          sb_tx_valid <= 1'b1;
          sb_tx_data <= {ACK, 8'd0, ack_pending_type};
          sending_lead <= 1'b0;
          ack_pending <= 1'b0;
        end else if (lead_pending && !lead_send && !lead_cancel && !stale) begin
          sb_tx_valid <= 1'b1;
          sb_tx_data <= {held_type, held_payload};
          sending_lead <= 1'b1;
        end
      end
    end
  end

endmodule
