// APB driver of one die
`timescale 1ps/1fs

module apb_master (
  input  logic        clk,
  output logic        psel,
  output logic        penable,
  output logic        pwrite,
  output logic [11:0] paddr,
  output logic [31:0] pwdata,
  input  logic [31:0] prdata,
  input  logic        pready,
  input  logic        pslverr
);
  localparam int WAIT_LIMIT = 16;

  int errors = 0;

  initial begin
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
  end

  task automatic transfer(input bit write, input logic [11:0] address,
                          input logic [31:0] data_in, output logic [31:0] data_out);
    int waited;

    // Setup phase
    @(posedge clk);
    psel <= 1'b1;
    penable <= 1'b0;
    pwrite <= write;
    paddr <= address;
    pwdata <= data_in;

    // Access phase, bounded wait for pready
    @(posedge clk);
    penable <= 1'b1;
    waited = 0;
    do begin
      @(posedge clk);
      waited++;
    end while (pready !== 1'b1 && waited < WAIT_LIMIT);
    data_out = prdata;
    if (pready !== 1'b1) begin
      errors++;
      $display("apb %m: no pready at 0x%03h after %0d clocks", address, WAIT_LIMIT);
    end else if (pslverr !== 1'b0) begin
      errors++;
      $display("apb %m: pslverr at 0x%03h", address);
    end
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic write(input logic [11:0] address, input logic [31:0] data);
    logic [31:0] unused;
    transfer(1'b1, address, data, unused);
  endtask

  task automatic read(input logic [11:0] address, output logic [31:0] data);
    transfer(1'b0, address, '0, data);
  endtask
endmodule
