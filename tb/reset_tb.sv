// Reset test of one die
`timescale 1ps/1fs

module reset_tb;
  localparam int LANES = 17;
  localparam int OUTPUTS = 16;

  logic clk125, clk250;
  logic rst_n;

  die_clocks #(.PHASE_PS(0.0)) clocks (.clk125(clk125), .clk250(clk250));

  // Inputs held at known values, with a running demux clock
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic [LANES-1:0] rck250;
  logic [LANES-1:0][7:0] des_d = '0;
  logic sb_tx_ready = 1'b1;
  logic sb_rx_valid = 1'b0;
  logic [15:0] sb_rx_data = '0;
  logic [15:0][15:0] tx_user = '0;

  assign rck250 = {LANES{clk250}};

  // Outputs
  logic [31:0] prdata;
  logic pready, pslverr;
  logic [LANES-1:0][7:0] ser_d;
  logic [LANES-1:0] txdrv_en, rx_en;
  logic fwd_en, clkrx_en;
  logic [LANES-1:0][6:0] code;
  logic sb_tx_valid;
  logic [15:0] sb_tx_data;
  logic [15:0][15:0] rx_user;
  logic rx_user_valid, link_up, link_error, irq;

  bond_logic #(.LANES(LANES)) dut (
    .clk125(clk125), .clk250(clk250), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .ser_d(ser_d), .txdrv_en(txdrv_en), .fwd_en(fwd_en),
    .rck250(rck250), .des_d(des_d), .rx_en(rx_en), .clkrx_en(clkrx_en), .code(code),
    .sb_tx_valid(sb_tx_valid), .sb_tx_data(sb_tx_data), .sb_tx_ready(sb_tx_ready),
    .sb_rx_valid(sb_rx_valid), .sb_rx_data(sb_rx_data),
    .tx_user(tx_user), .rx_user(rx_user), .rx_user_valid(rx_user_valid),
    .link_up(link_up), .link_error(link_error), .irq(irq));

  // Outputs seen unknown at any check
  bit [OUTPUTS-1:0] unknown = '0;

  task automatic look(input int index, input string name, input bit is_unknown);
    if (is_unknown && !unknown[index]) $display("check %s: FAIL, unknown after reset", name);
    unknown[index] |= is_unknown;
  endtask

  task automatic check_outputs();
    look(0, "prdata", $isunknown(prdata));
    look(1, "pready", $isunknown(pready));
    look(2, "pslverr", $isunknown(pslverr));
    look(3, "ser_d", $isunknown(ser_d));
    look(4, "txdrv_en", $isunknown(txdrv_en));
    look(5, "fwd_en", $isunknown(fwd_en));
    look(6, "rx_en", $isunknown(rx_en));
    look(7, "clkrx_en", $isunknown(clkrx_en));
    look(8, "code", $isunknown(code));
    look(9, "sb_tx_valid", $isunknown(sb_tx_valid));
    look(10, "sb_tx_data", $isunknown(sb_tx_data));
    look(11, "rx_user", $isunknown(rx_user));
    look(12, "rx_user_valid", $isunknown(rx_user_valid));
    look(13, "link_up", $isunknown(link_up));
    look(14, "link_error", $isunknown(link_error));
    look(15, "irq", $isunknown(irq));
  endtask

  initial begin
    int count;

    // Assert reset at time 0, then release it away from a clock edge
    rst_n = 1'b0;
    repeat (4) @(posedge clk125);
    #1000;
    rst_n = 1'b1;

    // Check after one, four and sixteen word clocks
    repeat (1) @(posedge clk125);
    #100;
    check_outputs();
    repeat (3) @(posedge clk125);
    #100;
    check_outputs();
    repeat (12) @(posedge clk125);
    #100;
    check_outputs();

    count = 0;
    foreach (unknown[i]) count += unknown[i];
    if (count == 0) $display("check outputs_known: ok, %0d outputs known at 1, 4 and 16 word clocks", OUTPUTS);
    else $display("check outputs_known: FAIL, %0d of %0d outputs unknown", count, OUTPUTS);
    $display("unknown_outputs = %0d", count);
    if (count == 0) $display("case reset: PASS");
    else $display("case reset: FAIL %0d outputs unknown", count);
    $finish(0);
  end
endmodule
