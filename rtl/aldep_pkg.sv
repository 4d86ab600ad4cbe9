// ---------------------------------------------------------------------------
// aldep_pkg.sv       Shared constants of the device and controller logic
// ---------------------------------------------------------------------------

`timescale 1ps/1ps
package aldep_pkg;

  // lanes and slicers
  localparam int LANES   = 8;
  localparam int SLICERS = 2 * LANES;

  // vref codes
  localparam logic [5:0] VREF_CENTRE = 6'd46;
  localparam logic [5:0] VREF_LOW    = 6'd9;

  // sideband addresses (device mode registers)
  localparam logic [2:0] SB_CONFIG     = 3'd0;
  localparam logic [2:0] SB_PATTERN    = 3'd1;
  localparam logic [2:0] SB_CAL_START  = 3'd2;
  localparam logic [2:0] SB_CAL_STATUS = 3'd3;
  localparam logic [2:0] SB_SWING      = 3'd4;

  // sideband pattern commands
  localparam logic [2:0] PAT_TRAIN    = 3'd0;
  localparam logic [2:0] PAT_STATIC   = 3'd1;
  localparam logic [2:0] PAT_SEED     = 3'd2;
  localparam logic [2:0] PAT_TRAIN_AT = 3'd3;
  localparam logic [2:0] PAT_USER_AT  = 3'd4;

  // eye_train operations
  localparam logic [2:0] OP_COARSE  = 3'd0;
  localparam logic [2:0] OP_DELAY   = 3'd1;
  localparam logic [2:0] OP_FINE    = 3'd2;
  localparam logic [2:0] OP_ALIGN   = 3'd3;
  localparam logic [2:0] OP_RETRACK = 3'd4;
  localparam logic [2:0] OP_SCAN    = 3'd5;
  localparam logic [2:0] OP_CHECK   = 3'd6;
  localparam logic [2:0] OP_SWEEP   = 3'd7;

  // register addresses
  localparam logic [7:0] REG_CTRL           = 8'h00;
  localparam logic [7:0] REG_STATUS         = 8'h01;
  localparam logic [7:0] REG_SWING_CODE     = 8'h02;
  localparam logic [7:0] REG_DELAY_CODE     = 8'h03;
  localparam logic [7:0] REG_RETRACK_PERIOD = 8'h04;
  localparam logic [7:0] REG_TIMEOUT        = 8'h05;
  localparam logic [7:0] REG_SCAN_DELAY     = 8'h06;
  localparam logic [7:0] REG_SCAN_VREF      = 8'h07;
  localparam logic [7:0] REG_SCAN_COUNT     = 8'h08;
  localparam logic [7:0] REG_MODE           = 8'h09;
  localparam logic [7:0] REG_WINDOW         = 8'h0A;
  localparam logic [7:0] REG_WORD_COUNT     = 8'h0B;
  localparam logic [7:0] REG_WORD_COUNT_1   = 8'h0C;
  localparam logic [7:0] REG_WORD_COUNT_2   = 8'h0D;
  localparam logic [7:0] REG_VREF_CODE      = 8'h10;
  localparam logic [7:0] REG_ERR_COUNT      = 8'h20;

  // reset count window of the check mode and the scan, ctl cycles
  localparam logic [15:0] WINDOW_RESET = 16'd64;

  // agreed per-lane seeds; the first bit sent after a restart is 1
  function automatic logic [6:0] seed7(input int lane);
    return 7'h40 | 7'((lane * 7 + 5) & 'h1F);
  endfunction

  function automatic logic [14:0] seed15(input int lane);
    return 15'h4000 | 15'((lane * 'h2D1 + 'h155) & 'h1FFF);
  endfunction

endpackage
