// APB register block

`timescale 1ps/1fs

module apb_regs #(parameter int LANES = 17) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [11:0]            paddr,
  // No register uses write data above bit 15
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]            pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]            prdata,
  output logic                   pready,
  output logic                   pslverr,
  // control
  output logic                   rx_enable,
  output logic                   tx_enable,
  output logic                   half_speed,
  output logic                   idle_request,
  output logic [1:0]             prbs_select,
  output logic                   retrain,
  output logic [15:0]            settle,
  output logic [7:0][15:0]       timeout,        // wake, clock check, sweep, repair, align, data start, idle, resume
  output logic [15:0]            sb_timeout,
  output logic [3:0]             sb_retries,
  output logic [7:0]             sweep_check,
  output logic [7:0]             sweep_settle,
  output logic [3:0]             scan_delay,
  // status
  input  logic [3:0]             state,
  input  logic                   link_up,
  input  logic                   link_error,
  input  logic                   idle,
  input  logic [7:0]             error_code,
  input  logic                   rx_map_valid,
  input  logic [4:0]             rx_map_lane,
  input  logic                   tx_map_valid,
  input  logic [4:0]             tx_map_lane,
  input  logic [LANES-1:0][6:0]  code,
  input  logic [LANES-1:0][6:0]  window_low,
  input  logic [LANES-1:0][6:0]  window_high,
  input  logic [LANES-1:0]       choice,
  input  logic [LANES-1:0][3:0]  slip,
  input  logic [LANES-1:0][15:0] lane_errors,
  input  logic [15:0]            resume_words,
  input  logic                   resume_fallback,
  output logic                   irq
);

  // Byte addresses
  localparam logic [11:0] CTRL = 12'h000;
  localparam logic [11:0] STATUS = 12'h004;
  localparam logic [11:0] REPAIR = 12'h008;
  localparam logic [11:0] SETTLE = 12'h00C;
  localparam logic [11:0] SB_TIMEOUT = 12'h014;
  localparam logic [11:0] SB_RETRIES = 12'h018;
  localparam logic [11:0] SWEEP = 12'h01C;
  localparam logic [11:0] RESUME = 12'h020;
  localparam logic [11:0] IRQ = 12'h024;
  localparam logic [11:0] SCAN = 12'h028;
  localparam logic [6:0]  TIMEOUTS = 7'h02;   // 0x040 to 0x05C, paddr[11:5]

  // Reset time-outs of the states in word clocks
  // Each covers the state's own work at both rates with SWEEP and SETTLE at their reset values,
  // and every state that waits for an acknowledgement also outlasts the sideband's resends, so
  // that a lost message ends as NO_ACK. The resume's lies inside the specification's 256 word
  // clocks from the wake message to error-free data.
  localparam logic [15:0] WAKE_LIMIT = 16'd256;
  localparam logic [15:0] CHECK_LIMIT = 16'd256;
  localparam logic [15:0] SWEEP_LIMIT = 16'd4096;
  localparam logic [15:0] REPAIR_LIMIT = 16'd256;
  localparam logic [15:0] ALIGN_LIMIT = 16'd256;
  localparam logic [15:0] START_LIMIT = 16'd256;
  localparam logic [15:0] IDLE_LIMIT = 16'd256;
  localparam logic [15:0] RESUME_LIMIT = 16'd248;

  logic       write;
  logic [1:0] events;
  logic       link_up_last;
  logic       link_error_last;
  logic [4:0] lane;
  logic       lane_ok;
  logic       repaired;
  logic       timeout_ok;

  assign write = psel && penable && pwrite;
  assign pready = 1'b1;
  assign lane = paddr[6:2];
  assign lane_ok = paddr[7] == 1'b0 && lane < 5'(LANES) && paddr[1:0] == 2'b00;
  assign repaired = rx_map_valid || tx_map_valid;
  assign timeout_ok = paddr[11:5] == TIMEOUTS && paddr[1:0] == 2'b00;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rx_enable <= 1'b0;
      tx_enable <= 1'b0;
      half_speed <= 1'b0;
      idle_request <= 1'b0;
      prbs_select <= '0;
      retrain <= 1'b0;
      settle <= 16'd64;
      timeout <= {RESUME_LIMIT, IDLE_LIMIT, START_LIMIT, ALIGN_LIMIT, REPAIR_LIMIT, SWEEP_LIMIT,
                  CHECK_LIMIT, WAKE_LIMIT};
      sb_timeout <= 16'd64;
      sb_retries <= 4'd1;
      sweep_check <= 8'd16;
      sweep_settle <= 8'd4;
      scan_delay <= 4'd6;
      events <= '0;
      link_up_last <= 1'b0;
      link_error_last <= 1'b0;
    end else begin
      retrain <= 1'b0;
      link_up_last <= link_up;
      link_error_last <= link_error;

      // Latch the interrupt events
      if (link_up && !link_up_last)
        events[0] <= 1'b1;
      if (link_error && !link_error_last)
        events[1] <= 1'b1;

      if (write) begin
        case (paddr)
          CTRL: begin
            rx_enable <= pwdata[0];
            tx_enable <= pwdata[1];
            half_speed <= pwdata[2];
            idle_request <= pwdata[3];
            prbs_select <= pwdata[5:4];
            retrain <= pwdata[8];
          end
          SETTLE: settle <= pwdata[15:0];
          SB_TIMEOUT: sb_timeout <= pwdata[15:0];
          SB_RETRIES: sb_retries <= pwdata[3:0];
          SWEEP: begin
            sweep_check <= pwdata[7:0] == '0 ? 8'd1 : pwdata[7:0];
            sweep_settle <= pwdata[15:8];
          end
          IRQ: events <= events & ~pwdata[1:0];
          SCAN: scan_delay <= pwdata[3:0];
          default: begin
            if (timeout_ok)
              timeout[paddr[4:2]] <= pwdata[15:0];
          end
        endcase
      end
    end
  end

  // Read data
  always @(*) begin
    prdata = '0;
    pslverr = 1'b0;
    if (paddr[11:8] == 4'h1) begin
      if (lane_ok)
        prdata = {slip[lane], 3'd0, choice[lane], 1'b0, window_high[lane], 1'b0, window_low[lane],
                  1'b0, code[lane]};
      else
        pslverr = psel;
    end else if (paddr[11:8] == 4'h2) begin
      if (lane_ok)
        prdata = {16'd0, lane_errors[lane]};
      else
        pslverr = psel;
    end else if (paddr[11:5] == TIMEOUTS) begin
      if (timeout_ok)
        prdata = {16'd0, timeout[paddr[4:2]]};
      else
        pslverr = psel;
    end else begin
      case (paddr)
        CTRL: prdata = {23'd0, 1'b0, 2'd0, prbs_select, idle_request, half_speed, tx_enable, rx_enable};
        STATUS: prdata = {16'd0, error_code, idle, repaired, link_error, link_up, state};
        REPAIR: prdata = {18'd0, tx_map_valid, tx_map_lane, 2'd0, rx_map_valid, rx_map_lane};
        SETTLE: prdata = {16'd0, settle};
        SB_TIMEOUT: prdata = {16'd0, sb_timeout};
        SB_RETRIES: prdata = {28'd0, sb_retries};
        SWEEP: prdata = {16'd0, sweep_settle, sweep_check};
        RESUME: prdata = {15'd0, resume_fallback, resume_words};
        IRQ: prdata = {30'd0, events};
        SCAN: prdata = {28'd0, scan_delay};
        default: pslverr = psel;
      endcase
    end
    if (!psel)
      prdata = '0;
  end

  assign irq = events != '0;

endmodule
