// ---------------------------------------------------------------------------
// train_seq.sv       Read-training sequence, time-outs and retrack timer
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module train_seq
  import aldep_pkg::*;
#(
  parameter int POLL = 32                 // ctl cycles between calibration polls
) (
  input  logic        clk, rst_n,

  // registers
  input  logic        start, scan_req,
  input  logic        retrack_en, prbs15, emph_en, keep_swing,
  input  logic        check_on, check15, scan_hold,
  input  logic [15:0] retrack_period, timeout,
  input  logic        swing_wr,
  input  logic [7:0]  swing_wdata,
  output logic [7:0]  status,
  output logic [7:0]  swing_code,
  output logic        active,
  output logic        meas_prbs15,

  // sideband to the device
  output logic        sb_req,
  output logic [2:0]  sb_addr,
  output logic [15:0] sb_wdata,
  input  logic        sb_ack,
  input  logic [15:0] sb_rdata,

  // eye_train
  output logic [2:0]  op,
  output logic        go, abort,
  input  logic        train_busy, train_done, train_fail,
  input  logic        pat_req,
  input  logic [2:0]  pat_cmd,
  output logic        pat_done,

  // receive framing
  output logic        switch_req,
  output logic [15:0] switch_index,
  output logic        switch_user,
  input  logic        rx_user
);
  typedef enum logic [4:0] {
    IDLE, SIDEBAND, SEND_CONFIG, CAL_START, CAL_POLL, CAL_CHECK, KEEP_SWING,
    TRAIN_PATTERN, STEP_GO, STEP_WAIT, STEP_NEXT,
    USER_AT, USER_SWITCH, USER_WAIT, RUN, SWITCH_TOGGLE,
    TRAIN_AT, TRAIN_SWITCH, TRAIN_WAIT, BURST_GO, BURST_WAIT, STOP,
    CHECK_CONFIG, CHECK_GO, CHECK_WAIT, CHECK_END, SWEEP_GO, SWEEP_WAIT
  } state_t;

  state_t      state, after, burst_after;
  logic        ack_sync, user_sync;
  logic [1:0]  sb_phase;
  logic        sb_done;
  logic [15:0] sb_result;
  logic        sb_go;
  logic [2:0]  sb_go_addr;
  logic [15:0] sb_go_data;
  logic [15:0] step_timer, poll_timer, retrack_timer;
  logic [2:0]  step;
  logic        timing, scan_pending, burst_scan, pat_pending, pat_serving;
  logic        checking, paced;
  logic        done, locked, flag_low, flag_high, timed_out;
  logic [2:0]  stopped_step, pat_cmd_q;

  sync2 #(.WIDTH(2)) synchroniser (
    .clk, .rst_n, .d({sb_ack, rx_user}), .q({ack_sync, user_sync})
  );

  assign status = {timed_out, stopped_step, flag_high, flag_low, locked, done};

  // ---------------------------------------------------------------------------
  // sideband transfer
  // ---------------------------------------------------------------------------

  // Address and data are set a cycle before the request toggles and held
  // until the acknowledge returns, so the device may sample them late.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sb_phase  <= 2'd0;
      sb_req    <= 1'b0;
      sb_addr   <= '0;
      sb_wdata  <= '0;
      sb_done   <= 1'b0;
      sb_result <= '0;
    end else begin
      sb_done <= 1'b0;
      case (sb_phase)
        2'd0:
          if (sb_go) begin
            sb_addr  <= sb_go_addr;
            sb_wdata <= sb_go_data;
            sb_phase <= 2'd1;
          end
        2'd1: begin
          sb_req   <= ~sb_req;
          sb_phase <= 2'd2;
        end
        2'd2:
          if (ack_sync == sb_req) begin
            sb_result <= sb_rdata;
            sb_done   <= 1'b1;
            sb_phase  <= 2'd0;
          end
        default: sb_phase <= 2'd0;
      endcase
    end

  // ---------------------------------------------------------------------------
  // sequence
  // ---------------------------------------------------------------------------

  assign timing = (state != IDLE) && (state != RUN) && (state != STOP) && !paced;
  assign active = (state != IDLE) && (state != RUN);

  // The check mode and the held scan wait on the user, so they run without
  // a time-out; a START leaves them. The checker takes the check mode's
  // order while the device sends it.
  assign paced       = (state == CHECK_WAIT) || (state == SWEEP_WAIT);
  assign meas_prbs15 = checking ? check15 : prbs15;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      after         <= IDLE;
      burst_after   <= IDLE;
      sb_go         <= 1'b0;
      sb_go_addr    <= '0;
      sb_go_data    <= '0;
      op            <= OP_COARSE;
      go            <= 1'b0;
      abort         <= 1'b0;
      pat_done      <= 1'b0;
      pat_pending   <= 1'b0;
      pat_serving   <= 1'b0;
      pat_cmd_q     <= PAT_TRAIN;
      switch_req    <= 1'b0;
      switch_index  <= '0;
      switch_user   <= 1'b0;
      step          <= '0;
      step_timer    <= '0;
      poll_timer    <= '0;
      retrack_timer <= '0;
      scan_pending  <= 1'b0;
      burst_scan    <= 1'b0;
      checking      <= 1'b0;
      done          <= 1'b0;
      locked        <= 1'b0;
      flag_low      <= 1'b0;
      flag_high     <= 1'b0;
      timed_out     <= 1'b0;
      stopped_step  <= '0;
      swing_code    <= '0;
    end else begin
      sb_go    <= 1'b0;
      go       <= 1'b0;
      abort    <= 1'b0;
      pat_done <= 1'b0;

      if (scan_req) scan_pending <= 1'b1;
      if (pat_req) begin
        pat_pending <= 1'b1;
        pat_cmd_q   <= pat_cmd;
      end

      // one time-out a step
      if (timing) step_timer <= step_timer + 16'd1;
      if (timing && step_timer >= timeout) begin
        abort        <= 1'b1;
        timed_out    <= 1'b1;
        stopped_step <= step;
        locked       <= 1'b0;
        done         <= 1'b0;
        state        <= STOP;
      end else case (state)
        // A time-out can leave the receive side framing user words, where
        // its checkers do not count, so every start first switches it back
        // to training words.
        IDLE:
          if (start) begin
            done         <= 1'b0;
            locked       <= 1'b0;
            flag_low     <= 1'b0;
            flag_high    <= 1'b0;
            timed_out    <= 1'b0;
            stopped_step <= '0;
            step         <= 3'd1;
            step_timer   <= '0;
            burst_after  <= SEND_CONFIG;
            state        <= TRAIN_AT;
          end else if (scan_pending) begin
            scan_pending <= 1'b0;
            step         <= 3'd6;
            step_timer   <= '0;
            burst_scan   <= 1'b1;
            sb_go        <= 1'b1;
            sb_go_addr   <= SB_PATTERN;
            sb_go_data   <= {13'd0, PAT_TRAIN};
            after        <= BURST_GO;
            state        <= SIDEBAND;
            if (scan_hold) after <= SWEEP_GO;
          end else if (swing_wr) begin
            swing_code   <= swing_wdata;
            step_timer   <= '0;
            sb_go        <= 1'b1;
            sb_go_addr   <= SB_SWING;
            sb_go_data   <= {7'd0, 1'b1, swing_wdata};
            after        <= IDLE;
            state        <= SIDEBAND;
          end

        SIDEBAND:
          if (sb_done) state <= after;

        // step 1, swing calibration
        SEND_CONFIG: begin
          sb_go      <= 1'b1;
          sb_go_addr <= SB_CONFIG;
          sb_go_data <= {14'd0, emph_en, prbs15};
          state      <= SIDEBAND;
          if (keep_swing) after <= KEEP_SWING;
          else            after <= CAL_START;
        end
        KEEP_SWING: begin
          sb_go      <= 1'b1;
          sb_go_addr <= SB_SWING;
          sb_go_data <= {7'd0, 1'b1, swing_code};
          after      <= TRAIN_PATTERN;
          state      <= SIDEBAND;
        end
        CAL_START: begin
          sb_go      <= 1'b1;
          sb_go_addr <= SB_CAL_START;
          sb_go_data <= timeout;
          poll_timer <= 16'(POLL);
          after      <= CAL_POLL;
          state      <= SIDEBAND;
        end
        CAL_POLL:
          if (poll_timer == 0) begin
            sb_go      <= 1'b1;
            sb_go_addr <= SB_CAL_STATUS;
            sb_go_data <= '0;
            after      <= CAL_CHECK;
            state      <= SIDEBAND;
          end else begin
            poll_timer <= poll_timer - 16'd1;
          end
        CAL_CHECK: begin
          // busy [8], done [9], flag_low [10], flag_high [11], timed_out [12]
          poll_timer <= 16'(POLL);
          if (sb_result[12]) begin
            timed_out    <= 1'b1;
            stopped_step <= 3'd1;
            state        <= STOP;
          end else if (sb_result[9] && !sb_result[8]) begin
            swing_code <= sb_result[7:0];
            flag_low   <= sb_result[10];
            flag_high  <= sb_result[11];
            if (sb_result[10] || sb_result[11]) begin
              stopped_step <= 3'd1;
              state        <= STOP;
            end else begin
              state <= TRAIN_PATTERN;
            end
          end else begin
            state <= CAL_POLL;
          end
        end

        // steps 2 to 5 on eye_train
        TRAIN_PATTERN: begin
          sb_go      <= 1'b1;
          sb_go_addr <= SB_PATTERN;
          sb_go_data <= {13'd0, PAT_TRAIN};
          step       <= 3'd2;
          step_timer <= '0;
          after      <= STEP_GO;
          state      <= SIDEBAND;
        end
        STEP_GO: begin
          case (step)
            3'd2:    op <= OP_COARSE;
            3'd3:    op <= OP_DELAY;
            3'd4:    op <= OP_FINE;
            default: op <= OP_ALIGN;
          endcase
          go    <= 1'b1;
          state <= STEP_WAIT;
        end
        STEP_WAIT:
          if (train_done) begin
            if (train_fail) begin
              stopped_step <= step;
              state        <= STOP;
            end else begin
              state <= STEP_NEXT;
            end
          end
        STEP_NEXT:
          if (step == 3'd5) begin
            step       <= 3'd6;
            step_timer <= '0;
            state      <= USER_AT;
          end else begin
            step       <= step + 3'd1;
            step_timer <= '0;
            state      <= STEP_GO;
          end

        // step 6, user words from an agreed word index
        USER_AT: begin
          sb_go      <= 1'b1;
          sb_go_addr <= SB_PATTERN;
          sb_go_data <= {13'd0, PAT_USER_AT};
          after      <= USER_SWITCH;
          state      <= SIDEBAND;
        end
        // the index is set a cycle before the request toggles
        USER_SWITCH: begin
          switch_index <= sb_result;
          switch_user  <= 1'b1;
          after        <= USER_WAIT;
          state        <= SWITCH_TOGGLE;
        end
        SWITCH_TOGGLE: begin
          switch_req <= ~switch_req;
          state      <= after;
        end
        USER_WAIT:
          if (user_sync) begin
            done          <= 1'b1;
            locked        <= 1'b1;
            retrack_timer <= '0;
            state         <= RUN;
          end
        RUN:
          if (start) begin
            done         <= 1'b0;
            locked       <= 1'b0;
            flag_low     <= 1'b0;
            flag_high    <= 1'b0;
            timed_out    <= 1'b0;
            stopped_step <= '0;
            step         <= 3'd1;
            step_timer   <= '0;
            burst_after  <= SEND_CONFIG;
            state        <= TRAIN_AT;
          end else if (check_on) begin
            step_timer <= '0;
            state      <= CHECK_CONFIG;
          end else if (scan_pending && scan_hold) begin
            scan_pending <= 1'b0;
            step_timer   <= '0;
            burst_after  <= SWEEP_GO;
            state        <= TRAIN_AT;
          end else if (scan_pending || (retrack_en && retrack_timer >= retrack_period)) begin
            burst_scan   <= scan_pending;
            scan_pending <= 1'b0;
            step_timer   <= '0;
            burst_after  <= BURST_GO;
            state        <= TRAIN_AT;
          end else if (swing_wr) begin
            swing_code <= swing_wdata;
            step_timer <= '0;
            sb_go      <= 1'b1;
            sb_go_addr <= SB_SWING;
            sb_go_data <= {7'd0, 1'b1, swing_wdata};
            after      <= RUN;
            state      <= SIDEBAND;
          end else begin
            retrack_timer <= retrack_timer + 16'd1;
          end

        // retrack or scan burst, training words from an agreed word index
        TRAIN_AT: begin
          sb_go      <= 1'b1;
          sb_go_addr <= SB_PATTERN;
          sb_go_data <= {13'd0, PAT_TRAIN_AT};
          after      <= TRAIN_SWITCH;
          state      <= SIDEBAND;
        end
        TRAIN_SWITCH: begin
          switch_index <= sb_result;
          switch_user  <= 1'b0;
          after        <= TRAIN_WAIT;
          state        <= SWITCH_TOGGLE;
        end
        TRAIN_WAIT:
          if (!user_sync) state <= burst_after;
        BURST_GO: begin
          op    <= burst_scan ? OP_SCAN : OP_RETRACK;
          go    <= 1'b1;
          state <= BURST_WAIT;
        end
        BURST_WAIT:
          if (train_done) begin
            if (train_fail) begin
              locked       <= 1'b0;
              done         <= 1'b0;
              stopped_step <= 3'd6;
              state        <= STOP;
            end else if (burst_scan && !locked) begin
              burst_scan <= 1'b0;
              state      <= IDLE;
            end else begin
              burst_scan    <= 1'b0;
              retrack_timer <= '0;
              state         <= USER_AT;
            end
          end

        // PRBS check mode: the device's order, then training words from an
        // agreed index; the training order again before user words return
        CHECK_CONFIG: begin
          checking    <= 1'b1;
          sb_go       <= 1'b1;
          sb_go_addr  <= SB_CONFIG;
          sb_go_data  <= {14'd0, emph_en, check15};
          burst_after <= CHECK_GO;
          after       <= TRAIN_AT;
          state       <= SIDEBAND;
        end
        CHECK_GO: begin
          op    <= OP_CHECK;
          go    <= 1'b1;
          state <= CHECK_WAIT;
        end
        CHECK_END: begin
          checking   <= 1'b0;
          step_timer <= '0;
          sb_go      <= 1'b1;
          sb_go_addr <= SB_CONFIG;
          sb_go_data <= {14'd0, emph_en, prbs15};
          after      <= USER_AT;
          state      <= SIDEBAND;
        end

        // held scan, its points requested by CTRL bit 4
        SWEEP_GO: begin
          burst_scan <= 1'b0;
          op         <= OP_SWEEP;
          go         <= 1'b1;
          state      <= SWEEP_WAIT;
        end

        CHECK_WAIT, SWEEP_WAIT: begin
          if (state == SWEEP_WAIT) scan_pending <= 1'b0;
          if (start) begin
            abort        <= 1'b1;
            checking     <= 1'b0;
            done         <= 1'b0;
            locked       <= 1'b0;
            flag_low     <= 1'b0;
            flag_high    <= 1'b0;
            timed_out    <= 1'b0;
            stopped_step <= '0;
            step         <= 3'd1;
            step_timer   <= '0;
            burst_after  <= SEND_CONFIG;
            state        <= TRAIN_AT;
          end else if (train_done) begin
            step_timer <= '0;
            if (train_fail) begin
              checking     <= 1'b0;
              locked       <= 1'b0;
              done         <= 1'b0;
              stopped_step <= 3'd6;
              state        <= STOP;
            end else if (state == CHECK_WAIT) begin
              state <= CHECK_END;
            end else if (!locked) begin
              state <= IDLE;
            end else begin
              state <= USER_AT;
            end
          end
        end

        STOP:
          if (!train_busy) state <= IDLE;

        default: state <= IDLE;
      endcase

      // pattern requests of eye_train while it runs
      if (pat_pending && !pat_serving && (state == STEP_WAIT || state == BURST_WAIT) && sb_phase == 2'd0 && !sb_go) begin
        pat_pending <= 1'b0;
        pat_serving <= 1'b1;
        sb_go       <= 1'b1;
        sb_go_addr  <= SB_PATTERN;
        sb_go_data  <= {13'd0, pat_cmd_q};
      end
      if (pat_serving && sb_done) begin
        pat_serving <= 1'b0;
        pat_done    <= 1'b1;
      end
      if (abort) begin
        pat_pending <= 1'b0;
        pat_serving <= 1'b0;
      end
    end
endmodule
