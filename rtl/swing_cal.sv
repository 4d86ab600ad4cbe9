// ---------------------------------------------------------------------------
// swing_cal.sv       Swing calibration by two rounded binary searches
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module swing_cal #(parameter int SETTLE = 8) (
  input  logic        clk,          // tx_clk800
  input  logic        rst_n,
  input  logic        start,        // one-cycle pulse
  input  logic [15:0] timeout,      // cycles allowed for the whole calibration
  input  logic        cmp_q,        // cal_cmp output
  output logic        cmp_swap,
  output logic        cmp_clk,      // comparator strobe, one pulse a decision
  output logic [6:0]  rep_code,     // replica c0..c6
  output logic        rep_half,     // replica ch
  output logic [7:0]  swing_code,   // applied code in half steps, to drv_main
  output logic        busy, done, flag_low, flag_high, timed_out
);
  typedef enum logic [1:0] {IDLE, WAIT, STROBE, DECIDE} state_t;

  localparam int          WAIT_BITS  = $clog2(SETTLE + 1);
  localparam logic [6:0]  CODE_TOP   = 7'd127;

  state_t               state;
  logic [WAIT_BITS-1:0] wait_count;
  logic [15:0]          elapsed;
  logic [2:0]           bit_index;
  logic                 rounding;
  logic [6:0]           code, first_code, result;
  logic                 keep;

  // zq above the tap (too little current) keeps the trial; swap inverts q
  assign keep   = cmp_swap ? !cmp_q : cmp_q;
  assign result = (keep && code != CODE_TOP) ? code + 7'd1 : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      elapsed    <= '0;
      bit_index  <= '0;
      rounding   <= 1'b0;
      code       <= '0;
      first_code <= '0;
      cmp_swap   <= 1'b0;
      cmp_clk    <= 1'b0;
      rep_code   <= '0;
      rep_half   <= 1'b0;
      swing_code <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      flag_low   <= 1'b0;
      flag_high  <= 1'b0;
      timed_out  <= 1'b0;
    end else if (state == IDLE) begin
      cmp_clk <= 1'b0;
      if (start) begin
        // first search, MSB trial
        state      <= WAIT;
        wait_count <= WAIT_BITS'(SETTLE);
        elapsed    <= '0;
        bit_index  <= 3'd6;
        rounding   <= 1'b0;
        code       <= '0;
        cmp_swap   <= 1'b0;
        rep_code   <= 7'h40;
        rep_half   <= 1'b0;
        busy       <= 1'b1;
        done       <= 1'b0;
        flag_low   <= 1'b0;
        flag_high  <= 1'b0;
        timed_out  <= 1'b0;
      end
    end else if (elapsed >= timeout) begin
      // the calibration overran its allowance: stop with the last code
      state     <= IDLE;
      cmp_clk   <= 1'b0;
      cmp_swap  <= 1'b0;
      rep_code  <= '0;
      rep_half  <= 1'b0;
      busy      <= 1'b0;
      timed_out <= 1'b1;
    end else begin
      elapsed <= elapsed + 16'd1;
      case (state)
        WAIT:
          if (wait_count == '0) begin
            state   <= STROBE;
            cmp_clk <= 1'b1;
          end else
            wait_count <= wait_count - 1'b1;

        STROBE: begin
          state   <= DECIDE;
          cmp_clk <= 1'b0;
        end

        // q has been held by the comparator's latch since the strobe
        DECIDE: begin
          state      <= WAIT;
          wait_count <= WAIT_BITS'(SETTLE);
          if (!rounding) begin
            if (keep)
              code <= rep_code;
            if (bit_index == 3'd0) begin
              rounding <= 1'b1;
              rep_code <= keep ? rep_code : code;
              rep_half <= 1'b1;
            end else begin
              bit_index <= bit_index - 3'd1;
              rep_code  <= (keep ? rep_code : code) | (7'd1 << (bit_index - 3'd1));
            end
          end else if (!cmp_swap) begin
            // second search, inputs swapped
            first_code <= result;
            flag_low   <= result == '0;
            flag_high  <= result == CODE_TOP;
            cmp_swap   <= 1'b1;
            rounding   <= 1'b0;
            bit_index  <= 3'd6;
            code       <= '0;
            rep_code   <= 7'h40;
            rep_half   <= 1'b0;
          end else begin
            state      <= IDLE;
            swing_code <= {1'b0, first_code} + {1'b0, result};
            flag_low   <= flag_low  || result == '0;
            flag_high  <= flag_high || result == CODE_TOP;
            cmp_swap   <= 1'b0;
            rep_code   <= '0;
            rep_half   <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b1;
          end
        end

        default:
          state <= IDLE;
      endcase
    end
endmodule
