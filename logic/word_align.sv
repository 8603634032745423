// Word alignment across lanes

`timescale 1ps/1fs

module word_align #(parameter int LANES = 17) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  enable,
  input  logic                  apply,          // slips and stalls may change the words now
  input  logic                  twice,          // find each marker twice, one frame apart
  input  logic                  resume,         // note the marker positions before the alignment, use them in it
  input  logic [LANES-1:0]      used,
  input  logic [LANES-1:0]      word_valid,
  input  logic [LANES-1:0]      marker_hit,
  input  logic [LANES-1:0][3:0] marker_slip,
  input  logic [LANES-1:0]      marker_checked, // the PRBS around the marker checked without error
  output logic [LANES-1:0][3:0] slip,
  output logic [LANES-1:0]      stall,
  output logic                  done,
  output logic                  all_confirmed,  // every used lane has its marker
  output logic [2:0]            frame_position  // 0 in the word clocks that carry frame markers
);

  // Marker frames repeat every 8 words
  logic [2:0]            cycle;
  logic [LANES-1:0]      seen;
  logic [LANES-1:0]      confirmed;
  logic [LANES-1:0]      late;
  logic [LANES-1:0][3:0] first_slip;
  logic [LANES-1:0][2:0] since;
  logic [LANES-1:0][2:0] phase;
  logic [LANES-1:0][2:0] to_stall;
  logic [LANES-1:0][2:0] stall_need;
  logic [2:0]            frame_start;
  logic [2:0]            reference;
  logic signed [3:0]     latest;
  logic                  stalling;
  logic [LANES-1:0]      heard;
  logic [LANES-1:0]      known;
  logic [LANES-1:0][5:0] heard_position;
  logic [LANES-1:0][5:0] known_position;
  logic [LANES-1:0][5:0] marker_at;

  // Bit of the frame at half speed, 8 words of 8 bits
  function automatic logic [5:0] position(input logic [2:0] word_cycle, input logic [2:0] bit_slip);
    return {word_cycle, bit_slip};
  endfunction

  function automatic logic signed [5:0] distance(input logic [5:0] to, input logic [5:0] from);
    return signed'(to - from);
  endfunction

  // Delay every lane to the latest one, phases taken within half a frame
  always @(*) begin
    logic signed [3:0] offset;
    reference = '0;
    for (int i = LANES - 1; i >= 0; i--)
      if (used[i])
        reference = phase[i];

    latest = -4'sd4;
    for (int i = 0; i < LANES; i++) begin
      offset = 4'(signed'({1'b0, phase[i] - reference}));
      if (offset > 4'sd3)
        offset = offset - 4'sd8;
      if (used[i] && offset > latest)
        latest = offset;
    end

    for (int i = 0; i < LANES; i++) begin
      offset = 4'(signed'({1'b0, phase[i] - reference}));
      if (offset > 4'sd3)
        offset = offset - 4'sd8;
      stall_need[i] = used[i] ? 3'(latest - offset) : 3'd0;
    end

    all_confirmed = (confirmed & used) == used;
  end

  // Position in the frame of each lane's marker
  always @(*) begin
    for (int i = 0; i < LANES; i++)
      marker_at[i] = position(cycle, 3'(marker_slip[i]));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      seen <= '0;
      confirmed <= '0;
      late <= '0;
      first_slip <= '0;
      since <= '0;
      phase <= '0;
      to_stall <= '0;
      slip <= '0;
      stalling <= 1'b0;
      done <= 1'b0;
      frame_start <= '0;
      heard <= '0;
      known <= '0;
      heard_position <= '0;
      known_position <= '0;
    end else begin
      cycle <= cycle + 1'b1;

      // Note the marker positions on resume until the alignment starts. A position counts once two
      // checked markers in a row agree within 2 bits, because a PRBS word equal to the marker lies
      // a whole word early and seldom in two frames in a row (never at PRBS7).
      if (resume && start && !enable) begin
        heard <= '0;
        known <= '0;
      end else if (resume && !enable) begin
        for (int i = 0; i < LANES; i++) begin
          if (word_valid[i] && marker_hit[i] && marker_checked[i]) begin
            heard[i] <= 1'b1;
            heard_position[i] <= marker_at[i];
            if (heard[i] && distance(marker_at[i], heard_position[i]) >= -6'sd2
                && distance(marker_at[i], heard_position[i]) <= 6'sd2) begin
              known[i] <= 1'b1;
              known_position[i] <= marker_at[i];
            end
          end
        end
      end

      if (start) begin
        slip <= '0;
        seen <= '0;
        confirmed <= '0;
        late <= '0;
        to_stall <= '0;
        stalling <= 1'b0;
        done <= 1'b0;
      end else if (enable && !done) begin
        // Find a checked marker, at half speed the same slip again one frame later
        for (int i = 0; i < LANES; i++) begin
          if (word_valid[i] && !confirmed[i]) begin
            if (!seen[i]) begin
              if (marker_hit[i] && marker_checked[i]) begin
                seen[i] <= 1'b1;
                late[i] <= 1'b0;
                first_slip[i] <= marker_slip[i];
                since[i] <= '0;
                if (!twice) begin
                  confirmed[i] <= 1'b1;
                  phase[i] <= cycle;
                end else if (resume && known[i]) begin
                  // A marker between 5 and 12 bits before the noted position is the PRBS word
                  // before the real marker, which then follows one word later at the same slip
                  confirmed[i] <= 1'b1;
                  if (distance(marker_at[i], known_position[i]) >= -6'sd12
                      && distance(marker_at[i], known_position[i]) <= -6'sd5)
                    phase[i] <= cycle + 1'b1;
                  else
                    phase[i] <= cycle;
                end
              end
            end else if (since[i] == 3'd7) begin
              // A first marker one word early was a PRBS word equal to the marker, so the same
              // slip one word later confirms the real one
              if (marker_hit[i] && marker_checked[i] && marker_slip[i] == first_slip[i]) begin
                confirmed[i] <= 1'b1;
                phase[i] <= cycle;
              end else if (marker_hit[i] && marker_checked[i]) begin
                first_slip[i] <= marker_slip[i];
                since[i] <= '0;
                late[i] <= 1'b0;
              end else if (!late[i]) begin
                late[i] <= 1'b1;
              end else begin
                seen[i] <= 1'b0;
              end
            end else begin
              since[i] <= since[i] + 1'b1;
            end
          end
        end

        // Take the slips and stall the early lanes one read at a time
        if (!stalling && all_confirmed && apply) begin
          stalling <= 1'b1;
          slip <= first_slip;
          to_stall <= stall_need;
          frame_start <= reference + 3'(latest);
        end else if (stalling) begin
          for (int i = 0; i < LANES; i++)
            if (to_stall[i] != '0)
              to_stall[i] <= to_stall[i] - 1'b1;
          if (to_stall == '0)
            done <= 1'b1;
        end
      end
    end
  end

  always @(*) begin
    for (int i = 0; i < LANES; i++)
      stall[i] = stalling && !done && to_stall[i] != '0;
  end

  assign frame_position = cycle - frame_start;

endmodule
