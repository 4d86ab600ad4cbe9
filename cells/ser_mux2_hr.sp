* ---------------------------------------------------------------------------
* ser_mux2_hr.sp     Final half-rate 2:1 with complementary outputs
* ---------------------------------------------------------------------------

.subckt ser_mux2_hr d0 d1 clk clkb q qb vdd vss

* ---------------------------------------------------------------------------
* Stage clock
* ---------------------------------------------------------------------------
* The whole stage runs on clk delayed by four inverters. This moves the
* capture and the output selection later in the incoming bit, so an early
* ck6g4 is tolerated.
Nplc1   clk_1   clk     vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: light load on the clock buffer
Nnlc1   clk_1   clk     vss     vss  nmos_lvt  l=20n  nfin=3
Nplc2   clk_2   clk_1   vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: delay step
Nnlc2   clk_2   clk_1   vss     vss  nmos_lvt  l=20n  nfin=3
Nplc3   clk_3   clk_2   vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: delay step
Nnlc3   clk_3   clk_2   vss     vss  nmos_lvt  l=20n  nfin=3
Nplc4   clkd    clk_3   vdd     vdd  pmos_lvt  l=20n  nfin=6  $ 6 fins: 24 fins of latch and selector gate
Nnlc4   clkd    clk_3   vss     vss  nmos_lvt  l=20n  nfin=6

Nplb1   clkb_1  clkb    vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: equal to the clk branch
Nnlb1   clkb_1  clkb    vss     vss  nmos_lvt  l=20n  nfin=3
Nplb2   clkb_2  clkb_1  vdd     vdd  pmos_lvt  l=20n  nfin=3
Nnlb2   clkb_2  clkb_1  vss     vss  nmos_lvt  l=20n  nfin=3
Nplb3   clkb_3  clkb_2  vdd     vdd  pmos_lvt  l=20n  nfin=3
Nnlb3   clkb_3  clkb_2  vss     vss  nmos_lvt  l=20n  nfin=3
Nplb4   clkdb   clkb_3  vdd     vdd  pmos_lvt  l=20n  nfin=6
Nnlb4   clkdb   clkb_3  vss     vss  nmos_lvt  l=20n  nfin=6

Npkd    clkd    clkdb   vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin: pulls the clkd and clkdb crossings together
Nnkd    clkd    clkdb   vss     vss  nmos_lvt  l=20n  nfin=1
Npkdb   clkdb   clkd    vdd     vdd  pmos_lvt  l=20n  nfin=1
Nnkdb   clkdb   clkd    vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* d0 latch, transparent while clkd is high
* ---------------------------------------------------------------------------
Npl0i   l0b_pu  d0      vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: short setup at ss
Npl0ic  l0b     clkdb   l0b_pu  vdd  pmos_lvt  l=20n  nfin=3
Nnl0ic  l0b     clkd    l0b_pd  vss  nmos_lvt  l=20n  nfin=3
Nnl0i   l0b_pd  d0      vss     vss  nmos_lvt  l=20n  nfin=3

Npl0    l0      l0b     vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: keeper and selector driver
Nnl0    l0      l0b     vss     vss  nmos_lvt  l=20n  nfin=3

Npl0k   l0k_pu  l0      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin keeper: overdriven by the input stage
Npl0kc  l0b     clkd    l0k_pu  vdd  pmos_lvt  l=20n  nfin=1
Nnl0kc  l0b     clkdb   l0k_pd  vss  nmos_lvt  l=20n  nfin=1
Nnl0k   l0k_pd  l0      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* d1 master latch, transparent while clkd is high
* ---------------------------------------------------------------------------
Npm1i   m1b_pu  d1      vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: as the d0 latch
Npm1ic  m1b     clkdb   m1b_pu  vdd  pmos_lvt  l=20n  nfin=3
Nnm1ic  m1b     clkd    m1b_pd  vss  nmos_lvt  l=20n  nfin=3
Nnm1i   m1b_pd  d1      vss     vss  nmos_lvt  l=20n  nfin=3

Npm1    m1      m1b     vdd     vdd  pmos_lvt  l=20n  nfin=2  $ 2 fins: keeper and slave input
Nnm1    m1      m1b     vss     vss  nmos_lvt  l=20n  nfin=2

Npm1k   m1k_pu  m1      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin keeper
Npm1kc  m1b     clkd    m1k_pu  vdd  pmos_lvt  l=20n  nfin=1
Nnm1kc  m1b     clkdb   m1k_pd  vss  nmos_lvt  l=20n  nfin=1
Nnm1k   m1k_pd  m1      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* d1 slave latch, transparent while clkd is low
* ---------------------------------------------------------------------------
Nps1i   s1b_pu  m1      vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: settles well within half a period
Nps1ic  s1b     clkd    s1b_pu  vdd  pmos_lvt  l=20n  nfin=3
Nns1ic  s1b     clkdb   s1b_pd  vss  nmos_lvt  l=20n  nfin=3
Nns1i   s1b_pd  m1      vss     vss  nmos_lvt  l=20n  nfin=3

Nps1    s1      s1b     vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: keeper and selector driver
Nns1    s1      s1b     vss     vss  nmos_lvt  l=20n  nfin=3

Nps1k   s1k_pu  s1      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin keeper
Nps1kc  s1b     clkdb   s1k_pu  vdd  pmos_lvt  l=20n  nfin=1
Nns1kc  s1b     clkd    s1k_pd  vss  nmos_lvt  l=20n  nfin=1
Nns1k   s1k_pd  s1      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Selector drivers
* ---------------------------------------------------------------------------
Npa0    a0      l0      vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: drives qm through its gate
Nna0    a0      l0      vss     vss  nmos_lvt  l=20n  nfin=3
Npb0    b0      l0b     vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: equal to the a0 driver
Nnb0    b0      l0b     vss     vss  nmos_lvt  l=20n  nfin=3
Npa1    a1      s1      vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: equal to the a0 driver
Nna1    a1      s1      vss     vss  nmos_lvt  l=20n  nfin=3
Npb1    b1      s1b     vdd     vdd  pmos_lvt  l=20n  nfin=3  $ 3 fins: equal to the a0 driver
Nnb1    b1      s1b     vss     vss  nmos_lvt  l=20n  nfin=3

* ---------------------------------------------------------------------------
* Clock-selected outputs
* ---------------------------------------------------------------------------
* Transmission gates select between actively driven nodes, so no floating
* stack node keeps the previous bit and the edges carry no pattern memory.
Nnt0    a0      clkdb   qm      vss  nmos_lvt  l=20n  nfin=3  $ 3 fins: qm edge well inside a UI at ss
Npt0    a0      clkd    qm      vdd  pmos_lvt  l=20n  nfin=3
Nnt1    a1      clkd    qm      vss  nmos_lvt  l=20n  nfin=3  $ 3 fins: mirror of the d0 gate
Npt1    a1      clkdb   qm      vdd  pmos_lvt  l=20n  nfin=3
Nnu0    b0      clkdb   qbm     vss  nmos_lvt  l=20n  nfin=3  $ 3 fins: equal to the q selector
Npu0    b0      clkd    qbm     vdd  pmos_lvt  l=20n  nfin=3
Nnu1    b1      clkd    qbm     vss  nmos_lvt  l=20n  nfin=3  $ 3 fins: equal to the q selector
Npu1    b1      clkdb   qbm     vdd  pmos_lvt  l=20n  nfin=3

Npq     q       qm      vdd     vdd  pmos_lvt  l=20n  nfin=4  $ 4 fins: predriver input plus wire
Nnq     q       qm      vss     vss  nmos_lvt  l=20n  nfin=4
Npqb    qb      qbm     vdd     vdd  pmos_lvt  l=20n  nfin=4  $ 4 fins: equal to the q driver
Nnqb    qb      qbm     vss     vss  nmos_lvt  l=20n  nfin=4

Npkq    q       qb      vdd     vdd  pmos_lvt  l=20n  nfin=1  $ 1 fin: pulls the q and qb crossings together
Nnkq    q       qb      vss     vss  nmos_lvt  l=20n  nfin=1
Npkqb   qb      q       vdd     vdd  pmos_lvt  l=20n  nfin=1
Nnkqb   qb      q       vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_clk_1   clk_1   vss  {0.15f*cfac}
Cw_clk_2   clk_2   vss  {0.15f*cfac}
Cw_clk_3   clk_3   vss  {0.15f*cfac}
Cw_clkb_1  clkb_1  vss  {0.15f*cfac}
Cw_clkb_2  clkb_2  vss  {0.15f*cfac}
Cw_clkb_3  clkb_3  vss  {0.15f*cfac}
Cw_clkd    clkd    vss  {0.15f*cfac}
Cw_clkdb   clkdb   vss  {0.15f*cfac}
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
Cw_a0      a0      vss  {0.15f*cfac}
Cw_b0      b0      vss  {0.15f*cfac}
Cw_a1      a1      vss  {0.15f*cfac}
Cw_b1      b1      vss  {0.15f*cfac}
Cw_qm      qm      vss  {0.15f*cfac}
Cw_qbm     qbm     vss  {0.15f*cfac}

* The output nets' wires are carried by their driver.
Cw_q       q       vss  {0.15f*cfac}
Cw_qb      qb      vss  {0.15f*cfac}

.ends ser_mux2_hr
