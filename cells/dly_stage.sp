* ---------------------------------------------------------------------------
* dly_stage.sp       Delay line stage with eight switched unit loads
* ---------------------------------------------------------------------------
* Each unit load is the gate of an NMOS whose source and drain form its
* control. A low control lets the channel invert while out is high, and a
* high control keeps it off at any level of out. The load falls with a
* higher threshold at ss just as the driver slows, so a code step moves far
* less over the corners than a switched capacitor would.

.subckt dly_stage in out row0b row1b row2b row3b row4b row5b row6b colb vdd vss

* driver
Np      out    in     vdd    vdd  pmos_lvt  l=20n nfin=4   $ 4 fins: rising tail settles before the next edge at ss, full load
Nn      out    in     vss    vss  nmos_lvt  l=20n nfin=2   $ 2 fins: with 7-fin loads, 1 ps a code at ff

* unit loads, one per row of the code and one for the column
Nl0     row0b  out    row0b  vss  nmos_lvt  l=20n nfin=7   $ 7 fins: one code step, 1 ps at ff
Nl1     row1b  out    row1b  vss  nmos_lvt  l=20n nfin=7
Nl2     row2b  out    row2b  vss  nmos_lvt  l=20n nfin=7
Nl3     row3b  out    row3b  vss  nmos_lvt  l=20n nfin=7
Nl4     row4b  out    row4b  vss  nmos_lvt  l=20n nfin=7
Nl5     row5b  out    row5b  vss  nmos_lvt  l=20n nfin=7
Nl6     row6b  out    row6b  vss  nmos_lvt  l=20n nfin=7
Nlc     colb   out    colb   vss  nmos_lvt  l=20n nfin=7

* wire
Cw_out  out    vss    {0.15f*cfac}

.ends dly_stage
