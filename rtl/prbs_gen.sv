// ---------------------------------------------------------------------------
// prbs_gen.sv        PRBS7 or PRBS15, sixteen bits a cycle
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module prbs_gen #(
  parameter logic [6:0]  SEED7  = 7'h45,
  parameter logic [14:0] SEED15 = 15'h4155
) (
  input  logic        clk, rst_n,
  input  logic        prbs15,
  input  logic        restart,      // load the seed; its first word follows
  input  logic        advance,      // step to the next word
  output logic [15:0] word          // bit 0 is the earliest
);
  // A seed holds the bits before the first word with the oldest in its top
  // bit. The state holds them oldest first, so the recurrence unrolls into
  // whole-vector operations.
  function automatic logic [14:0] oldest_first(input logic [14:0] seed, input int order);
    logic [14:0] state;
    state = '0;
    for (int i = 0; i < order; i++) state[i] = seed[order - 1 - i];
    return state;
  endfunction

  localparam logic [14:0] START7  = oldest_first({8'd0, SEED7}, 7);
  localparam logic [14:0] START15 = oldest_first(SEED15, 15);

  logic [14:0] state;
  logic [5:0]  first7, second7;
  logic [3:0]  third7;
  logic [13:0] first15;
  logic [1:0]  second15;
  logic [15:0] word7, word15;

  // x^7 + x^6 + 1: b(k) = b(k-6) ^ b(k-7)
  assign first7  = state[6:1] ^ state[5:0];
  assign second7 = first7 ^ {first7[4:0], state[6]};
  assign third7  = second7[3:0] ^ {second7[2:0], first7[5]};
  assign word7   = {third7, second7, first7};

  // x^15 + x^14 + 1: b(k) = b(k-14) ^ b(k-15)
  assign first15  = state[14:1] ^ state[13:0];
  assign second15 = first15[1:0] ^ {first15[0], state[14]};
  assign word15   = {second15, first15};

  assign word = prbs15 ? word15 : word7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= START7;
    else if (restart)
      state <= prbs15 ? START15 : START7;
    else if (advance)
      state <= prbs15 ? word15[15:1] : {8'd0, word7[15:9]};
endmodule
