* ---------------------------------------------------------------------------
* dly_dec.sp         Code to thermometer load controls, active low
* ---------------------------------------------------------------------------
* Code k = 16 m + l, with m = c6..c4 and l = c3..c0. Row i's sixteen loads,
* one in every stage, are on while m > i, and column j's one load, in stage
* j, while l > j, so code k turns on exactly k loads. Stepping l from 15 to
* 0 turns row m on and every column off, which trades one load for another
* inside each stage and adds one in the last.

.subckt dly_dec c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b
+ row0b row1b row2b row3b row4b row5b row6b
+ col0b col1b col2b col3b col4b col5b col6b col7b col8b col9b col10b col11b col12b col13b col14b
+ vdd vss

* ---------------------------------------------------------------------------
* Rows
* ---------------------------------------------------------------------------
* A gate forms row i = (m > i) from the complements, and an inverter drives
* row(i)b. Each row control carries the channels of 32 loads (both lines),
* which must be emptied or filled as the row switches.

* row0 = c6 + c5 + c4
Nr0p1   row0   c6b    vdd    vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: every row gate drives one inverter
Nr0p2   row0   c5b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr0p3   row0   c4b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr0n1   row0   c6b    r0_x   vss  nmos_lvt  l=20n nfin=1
Nr0n2   r0_x   c5b    r0_y   vss  nmos_lvt  l=20n nfin=1
Nr0n3   r0_y   c4b    vss    vss  nmos_lvt  l=20n nfin=1

* row1 = c6 + c5
Nr1p1   row1   c6b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr1p2   row1   c5b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr1n1   row1   c6b    r1_x   vss  nmos_lvt  l=20n nfin=1
Nr1n2   r1_x   c5b    vss    vss  nmos_lvt  l=20n nfin=1

* row2 = c6 + c5 c4
Nr2p1   row2   c6b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr2p2   r2_x   c5b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr2p3   row2   c4b    r2_x   vdd  pmos_lvt  l=20n nfin=1
Nr2n1   row2   c6b    r2_y   vss  nmos_lvt  l=20n nfin=1
Nr2n2   r2_y   c5b    vss    vss  nmos_lvt  l=20n nfin=1
Nr2n3   r2_y   c4b    vss    vss  nmos_lvt  l=20n nfin=1

* row4 = c6 (c5 + c4)
Nr4p1   r4_x   c6b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr4p2   row4   c5b    r4_x   vdd  pmos_lvt  l=20n nfin=1
Nr4p3   row4   c4b    r4_x   vdd  pmos_lvt  l=20n nfin=1
Nr4n1   row4   c6b    vss    vss  nmos_lvt  l=20n nfin=1
Nr4n2   row4   c5b    r4_y   vss  nmos_lvt  l=20n nfin=1
Nr4n3   r4_y   c4b    vss    vss  nmos_lvt  l=20n nfin=1

* row5 = c6 c5
Nr5p1   r5_x   c6b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr5p2   row5   c5b    r5_x   vdd  pmos_lvt  l=20n nfin=1
Nr5n1   row5   c6b    vss    vss  nmos_lvt  l=20n nfin=1
Nr5n2   row5   c5b    vss    vss  nmos_lvt  l=20n nfin=1

* row6 = c6 c5 c4
Nr6p1   r6_x   c6b    vdd    vdd  pmos_lvt  l=20n nfin=1
Nr6p2   r6_y   c5b    r6_x   vdd  pmos_lvt  l=20n nfin=1
Nr6p3   row6   c4b    r6_y   vdd  pmos_lvt  l=20n nfin=1
Nr6n1   row6   c6b    vss    vss  nmos_lvt  l=20n nfin=1
Nr6n2   row6   c5b    vss    vss  nmos_lvt  l=20n nfin=1
Nr6n3   row6   c4b    vss    vss  nmos_lvt  l=20n nfin=1

* row drivers; row 3 is c6 itself
Nd0p    row0b  row0   vdd    vdd  pmos_lvt  l=20n nfin=6   $ 6 fins: row control settles in 30 ps at ss
Nd0n    row0b  row0   vss    vss  nmos_lvt  l=20n nfin=4   $ 4 fins: as the pull-up
Nd1p    row1b  row1   vdd    vdd  pmos_lvt  l=20n nfin=6
Nd1n    row1b  row1   vss    vss  nmos_lvt  l=20n nfin=4
Nd2p    row2b  row2   vdd    vdd  pmos_lvt  l=20n nfin=6
Nd2n    row2b  row2   vss    vss  nmos_lvt  l=20n nfin=4
Nd3p    row3b  c6     vdd    vdd  pmos_lvt  l=20n nfin=6
Nd3n    row3b  c6     vss    vss  nmos_lvt  l=20n nfin=4
Nd4p    row4b  row4   vdd    vdd  pmos_lvt  l=20n nfin=6
Nd4n    row4b  row4   vss    vss  nmos_lvt  l=20n nfin=4
Nd5p    row5b  row5   vdd    vdd  pmos_lvt  l=20n nfin=6
Nd5n    row5b  row5   vss    vss  nmos_lvt  l=20n nfin=4
Nd6p    row6b  row6   vdd    vdd  pmos_lvt  l=20n nfin=6
Nd6n    row6b  row6   vss    vss  nmos_lvt  l=20n nfin=4

* ---------------------------------------------------------------------------
* Column predecode
* ---------------------------------------------------------------------------
* hi = 2 c3 + c2 and lo = 2 c1 + c0. any_hi = (hi >= 1), all_hi = (hi = 3),
* any_lo = (lo >= 1), all_lo = (lo = 3).

Nahp1   any_hi c3b    vdd    vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: a column settles in 30 ps at ss
Nahp2   any_hi c2b    vdd    vdd  pmos_lvt  l=20n nfin=2
Nahn1   any_hi c3b    ah_x   vss  nmos_lvt  l=20n nfin=2
Nahn2   ah_x   c2b    vss    vss  nmos_lvt  l=20n nfin=2

Nlhp1   lh_x   c3b    vdd    vdd  pmos_lvt  l=20n nfin=2
Nlhp2   all_hi c2b    lh_x   vdd  pmos_lvt  l=20n nfin=2
Nlhn1   all_hi c3b    vss    vss  nmos_lvt  l=20n nfin=2
Nlhn2   all_hi c2b    vss    vss  nmos_lvt  l=20n nfin=2

Nalp1   any_lo c1b    vdd    vdd  pmos_lvt  l=20n nfin=2
Nalp2   any_lo c0b    vdd    vdd  pmos_lvt  l=20n nfin=2
Naln1   any_lo c1b    al_x   vss  nmos_lvt  l=20n nfin=2
Naln2   al_x   c0b    vss    vss  nmos_lvt  l=20n nfin=2

Nllp1   ll_x   c1b    vdd    vdd  pmos_lvt  l=20n nfin=2
Nllp2   all_lo c0b    ll_x   vdd  pmos_lvt  l=20n nfin=2
Nlln1   all_lo c1b    vss    vss  nmos_lvt  l=20n nfin=2
Nlln2   all_lo c0b    vss    vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------
* col(j)b = not (l > j). With j + 1 = 4 a + b this is
* not ((hi > a) + (hi >= a) (lo >= b)).

* a = 0: nor of any_hi and the lo term
Nc0p1   c0_x   any_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc0p2   col0b  any_lo c0_x   vdd  pmos_lvt  l=20n nfin=2
Nc0n1   col0b  any_hi vss    vss  nmos_lvt  l=20n nfin=2
Nc0n2   col0b  any_lo vss    vss  nmos_lvt  l=20n nfin=2

Nc1p1   c1_x   any_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc1p2   col1b  c1     c1_x   vdd  pmos_lvt  l=20n nfin=2
Nc1n1   col1b  any_hi vss    vss  nmos_lvt  l=20n nfin=2
Nc1n2   col1b  c1     vss    vss  nmos_lvt  l=20n nfin=2

Nc2p1   c2_x   any_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc2p2   col2b  all_lo c2_x   vdd  pmos_lvt  l=20n nfin=2
Nc2n1   col2b  any_hi vss    vss  nmos_lvt  l=20n nfin=2
Nc2n2   col2b  all_lo vss    vss  nmos_lvt  l=20n nfin=2

* j = 3: not any_hi
Nc3p1   c3_x   c3     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc3p2   col3b  c2     c3_x   vdd  pmos_lvt  l=20n nfin=2
Nc3n1   col3b  c3     vss    vss  nmos_lvt  l=20n nfin=2
Nc3n2   col3b  c2     vss    vss  nmos_lvt  l=20n nfin=2

* a = 1: not (c3 + any_hi lo term)
Nc4p1   c4_x   c3     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc4p2   col4b  any_hi c4_x   vdd  pmos_lvt  l=20n nfin=2
Nc4p3   col4b  any_lo c4_x   vdd  pmos_lvt  l=20n nfin=2
Nc4n1   col4b  c3     vss    vss  nmos_lvt  l=20n nfin=2
Nc4n2   col4b  any_hi c4_y   vss  nmos_lvt  l=20n nfin=2
Nc4n3   c4_y   any_lo vss    vss  nmos_lvt  l=20n nfin=2

Nc5p1   c5_x   c3     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc5p2   col5b  any_hi c5_x   vdd  pmos_lvt  l=20n nfin=2
Nc5p3   col5b  c1     c5_x   vdd  pmos_lvt  l=20n nfin=2
Nc5n1   col5b  c3     vss    vss  nmos_lvt  l=20n nfin=2
Nc5n2   col5b  any_hi c5_y   vss  nmos_lvt  l=20n nfin=2
Nc5n3   c5_y   c1     vss    vss  nmos_lvt  l=20n nfin=2

Nc6p1   c6_x   c3     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc6p2   col6b  any_hi c6_x   vdd  pmos_lvt  l=20n nfin=2
Nc6p3   col6b  all_lo c6_x   vdd  pmos_lvt  l=20n nfin=2
Nc6n1   col6b  c3     vss    vss  nmos_lvt  l=20n nfin=2
Nc6n2   col6b  any_hi c6_y   vss  nmos_lvt  l=20n nfin=2
Nc6n3   c6_y   all_lo vss    vss  nmos_lvt  l=20n nfin=2

* j = 7: not c3
Nc7p    col7b  c3     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc7n    col7b  c3     vss    vss  nmos_lvt  l=20n nfin=2

* a = 2: not (all_hi + c3 lo term)
Nc8p1   c8_x   all_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc8p2   col8b  c3     c8_x   vdd  pmos_lvt  l=20n nfin=2
Nc8p3   col8b  any_lo c8_x   vdd  pmos_lvt  l=20n nfin=2
Nc8n1   col8b  all_hi vss    vss  nmos_lvt  l=20n nfin=2
Nc8n2   col8b  c3     c8_y   vss  nmos_lvt  l=20n nfin=2
Nc8n3   c8_y   any_lo vss    vss  nmos_lvt  l=20n nfin=2

Nc9p1   c9_x   all_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc9p2   col9b  c3     c9_x   vdd  pmos_lvt  l=20n nfin=2
Nc9p3   col9b  c1     c9_x   vdd  pmos_lvt  l=20n nfin=2
Nc9n1   col9b  all_hi vss    vss  nmos_lvt  l=20n nfin=2
Nc9n2   col9b  c3     c9_y   vss  nmos_lvt  l=20n nfin=2
Nc9n3   c9_y   c1     vss    vss  nmos_lvt  l=20n nfin=2

Nc10p1  c10_x  all_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc10p2  col10b c3     c10_x  vdd  pmos_lvt  l=20n nfin=2
Nc10p3  col10b all_lo c10_x  vdd  pmos_lvt  l=20n nfin=2
Nc10n1  col10b all_hi vss    vss  nmos_lvt  l=20n nfin=2
Nc10n2  col10b c3     c10_y  vss  nmos_lvt  l=20n nfin=2
Nc10n3  c10_y  all_lo vss    vss  nmos_lvt  l=20n nfin=2

* j = 11: not all_hi
Nc11p1  col11b c3     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc11p2  col11b c2     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc11n1  col11b c3     c11_x  vss  nmos_lvt  l=20n nfin=2
Nc11n2  c11_x  c2     vss    vss  nmos_lvt  l=20n nfin=2

* a = 3: nand of all_hi and the lo term
Nc12p1  col12b all_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc12p2  col12b any_lo vdd    vdd  pmos_lvt  l=20n nfin=2
Nc12n1  col12b all_hi c12_x  vss  nmos_lvt  l=20n nfin=2
Nc12n2  c12_x  any_lo vss    vss  nmos_lvt  l=20n nfin=2

Nc13p1  col13b all_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc13p2  col13b c1     vdd    vdd  pmos_lvt  l=20n nfin=2
Nc13n1  col13b all_hi c13_x  vss  nmos_lvt  l=20n nfin=2
Nc13n2  c13_x  c1     vss    vss  nmos_lvt  l=20n nfin=2

Nc14p1  col14b all_hi vdd    vdd  pmos_lvt  l=20n nfin=2
Nc14p2  col14b all_lo vdd    vdd  pmos_lvt  l=20n nfin=2
Nc14n1  col14b all_hi c14_x  vss  nmos_lvt  l=20n nfin=2
Nc14n2  c14_x  all_lo vss    vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------
Cw_row0b   row0b   vss  {0.15f*cfac}
Cw_row1b   row1b   vss  {0.15f*cfac}
Cw_row2b   row2b   vss  {0.15f*cfac}
Cw_row3b   row3b   vss  {0.15f*cfac}
Cw_row4b   row4b   vss  {0.15f*cfac}
Cw_row5b   row5b   vss  {0.15f*cfac}
Cw_row6b   row6b   vss  {0.15f*cfac}
Cw_row0    row0    vss  {0.15f*cfac}
Cw_row1    row1    vss  {0.15f*cfac}
Cw_row2    row2    vss  {0.15f*cfac}
Cw_row4    row4    vss  {0.15f*cfac}
Cw_row5    row5    vss  {0.15f*cfac}
Cw_row6    row6    vss  {0.15f*cfac}
Cw_col0b   col0b   vss  {0.15f*cfac}
Cw_col1b   col1b   vss  {0.15f*cfac}
Cw_col2b   col2b   vss  {0.15f*cfac}
Cw_col3b   col3b   vss  {0.15f*cfac}
Cw_col4b   col4b   vss  {0.15f*cfac}
Cw_col5b   col5b   vss  {0.15f*cfac}
Cw_col6b   col6b   vss  {0.15f*cfac}
Cw_col7b   col7b   vss  {0.15f*cfac}
Cw_col8b   col8b   vss  {0.15f*cfac}
Cw_col9b   col9b   vss  {0.15f*cfac}
Cw_col10b  col10b  vss  {0.15f*cfac}
Cw_col11b  col11b  vss  {0.15f*cfac}
Cw_col12b  col12b  vss  {0.15f*cfac}
Cw_col13b  col13b  vss  {0.15f*cfac}
Cw_col14b  col14b  vss  {0.15f*cfac}
Cw_any_hi  any_hi  vss  {0.15f*cfac}
Cw_all_hi  all_hi  vss  {0.15f*cfac}
Cw_any_lo  any_lo  vss  {0.15f*cfac}
Cw_all_lo  all_lo  vss  {0.15f*cfac}
Cw_ah_x    ah_x    vss  {0.15f*cfac}
Cw_al_x    al_x    vss  {0.15f*cfac}
Cw_c0_x    c0_x    vss  {0.15f*cfac}
Cw_c1_x    c1_x    vss  {0.15f*cfac}
Cw_c2_x    c2_x    vss  {0.15f*cfac}
Cw_c3_x    c3_x    vss  {0.15f*cfac}
Cw_c4_x    c4_x    vss  {0.15f*cfac}
Cw_c4_y    c4_y    vss  {0.15f*cfac}
Cw_c5_x    c5_x    vss  {0.15f*cfac}
Cw_c5_y    c5_y    vss  {0.15f*cfac}
Cw_c6_x    c6_x    vss  {0.15f*cfac}
Cw_c6_y    c6_y    vss  {0.15f*cfac}
Cw_c8_x    c8_x    vss  {0.15f*cfac}
Cw_c8_y    c8_y    vss  {0.15f*cfac}
Cw_c9_x    c9_x    vss  {0.15f*cfac}
Cw_c9_y    c9_y    vss  {0.15f*cfac}
Cw_c10_x   c10_x   vss  {0.15f*cfac}
Cw_c10_y   c10_y   vss  {0.15f*cfac}
Cw_c11_x   c11_x   vss  {0.15f*cfac}
Cw_c12_x   c12_x   vss  {0.15f*cfac}
Cw_c13_x   c13_x   vss  {0.15f*cfac}
Cw_c14_x   c14_x   vss  {0.15f*cfac}
Cw_lh_x    lh_x    vss  {0.15f*cfac}
Cw_ll_x    ll_x    vss  {0.15f*cfac}
Cw_r0_x    r0_x    vss  {0.15f*cfac}
Cw_r0_y    r0_y    vss  {0.15f*cfac}
Cw_r1_x    r1_x    vss  {0.15f*cfac}
Cw_r2_x    r2_x    vss  {0.15f*cfac}
Cw_r2_y    r2_y    vss  {0.15f*cfac}
Cw_r4_x    r4_x    vss  {0.15f*cfac}
Cw_r4_y    r4_y    vss  {0.15f*cfac}
Cw_r5_x    r5_x    vss  {0.15f*cfac}
Cw_r6_x    r6_x    vss  {0.15f*cfac}
Cw_r6_y    r6_y    vss  {0.15f*cfac}

.ends dly_dec
