// ---------------------------------------------------------------------------
// rx_ctrl.sv         Receive-clock framing, alignment and count window
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module rx_ctrl
  import aldep_pkg::*;
#(
  parameter int ALIGN_WORDS = 16
) (
  input  logic         clk, rst_n,

  // from ctl_clk800, levels and bundled data
  input  logic         meas_run,
  input  logic         meas_level, meas_align, meas_index_reset, meas_prbs15,
  input  logic         meas_keep,
  input  logic         switch_req,
  input  logic [15:0]  switch_index,
  input  logic         switch_user,

  // to ctl_clk800, stable while meas_busy is low
  output logic         meas_busy,
  output logic [15:0]  window_words,
  output logic [7:0]   align_pass,
  output logic         user,

  // lanes
  output logic         word_en,
  input  logic [127:0] words,
  output logic         check_clear, check_count, check_level, check_prbs15,
  output logic [127:0] rx_word,
  output logic         rx_valid
);
  typedef enum logic [1:0] {ALIGN_WAIT, ALIGN_COMPARE, ALIGN_PASS, ALIGN_FAIL} align_t;

  logic        run_sync, switch_sync, switch_seen;
  logic        word_tick, align_mode, index_reset, starting;
  logic        pending, pending_user;
  logic [15:0] index, target;
  logic        first_seeded;
  logic [LANES-1:0] seeded;

  sync2 #(.WIDTH(2)) request_sync (
    .clk, .rst_n, .d({meas_run, switch_req}), .q({run_sync, switch_sync})
  );

  assign starting = run_sync && !meas_busy;

  // count window
  // Configuration is taken as the window opens; the controller changes it
  // only while no window is open. The count opens and closes on word
  // boundaries, so a window counts whole words, and the window stays busy
  // until the count has closed. A window with meas_keep adds to the counts
  // of the one before it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meas_busy    <= 1'b0;
      check_clear  <= 1'b0;
      check_count  <= 1'b0;
      check_level  <= 1'b0;
      check_prbs15 <= 1'b0;
      align_mode   <= 1'b0;
      index_reset  <= 1'b0;
      window_words <= '0;
    end else begin
      check_clear <= starting && !meas_keep;
      if (starting) begin
        meas_busy    <= 1'b1;
        check_level  <= meas_level;
        check_prbs15 <= meas_prbs15;
        align_mode   <= meas_align;
        index_reset  <= meas_index_reset;
        window_words <= '0;
      end else if (!run_sync && !check_count) begin
        meas_busy <= 1'b0;
      end
      if (word_tick)
        check_count <= meas_busy && run_sync && !user && !align_mode;
      if (check_count && word_tick && window_words != 16'hFFFF)
        window_words <= window_words + 16'd1;
    end

  // word framing, index and user data
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_en      <= 1'b0;
      word_tick    <= 1'b0;
      switch_seen  <= 1'b0;
      pending      <= 1'b0;
      pending_user <= 1'b0;
      target       <= '0;
      index        <= '0;
      user         <= 1'b0;
      rx_word      <= '0;
      rx_valid     <= 1'b0;
    end else begin
      word_en   <= ~word_en;
      word_tick <= word_en;
      rx_valid  <= 1'b0;

      if (switch_sync != switch_seen) begin
        switch_seen  <= switch_sync;
        pending      <= 1'b1;
        target       <= switch_index;
        pending_user <= switch_user;
      end

      if (word_tick) begin
        index <= (first_seeded && index_reset) ? 16'd1 : index + 16'd1;
        if (pending && index == target) begin
          user     <= pending_user;
          pending  <= 1'b0;
          rx_valid <= pending_user;
        end else begin
          rx_valid <= user;
        end
        rx_word <= words;
      end
    end

  // seeded comparison at the present slip
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    align_t      state;
    logic [15:0] expected, word;
    logic [7:0]  matched;
    logic        match, active;

    assign word  = words[16 * lane +: 16];
    assign match  = (word == expected);
    assign active = word_tick && align_mode && meas_busy;

    prbs_gen #(.SEED7(seed7(lane)), .SEED15(seed15(lane))) copy (
      .clk, .rst_n, .prbs15(check_prbs15),
      .restart(check_clear),
      .advance(active && match && (state == ALIGN_COMPARE || (state == ALIGN_WAIT && word != '0))),
      .word(expected)
    );

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        state   <= ALIGN_WAIT;
        matched <= '0;
      end else if (check_clear) begin
        state   <= ALIGN_WAIT;
        matched <= '0;
      end else if (active) begin
        case (state)
          ALIGN_WAIT:
            if (word != '0) begin
              matched <= 8'd1;
              if (!match)                state <= ALIGN_FAIL;
              else if (ALIGN_WORDS == 1) state <= ALIGN_PASS;
              else                       state <= ALIGN_COMPARE;
            end
          ALIGN_COMPARE:
            if (!match)                              state <= ALIGN_FAIL;
            else if (matched == 8'(ALIGN_WORDS - 1)) state <= ALIGN_PASS;
            else                                     matched <= matched + 8'd1;
          default: ;
        endcase
      end

    assign align_pass[lane] = (state == ALIGN_PASS);
    assign seeded[lane]     = active && state == ALIGN_WAIT && word != '0 && match;
  end

  // lane 0's first seeded word is index 0
  assign first_seeded = seeded[0];
endmodule
