// Transmit side, following the sideband

`timescale 1ps/1fs

module tx_follower (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  // messages from the sideband port
  input  logic        message_valid,
  input  logic [3:0]  message_type,
  // Payload bits above 5 carry nothing for the sending side
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [11:0] message_payload,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic        ack_send,
  output logic [3:0]  ack_type,
  // pattern control of every lane
  output logic        drive,          // txdrv_en and fwd_en
  output logic [1:0]  select,
  output logic        half_speed,
  output logic        reseed,
  output logic        marker,
  output logic        user,
  output logic        upper_half,
  output logic        map_valid,
  output logic [4:0]  map_lane,
  output logic        sending_user
);

  localparam logic [3:0] WAKE = 4'd1;
  localparam logic [3:0] IDLE = 4'd2;
  localparam logic [3:0] PATTERN_START = 4'd3;
  localparam logic [3:0] PATTERN_END = 4'd4;
  localparam logic [3:0] REPAIR_MAP = 4'd5;

  logic [2:0] frame;
  logic       frames_on;
  logic       end_pending;
  logic       user_next;

  // Marker at frame position 0 in marker frames, and once more ahead of user data
  always @(*) begin
    marker = 1'b0;
    if (drive && !sending_user) begin
      if (end_pending && frame != 3'd0)
        marker = 1'b1;
      else if (frames_on && frame == 3'd0)
        marker = 1'b1;
    end
    user = drive && sending_user;
    user_next = drive && end_pending && frame != 3'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_send <= 1'b0;
      ack_type <= '0;
      drive <= 1'b0;
      select <= '0;
      half_speed <= 1'b0;
      reseed <= 1'b0;
      frame <= '0;
      frames_on <= 1'b0;
      end_pending <= 1'b0;
      sending_user <= 1'b0;
      upper_half <= 1'b0;
      map_valid <= 1'b0;
      map_lane <= '0;
    end else begin
      ack_send <= 1'b0;
      reseed <= 1'b0;
      frame <= frame + 1'b1;

      // Alternate the halves of a user word at half speed
      if (user)
        upper_half <= half_speed && !upper_half;
      else
        upper_half <= 1'b0;

      // Switch to user data after the marker
      if (user_next) begin
        end_pending <= 1'b0;
        sending_user <= 1'b1;
      end

      if (!enable) begin
        drive <= 1'b0;
        frames_on <= 1'b0;
        end_pending <= 1'b0;
        sending_user <= 1'b0;
      end else if (message_valid) begin
        ack_send <= 1'b1;
        ack_type <= message_type;
        case (message_type)
          // Wake starts the marker frames with the pattern that it names
          WAKE: begin
            drive <= 1'b1;
            select <= message_payload[1:0] == 2'd3 ? 2'd2 : message_payload[1:0];
            frames_on <= 1'b1;
            end_pending <= 1'b0;
            sending_user <= 1'b0;
          end
          IDLE: begin
            drive <= 1'b0;
            end_pending <= 1'b0;
            sending_user <= 1'b0;
          end
          PATTERN_START: begin
            drive <= 1'b1;
            select <= message_payload[1:0] == 2'd3 ? 2'd2 : message_payload[1:0];
            half_speed <= message_payload[2];
            frames_on <= message_payload[3];
            reseed <= 1'b1;
            end_pending <= 1'b0;
            sending_user <= 1'b0;
          end
          PATTERN_END: begin
            if (!sending_user)
              end_pending <= 1'b1;
          end
          // Commit the map at once, ahead of its ACK. The lanes carry plain PRBS in the repair
          // step, and the receiving side asks for marker frames only after the ACK.
          REPAIR_MAP: begin
            map_valid <= message_payload[5];
            map_lane <= message_payload[4:0];
          end
          default: ack_send <= 1'b0;
        endcase
      end
    end
  end

endmodule
