// ---------------------------------------------------------------------------
// prbs_check.sv      Per-slicer PRBS checker with run-length rule
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module prbs_check (
  input  logic        clk, rst_n,
  input  logic [7:0]  byte_q,        // even slicer on bits 0, 2, 4, 6
  input  logic        prbs15,
  input  logic        level,         // count ones instead of errors
  input  logic        clear,
  input  logic        count_en,
  output logic [15:0] count_even, count_odd
);
  // b(n) = b(n-12) ^ b(n-14) for PRBS7 and b(n-28) ^ b(n-30) for PRBS15
  // hold on the serial stream. Both lags are even, so each slicer is
  // checked on its own bits alone, and a slicer's run is a run of every
  // second bit.
  logic [29:0] past;                 // past[29] most recent
  logic [7:0]  wrong, counted;
  logic [2:0]  even_step, odd_step;
  logic [16:0] even_sum, odd_sum;

  // Errors of one byte: a mismatch, or the end of a slicer's run of more
  // than 8 (PRBS7) or 16 (PRBS15) equal bits. One function call a byte
  // keeps the byte's checkers quick to simulate.
  function automatic logic [7:0] errors(input logic [37:0] stream, input logic prbs15);
    logic [35:0] same;               // same[i] = stream[i + 2] equals stream[i]
    logic [7:0]  predicted, run7, run15;
    same      = ~(stream[37:2] ^ stream[35:0]);
    predicted = prbs15 ? (stream[9:2] ^ stream[7:0]) : (stream[25:18] ^ stream[23:16]);
    run7      = same[28 +: 8] & same[26 +: 8] & same[24 +: 8] & same[22 +: 8] &
                same[20 +: 8] & same[18 +: 8] & same[16 +: 8];
    run15     = run7 & same[14 +: 8] & same[12 +: 8] & same[10 +: 8] & same[8 +: 8] &
                same[6 +: 8] & same[4 +: 8] & same[2 +: 8] & same[0 +: 8];
    return (stream[37:30] ^ predicted) | (prbs15 ? run15 : run7);
  endfunction

  assign wrong     = errors({byte_q, past}, prbs15);
  assign counted   = level ? byte_q : wrong;
  assign even_step = {2'd0, counted[0]} + {2'd0, counted[2]} + {2'd0, counted[4]} + {2'd0, counted[6]};
  assign odd_step  = {2'd0, counted[1]} + {2'd0, counted[3]} + {2'd0, counted[5]} + {2'd0, counted[7]};
  assign even_sum  = {1'b0, count_even} + {14'd0, even_step};
  assign odd_sum   = {1'b0, count_odd}  + {14'd0, odd_step};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      past       <= '0;
      count_even <= '0;
      count_odd  <= '0;
    end else begin
      past <= {byte_q, past[29:8]};
      if (clear) begin
        count_even <= '0;
        count_odd  <= '0;
      end else if (count_en) begin
        count_even <= even_sum[16] ? 16'hFFFF : even_sum[15:0];
        count_odd  <= odd_sum[16]  ? 16'hFFFF : odd_sum[15:0];
      end
    end
endmodule
