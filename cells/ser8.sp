* ---------------------------------------------------------------------------
* ser8.sp            8:1 latch-mux serialiser tree
* ---------------------------------------------------------------------------

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck3g2 ck6g4 q qb vdd vss

* ---------------------------------------------------------------------------
* Clock buffers
* ---------------------------------------------------------------------------
Xbuf_a  ck1g6  clk_a  clkb_a  vdd vss  clk_buf
Xbuf_b  ck3g2  clk_b  clkb_b  vdd vss  clk_buf
Xbuf_c  ck6g4  clk_c  clkb_c  vdd vss  clk_buf

* ---------------------------------------------------------------------------
* Stage A, 1.6 GHz
* ---------------------------------------------------------------------------
* Stage A pairs bits four apart and stage B pairs its streams two apart, so
* stage C sends d0 first and d7 last.
Xa04  d0  d4  clk_a  clkb_a  s04  vdd vss  ser_mux2
Xa26  d2  d6  clk_a  clkb_a  s26  vdd vss  ser_mux2
Xa15  d1  d5  clk_a  clkb_a  s15  vdd vss  ser_mux2
Xa37  d3  d7  clk_a  clkb_a  s37  vdd vss  ser_mux2

* ---------------------------------------------------------------------------
* Stage B, 3.2 GHz
* ---------------------------------------------------------------------------
Xb_even  s04  s26  clk_b  clkb_b  even  vdd vss  ser_mux2
Xb_odd   s15  s37  clk_b  clkb_b  odd   vdd vss  ser_mux2

* ---------------------------------------------------------------------------
* Stage C, 6.4 GHz
* ---------------------------------------------------------------------------
Xc  even  odd  clk_c  clkb_c  q  qb  vdd vss  ser_mux2_hr

.ends ser8
