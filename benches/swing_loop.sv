// ---------------------------------------------------------------------------
// swing_loop.sv      swing_cal closed around tabled replica and comparator
// ---------------------------------------------------------------------------
// The table file holds "seeds N", then a line a seed with, for swap 0 and
// then swap 1, zq minus the tap (V) at which the comparator's q changes and
// the level of q above it, then 256 lines of zq minus the tap (V) for
// replica codes 2 c + ch. Each seed runs one calibration and prints a
// loop_row.

`timescale 1ps/1ps
module swing_loop;
  localparam int SETTLE = 8;
  localparam int CODES  = 256;
  localparam int SEEDS  = 64;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [15:0] timeout;
  logic        cmp_q = 1'b0;
  logic        cmp_swap, cmp_clk, rep_half, busy, done, flag_low, flag_high, timed_out;
  logic [6:0]  rep_code;
  logic [7:0]  swing_code;

  real         above_tap [CODES];
  real         threshold [SEEDS][2];
  int          high_above [SEEDS][2];
  real         level, first, second;
  int          seeds, seed, cycles, file, status, limit, sense_0, sense_1;
  string       path, word;

  swing_cal #(.SETTLE(SETTLE)) dut (.*);

  always #625 clk = !clk;

  // comparator, holding its decision until the next strobe
  always @(posedge cmp_clk) begin
    level = above_tap[{rep_code, rep_half}];
    if ((level > threshold[seed][cmp_swap]) == (high_above[seed][cmp_swap] != 0))
      cmp_q <= 1'b1;
    else
      cmp_q <= 1'b0;
  end

  task automatic fail(input string why);
    $display("loop_error %s", why);
    $fatal(1, why);
  endtask

  initial begin
    if (!$value$plusargs("table=%s", path))
      fail("no +table= file");
    if (!$value$plusargs("timeout=%d", limit))
      limit = 16'hFFFF;
    timeout = 16'(limit);

    // table
    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open ", path});
    status = $fscanf(file, "%s %d", word, seeds);
    if (status != 2 || word != "seeds" || seeds < 1 || seeds > SEEDS)
      fail("garbled seed count");
    for (int k = 0; k < seeds; k++) begin
      if ($fscanf(file, "%f %d %f %d", first, sense_0, second, sense_1) != 4)
        fail("garbled threshold line");
      if (sense_0 < 0 || sense_0 > 1 || sense_1 < 0 || sense_1 > 1)
        fail("q level above a threshold is not 0 or 1");
      threshold[k][0]  = first;
      threshold[k][1]  = second;
      high_above[k][0] = sense_0;
      high_above[k][1] = sense_1;
    end
    for (int k = 0; k < CODES; k++) begin
      if ($fscanf(file, "%f", first) != 1)
        fail("garbled code line");
      above_tap[k] = first;
    end
    if ($fscanf(file, "%s", word) == 1)
      fail("extra lines after the code table");
    $fclose(file);

    // one calibration a seed
    for (seed = 0; seed < seeds; seed++) begin
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      if ((^{cmp_swap, cmp_clk, rep_code, rep_half, swing_code, busy, done,
             flag_low, flag_high, timed_out}) === 1'bx)
        fail("unknown output in reset");
      rst_n = 1'b1;
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 1;
      while (busy && cycles < 70000) begin
        @(negedge clk);
        cycles++;
      end
      if (busy)
        fail("calibration never ended");
      $display("loop_row %0d %0d %0d %0d %0d %0d %0d %0d", seed, dut.first_code,
               swing_code - dut.first_code, swing_code, flag_low, flag_high, timed_out, cycles);
    end
    $finish;
  end
endmodule
