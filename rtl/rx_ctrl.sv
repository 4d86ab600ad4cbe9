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
  logic        index_carry, words_carry, words_full, words_step, words_top;
  logic        align_prbs15;
  logic [7:0]  index_up;
  logic        switching, switched, hit;
  logic [1:0]  index_case;
  logic [2:0]  near_target, near_switch;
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
      words_carry  <= 1'b0;
      words_full   <= 1'b0;
      words_step   <= 1'b0;
      words_top    <= 1'b0;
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

      // Each counted word steps the low byte on the cycle after its tick,
      // and the low byte's carry reaches the high byte on the next tick. A
      // carry into a high byte of all ones marks the count full, and a full
      // count is set to all ones. Carries come at most once in 256 words,
      // so whether the high byte is all ones is taken from a register.
      words_step  <= check_count && word_tick;
      words_top   <= &window_words[15:8];
      words_carry <= 1'b0;
      if (starting) begin
        words_full <= 1'b0;
      end else begin
        if (words_carry && words_top)           words_full <= 1'b1;
        else if (words_carry)                   window_words[15:8] <= window_words[15:8] + 8'd1;
        if (words_full) window_words[7:0] <= 8'hFF;
        else if (words_step)
          {words_carry, window_words[7:0]} <= {1'b0, window_words[7:0]} + 9'd1;
      end
    end

  // The generators serve alignment windows alone, so they take the mode
  // from their own register, which keeps them off check_prbs15's load.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                      align_prbs15 <= 1'b0;
    else if (starting && meas_align) align_prbs15 <= meas_prbs15;

  // word framing, index and user data
  assign switching = (switch_sync != switch_seen);

  // The switch takes effect on the tick whose index equals the target.
  // Each value that the index and the target can take at a tick is
  // compared on the cycle before it, and the tick picks the comparison.
  function automatic logic [2:0] near(input logic [15:0] value);
    return {value == 16'd1, value == {index_up, index[7:0]}, value == index};
  endfunction

  function automatic logic pick(input logic [2:0] compared);
    return index_case[1] ? compared[2] : (index_case[0] ? compared[1] : compared[0]);
  endfunction

  assign hit = pending && (switched ? pick(near_switch) : pick(near_target));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_en      <= 1'b0;
      word_tick    <= 1'b0;
      switch_seen  <= 1'b0;
      pending      <= 1'b0;
      pending_user <= 1'b0;
      target       <= '0;
      index        <= '0;
      index_carry  <= 1'b0;
      index_up     <= '0;
      index_case   <= '0;
      switched     <= 1'b0;
      near_target  <= '0;
      near_switch  <= '0;
      user         <= 1'b0;
      rx_word      <= '0;
      rx_valid     <= 1'b0;
    end else begin
      word_en   <= ~word_en;
      word_tick <= word_en;
      rx_valid  <= 1'b0;

      if (switching) begin
        switch_seen  <= switch_sync;
        pending      <= 1'b1;
        target       <= switch_index;
        pending_user <= switch_user;
      end

      // The index counts as the window's word count does, exact at every
      // tick. Lane 0 finds its first seeded word on the cycle after that
      // word's tick, which sets the index to 1 before the next tick.
      index_up    <= index[15:8] + 8'd1;
      index_carry <= 1'b0;
      if (index_carry) index[15:8] <= index_up;
      if (first_seeded && index_reset) index <= 16'd1;

      index_case  <= {first_seeded && index_reset, index_carry};
      switched    <= switching;
      near_target <= near(target);
      near_switch <= near(switch_index);

      if (word_tick) begin
        {index_carry, index[7:0]} <= {1'b0, index[7:0]} + 9'd1;
        if (hit) begin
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
    logic [7:0]  matched, matched_up;
    logic        match, active, nonzero, last;
    logic [1:0]  half_match;

    assign word  = words[16 * lane +: 16];
    assign match = &half_match;

    // A word is held for two cycles, so its comparison, and the match
    // count's next value and end, are registered on its tick and acted on
    // in the cycle after it.
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        active     <= 1'b0;
        half_match <= '0;
        nonzero    <= 1'b0;
        last       <= 1'b0;
        matched_up <= '0;
      end else begin
        active     <= word_tick && align_mode && meas_busy && !check_clear;
        half_match <= {word[15:8] == expected[15:8], word[7:0] == expected[7:0]};
        nonzero    <= (word != '0);
        last       <= (matched == 8'(ALIGN_WORDS - 1));
        matched_up <= matched + 8'd1;
      end

    prbs_gen #(.SEED7(seed7(lane)), .SEED15(seed15(lane))) copy (
      .clk, .rst_n, .prbs15(align_prbs15),
      .restart(check_clear),
      .advance(active && match && (state == ALIGN_COMPARE || (state == ALIGN_WAIT && nonzero))),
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
            if (nonzero) begin
              matched <= 8'd1;
              if (!match)                state <= ALIGN_FAIL;
              else if (ALIGN_WORDS == 1) state <= ALIGN_PASS;
              else                       state <= ALIGN_COMPARE;
            end
          ALIGN_COMPARE:
            if (!match)                              state <= ALIGN_FAIL;
            else if (last)                           state <= ALIGN_PASS;
            else                                     matched <= matched_up;
          default: ;
        endcase
      end

    assign align_pass[lane] = (state == ALIGN_PASS);
    assign seeded[lane]     = active && state == ALIGN_WAIT && nonzero && match;
  end

  // lane 0's first seeded word is index 0
  assign first_seeded = seeded[0];
endmodule
