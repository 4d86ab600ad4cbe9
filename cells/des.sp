* ---------------------------------------------------------------------------
* des.sp             Slicer outputs to eight bits at 1.6 GHz
* ---------------------------------------------------------------------------

.subckt des se so clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rck vdd vss

* ---------------------------------------------------------------------------
* Dividers
* ---------------------------------------------------------------------------
* One divider per rate. Both 3.2 GHz phases come from the same divider, so
* the even capture always precedes the odd one by one UI whatever the start
* state, and all four stage-2 cells share the slow divider's slave phase.

Xdiv_fast  clk_e   clk_o    ck3_s  ck3_sb  ck3_m  ck3_mb  ck3_out  vdd vss  div2
Xdiv_slow  ck3_m   ck3_mb   ck1_s  ck1_sb  ck1_m  ck1_mb  rck      vdd vss  div2

* ---------------------------------------------------------------------------
* Stage 1, 6.4 to 3.2 Gb/s
* ---------------------------------------------------------------------------
* The even stream is launched by clk_e and captured by the master phase,
* which moves on clk_o. The odd stream is captured by the slave phase.

Xeven      se      ck3_m    ck3_mb  even0  even1  vdd vss  des_1to2
Xodd       so      ck3_s    ck3_sb  odd0   odd1   vdd vss  des_1to2

* ---------------------------------------------------------------------------
* Stage 2, 3.2 to 1.6 Gb/s
* ---------------------------------------------------------------------------
* ck1_s moves one buffered divider delay after ck3_m rises, which falls
* between the middles of the even and odd windows of stage 1. Every output
* changes as ck1_s falls. rck is a separate copy of ck1_s, so the logic's
* load leaves the stage-2 clock pair balanced, and its rising edge comes half
* a cycle after the outputs change.

Xeven0     even0   ck1_s    ck1_sb  q0     q4     vdd vss  des_1to2
Xodd0      odd0    ck1_s    ck1_sb  q1     q5     vdd vss  des_1to2
Xeven1     even1   ck1_s    ck1_sb  q2     q6     vdd vss  des_1to2
Xodd1      odd1    ck1_s    ck1_sb  q3     q7     vdd vss  des_1to2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_ck3_s   ck3_s   vss  {0.15f*cfac}
Cw_ck3_sb  ck3_sb  vss  {0.15f*cfac}
Cw_ck3_m   ck3_m   vss  {0.15f*cfac}
Cw_ck3_mb  ck3_mb  vss  {0.15f*cfac}
Cw_ck3_out ck3_out vss  {0.15f*cfac}
Cw_ck1_s   ck1_s   vss  {0.15f*cfac}
Cw_ck1_sb  ck1_sb  vss  {0.15f*cfac}
Cw_ck1_m   ck1_m   vss  {0.15f*cfac}
Cw_ck1_mb  ck1_mb  vss  {0.15f*cfac}
Cw_even0   even0   vss  {0.15f*cfac}
Cw_even1   even1   vss  {0.15f*cfac}
Cw_odd0    odd0    vss  {0.15f*cfac}
Cw_odd1    odd1    vss  {0.15f*cfac}

.ends des
