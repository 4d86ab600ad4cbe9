// ---------------------------------------------------------------------------
// reset_probe.sv     Outputs with three unknown bits after reset
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
module reset_probe (
  input  logic       ctl_clk800, rst_n,
  input  logic [1:0] select,
  output logic [3:0] partly_unknown,   // two bits never set
  output logic       floating,         // high impedance
  output logic [7:0] known
);
  logic [1:0] held;

  always_ff @(posedge ctl_clk800 or negedge rst_n)
    if (!rst_n) known <= 8'hA5;
    else        known <= {known[6:0], known[7]};

  assign partly_unknown = {held, select};
  assign floating       = 1'bz;
endmodule
