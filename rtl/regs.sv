// ---------------------------------------------------------------------------
// regs.sv            Controller register block, APB-like port
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module regs
  import aldep_pkg::*;
(
  input  logic         clk, rst_n,

  // bus
  input  logic         psel, penable, pwrite,
  input  logic [7:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready, pslverr,

  // control
  output logic         start, scan_req,
  output logic         retrack_en, prbs15, emph_en, keep_swing,
  output logic [15:0]  retrack_period, timeout,
  output logic [6:0]   scan_delay,
  output logic [5:0]   scan_vref,
  output logic         check_on, check15, check_freeze, scan_hold,
  output logic [15:0]  window,
  output logic         swing_wr,
  output logic [7:0]   swing_wdata,
  output logic         delay_wr,
  output logic [6:0]   delay_wdata,
  output logic         vref_wr,
  output logic [3:0]   vref_sel,
  output logic [5:0]   vref_wdata,

  // read back
  input  logic [7:0]   status,
  input  logic [3:0]   mode_status,
  input  logic [7:0]   swing_code,
  input  logic [6:0]   delay_code,
  input  logic [95:0]  vref_code,
  input  logic [255:0] err_count,
  input  logic [15:0]  scan_count,
  input  logic [47:0]  word_count
);
  logic        write, mapped;
  logic [3:0]  page, slot;
  logic [15:0] words_low, words_middle, words_high;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;
  assign page   = paddr[7:4];
  assign slot   = paddr[3:0];

  assign {words_high, words_middle, words_low} = word_count;

  // decode
  always_comb begin
    mapped = 1'b1;
    prdata = '0;
    case (paddr)
      REG_CTRL:           prdata = {10'd0, keep_swing, 1'b0, emph_en, prbs15, retrack_en, 1'b0};
      REG_STATUS:         prdata = {4'd0, mode_status, status};
      REG_SWING_CODE:     prdata = {8'd0, swing_code};
      REG_DELAY_CODE:     prdata = {9'd0, delay_code};
      REG_RETRACK_PERIOD: prdata = retrack_period;
      REG_TIMEOUT:        prdata = timeout;
      REG_SCAN_DELAY:     prdata = {9'd0, scan_delay};
      REG_SCAN_VREF:      prdata = {10'd0, scan_vref};
      REG_SCAN_COUNT:     prdata = scan_count;
      REG_MODE:           prdata = {12'd0, scan_hold, check_freeze, check15, check_on};
      REG_WINDOW:         prdata = window;
      REG_WORD_COUNT:     prdata = words_low;
      REG_WORD_COUNT_1:   prdata = words_middle;
      REG_WORD_COUNT_2:   prdata = words_high;
      default:
        if (page == REG_VREF_CODE[7:4])
          prdata = {10'd0, vref_code[6 * slot +: 6]};
        else if (page == REG_ERR_COUNT[7:4])
          prdata = err_count[16 * slot +: 16];
        else
          mapped = 1'b0;
    endcase
  end

  assign pslverr = psel && penable && !mapped;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start          <= 1'b0;
      scan_req       <= 1'b0;
      retrack_en     <= 1'b0;
      prbs15         <= 1'b0;
      emph_en        <= 1'b1;
      keep_swing     <= 1'b0;
      retrack_period <= 16'hFFFF;
      timeout        <= 16'hFFFF;
      scan_delay     <= '0;
      scan_vref      <= VREF_CENTRE;
      check_on       <= 1'b0;
      check15        <= 1'b0;
      check_freeze   <= 1'b0;
      scan_hold      <= 1'b0;
      window         <= WINDOW_RESET;
      swing_wr       <= 1'b0;
      swing_wdata    <= '0;
      delay_wr       <= 1'b0;
      delay_wdata    <= '0;
      vref_wr        <= 1'b0;
      vref_sel       <= '0;
      vref_wdata     <= '0;
    end else begin
      start    <= 1'b0;
      scan_req <= 1'b0;
      swing_wr <= 1'b0;
      delay_wr <= 1'b0;
      vref_wr  <= 1'b0;
      if (write)
        case (paddr)
          REG_CTRL: begin
            start      <= pwdata[0];
            retrack_en <= pwdata[1];
            prbs15     <= pwdata[2];
            emph_en    <= pwdata[3];
            scan_req   <= pwdata[4];
            keep_swing <= pwdata[5];
          end
          REG_SWING_CODE: begin
            swing_wr    <= 1'b1;
            swing_wdata <= pwdata[7:0];
          end
          REG_DELAY_CODE: begin
            delay_wr    <= 1'b1;
            delay_wdata <= pwdata[6:0];
          end
          REG_RETRACK_PERIOD: retrack_period <= pwdata;
          REG_TIMEOUT:        timeout        <= pwdata;
          REG_SCAN_DELAY:     scan_delay     <= pwdata[6:0];
          REG_SCAN_VREF:      scan_vref      <= pwdata[5:0];
          REG_WINDOW:         window         <= pwdata;
          REG_MODE: begin
            check_on     <= pwdata[0];
            check15      <= pwdata[1];
            check_freeze <= pwdata[2];
            scan_hold    <= pwdata[3];
          end
          default:
            if (page == REG_VREF_CODE[7:4]) begin
              vref_wr    <= 1'b1;
              vref_sel   <= slot;
              vref_wdata <= pwdata[5:0];
            end
        endcase
    end
endmodule
