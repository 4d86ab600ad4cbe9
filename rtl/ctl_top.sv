// ---------------------------------------------------------------------------
// ctl_top.sv         Controller side: eight lanes, training, registers
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module ctl_top
  import aldep_pkg::*;
#(
  parameter int SETTLE      = 16,    // ctl cycles after a code change
  parameter int DWELL       = 64,    // ctl cycles a measurement counts
  parameter int DLY_SETTLE  = 0,     // ctl cycles added to each delay step
  parameter int ALIGN_WORDS = 16     // seeded words compared at each slip
) (
  input  logic         ctl_clk800, rx_clk1g6, rst_n,

  // deserialiser, lane l q[7:0] on [8l+7:8l], q[0] earliest
  input  logic [63:0]  rx_q,

  // user words on rx_clk1g6, lane l on [16l+15:16l], bit 0 earliest
  output logic [127:0] rx_word,
  output logic         rx_valid,

  // strobe delay and vref, slicer s on [6s+5:6s]
  output logic [6:0]   dly_code,
  output logic         dly_ld,
  output logic [95:0]  vref_code,

  // register port on ctl_clk800
  input  logic         psel, penable, pwrite,
  input  logic [7:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready, pslverr,

  // sideband to the device
  output logic         sb_req,
  output logic [2:0]   sb_addr,
  output logic [15:0]  sb_wdata,
  input  logic         sb_ack,
  input  logic [15:0]  sb_rdata
);
  logic         rx_rst_n, ctl_rst_n;

  // receive side
  logic         word_en, check_clear, check_count, check_level, check_prbs15;
  logic         meas_busy, window_busy, rx_user;
  logic [2:0]   count_flush;
  logic [127:0] words;
  logic [255:0] rx_counts;
  logic [15:0]  rx_words;
  logic [7:0]   rx_align;

  // controller side
  logic         meas_run, meas_level, meas_align, meas_index_reset, meas_keep, meas_prbs15;
  logic [31:0]  slip;
  logic         switch_req, switch_user;
  logic [15:0]  switch_index;
  logic [2:0]   op, pat_cmd;
  logic         go, abort, train_busy, train_done, train_fail, pat_req, pat_done;
  logic         start, scan_req, retrack_en, prbs15, emph_en, keep_swing;
  logic [15:0]  retrack_period, timeout, scan_count;
  logic [6:0]   scan_delay, delay_wdata;
  logic [5:0]   scan_vref, vref_wdata;
  logic         swing_wr, delay_wr, vref_wr;
  logic [7:0]   swing_wdata, swing_code, status;
  logic [3:0]   vref_sel;
  logic [255:0] err_count;
  logic         check_on, check15, check_freeze, scan_hold;
  logic [15:0]  window;
  logic [47:0]  word_count;
  logic [3:0]   mode_status;

  rst_sync rx_reset  (.clk(rx_clk1g6),  .rst_n, .rst_n_sync(rx_rst_n));
  rst_sync ctl_reset (.clk(ctl_clk800), .rst_n, .rst_n_sync(ctl_rst_n));

  // ---------------------------------------------------------------------------
  // receive clock
  // ---------------------------------------------------------------------------

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [7:0] byte_q;

    des8to16 deserialiser (
      .clk(rx_clk1g6), .rst_n(rx_rst_n),
      .q(rx_q[8 * lane +: 8]), .slip(slip[4 * lane +: 4]), .word_en,
      .byte_q, .word(words[16 * lane +: 16])
    );

    prbs_check check (
      .clk(rx_clk1g6), .rst_n(rx_rst_n),
      .byte_q, .prbs15(check_prbs15), .level(check_level),
      .clear(check_clear), .count_en(check_count),
      .count_even(rx_counts[32 * lane +: 16]),
      .count_odd(rx_counts[32 * lane + 16 +: 16])
    );
  end

  rx_ctrl #(.ALIGN_WORDS(ALIGN_WORDS)) framing (
    .clk(rx_clk1g6), .rst_n(rx_rst_n),
    .meas_run, .meas_level, .meas_align, .meas_index_reset, .meas_prbs15, .meas_keep,
    .switch_req, .switch_index, .switch_user,
    .meas_busy(window_busy), .window_words(rx_words), .align_pass(rx_align), .user(rx_user),
    .word_en, .words,
    .check_clear, .check_count, .check_level, .check_prbs15,
    .rx_word, .rx_valid
  );

  // The checkers' counts are final four cycles after the last counted
  // byte, so the controller sees the window busy until then.
  always_ff @(posedge rx_clk1g6 or negedge rx_rst_n)
    if (!rx_rst_n) begin
      count_flush <= '0;
      meas_busy   <= 1'b0;
    end else begin
      count_flush <= {count_flush[1:0], check_count};
      meas_busy   <= window_busy || (|count_flush);
    end

  // ---------------------------------------------------------------------------
  // controller clock
  // ---------------------------------------------------------------------------

  eye_train #(.SETTLE(SETTLE), .DWELL(DWELL), .DLY_SETTLE(DLY_SETTLE)) training (
    .clk(ctl_clk800), .rst_n(ctl_rst_n),
    .op, .go, .abort, .busy(train_busy), .done(train_done), .fail(train_fail),
    .pat_req, .pat_cmd, .pat_done,
    .meas_run, .meas_level, .meas_align, .meas_index_reset, .meas_keep,
    .meas_busy, .rx_counts, .rx_words, .rx_align, .slip,
    .dly_code, .dly_ld, .vref_code,
    .delay_wr, .delay_wdata, .vref_wr, .vref_sel, .vref_wdata,
    .scan_delay, .scan_vref, .err_count, .scan_count,
    .window, .check_stop(!check_on), .check_freeze, .scan_hold, .scan_next(scan_req),
    .word_count, .mode_status
  );

  train_seq sequencer (
    .clk(ctl_clk800), .rst_n(ctl_rst_n),
    .start, .scan_req, .retrack_en, .prbs15, .emph_en, .keep_swing,
    .check_on, .check15, .scan_hold,
    .retrack_period, .timeout, .swing_wr, .swing_wdata,
    .status, .swing_code, .active(), .meas_prbs15,
    .sb_req, .sb_addr, .sb_wdata, .sb_ack, .sb_rdata,
    .op, .go, .abort, .train_busy, .train_done, .train_fail,
    .pat_req, .pat_cmd, .pat_done,
    .switch_req, .switch_index, .switch_user, .rx_user
  );

  regs registers (
    .clk(ctl_clk800), .rst_n(ctl_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .scan_req, .retrack_en, .prbs15, .emph_en, .keep_swing,
    .retrack_period, .timeout, .scan_delay, .scan_vref,
    .check_on, .check15, .check_freeze, .scan_hold, .window,
    .swing_wr, .swing_wdata, .delay_wr, .delay_wdata,
    .vref_wr, .vref_sel, .vref_wdata,
    .status, .mode_status, .swing_code, .delay_code(dly_code), .vref_code, .err_count, .scan_count,
    .word_count
  );
endmodule
