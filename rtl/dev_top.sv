// ---------------------------------------------------------------------------
// dev_top.sv         Device side: eight lanes and swing calibration
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module dev_top
  import aldep_pkg::*;
#(
  parameter int AHEAD  = 256,        // words from a switch request to the switch
  parameter int SETTLE = 8
) (
  input  logic         tx_clk800, tx_clk1g6, rst_n,

  // user words, lane l on [16l+15:16l], bit 0 first on the pin
  input  logic [127:0] tx_word,
  output logic         tx_ready,

  // serialiser, lane l d[7:0] on [8l+7:8l]
  output logic [63:0]  tx_d,

  // driver and calibration replica
  output logic [63:0]  swing_code,
  output logic [7:0]   emph_en,
  output logic [6:0]   rep_code,
  output logic         rep_half, cmp_swap, cmp_clk,
  input  logic         cmp_q,

  // sideband from the controller
  input  logic         sb_req,
  input  logic [2:0]   sb_addr,
  input  logic [15:0]  sb_wdata,
  output logic         sb_ack,
  output logic [15:0]  sb_rdata
);
  typedef enum logic [1:0] {SRC_STATIC, SRC_TRAIN, SRC_USER} source_t;

  logic        rst800_n, rst1g6_n;
  logic        req_sync, req_seen, reply;
  logic        prbs15, emph, force_swing;
  logic [7:0]  forced_code, cal_code;
  logic        cal_start, cal_busy, cal_done, cal_low, cal_high, cal_timed_out;
  logic [15:0] cal_timeout;
  source_t     source, pending_source;
  logic        pending, restart, reseed;
  logic [15:0] index, target;

  // resets and request synchroniser
  rst_sync reset800 (.clk(tx_clk800), .rst_n, .rst_n_sync(rst800_n));
  rst_sync reset1g6 (.clk(tx_clk1g6), .rst_n, .rst_n_sync(rst1g6_n));

  sync2 request_sync (.clk(tx_clk800), .rst_n(rst800_n), .d(sb_req), .q(req_sync));

  // mode registers and data source
  // The reply data is set one cycle before the acknowledge toggles, so it
  // is stable wherever the controller samples it.
  always_ff @(posedge tx_clk800 or negedge rst800_n)
    if (!rst800_n) begin
      req_seen       <= 1'b0;
      reply          <= 1'b0;
      sb_ack         <= 1'b0;
      sb_rdata       <= '0;
      prbs15         <= 1'b0;
      emph           <= 1'b0;
      force_swing    <= 1'b0;
      forced_code    <= '0;
      cal_start      <= 1'b0;
      cal_timeout    <= 16'hFFFF;
      source         <= SRC_STATIC;
      pending_source <= SRC_STATIC;
      pending        <= 1'b0;
      restart        <= 1'b0;
      reseed         <= 1'b0;
      index          <= '0;
      target         <= '0;
    end else begin
      cal_start <= 1'b0;
      restart   <= 1'b0;
      reseed    <= 1'b0;
      reply     <= 1'b0;
      if (reply) sb_ack <= req_seen;

      // a restart makes the first seeded word index 0
      index <= restart ? 16'd0 : index + 16'd1;
      if (restart) source <= SRC_TRAIN;
      if (pending && index + 16'd1 == target) begin
        source  <= pending_source;
        pending <= 1'b0;
      end

      if (req_sync != req_seen) begin
        req_seen <= req_sync;
        reply    <= 1'b1;
        sb_rdata <= '0;
        case (sb_addr)
          SB_CONFIG: begin
            prbs15   <= sb_wdata[0];
            emph     <= sb_wdata[1];
            reseed   <= 1'b1;
            sb_rdata <= {14'd0, sb_wdata[1:0]};
          end
          SB_PATTERN:
            case (sb_wdata[2:0])
              PAT_TRAIN:  begin source <= SRC_TRAIN;  pending <= 1'b0; end
              PAT_STATIC: begin source <= SRC_STATIC; pending <= 1'b0; end
              PAT_SEED:   begin restart <= 1'b1;       pending <= 1'b0; end
              PAT_TRAIN_AT, PAT_USER_AT: begin
                pending        <= 1'b1;
                pending_source <= source_t'((sb_wdata[2:0] == PAT_USER_AT) ? SRC_USER : SRC_TRAIN);
                target         <= index + 16'(AHEAD);
                sb_rdata       <= index + 16'(AHEAD);
              end
              default: ;
            endcase
          SB_CAL_START: begin
            cal_start   <= 1'b1;
            cal_timeout <= sb_wdata;
            force_swing <= 1'b0;
          end
          SB_CAL_STATUS:
            sb_rdata <= {3'd0, cal_timed_out, cal_high, cal_low, cal_done, cal_busy, cal_code};
          SB_SWING: begin
            force_swing <= sb_wdata[8];
            forced_code <= sb_wdata[7:0];
            sb_rdata    <= {7'd0, sb_wdata[8:0]};
          end
          default: ;
        endcase
      end
    end

  assign tx_ready = (source == SRC_USER);

  // lanes
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [15:0] pattern, word;

    prbs_gen #(.SEED7(seed7(lane)), .SEED15(seed15(lane))) generator (
      .clk(tx_clk800), .rst_n(rst800_n), .prbs15,
      .restart(restart || reseed), .advance(1'b1), .word(pattern)
    );

    always_ff @(posedge tx_clk800 or negedge rst800_n)
      if (!rst800_n) word <= '0;
      else case (source)
        SRC_USER:  word <= tx_word[16 * lane +: 16];
        SRC_TRAIN: word <= pattern;
        default:   word <= '0;
      endcase

    ser16to8 serialiser (
      .clk800(tx_clk800), .rst800_n, .clk1g6(tx_clk1g6), .rst1g6_n,
      .word, .d(tx_d[8 * lane +: 8])
    );

    assign swing_code[8 * lane +: 8] = force_swing ? forced_code : cal_code;
    assign emph_en[lane]             = emph;
  end

  // swing calibration
  swing_cal #(.SETTLE(SETTLE)) calibration (
    .clk(tx_clk800), .rst_n(rst800_n),
    .start(cal_start), .timeout(cal_timeout), .cmp_q,
    .cmp_swap, .cmp_clk, .rep_code, .rep_half,
    .swing_code(cal_code),
    .busy(cal_busy), .done(cal_done), .flag_low(cal_low), .flag_high(cal_high),
    .timed_out(cal_timed_out)
  );
endmodule
