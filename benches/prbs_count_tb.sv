// ---------------------------------------------------------------------------
// prbs_count_tb.sv   Received bytes through the controller's checker
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module prbs_count_tb;
  logic        clk = 1'b0, rst_n = 1'b0;
  logic [7:0]  byte_q = '0;
  logic        prbs15 = 1'b0, clear = 1'b0, count_en = 1'b0;
  logic [15:0] count_even, count_odd;
  string       path;
  int          file, first, value, index, counted;

  prbs_check check (
    .clk, .rst_n, .byte_q, .prbs15, .level(1'b0), .clear, .count_en, .count_even, .count_odd
  );

  always #312 clk = ~clk;

  // bytes as two hex digits a line, q0 in bit 0
  initial begin
    if (!$value$plusargs("bytes=%s", path) || !$value$plusargs("first=%d", first) ||
        !$value$plusargs("prbs15=%d", value)) begin
      $display("prbs_count_tb: needs +bytes=FILE +first=N +prbs15=0|1");
      $fatal(1);
    end
    prbs15 = value[0];
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("prbs_count_tb: cannot open %s", path);
      $fatal(1);
    end

    // reset and clear, then one byte a cycle
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    index = 0;
    counted = 0;
    while ($fscanf(file, "%h\n", value) == 1) begin
      if (value < 0 || value > 255) begin
        $display("prbs_count_tb: byte %0d out of range", index);
        $fatal(1);
      end
      byte_q = value[7:0];
      count_en = (index >= first);
      if (count_en) counted++;
      index++;
      @(negedge clk);
    end
    if (!$feof(file)) begin
      $display("prbs_count_tb: unreadable line after byte %0d", index);
      $fatal(1);
    end
    count_en = 1'b0;

    // the checker's count is pipelined: final three cycles after the last
    // byte, four when that byte's carry saturates it
    repeat (5) @(negedge clk);
    $display("bytes_read = %0d", index);
    $display("bytes_counted = %0d", counted);
    $display("count_even = %0d", count_even);
    $display("count_odd = %0d", count_odd);
    $finish;
  end
endmodule
