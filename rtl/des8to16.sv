// ---------------------------------------------------------------------------
// des8to16.sv        Bytes at 1.6 GHz to words with bit slip
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module des8to16 (
  input  logic        clk, rst_n,
  input  logic [7:0]  q,             // q[0] earliest
  input  logic [3:0]  slip,
  input  logic        word_en,       // every second cycle
  output logic [7:0]  byte_q,
  output logic [15:0] word           // bit 0 earliest
);
  logic [7:0]  older1, older2, older3;
  logic [31:0] window;

  // oldest bit in window[0]
  assign window = {byte_q, older1, older2, older3};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      byte_q <= '0;
      older1 <= '0;
      older2 <= '0;
      older3 <= '0;
      word   <= '0;
    end else begin
      byte_q <= q;
      older1 <= byte_q;
      older2 <= older1;
      older3 <= older2;
      if (word_en) word <= window[slip +: 16];
    end
endmodule
