* ---------------------------------------------------------------------------
* clk_dist.sp        Byte clock drivers for both strobe phases
* ---------------------------------------------------------------------------
* Each phase is a chain of four inverters that tapers by about 3.5 into the
* clock spine of eight lanes, about 60 fF with its wire. The first inverter
* equals a delay stage's input, so the last stage of each line sees the
* same load as the others.

.subckt clk_dist ie io clk_e clk_o vdd vss

* ---------------------------------------------------------------------------
* Even phase
* ---------------------------------------------------------------------------
Ne1p    e_1    ie     vdd    vdd  pmos_lvt  l=20n nfin=4    $ 4 fins: a delay stage's input load
Ne1n    e_1    ie     vss    vss  nmos_lvt  l=20n nfin=2
Ne2p    e_2    e_1    vdd    vdd  pmos_lvt  l=20n nfin=14   $ 14 fins: taper of 3.5
Ne2n    e_2    e_1    vss    vss  nmos_lvt  l=20n nfin=9
Ne3p    e_3    e_2    vdd    vdd  pmos_lvt  l=20n nfin=54   $ 54 fins: taper of 3.5
Ne3n    e_3    e_2    vss    vss  nmos_lvt  l=20n nfin=36
Ne4p    clk_e  e_3    vdd    vdd  pmos_lvt  l=20n nfin=180  $ 180 fins: 17 ps 10-90% at the far lane, ss
Ne4n    clk_e  e_3    vss    vss  nmos_lvt  l=20n nfin=120  $ 120 fins: rise and fall matched

* ---------------------------------------------------------------------------
* Odd phase
* ---------------------------------------------------------------------------
No1p    o_1    io     vdd    vdd  pmos_lvt  l=20n nfin=4    $ matches the even phase
No1n    o_1    io     vss    vss  nmos_lvt  l=20n nfin=2
No2p    o_2    o_1    vdd    vdd  pmos_lvt  l=20n nfin=14
No2n    o_2    o_1    vss    vss  nmos_lvt  l=20n nfin=9
No3p    o_3    o_2    vdd    vdd  pmos_lvt  l=20n nfin=54
No3n    o_3    o_2    vss    vss  nmos_lvt  l=20n nfin=36
No4p    clk_o  o_3    vdd    vdd  pmos_lvt  l=20n nfin=180
No4n    clk_o  o_3    vss    vss  nmos_lvt  l=20n nfin=120

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------
Cw_e_1  e_1    vss  {0.15f*cfac}
Cw_e_2  e_2    vss  {0.15f*cfac}
Cw_e_3  e_3    vss  {0.15f*cfac}
Cw_o_1  o_1    vss  {0.15f*cfac}
Cw_o_2  o_2    vss  {0.15f*cfac}
Cw_o_3  o_3    vss  {0.15f*cfac}

.ends clk_dist
