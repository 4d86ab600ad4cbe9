// ---------------------------------------------------------------------------
// logic_top.sv       Device and controller tops joined for the bench
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module logic_top #(
  parameter int SB_DELAY = 3           // sideband flops each way
) (
  input  logic         tx_clk800, tx_clk1g6, rx_clk1g6, ctl_clk800, rst_n,

  // user words
  input  logic [127:0] tx_word,
  output logic         tx_ready,
  output logic [127:0] user_word,
  output logic [15:0]  user_count,

  // analog side, one word of every lane per tx_clk800 cycle, bit 0 first
  output logic [127:0] tx_words,
  input  logic [127:0] rx_next,
  output logic [95:0]  vref_code,
  output logic [6:0]   delay_applied,
  output logic [7:0]   delay_jumps,
  output logic [63:0]  swing_code,
  output logic [7:0]   emph_en,

  // calibration comparator: q of {swap, replica code, half} from the table
  input  logic [511:0] cal_table,
  output logic [15:0]  cmp_count,

  // register port
  input  logic         psel, penable, pwrite,
  input  logic [7:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready, pslverr,

  // sideband stall, for the time-out cases
  input  logic         sb_hold
);
  logic [63:0] tx_d, rx_q;
  logic [6:0]  rep_code, dly_code;
  logic        rep_half, cmp_swap, cmp_clk, cmp_q, dly_ld, rx_valid;
  logic [127:0] rx_word;

  logic        ctl_req, dev_req, dev_ack, ctl_ack;
  logic [2:0]  ctl_addr, dev_addr;
  logic [15:0] ctl_wdata, dev_wdata, dev_rdata, ctl_rdata;

  dev_top device (
    .tx_clk800, .tx_clk1g6, .rst_n,
    .tx_word, .tx_ready, .tx_d,
    .swing_code, .emph_en, .rep_code, .rep_half, .cmp_swap, .cmp_clk, .cmp_q,
    .sb_req(dev_req), .sb_addr(dev_addr), .sb_wdata(dev_wdata),
    .sb_ack(dev_ack), .sb_rdata(dev_rdata)
  );

  ctl_top controller (
    .ctl_clk800, .rx_clk1g6, .rst_n,
    .rx_q, .rx_word, .rx_valid,
    .dly_code, .dly_ld, .vref_code,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .sb_req(ctl_req), .sb_addr(ctl_addr), .sb_wdata(ctl_wdata),
    .sb_ack(ctl_ack), .sb_rdata(ctl_rdata)
  );

  // sideband, each way through SB_DELAY flops of its sender's clock
  logic [19:0] down [SB_DELAY];
  logic [16:0] up   [SB_DELAY];

  always_ff @(posedge ctl_clk800 or negedge rst_n)
    if (!rst_n) for (int i = 0; i < SB_DELAY; i++) down[i] <= '0;
    else if (!sb_hold) begin
      down[0] <= {ctl_req, ctl_addr, ctl_wdata};
      for (int i = 1; i < SB_DELAY; i++) down[i] <= down[i - 1];
    end

  always_ff @(posedge tx_clk800 or negedge rst_n)
    if (!rst_n) for (int i = 0; i < SB_DELAY; i++) up[i] <= '0;
    else begin
      up[0] <= {dev_ack, dev_rdata};
      for (int i = 1; i < SB_DELAY; i++) up[i] <= up[i - 1];
    end

  assign {dev_req, dev_addr, dev_wdata} = down[SB_DELAY - 1];
  assign {ctl_ack, ctl_rdata}           = up[SB_DELAY - 1];

  // transmit bytes to words and received words to bytes, per lane
  logic         second;
  logic [127:0] pairs, rx_held;

  for (genvar lane = 0; lane < 8; lane++) begin : lanes
    always_ff @(posedge tx_clk1g6 or negedge rst_n)
      if (!rst_n) pairs[16 * lane +: 16] <= '0;
      else        pairs[16 * lane +: 16] <= {tx_d[8 * lane +: 8], pairs[16 * lane + 8 +: 8]};

    always_ff @(posedge rx_clk1g6 or negedge rst_n)
      if (!rst_n)      rx_q[8 * lane +: 8] <= '1;
      else if (second) rx_q[8 * lane +: 8] <= rx_held[16 * lane + 8 +: 8];
      else             rx_q[8 * lane +: 8] <= rx_next[16 * lane +: 8];
  end

  always_ff @(posedge tx_clk800 or negedge rst_n)
    if (!rst_n) tx_words <= '0;
    else        tx_words <= pairs;

  // the earlier byte of each word first
  always_ff @(posedge rx_clk1g6 or negedge rst_n)
    if (!rst_n) begin
      second  <= 1'b0;
      rx_held <= '1;
    end else begin
      second <= ~second;
      if (!second) rx_held <= rx_next;
    end

  // strobe delay, one step per load toggle, taken in the strobe domain
  logic [2:0] ld_sync;

  always_ff @(posedge rx_clk1g6 or negedge rst_n)
    if (!rst_n) begin
      ld_sync       <= '0;
      delay_applied <= '0;
      delay_jumps   <= '0;
    end else begin
      ld_sync <= {ld_sync[1:0], dly_ld};
      if (ld_sync[2] != ld_sync[1]) begin
        delay_applied <= dly_code;
        if ({1'b0, dly_code} > {1'b0, delay_applied} + 8'd1 ||
            {1'b0, delay_applied} > {1'b0, dly_code} + 8'd1)
          delay_jumps <= delay_jumps + 8'd1;
      end
    end

  // user words delivered
  always_ff @(posedge rx_clk1g6 or negedge rst_n)
    if (!rst_n) begin
      user_word  <= '0;
      user_count <= '0;
    end else if (rx_valid) begin
      user_word  <= rx_word;
      user_count <= user_count + 16'd1;
    end

  // calibration comparator, latched on its clock
  always_ff @(posedge cmp_clk or negedge rst_n)
    if (!rst_n) begin
      cmp_q     <= 1'b0;
      cmp_count <= '0;
    end else begin
      cmp_q     <= cal_table[{cmp_swap, rep_code, rep_half}];
      cmp_count <= cmp_count + 16'd1;
    end
endmodule
