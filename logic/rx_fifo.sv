// Receive FIFO from rck250 into clk125

`timescale 1ps/1fs

module rx_fifo #(
  parameter int DEPTH_LOG2 = 4,
  parameter int START = 2
) (
  // rck250 side
  input  logic        rck,
  input  logic [7:0]  des_d,
  // clk125 side
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,          // low holds both sides in reset
  input  logic        stall,        // skip one read to delay this lane a word
  output logic [15:0] data,
  output logic        valid,
  output logic        moved,        // write pointer seen moving in this word clock
  output logic        error         // occupancy left its range since run rose
);

  localparam int DEPTH = 1 << DEPTH_LOG2;
  localparam int PW = DEPTH_LOG2 + 1;

  logic          write_rst_n;
  logic          write_arst_n;
  logic          half;
  logic [7:0]    low_byte;
  logic [15:0]   memory [DEPTH];
  logic [PW-1:0] write_bin;
  logic [PW-1:0] write_gray;
  logic [PW-1:0] write_gray_seen;
  logic [PW-1:0] write_gray_last;
  logic [PW-1:0] write_seen;
  logic [PW-1:0] read_bin;
  logic [PW-1:0] level;
  logic          started;

  // Release the write side once rck250 runs
  assign write_arst_n = rst_n & run;

  reset_sync write_reset (
    .clk(rck),
    .arst_n(write_arst_n),
    .rst_n(write_rst_n)
  );

  // Pair two demux words into one entry, first word in the low byte
  always_ff @(posedge rck or negedge write_rst_n) begin
    if (!write_rst_n) begin
      half <= 1'b0;
      low_byte <= '0;
      write_bin <= '0;
      write_gray <= '0;
      for (int i = 0; i < DEPTH; i++)
        memory[i] <= '0;
    end else begin
      half <= !half;
      if (!half) begin
        low_byte <= des_d;
      end else begin
        memory[write_bin[DEPTH_LOG2-1:0]] <= {des_d, low_byte};
        write_bin <= write_bin + 1'b1;
        write_gray <= (write_bin + 1'b1) ^ ((write_bin + 1'b1) >> 1);
      end
    end
  end

  // Bring the Gray write pointer into clk125
  bit_sync #(.WIDTH(PW)) write_sync (
    .clk(clk),
    .rst_n(rst_n & run),
    .d(write_gray),
    .q(write_gray_seen)
  );

  always @(*) begin
    write_seen[PW-1] = write_gray_seen[PW-1];
    for (int i = PW - 2; i >= 0; i--)
      write_seen[i] = write_seen[i + 1] ^ write_gray_seen[i];
  end

  assign level = write_seen - read_bin;

  // Start reading at START entries, then read one entry a word clock
  assign valid = run && started && level != '0 && level <= PW'(DEPTH - 3) && !stall;
  assign data = memory[read_bin[DEPTH_LOG2-1:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_bin <= '0;
      started <= 1'b0;
      error <= 1'b0;
      write_gray_last <= '0;
      moved <= 1'b0;
    end else if (!run) begin
      read_bin <= '0;
      started <= 1'b0;
      error <= 1'b0;
      write_gray_last <= '0;
      moved <= 1'b0;
    end else begin
      write_gray_last <= write_gray_seen;
      moved <= write_gray_seen != write_gray_last;

      if (!started && level >= PW'(START))
        started <= 1'b1;
      if (started && (level == '0 || level > PW'(DEPTH - 3)))
        error <= 1'b1;
      if (valid)
        read_bin <= read_bin + 1'b1;
    end
  end

endmodule
