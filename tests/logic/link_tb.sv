// ---------------------------------------------------------------------------
// link_tb.sv         Device and controller tops joined by their sideband
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module link_tb #(
  parameter int SIDEBAND_DELAY = 3000,   // ps each way
  parameter int SETTLE         = 8,
  parameter int DWELL          = 16
) (
  input  logic         tx_clk800, tx_clk1g6, ctl_clk800, rx_clk1g6, rst_n,
  input  logic [127:0] tx_word,
  output logic         tx_ready,
  output logic [63:0]  tx_d,
  input  logic [63:0]  rx_q,
  output logic [127:0] rx_word,
  output logic         rx_valid,
  output logic [6:0]   dly_code,
  output logic         dly_ld,
  output logic [95:0]  vref_code,
  output logic [7:0]   emph_en,
  input  logic         cmp_q,
  input  logic         psel, penable, pwrite,
  input  logic [7:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pslverr
);
  logic        req_ctl, req_dev, ack_dev, ack_ctl, pready;
  logic [2:0]  addr_ctl, addr_dev;
  logic [15:0] wdata_ctl, wdata_dev, rdata_dev, rdata_ctl;
  logic [63:0] swing_code;
  logic [6:0]  rep_code;
  logic        rep_half, cmp_swap, cmp_clk;

  assign #(SIDEBAND_DELAY) {req_dev, addr_dev, wdata_dev} = {req_ctl, addr_ctl, wdata_ctl};
  assign #(SIDEBAND_DELAY) {ack_ctl, rdata_ctl}          = {ack_dev, rdata_dev};

  dev_top device (
    .tx_clk800, .tx_clk1g6, .rst_n, .tx_word, .tx_ready, .tx_d,
    .swing_code, .emph_en, .rep_code, .rep_half, .cmp_swap, .cmp_clk, .cmp_q,
    .sb_req(req_dev), .sb_addr(addr_dev), .sb_wdata(wdata_dev),
    .sb_ack(ack_dev), .sb_rdata(rdata_dev)
  );

  ctl_top #(.SETTLE(SETTLE), .DWELL(DWELL)) controller (
    .ctl_clk800, .rx_clk1g6, .rst_n, .rx_q, .rx_word, .rx_valid,
    .dly_code, .dly_ld, .vref_code,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .sb_req(req_ctl), .sb_addr(addr_ctl), .sb_wdata(wdata_ctl),
    .sb_ack(ack_ctl), .sb_rdata(rdata_ctl)
  );
endmodule
