* ---------------------------------------------------------------------------
* clk_buf.sp         Bench clock to complementary CMOS clock pair
* ---------------------------------------------------------------------------

.subckt clk_buf in clk clkb vdd vss

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------
Npa     a       in      vdd     vdd  pmos_lvt  l=20n  nfin=9  $ 9:7 fins: trip point at vdd/2 at every corner
Nna     a       in      vss     vss  nmos_lvt  l=20n  nfin=7

* ---------------------------------------------------------------------------
* Phase split
* ---------------------------------------------------------------------------
* The true branch is an inverter and the complement branch an always-on
* transmission gate of equal delay, so both reach the output stage together.
Npp     p       a       vdd     vdd  pmos_lvt  l=20n  nfin=4  $ 4 fins: matches the gate branch at every corner
Nnp     p       a       vss     vss  nmos_lvt  l=20n  nfin=4
Nnt     a       vdd     n       vss  nmos_lvt  l=20n  nfin=3  $ 3 fins: delay equal to the p inverter
Npt     a       vss     n       vdd  pmos_lvt  l=20n  nfin=3

Npkp    p       n       vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin: aligns the p and n crossings
Nnkp    p       n       vss     vss  nmos_lvt  l=20n  nfin=1
Npkn    n       p       vdd     vdd  pmos_lvt  l=20n  nfin=1
Nnkn    n       p       vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
Npc     clk     n       vdd     vdd  pmos_lvt  l=20n  nfin=8  $ 8 fins: four latch-muxes and the spine
Nnc     clk     n       vss     vss  nmos_lvt  l=20n  nfin=8
Npcb    clkb    p       vdd     vdd  pmos_lvt  l=20n  nfin=8  $ 8 fins: equal to the clk driver
Nncb    clkb    p       vss     vss  nmos_lvt  l=20n  nfin=8

Npko    clk     clkb    vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: pulls clk and clkb crossings together
Nnko    clk     clkb    vss     vss  nmos_lvt  l=20n  nfin=2
Npkob   clkb    clk     vdd     vdd  pmos_lvt  l=20n  nfin=2
Nnkob   clkb    clk     vss     vss  nmos_lvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_a       a       vss  {0.15f*cfac}
Cw_p       p       vss  {0.15f*cfac}
Cw_n       n       vss  {0.15f*cfac}

* The clock spine reaches up to four latch-muxes, 0.15 fF for each branch.
Cw_clk     clk     vss  {0.6f*cfac}
Cw_clkb    clkb    vss  {0.6f*cfac}

.ends clk_buf
