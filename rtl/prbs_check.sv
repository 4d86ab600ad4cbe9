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
  logic [7:0]  counted;
  logic [2:0]  even_step, odd_step;

  // The count is pipelined so that no cycle holds more than one step of it:
  // a byte's mismatches (its ones in level mode) and run ends are
  // registered, then each slicer's step, and the count adds a step into
  // its low byte and the low byte's carry into its high byte a cycle later.
  logic [7:0]  mismatch_q, run_q;
  logic [2:0]  even_step_q, odd_step_q;
  logic [1:0]  clear_q, count_q;     // clear and count_en, one and two cycles on
  logic [8:0]  even_low, odd_low;
  logic [4:0]  even_nibble, odd_nibble, even_upper, odd_upper;
  logic        even_carry, odd_carry, even_full, odd_full, even_top, odd_top;

  // Errors of one byte: a mismatch, or the end of a slicer's run of more
  // than 8 (PRBS7) or 16 (PRBS15) equal bits. One function call a byte
  // keeps the byte's checkers quick to simulate. The prediction and the
  // longer run's older terms use held bits alone, and the stream moves on
  // by a byte a cycle, so both are formed a cycle ahead from the present
  // stream, eight bits further on.
  logic [37:0] stream;
  logic [35:0] same;                 // same[i] = stream[i + 2] equals stream[i]
  logic [7:0]  predicted_q, older_q, run;

  function automatic logic [7:0] run_end(input logic [35:0] same, input logic [7:0] older,
                                         input logic prbs15);
    logic [7:0] run7;
    run7 = same[28 +: 8] & same[26 +: 8] & same[24 +: 8] & same[22 +: 8] &
           same[20 +: 8] & same[18 +: 8] & same[16 +: 8];
    return prbs15 ? run7 & older : run7;
  endfunction

  assign stream    = {byte_q, past};
  assign same      = ~(stream[37:2] ^ stream[35:0]);
  assign run       = run_end(same, older_q, prbs15);
  assign counted   = mismatch_q | run_q;
  assign even_step = {2'd0, counted[0]} + {2'd0, counted[2]} + {2'd0, counted[4]} + {2'd0, counted[6]};
  assign odd_step  = {2'd0, counted[1]} + {2'd0, counted[3]} + {2'd0, counted[5]} + {2'd0, counted[7]};

  // low byte plus a step, its upper nibble incremented beside the lower
  assign even_nibble = {1'b0, count_even[3:0]} + {2'd0, even_step_q};
  assign odd_nibble  = {1'b0, count_odd[3:0]}  + {2'd0, odd_step_q};
  assign even_upper  = {1'b0, count_even[7:4]} + 5'd1;
  assign odd_upper   = {1'b0, count_odd[7:4]}  + 5'd1;
  assign even_low    = even_nibble[4] ? {even_upper, even_nibble[3:0]} : {1'b0, count_even[7:4], even_nibble[3:0]};
  assign odd_low     = odd_nibble[4]  ? {odd_upper, odd_nibble[3:0]}   : {1'b0, count_odd[7:4], odd_nibble[3:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      past        <= '0;
      predicted_q <= '0;
      older_q     <= '1;
      mismatch_q  <= '0;
      run_q       <= '0;
      even_step_q <= '0;
      odd_step_q  <= '0;
      clear_q     <= '0;
      count_q     <= '0;
    end else begin
      past        <= {byte_q, past[29:8]};
      predicted_q <= prbs15 ? (stream[17:10] ^ stream[15:8]) : (stream[33:26] ^ stream[31:24]);
      older_q     <= same[22 +: 8] & same[20 +: 8] & same[18 +: 8] & same[16 +: 8] &
                     same[14 +: 8] & same[12 +: 8] & same[10 +: 8] & same[8 +: 8];
      mismatch_q  <= level ? byte_q : byte_q ^ predicted_q;
      run_q       <= level ? 8'd0 : run;
      even_step_q <= even_step;
      odd_step_q  <= odd_step;
      clear_q     <= {clear_q[0], clear};
      count_q     <= {count_q[0], count_en};
    end

  // saturating counts
  // A carry into a high byte of all ones marks the count full, and a full
  // count is set to all ones on the next cycle, so the count is final four
  // cycles after its last byte. A low byte carries at most once in 64
  // cycles, so whether its high byte is all ones is taken from a register.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      even_top <= 1'b0;
      odd_top  <= 1'b0;
    end else begin
      even_top <= &count_even[15:8];
      odd_top  <= &count_odd[15:8];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_even <= '0;
      count_odd  <= '0;
      even_carry <= 1'b0;
      odd_carry  <= 1'b0;
      even_full  <= 1'b0;
      odd_full   <= 1'b0;
    end else if (clear_q[1]) begin
      count_even <= '0;
      count_odd  <= '0;
      even_carry <= 1'b0;
      odd_carry  <= 1'b0;
      even_full  <= 1'b0;
      odd_full   <= 1'b0;
    end else begin
      if (even_carry && even_top) even_full <= 1'b1;
      else if (even_carry)        count_even[15:8] <= count_even[15:8] + 8'd1;
      if (even_full) begin
        count_even[7:0] <= 8'hFF;
        even_carry      <= 1'b0;
      end else if (count_q[1]) begin
        {even_carry, count_even[7:0]} <= even_low;
      end else begin
        even_carry <= 1'b0;
      end

      if (odd_carry && odd_top) odd_full <= 1'b1;
      else if (odd_carry)       count_odd[15:8] <= count_odd[15:8] + 8'd1;
      if (odd_full) begin
        count_odd[7:0] <= 8'hFF;
        odd_carry      <= 1'b0;
      end else if (count_q[1]) begin
        {odd_carry, count_odd[7:0]} <= odd_low;
      end else begin
        odd_carry <= 1'b0;
      end
    end
endmodule
