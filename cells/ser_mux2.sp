* ---------------------------------------------------------------------------
* ser_mux2.sp        2:1 latch-mux for serialiser stages A and B
* ---------------------------------------------------------------------------

.subckt ser_mux2 d0 d1 clk clkb q vdd vss

* ---------------------------------------------------------------------------
* d0 latch, transparent while clk is high
* ---------------------------------------------------------------------------
* Both inputs are captured on the falling edge of clk, in the middle of
* their bit, because the previous stage launches them on the rising edge.
Npl0i   l0b_pu  d0      vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: short setup at ss
Npl0ic  l0b     clkb    l0b_pu  vdd  pmos_lvt  l=20n  nfin=2
Nnl0ic  l0b     clk     l0b_pd  vss  nmos_lvt  l=20n  nfin=2
Nnl0i   l0b_pd  d0      vss     vss  nmos_lvt  l=20n  nfin=2

Npl0    l0      l0b     vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: drives keeper and selector
Nnl0    l0      l0b     vss     vss  nmos_lvt  l=20n  nfin=2

Npl0k   l0k_pu  l0      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin keeper: overdriven by the input stage
Npl0kc  l0b     clk     l0k_pu  vdd  pmos_lvt  l=20n  nfin=1
Nnl0kc  l0b     clkb    l0k_pd  vss  nmos_lvt  l=20n  nfin=1
Nnl0k   l0k_pd  l0      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* d1 master latch, transparent while clk is high
* ---------------------------------------------------------------------------
Npm1i   m1b_pu  d1      vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: as the d0 latch
Npm1ic  m1b     clkb    m1b_pu  vdd  pmos_lvt  l=20n  nfin=2
Nnm1ic  m1b     clk     m1b_pd  vss  nmos_lvt  l=20n  nfin=2
Nnm1i   m1b_pd  d1      vss     vss  nmos_lvt  l=20n  nfin=2

Npm1    m1      m1b     vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: drives keeper and slave input
Nnm1    m1      m1b     vss     vss  nmos_lvt  l=20n  nfin=2

Npm1k   m1k_pu  m1      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin keeper
Npm1kc  m1b     clk     m1k_pu  vdd  pmos_lvt  l=20n  nfin=1
Nnm1kc  m1b     clkb    m1k_pd  vss  nmos_lvt  l=20n  nfin=1
Nnm1k   m1k_pd  m1      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* d1 slave latch, transparent while clk is low
* ---------------------------------------------------------------------------
Nps1i   s1b_pu  m1      vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: settles within half a period
Nps1ic  s1b     clk     s1b_pu  vdd  pmos_lvt  l=20n  nfin=2
Nns1ic  s1b     clkb    s1b_pd  vss  nmos_lvt  l=20n  nfin=2
Nns1i   s1b_pd  m1      vss     vss  nmos_lvt  l=20n  nfin=2

Nps1    s1      s1b     vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: drives keeper and selector
Nns1    s1      s1b     vss     vss  nmos_lvt  l=20n  nfin=2

Nps1k   s1k_pu  s1      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin keeper
Nps1kc  s1b     clkb    s1k_pu  vdd  pmos_lvt  l=20n  nfin=1
Nns1kc  s1b     clk     s1k_pd  vss  nmos_lvt  l=20n  nfin=1
Nns1k   s1k_pd  s1      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Clock-selected output
* ---------------------------------------------------------------------------
* The clock devices sit next to qm so that the clock times each edge. Charge
* left on the inner stack nodes still moves an edge by a few ps with the
* pattern, which the retiming in the next stage absorbs.
Npx0    x0_pu   l0      vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: qm edge well inside half a period
Npx0c   qm      clk     x0_pu   vdd  pmos_lvt  l=20n  nfin=2
Nnx0c   qm      clkb    x0_pd   vss  nmos_lvt  l=20n  nfin=2
Nnx0    x0_pd   l0      vss     vss  nmos_lvt  l=20n  nfin=2

Npx1    x1_pu   s1      vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: mirror of the d0 branch
Npx1c   qm      clkb    x1_pu   vdd  pmos_lvt  l=20n  nfin=2
Nnx1c   qm      clk     x1_pd   vss  nmos_lvt  l=20n  nfin=2
Nnx1    x1_pd   s1      vss     vss  nmos_lvt  l=20n  nfin=2

Npq     q       qm      vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: next latch input plus wire
Nnq     q       qm      vss     vss  nmos_lvt  l=20n  nfin=3

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_l0b_pu  l0b_pu  vss  {0.15f*cfac}
Cw_l0b_pd  l0b_pd  vss  {0.15f*cfac}
Cw_l0b     l0b     vss  {0.15f*cfac}
Cw_l0      l0      vss  {0.15f*cfac}
Cw_l0k_pu  l0k_pu  vss  {0.15f*cfac}
Cw_l0k_pd  l0k_pd  vss  {0.15f*cfac}
Cw_m1b_pu  m1b_pu  vss  {0.15f*cfac}
Cw_m1b_pd  m1b_pd  vss  {0.15f*cfac}
Cw_m1b     m1b     vss  {0.15f*cfac}
Cw_m1      m1      vss  {0.15f*cfac}
Cw_m1k_pu  m1k_pu  vss  {0.15f*cfac}
Cw_m1k_pd  m1k_pd  vss  {0.15f*cfac}
Cw_s1b_pu  s1b_pu  vss  {0.15f*cfac}
Cw_s1b_pd  s1b_pd  vss  {0.15f*cfac}
Cw_s1b     s1b     vss  {0.15f*cfac}
Cw_s1      s1      vss  {0.15f*cfac}
Cw_s1k_pu  s1k_pu  vss  {0.15f*cfac}
Cw_s1k_pd  s1k_pd  vss  {0.15f*cfac}
Cw_x0_pu   x0_pu   vss  {0.15f*cfac}
Cw_x0_pd   x0_pd   vss  {0.15f*cfac}
Cw_x1_pu   x1_pu   vss  {0.15f*cfac}
Cw_x1_pd   x1_pd   vss  {0.15f*cfac}
Cw_qm      qm      vss  {0.15f*cfac}

* The output net's wire is carried by its driver.
Cw_q       q       vss  {0.15f*cfac}

.ends ser_mux2
