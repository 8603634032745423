// Word alignment across lanes

`timescale 1ps/1fs

module word_align #(parameter int LANES = 17) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  enable,
  input  logic                  apply,          // slips and stalls may change the words now
  input  logic                  twice,          // find each marker twice, one frame apart
  input  logic [LANES-1:0]      used,
  input  logic [LANES-1:0]      word_valid,
  input  logic [LANES-1:0]      marker_hit,
  input  logic [LANES-1:0][3:0] marker_slip,
  input  logic [LANES-1:0]      marker_checked, // the PRBS around the marker checked without error
  output logic [LANES-1:0][3:0] slip,
  output logic [LANES-1:0]      stall,
  output logic                  done,
  output logic                  all_seen,       // every used lane has a first checked marker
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
  logic                  all_confirmed;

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
    all_seen = ((seen | confirmed) & used) == used;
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
    end else begin
      cycle <= cycle + 1'b1;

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
