// ---------------------------------------------------------------------------
// ser16to8.sv        Words at 800 MHz to bytes at 1.6 GHz
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module ser16to8 (
  input  logic        clk800, rst800_n,
  input  logic        clk1g6, rst1g6_n,
  input  logic [15:0] word,          // registered on clk800, bit 0 first
  output logic [7:0]  d              // d[0] first
);
  logic        phase, phase_seen;
  logic [15:0] word_held;

  always_ff @(posedge clk800 or negedge rst800_n)
    if (!rst800_n) phase <= 1'b0;
    else           phase <= ~phase;

  // The clocks are edge-aligned, so a new word is seen on the 1.6 GHz edge
  // after the one that shares its launch edge; the phase flop marks it.
  always_ff @(posedge clk1g6 or negedge rst1g6_n)
    if (!rst1g6_n) begin
      phase_seen <= 1'b0;
      word_held  <= '0;
      d          <= '0;
    end else begin
      phase_seen <= phase;
      word_held  <= word;
      d          <= (phase != phase_seen) ? word[7:0] : word_held[15:8];
    end
endmodule
