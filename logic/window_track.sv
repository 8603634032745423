// Passing window of a deskew sweep

`timescale 1ps/1fs

module window_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       result,      // one result per code, codes in rising order
  input  logic [6:0] code,
  input  logic       pass,
  input  logic       split,       // a bit boundary lies between this code and the one before
  output logic       found,
  output logic [6:0] low,
  output logic [6:0] high,
  output logic [7:0] score        // twice the distance of the centre from the nearer end
);

  localparam int MIN_WIDTH = 4;

  logic       in_run;
  logic [6:0] run_start;
  logic       close;
  logic [6:0] close_low;
  logic [6:0] close_high;
  logic [7:0] twice_centre;
  logic [7:0] close_score;

  // Close a run on its first failing code, at a bit boundary or at the last code
  always @(*) begin
    close = 1'b0;
    close_low = in_run ? run_start : code;
    close_high = code;
    if ((!pass || split) && in_run) begin
      close = 1'b1;
      close_high = code - 1'b1;
    end else if (pass && code == 7'd127) begin
      close = 1'b1;
    end
    twice_centre = {1'b0, close_low} + {1'b0, close_high};
    close_score = (twice_centre < 8'd127) ? twice_centre : 8'd254 - twice_centre;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run <= 1'b0;
      run_start <= '0;
      found <= 1'b0;
      low <= '0;
      high <= '0;
      score <= '0;
    end else if (clear) begin
      in_run <= 1'b0;
      run_start <= '0;
      found <= 1'b0;
      low <= '0;
      high <= '0;
      score <= '0;
    end else if (result) begin
      if (pass && (!in_run || split))
        run_start <= code;
      in_run <= pass && code != 7'd127;

      // Keep the window whose centre lies farthest from both ends
      if (close && {1'b0, close_high} - {1'b0, close_low} >= 8'(MIN_WIDTH - 1)
          && (!found || close_score > score)) begin
        found <= 1'b1;
        low <= close_low;
        high <= close_high;
        score <= close_score;
      end
    end
  end

endmodule
