// ---------------------------------------------------------------------------
// eye_train.sv       Strobe delay and per-slicer vref search
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module eye_train
  import aldep_pkg::*;
#(
  parameter int SETTLE        = 16,
  parameter int DWELL         = 64,
  parameter int DLY_SETTLE    = 3,
  parameter int COARSE_DELAY0 = 16,  // first of four delays over one UI
  parameter int COARSE_STEP   = 18,
  parameter int DELAY_STRIDE  = 4
) (
  input  logic         clk, rst_n,

  // operation from the sequencer
  input  logic [2:0]   op,
  input  logic         go, abort,
  output logic         busy, done, fail,

  // pattern requests to the sequencer
  output logic         pat_req,
  output logic [2:0]   pat_cmd,
  input  logic         pat_done,

  // count window on the receive clock
  output logic         meas_run, meas_level, meas_align, meas_index_reset, meas_keep,
  input  logic         meas_busy,
  input  logic [255:0] rx_counts,
  input  logic [15:0]  rx_words,
  input  logic [7:0]   rx_align,
  output logic [31:0]  slip,

  // codes
  output logic [6:0]   dly_code,
  output logic         dly_ld,
  output logic [95:0]  vref_code,

  // register access
  input  logic         delay_wr,
  input  logic [6:0]   delay_wdata,
  input  logic         vref_wr,
  input  logic [3:0]   vref_sel,
  input  logic [5:0]   vref_wdata,
  input  logic [6:0]   scan_delay,
  input  logic [5:0]   scan_vref,
  output logic [255:0] err_count,
  output logic [15:0]  scan_count,

  // check mode and held scan
  input  logic [15:0]  window,
  input  logic         check_stop, check_freeze, scan_hold, scan_next,
  output logic [47:0]  word_count,
  output logic [3:0]   mode_status
);
  typedef enum logic [5:0] {
    IDLE, MOVE_WAIT, MEAS_WAIT, PAT_WAIT, PULSE_WAIT, FINISH, FAILED,
    SEARCH_CHECK, SEARCH_MEAS, SEARCH_STEP,
    COARSE_BEGIN, COARSE_MOVE, COARSE_SEEK, COARSE_KEEP, COARSE_USE, COARSE_CENTRE,
    FINE_BEGIN, FINE_END,
    RULE_BEGIN, RULE_BIT, RULE_MEAS, RULE_EVAL, RULE_APPLY, RULE_LOAD,
    DELAY_BEGIN, DELAY_MOVE, DELAY_MEAS, DELAY_EVAL, DELAY_LO, DELAY_HI, DELAY_CENTRE,
    EDGE_MOVE, EDGE_MEAS, EDGE_EVAL,
    RETRACK_BEGIN, RETRACK_HI, RETRACK_CENTRE, RETRACK_VREF, RETRACK_VREF_END,
    RETRACK_STEP,
    SCAN_BEGIN, SCAN_MEAS, SCAN_SUM, SCAN_ADD,
    SWEEP_BEGIN, SWEEP_POINT, SWEEP_HOLD, SWEEP_END,
    CHECK_BEGIN, CHECK_MEAS, CHECK_EVAL, CHECK_HOLD,
    ALIGN_BEGIN, ALIGN_STATIC, ALIGN_MEAS, ALIGN_EVAL, ALIGN_CHOOSE, ALIGN_FINAL, ALIGN_CHECK
  } state_t;

  typedef enum logic [2:0] {
    MEAS_IDLE, MEAS_SETTLE, MEAS_QUIET, MEAS_OPEN, MEAS_SEED, MEAS_DWELL, MEAS_CLOSE
  } meas_t;

  typedef enum logic [1:0] {MOVE_IDLE, MOVE_STEP, MOVE_LOAD, MOVE_SETTLE} move_t;

  state_t      state, ret, search_ret, edge_ret;
  logic [2:0]  op_q;
  meas_t       meas;
  move_t       move;

  logic        busy_sync;
  logic [15:0] timer;

  // measurement requests
  logic        meas_go, meas_seed, meas_done, meas_pat_req;
  logic [15:0] words_q;
  logic [7:0]  align_q;
  logic        pass_all, pass_now;

  // delay mover
  logic        move_go, move_done, move_stop;
  logic [6:0]  move_target, move_timer;

  // delay search
  logic [6:0]  position, run_lo, best_lo, best_hi, delay_lo, delay_hi, delay_home;
  logic        in_run, best_valid;
  logic [6:0]  edge_code, edge_result, edge_fail, edge_out_limit, edge_in_limit;
  logic [6:0]  edge_step, edge_other, edge_middle, edge_next;
  logic        edge_passed, edge_failed, edge_stride, edge_closed;

  // slicer tracks
  logic [SLICERS-1:0] track_done, track_valid, track_top, track_placed, track_pass;
  logic [SLICERS-1:0] ruled, rule_load, rule_anchor, load_any;
  logic [5:0]  track_code [SLICERS];
  logic [5:0]  rule_code [SLICERS];
  logic [5:0]  load_value [SLICERS];
  logic [5:0]  seek_start [SLICERS];
  logic        seek, retrack, step, best_clear, best_keep, best_use;
  logic        centre, recentre, mark, restore, load_all;
  logic [5:0]  load_all_code;
  logic [2:0]  bit_index;
  logic [1:0]  coarse_index;
  logic [3:0]  slip_index;
  logic [15:0] pass_map [LANES];
  logic        main_pat_req;
  logic [2:0]  main_pat_cmd;
  logic [16:0] total, total_next;
  logic [3:0]  sum_index;
  logic [15:0] sum_term;
  logic [8:0]  sum_low, sum_high, sum_high_up;
  logic [48:0] words_next;
  logic [16:0] words_low, words_mid_up, words_top_up;
  logic [6:0]  middle_pass, middle_fail, next_out, next_in;
  logic        closed_pass, closed_fail;
  logic        paced;

  sync2 busy_synchroniser (.clk, .rst_n, .d(meas_busy), .q(busy_sync));

  // ---------------------------------------------------------------------------
  // count window
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meas         <= MEAS_IDLE;
      meas_run     <= 1'b0;
      meas_done    <= 1'b0;
      meas_pat_req <= 1'b0;
      timer        <= '0;
      err_count    <= '0;
      words_q      <= '0;
      align_q      <= '0;
    end else begin
      meas_done    <= 1'b0;
      meas_pat_req <= 1'b0;
      if (abort) begin
        meas     <= MEAS_IDLE;
        meas_run <= 1'b0;
      end else case (meas)
        MEAS_IDLE:
          if (meas_go) begin
            meas  <= MEAS_SETTLE;
            timer <= 16'(SETTLE);
          end
        MEAS_SETTLE:
          if (timer == 0) meas <= MEAS_QUIET;
          else            timer <= timer - 16'd1;
        MEAS_QUIET:
          if (!busy_sync) begin
            meas     <= MEAS_OPEN;
            meas_run <= 1'b1;
          end
        MEAS_OPEN:
          if (busy_sync) begin
            timer <= paced ? window : 16'(DWELL);
            if (meas_seed) begin
              meas         <= MEAS_SEED;
              meas_pat_req <= 1'b1;
            end else begin
              meas <= MEAS_DWELL;
            end
          end
        MEAS_SEED:
          if (pat_done) meas <= MEAS_DWELL;
        MEAS_DWELL:
          if (timer == 0) begin
            meas     <= MEAS_CLOSE;
            meas_run <= 1'b0;
          end else begin
            timer <= timer - 16'd1;
          end
        MEAS_CLOSE:
          // the receive side holds its counts once it has closed the window
          if (!busy_sync) begin
            meas      <= MEAS_IDLE;
            meas_done <= 1'b1;
            err_count <= rx_counts;
            words_q   <= rx_words;
            align_q   <= rx_align;
          end
        default: meas <= MEAS_IDLE;
      endcase
    end

  always_comb begin
    pass_now = 1'b1;
    for (int s = 0; s < SLICERS; s++) begin
      track_pass[s] = (err_count[16 * s +: 16] == 16'd0);
      pass_now      = pass_now && track_pass[s];
    end
  end

  // Every state that reads the pass of all slicers follows MEAS_WAIT, a
  // cycle after the counts are taken, so the pass is registered.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pass_all <= 1'b1;
    else        pass_all <= pass_now;

  assign pat_req = main_pat_req || meas_pat_req;
  assign pat_cmd = meas_pat_req ? PAT_SEED : main_pat_cmd;

  // ---------------------------------------------------------------------------
  // delay mover
  // ---------------------------------------------------------------------------

  // The line takes one unit load per ld toggle, so the code moves one step
  // and toggles ld, and a step once begun is always completed. An abort is
  // held until the step in progress has settled.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      move        <= MOVE_IDLE;
      move_target <= '0;
      move_timer  <= '0;
      move_done   <= 1'b0;
      move_stop   <= 1'b0;
      dly_code    <= '0;
      dly_ld      <= 1'b0;
    end else begin
      move_done <= 1'b0;
      if (abort && move != MOVE_IDLE) move_stop <= 1'b1;
      if (move_go) begin
        move_target <= edge_code;
        move_stop   <= 1'b0;
      end
      case (move)
        MOVE_IDLE: begin
          move_stop <= 1'b0;
          if (move_go && !abort) move <= MOVE_STEP;
        end
        MOVE_STEP:
          if (move_target == dly_code || abort || move_stop) begin
            move      <= MOVE_IDLE;
            move_done <= !(abort || move_stop);
            move_stop <= 1'b0;
          end else begin
            dly_code <= (move_target > dly_code) ? dly_code + 7'd1 : dly_code - 7'd1;
            move     <= MOVE_LOAD;
          end
        MOVE_LOAD: begin
          dly_ld     <= ~dly_ld;
          move_timer <= 7'(DLY_SETTLE);
          move       <= MOVE_SETTLE;
        end
        MOVE_SETTLE:
          if (move_timer == 0) move <= MOVE_STEP;
          else                 move_timer <= move_timer - 7'd1;
        default: move <= MOVE_IDLE;
      endcase
    end

  // ---------------------------------------------------------------------------
  // slicer tracks
  // ---------------------------------------------------------------------------

  // the coarse search starts every slicer at the expected eye centre
  always_comb
    for (int s = 0; s < SLICERS; s++)
      seek_start[s] = (op_q == OP_COARSE) ? VREF_CENTRE : track_code[s];

  for (genvar s = 0; s < SLICERS; s++) begin : tracks
    vref_track track (
      .clk, .rst_n,
      .seek, .retrack,
      .start(seek_start[s]),
      .step, .pass(track_pass[s]),
      .best_clear, .best_keep, .best_use,
      .centre, .recentre,
      .load(load_any[s]), .load_code(load_value[s]),
      .anchor(rule_anchor[s]), .follow(ruled[s]),
      .mark, .restore,
      .code(track_code[s]), .lo(), .hi(),
      .done(track_done[s]), .valid(track_valid[s]), .top_open(track_top[s]),
      .at_target(track_placed[s])
    );

    assign load_any[s]   = load_all || rule_load[s] || (vref_wr && vref_sel == 4'(s) && state == IDLE);
    assign load_value[s] = rule_load[s] ? rule_code[s] : (load_all ? load_all_code : vref_wdata);
    assign vref_code[6 * s +: 6] = track_code[s];
  end

  // ---------------------------------------------------------------------------
  // sequence of each operation
  // ---------------------------------------------------------------------------

  assign busy = (state != IDLE);

  // next code of an edge search: halfway to the other side once a pass and
  // a fail are known, else one step, or a stride in a retrack, outward from
  // a pass or inward from a fail, stopping at the limit
  assign edge_step   = (edge_stride && (edge_passed || edge_failed)) ? 7'(DELAY_STRIDE) : 7'd1;
  assign edge_other  = pass_all ? edge_fail : edge_result;
  assign edge_middle = pass_all ? middle_pass : middle_fail;
  assign edge_closed = pass_all ? closed_pass : closed_fail;
  assign edge_next   = pass_all ? next_out : next_in;

  // The candidates for either result of a count are formed a cycle ahead.
  // Their inputs change only in the states that start an edge or take a
  // count, at least two cycles before the next count is taken.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      middle_pass <= '0;
      middle_fail <= '0;
      closed_pass <= 1'b0;
      closed_fail <= 1'b0;
      next_out    <= '0;
      next_in     <= '0;
    end else begin
      middle_pass <= halfway(edge_code, edge_fail);
      middle_fail <= halfway(edge_code, edge_result);
      closed_pass <= halfway(edge_code, edge_fail) == edge_code || halfway(edge_code, edge_fail) == edge_fail;
      closed_fail <= halfway(edge_code, edge_result) == edge_code || halfway(edge_code, edge_result) == edge_result;
      next_out    <= toward(edge_code, edge_out_limit, edge_step);
      next_in     <= toward(edge_code, edge_in_limit, edge_step);
    end

  function automatic logic [6:0] halfway(input logic [6:0] from, other);
    return 7'(({1'b0, from} + {1'b0, other}) >> 1);
  endfunction

  function automatic logic [6:0] toward(input logic [6:0] from, limit, step);
    if (limit >= from) return (limit - from > step) ? from + step : limit;
    else               return (from - limit > step) ? from - step : limit;
  endfunction

  // the scan and the check mode count for WINDOW cycles
  assign paced      = (op_q == OP_SCAN || op_q == OP_SWEEP || op_q == OP_CHECK);

  // The word count's low 16 bits with a window's words, and increments of
  // its two upper parts, are registered a cycle ahead. The count changes
  // at most once in a window, and a window's words are taken a cycle
  // before any state reads them, so these are always fresh.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      words_low    <= '0;
      words_mid_up <= 17'd1;
      words_top_up <= 17'd1;
    end else begin
      words_low    <= {1'b0, word_count[15:0]} + {1'b0, words_q};
      words_mid_up <= {1'b0, word_count[31:16]} + 17'd1;
      words_top_up <= {1'b0, word_count[47:32]} + 17'd1;
    end

  assign words_next = !words_low[16]    ? {1'b0, word_count[47:16], words_low[15:0]}
                    : !words_mid_up[16] ? {1'b0, word_count[47:32], words_mid_up[15:0], words_low[15:0]}
                    :                     {words_top_up, words_mid_up[15:0], words_low[15:0]};

  // check mode running, counts frozen, scan point ready, scan held
  assign mode_status = {busy && op_q == OP_SWEEP, state == SWEEP_HOLD,
                        state == CHECK_HOLD, busy && op_q == OP_CHECK};

  // The sum takes its next slicer's count from a register loaded a cycle
  // ahead, to keep the count selection out of the adder's cycle. The sum
  // begins at slicer 0 and steps one slicer a cycle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sum_term <= '0;
    else        sum_term <= err_count[16 * ((state == SCAN_ADD) ? sum_index + 4'd1 : 4'd0) +: 16];

  // carry-select sum; the total never exceeds 16 bits
  assign sum_low     = {1'b0, total[7:0]}  + {1'b0, sum_term[7:0]};
  assign sum_high    = {1'b0, total[15:8]} + {1'b0, sum_term[15:8]};
  assign sum_high_up = {1'b0, total[15:8]} + {1'b0, sum_term[15:8]} + 9'd1;
  assign total_next  = (sum_low[8] ? sum_high_up[8] : sum_high[8]) ? 17'hFFFF
                     : {1'b0, sum_low[8] ? sum_high_up[7:0] : sum_high[7:0], sum_low[7:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      op_q             <= OP_COARSE;
      ret              <= IDLE;
      search_ret       <= IDLE;
      edge_ret         <= IDLE;
      done             <= 1'b0;
      fail             <= 1'b0;
      meas_go          <= 1'b0;
      meas_seed        <= 1'b0;
      meas_level       <= 1'b0;
      meas_align       <= 1'b0;
      meas_index_reset <= 1'b0;
      meas_keep        <= 1'b0;
      word_count       <= '0;
      move_go          <= 1'b0;
      main_pat_req     <= 1'b0;
      main_pat_cmd     <= PAT_TRAIN;
      seek             <= 1'b0;
      retrack          <= 1'b0;
      step             <= 1'b0;
      best_clear       <= 1'b0;
      best_keep        <= 1'b0;
      best_use         <= 1'b0;
      centre           <= 1'b0;
      recentre         <= 1'b0;
      mark             <= 1'b0;
      restore          <= 1'b0;
      load_all         <= 1'b0;
      load_all_code    <= '0;
      rule_load        <= '0;
      rule_anchor      <= '0;
      ruled            <= '0;
      for (int s = 0; s < SLICERS; s++) rule_code[s] <= '0;
      for (int l = 0; l < LANES; l++) pass_map[l] <= '0;
      slip             <= '0;
      bit_index        <= '0;
      coarse_index     <= '0;
      slip_index       <= '0;
      position         <= '0;
      run_lo           <= '0;
      best_lo          <= '0;
      best_hi          <= '0;
      best_valid       <= 1'b0;
      in_run           <= 1'b0;
      delay_lo         <= '0;
      delay_hi         <= '0;
      delay_home       <= '0;
      edge_code        <= '0;
      edge_result      <= '0;
      edge_fail        <= '0;
      edge_out_limit   <= '0;
      edge_in_limit    <= '0;
      edge_passed      <= 1'b0;
      edge_failed      <= 1'b0;
      edge_stride      <= 1'b0;
      total            <= '0;
      sum_index        <= '0;
      scan_count       <= '0;
    end else begin
      done         <= 1'b0;
      meas_go      <= 1'b0;
      move_go      <= 1'b0;
      main_pat_req <= 1'b0;
      seek         <= 1'b0;
      retrack      <= 1'b0;
      step         <= 1'b0;
      best_clear   <= 1'b0;
      best_keep    <= 1'b0;
      best_use     <= 1'b0;
      centre       <= 1'b0;
      recentre     <= 1'b0;
      mark         <= 1'b0;
      restore      <= 1'b0;
      load_all     <= 1'b0;
      rule_load    <= '0;
      rule_anchor  <= '0;

      if (abort || state == FINISH || state == FAILED) begin
        meas_level       <= 1'b0;
        meas_align       <= 1'b0;
        meas_seed        <= 1'b0;
        meas_index_reset <= 1'b0;
        meas_keep        <= 1'b0;
      end

      if (abort) begin
        state <= IDLE;
      end else case (state)
        IDLE:
          if (go) begin
            fail <= 1'b0;
            op_q <= op;
            case (op)
              OP_COARSE:  state <= COARSE_BEGIN;
              OP_DELAY:   state <= DELAY_BEGIN;
              OP_FINE:    state <= FINE_BEGIN;
              OP_ALIGN:   state <= ALIGN_BEGIN;
              OP_RETRACK: state <= RETRACK_BEGIN;
              OP_SCAN:    state <= SCAN_BEGIN;
              OP_CHECK:   state <= CHECK_BEGIN;
              OP_SWEEP:   state <= SWEEP_BEGIN;
              default:    state <= FAILED;
            endcase
          end else if (delay_wr) begin
            edge_code <= delay_wdata;
            move_go   <= 1'b1;
            ret       <= IDLE;
            state     <= MOVE_WAIT;
          end else if (vref_wr) begin
            mark <= 1'b1;
          end

        // calls
        MOVE_WAIT: if (move_done) state <= ret;
        // a count window that saw no word fails the operation
        MEAS_WAIT:
          if (meas_done) begin
            if (words_q == '0 && !meas_align) state <= FAILED;
            else                              state <= ret;
          end
        PAT_WAIT:  if (pat_done)  state <= ret;

        // slicer tracks take a pulse at the end of the cycle that sends it
        PULSE_WAIT: state <= ret;

        FINISH: begin
          mark  <= 1'b1;
          done  <= 1'b1;
          state <= IDLE;
        end
        FAILED: begin
          fail  <= 1'b1;
          done  <= 1'b1;
          state <= IDLE;
        end

        // every slicer's search, one result at a time
        SEARCH_CHECK:
          if (&track_done) state <= search_ret;
          else             state <= SEARCH_MEAS;
        SEARCH_MEAS: begin
          meas_go <= 1'b1;
          ret     <= SEARCH_STEP;
          state   <= MEAS_WAIT;
        end
        SEARCH_STEP: begin
          step  <= 1'b1;
          ret   <= SEARCH_CHECK;
          state <= PULSE_WAIT;
        end

        // coarse vref at four delays
        COARSE_BEGIN: begin
          ruled        <= '0;
          best_clear   <= 1'b1;
          coarse_index <= '0;
          state        <= COARSE_MOVE;
        end
        COARSE_MOVE: begin
          edge_code <= 7'(COARSE_DELAY0 + COARSE_STEP * coarse_index);
          move_go   <= 1'b1;
          ret       <= COARSE_SEEK;
          state     <= MOVE_WAIT;
        end
        COARSE_SEEK: begin
          seek       <= 1'b1;
          search_ret <= COARSE_KEEP;
          ret        <= SEARCH_CHECK;
          state      <= PULSE_WAIT;
        end
        COARSE_KEEP: begin
          best_keep    <= 1'b1;
          coarse_index <= coarse_index + 2'd1;
          if (coarse_index == 2'd3) state <= COARSE_USE;
          else                      state <= COARSE_MOVE;
        end
        COARSE_USE: begin
          best_use <= 1'b1;
          ret      <= COARSE_CENTRE;
          state    <= PULSE_WAIT;
        end
        COARSE_CENTRE: begin
          centre <= 1'b1;
          ret    <= RULE_BEGIN;
          state  <= PULSE_WAIT;
        end

        // fine vref at the trained delay
        FINE_BEGIN: begin
          ruled      <= '0;
          seek       <= 1'b1;
          search_ret <= FINE_END;
          ret        <= SEARCH_CHECK;
          state      <= PULSE_WAIT;
        end
        FINE_END: begin
          centre <= 1'b1;
          ret    <= RULE_BEGIN;
          state  <= PULSE_WAIT;
        end

        // vref range rule against the static low level
        RULE_BEGIN: begin
          ruled     <= track_valid & track_top;
          bit_index <= 3'd5;
          for (int s = 0; s < SLICERS; s++) rule_code[s] <= '0;
          if (!(&track_valid)) begin
            state <= FAILED;
          end else if (|(track_valid & track_top)) begin
            main_pat_req <= 1'b1;
            main_pat_cmd <= PAT_STATIC;
            ret          <= RULE_BIT;
            state        <= PAT_WAIT;
          end else begin
            state <= FINISH;
          end
        end
        RULE_BIT: begin
          for (int s = 0; s < SLICERS; s++) rule_code[s][bit_index] <= 1'b1;
          rule_load <= ruled;
          state     <= RULE_MEAS;
        end
        RULE_MEAS: begin
          meas_level <= 1'b1;
          meas_go    <= 1'b1;
          ret        <= RULE_EVAL;
          state      <= MEAS_WAIT;
        end
        RULE_EVAL: begin
          // a slicer reads high where most of its decisions are ones
          meas_level <= 1'b0;
          for (int s = 0; s < SLICERS; s++)
            if (20'(err_count[16 * s +: 16]) <= 20'(words_q) * 20'd4)
              rule_code[s][bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= RULE_APPLY;
          end else begin
            bit_index <= bit_index - 3'd1;
            state     <= RULE_BIT;
          end
        end
        RULE_APPLY: begin
          // centre moved by the offset of the lowest code reading low
          for (int s = 0; s < SLICERS; s++)
            rule_code[s] <= (7'(rule_code[s]) + 7'd1 + 7'(VREF_CENTRE) - 7'(VREF_LOW) > 7'd63)
                            ? 6'd63 : rule_code[s] + 6'd1 + VREF_CENTRE - VREF_LOW;
          state <= RULE_LOAD;
        end
        RULE_LOAD: begin
          // The rule runs only in training, so each ruled slicer keeps its
          // distance above its lower edge, and a retrack moves it with that edge.
          rule_load    <= ruled;
          rule_anchor  <= ruled;
          main_pat_req <= 1'b1;
          main_pat_cmd <= PAT_TRAIN;
          ret          <= FINISH;
          state        <= PAT_WAIT;
        end

        // delay scan, every fourth code, then code by code at the edges
        DELAY_BEGIN: begin
          position   <= '0;
          in_run     <= 1'b0;
          best_valid <= 1'b0;
          state      <= DELAY_MOVE;
        end
        DELAY_MOVE: begin
          edge_code <= position;
          move_go   <= 1'b1;
          ret       <= DELAY_MEAS;
          state     <= MOVE_WAIT;
        end
        DELAY_MEAS: begin
          meas_go <= 1'b1;
          ret     <= DELAY_EVAL;
          state   <= MEAS_WAIT;
        end
        DELAY_EVAL: begin
          in_run <= pass_all;
          if (pass_all && !in_run) run_lo <= position;
          if (pass_all && (!best_valid || position - (in_run ? run_lo : position) > best_hi - best_lo)) begin
            best_valid <= 1'b1;
            best_lo    <= in_run ? run_lo : position;
            best_hi    <= position;
          end
          if (position >= 7'(127 - DELAY_STRIDE)) begin
            state <= DELAY_LO;
          end else begin
            position <= position + 7'(DELAY_STRIDE);
            state    <= DELAY_MOVE;
          end
        end
        DELAY_LO:
          if (!best_valid) begin
            state <= FAILED;
          end else begin
            edge_code      <= best_lo;
            edge_out_limit <= (best_lo < 7'(DELAY_STRIDE - 1)) ? 7'd0 : best_lo - 7'(DELAY_STRIDE - 1);
            edge_in_limit  <= best_hi;
            edge_passed    <= 1'b0;
            edge_failed    <= 1'b0;
            edge_stride    <= 1'b0;
            edge_result    <= best_lo;
            edge_ret       <= DELAY_HI;
            state          <= EDGE_MOVE;
          end
        DELAY_HI: begin
          delay_lo       <= edge_result;
          edge_code      <= best_hi;
          edge_out_limit <= (best_hi > 7'(127 - DELAY_STRIDE + 1)) ? 7'd127 : best_hi + 7'(DELAY_STRIDE - 1);
          edge_in_limit  <= edge_result;
          edge_passed    <= 1'b0;
          edge_failed    <= 1'b0;
          edge_result    <= best_hi;
          edge_ret       <= DELAY_CENTRE;
          state          <= EDGE_MOVE;
        end
        DELAY_CENTRE: begin
          delay_hi  <= edge_result;
          edge_code <= 7'(({1'b0, delay_lo} + {1'b0, edge_result}) >> 1);
          move_go   <= 1'b1;
          ret       <= FINISH;
          state     <= MOVE_WAIT;
        end

        // One delay edge, outward from a pass and inward from a fail, ending
        // on a passing code whose outward neighbour failed.
        EDGE_MOVE: begin
          move_go <= 1'b1;
          ret     <= EDGE_MEAS;
          state   <= MOVE_WAIT;
        end
        EDGE_MEAS: begin
          meas_go <= 1'b1;
          ret     <= EDGE_EVAL;
          state   <= MEAS_WAIT;
        end
        EDGE_EVAL: begin
          if (pass_all) begin
            edge_result <= edge_code;
            edge_passed <= 1'b1;
          end else begin
            edge_fail   <= edge_code;
            edge_failed <= 1'b1;
          end
          if (pass_all ? edge_failed : edge_passed) begin
            if (edge_closed) begin
              state <= edge_ret;
            end else begin
              edge_code <= edge_middle;
              state     <= EDGE_MOVE;
            end
          end else if (pass_all && edge_code == edge_out_limit) begin
            state <= edge_ret;
          end else if (!pass_all && edge_code == edge_in_limit) begin
            state <= FAILED;
          end else begin
            edge_code <= edge_next;
            state     <= EDGE_MOVE;
          end
        end

        // Retrack from the last known edges. An edge that has not moved costs
        // two counts, and one that has moved is found in strides of the
        // training's delay scan and then halved down to one code.
        RETRACK_BEGIN: begin
          edge_code      <= delay_lo;
          edge_out_limit <= 7'd0;
          edge_in_limit  <= delay_hi;
          edge_passed    <= 1'b0;
          edge_failed    <= 1'b0;
          edge_stride    <= 1'b1;
          edge_result    <= delay_lo;
          edge_ret       <= RETRACK_HI;
          state          <= EDGE_MOVE;
        end
        RETRACK_HI: begin
          delay_lo       <= edge_result;
          edge_code      <= delay_hi;
          edge_out_limit <= 7'd127;
          edge_in_limit  <= edge_result;
          edge_passed    <= 1'b0;
          edge_failed    <= 1'b0;
          edge_result    <= delay_hi;
          edge_ret       <= RETRACK_CENTRE;
          state          <= EDGE_MOVE;
        end
        RETRACK_CENTRE: begin
          delay_hi  <= edge_result;
          edge_code <= 7'(({1'b0, delay_lo} + {1'b0, edge_result}) >> 1);
          move_go   <= 1'b1;
          ret       <= RETRACK_VREF;
          state     <= MOVE_WAIT;
        end
        RETRACK_VREF: begin
          retrack    <= 1'b1;
          search_ret <= RETRACK_VREF_END;
          ret        <= SEARCH_CHECK;
          state      <= PULSE_WAIT;
        end
        RETRACK_VREF_END:
          if (!(&track_valid)) state <= FAILED;
          else                 state <= RETRACK_STEP;
        // The codes step toward their targets one code every two cycles.
        // Nothing is counted until the burst has ended, and the device's
        // pattern switch back to user words outlasts the reference's settling.
        RETRACK_STEP:
          if (&track_placed) begin
            state <= FINISH;
          end else begin
            recentre <= 1'b1;
            ret      <= RETRACK_STEP;
            state    <= PULSE_WAIT;
          end

        // one point of the two-dimensional scan
        SCAN_BEGIN: begin
          delay_home    <= dly_code;
          load_all      <= 1'b1;
          load_all_code <= scan_vref;
          edge_code     <= scan_delay;
          move_go       <= 1'b1;
          ret           <= SCAN_MEAS;
          state         <= MOVE_WAIT;
        end
        SCAN_MEAS: begin
          meas_go <= 1'b1;
          ret     <= SCAN_SUM;
          state   <= MEAS_WAIT;
        end
        SCAN_SUM: begin
          word_count <= {32'd0, words_q};
          total      <= '0;
          sum_index  <= '0;
          state      <= SCAN_ADD;
        end
        SCAN_ADD: begin
          // saturating sum over the slicers, one a cycle
          total     <= total_next;
          sum_index <= sum_index + 4'd1;
          if (sum_index == 4'(SLICERS - 1)) begin
            scan_count <= total_next[15:0];
            if (op_q == OP_SWEEP) begin
              state <= SWEEP_HOLD;
            end else begin
              restore   <= 1'b1;
              edge_code <= delay_home;
              move_go   <= 1'b1;
              ret       <= FINISH;
              state     <= MOVE_WAIT;
            end
          end
        end

        // held scan, one point a request, codes restored at its end
        SWEEP_BEGIN: begin
          delay_home <= dly_code;
          state      <= SWEEP_POINT;
        end
        SWEEP_POINT: begin
          load_all      <= 1'b1;
          load_all_code <= scan_vref;
          edge_code     <= scan_delay;
          move_go       <= 1'b1;
          ret           <= SCAN_MEAS;
          state         <= MOVE_WAIT;
        end
        SWEEP_HOLD:
          if (!scan_hold)     state <= SWEEP_END;
          else if (scan_next) state <= SWEEP_POINT;
        SWEEP_END: begin
          restore   <= 1'b1;
          edge_code <= delay_home;
          move_go   <= 1'b1;
          ret       <= FINISH;
          state     <= MOVE_WAIT;
        end

        // PRBS check at the trained codes; each window adds to the counts
        // of the one before, and ERR_COUNT takes them as each closes
        CHECK_BEGIN: begin
          word_count <= '0;
          meas_keep  <= 1'b0;
          state      <= CHECK_MEAS;
        end
        CHECK_MEAS: begin
          meas_go <= 1'b1;
          ret     <= CHECK_EVAL;
          state   <= MEAS_WAIT;
        end
        CHECK_EVAL: begin
          word_count <= words_next[48] ? '1 : words_next[47:0];
          meas_keep  <= 1'b1;
          if (check_stop)        state <= FINISH;
          else if (check_freeze) state <= CHECK_HOLD;
          else                   state <= CHECK_MEAS;
        end
        CHECK_HOLD:
          if (check_stop)         state <= FINISH;
          else if (!check_freeze) state <= CHECK_MEAS;

        // word alignment, one seeded restart at each slip
        ALIGN_BEGIN: begin
          slip_index <= '0;
          for (int l = 0; l < LANES; l++) pass_map[l] <= '0;
          state <= ALIGN_STATIC;
        end
        ALIGN_STATIC: begin
          slip         <= {LANES{slip_index}};
          main_pat_req <= 1'b1;
          main_pat_cmd <= PAT_STATIC;
          ret          <= ALIGN_MEAS;
          state        <= PAT_WAIT;
        end
        ALIGN_MEAS: begin
          meas_align <= 1'b1;
          meas_seed  <= 1'b1;
          meas_go    <= 1'b1;
          ret        <= ALIGN_EVAL;
          state      <= MEAS_WAIT;
        end
        ALIGN_EVAL: begin
          for (int l = 0; l < LANES; l++) pass_map[l][slip_index] <= align_q[l];
          slip_index <= slip_index + 4'd1;
          if (slip_index == 4'd15) state <= ALIGN_CHOOSE;
          else                     state <= ALIGN_STATIC;
        end
        ALIGN_CHOOSE: begin
          // lowest passing slip of each lane
          for (int l = 0; l < LANES; l++)
            for (int k = 15; k >= 0; k--)
              if (pass_map[l][k]) slip[4 * l +: 4] <= 4'(k);
          main_pat_req <= 1'b1;
          main_pat_cmd <= PAT_STATIC;
          ret          <= ALIGN_FINAL;
          state        <= PAT_WAIT;
          for (int l = 0; l < LANES; l++)
            if (pass_map[l] == '0) state <= FAILED;
        end
        ALIGN_FINAL: begin
          meas_index_reset <= 1'b1;
          meas_go          <= 1'b1;
          ret              <= ALIGN_CHECK;
          state            <= MEAS_WAIT;
        end
        ALIGN_CHECK: begin
          meas_align       <= 1'b0;
          meas_seed        <= 1'b0;
          meas_index_reset <= 1'b0;
          if (&align_q) state <= FINISH;
          else          state <= FAILED;
        end

        default: state <= IDLE;
      endcase
    end
endmodule
