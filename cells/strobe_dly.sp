* ---------------------------------------------------------------------------
* strobe_dly.sp      Switched-load delay line for both strobe phases
* ---------------------------------------------------------------------------
* Two identical lines of sixteen stages carry clk to clk_e and clkb to
* clk_o, and share every load control. Stage j holds a load of each row
* and column j's load; the last stage's column load is tied off.

.subckt strobe_dly clk clkb c0 c1 c2 c3 c4 c5 c6 ld clk_e clk_o vdd vss

* ---------------------------------------------------------------------------
* Code
* ---------------------------------------------------------------------------
Xsync  clk clkb ld load loadb vdd vss dly_sync

Xlat0  c0 load loadb code0 code0b vdd vss dly_latch
Xlat1  c1 load loadb code1 code1b vdd vss dly_latch
Xlat2  c2 load loadb code2 code2b vdd vss dly_latch
Xlat3  c3 load loadb code3 code3b vdd vss dly_latch
Xlat4  c4 load loadb code4 code4b vdd vss dly_latch
Xlat5  c5 load loadb code5 code5b vdd vss dly_latch
Xlat6  c6 load loadb code6 code6b vdd vss dly_latch

Xdec   code0 code1 code2 code3 code4 code5 code6 code0b code1b code2b code3b code4b code5b code6b
+      row0b row1b row2b row3b row4b row5b row6b
+      col0b col1b col2b col3b col4b col5b col6b col7b col8b col9b col10b col11b col12b col13b col14b
+      vdd vss dly_dec

* ---------------------------------------------------------------------------
* Even line
* ---------------------------------------------------------------------------
Xe0   clk   e1    row0b row1b row2b row3b row4b row5b row6b col0b  vdd vss dly_stage
Xe1   e1    e2    row0b row1b row2b row3b row4b row5b row6b col1b  vdd vss dly_stage
Xe2   e2    e3    row0b row1b row2b row3b row4b row5b row6b col2b  vdd vss dly_stage
Xe3   e3    e4    row0b row1b row2b row3b row4b row5b row6b col3b  vdd vss dly_stage
Xe4   e4    e5    row0b row1b row2b row3b row4b row5b row6b col4b  vdd vss dly_stage
Xe5   e5    e6    row0b row1b row2b row3b row4b row5b row6b col5b  vdd vss dly_stage
Xe6   e6    e7    row0b row1b row2b row3b row4b row5b row6b col6b  vdd vss dly_stage
Xe7   e7    e8    row0b row1b row2b row3b row4b row5b row6b col7b  vdd vss dly_stage
Xe8   e8    e9    row0b row1b row2b row3b row4b row5b row6b col8b  vdd vss dly_stage
Xe9   e9    e10   row0b row1b row2b row3b row4b row5b row6b col9b  vdd vss dly_stage
Xe10  e10   e11   row0b row1b row2b row3b row4b row5b row6b col10b vdd vss dly_stage
Xe11  e11   e12   row0b row1b row2b row3b row4b row5b row6b col11b vdd vss dly_stage
Xe12  e12   e13   row0b row1b row2b row3b row4b row5b row6b col12b vdd vss dly_stage
Xe13  e13   e14   row0b row1b row2b row3b row4b row5b row6b col13b vdd vss dly_stage
Xe14  e14   e15   row0b row1b row2b row3b row4b row5b row6b col14b vdd vss dly_stage
Xe15  e15   clk_e row0b row1b row2b row3b row4b row5b row6b vdd    vdd vss dly_stage

* ---------------------------------------------------------------------------
* Odd line
* ---------------------------------------------------------------------------
Xo0   clkb  o1    row0b row1b row2b row3b row4b row5b row6b col0b  vdd vss dly_stage
Xo1   o1    o2    row0b row1b row2b row3b row4b row5b row6b col1b  vdd vss dly_stage
Xo2   o2    o3    row0b row1b row2b row3b row4b row5b row6b col2b  vdd vss dly_stage
Xo3   o3    o4    row0b row1b row2b row3b row4b row5b row6b col3b  vdd vss dly_stage
Xo4   o4    o5    row0b row1b row2b row3b row4b row5b row6b col4b  vdd vss dly_stage
Xo5   o5    o6    row0b row1b row2b row3b row4b row5b row6b col5b  vdd vss dly_stage
Xo6   o6    o7    row0b row1b row2b row3b row4b row5b row6b col6b  vdd vss dly_stage
Xo7   o7    o8    row0b row1b row2b row3b row4b row5b row6b col7b  vdd vss dly_stage
Xo8   o8    o9    row0b row1b row2b row3b row4b row5b row6b col8b  vdd vss dly_stage
Xo9   o9    o10   row0b row1b row2b row3b row4b row5b row6b col9b  vdd vss dly_stage
Xo10  o10   o11   row0b row1b row2b row3b row4b row5b row6b col10b vdd vss dly_stage
Xo11  o11   o12   row0b row1b row2b row3b row4b row5b row6b col11b vdd vss dly_stage
Xo12  o12   o13   row0b row1b row2b row3b row4b row5b row6b col12b vdd vss dly_stage
Xo13  o13   o14   row0b row1b row2b row3b row4b row5b row6b col13b vdd vss dly_stage
Xo14  o14   o15   row0b row1b row2b row3b row4b row5b row6b col14b vdd vss dly_stage
Xo15  o15   clk_o row0b row1b row2b row3b row4b row5b row6b vdd    vdd vss dly_stage

.ends strobe_dly
