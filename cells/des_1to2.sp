* ---------------------------------------------------------------------------
* des_1to2.sp        1:2 deserialiser stage from C2MOS latches
* ---------------------------------------------------------------------------

.subckt des_1to2 d clk clkb q0 q1 vdd vss

* ---------------------------------------------------------------------------
* Local clocks
* ---------------------------------------------------------------------------
* Each phase is rebuilt from the opposite input, so ck and ckb keep the skew
* of clk and clkb and gain none of their own.

Ncp1  ck       clkb     vdd      vdd  pmos_lvt l=20n nfin=3  $ 3 fins: 5 ps edge into ten latch clock gates
Ncn1  ck       clkb     vss      vss  nmos_lvt l=20n nfin=3  $ 3 fins: as the pull-up
Ncp2  ckb      clk      vdd      vdd  pmos_lvt l=20n nfin=3  $ 3 fins: 5 ps edge into ten latch clock gates
Ncn2  ckb      clk      vss      vss  nmos_lvt l=20n nfin=3  $ 3 fins: as the pull-up

* ---------------------------------------------------------------------------
* Earlier bit, captured as ck rises
* ---------------------------------------------------------------------------
* Three latches (low, high, low) hold the bit taken at the rising edge for
* half a cycle, so q0 and q1 both change after ck falls.

* latch a1, transparent while ck is low
Na1p1 a1_pu    d        vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Na1p2 a1_n     ck       a1_pu    vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Na1n2 a1_n     ckb      a1_pd    vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Na1n1 a1_pd    d        vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack
Na1p3 a1       a1_n     vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch and the keeper
Na1n3 a1       a1_n     vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up
Na1p4 a1_ku    a1       vdd      vdd  pmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input
Na1p5 a1_n     ckb      a1_ku    vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Na1n5 a1_n     ck       a1_kd    vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Na1n4 a1_kd    a1       vss      vss  nmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input

* latch a2, transparent while ck is high
Na2p1 a2_pu    a1       vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Na2p2 a2_n     ckb      a2_pu    vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Na2n2 a2_n     ck       a2_pd    vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Na2n1 a2_pd    a1       vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack
Na2p3 a2       a2_n     vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch and the keeper
Na2n3 a2       a2_n     vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up
Na2p4 a2_ku    a2       vdd      vdd  pmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input
Na2p5 a2_n     ck       a2_ku    vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Na2n5 a2_n     ckb      a2_kd    vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Na2n4 a2_kd    a2       vss      vss  nmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input

* latch a3, transparent while ck is low, output q0
Na3p1 a3_pu    a2       vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Na3p2 a3_n     ck       a3_pu    vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Na3n2 a3_n     ckb      a3_pd    vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Na3n1 a3_pd    a2       vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack
Na3p3 q0       a3_n     vdd      vdd  pmos_lvt l=20n nfin=3  $ 3 fins: 8 ps edge into the next stage or 1 fF of logic
Na3n3 q0       a3_n     vss      vss  nmos_lvt l=20n nfin=3  $ 3 fins: as the pull-up
Na3p4 a3_ku    q0       vdd      vdd  pmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input
Na3p5 a3_n     ckb      a3_ku    vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Na3n5 a3_n     ck       a3_kd    vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Na3n4 a3_kd    q0       vss      vss  nmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input

* ---------------------------------------------------------------------------
* Later bit, captured as ck falls
* ---------------------------------------------------------------------------

* latch b1, transparent while ck is high
Nb1p1 b1_pu    d        vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Nb1p2 b1_n     ckb      b1_pu    vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nb1n2 b1_n     ck       b1_pd    vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nb1n1 b1_pd    d        vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack
Nb1p3 b1       b1_n     vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch and the keeper
Nb1n3 b1       b1_n     vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up
Nb1p4 b1_ku    b1       vdd      vdd  pmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input
Nb1p5 b1_n     ck       b1_ku    vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nb1n5 b1_n     ckb      b1_kd    vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nb1n4 b1_kd    b1       vss      vss  nmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input

* latch b2, transparent while ck is low, output q1
Nb2p1 b2_pu    b1       vdd      vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Nb2p2 b2_n     ck       b2_pu    vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nb2n2 b2_n     ckb      b2_pd    vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nb2n1 b2_pd    b1       vss      vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack
Nb2p3 q1       b2_n     vdd      vdd  pmos_lvt l=20n nfin=3  $ 3 fins: 8 ps edge into the next stage or 1 fF of logic
Nb2n3 q1       b2_n     vss      vss  nmos_lvt l=20n nfin=3  $ 3 fins: as the pull-up
Nb2p4 b2_ku    q1       vdd      vdd  pmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input
Nb2p5 b2_n     ckb      b2_ku    vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nb2n5 b2_n     ck       b2_kd    vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nb2n4 b2_kd    q1       vss      vss  nmos_lvt l=20n nfin=1  $ 1 fin: keeper, never fights the input

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_ck     ck     vss  {0.15f*cfac}
Cw_ckb    ckb    vss  {0.15f*cfac}
Cw_a1_n   a1_n   vss  {0.15f*cfac}
Cw_a1     a1     vss  {0.15f*cfac}
Cw_a1_pu  a1_pu  vss  {0.15f*cfac}
Cw_a1_pd  a1_pd  vss  {0.15f*cfac}
Cw_a1_ku  a1_ku  vss  {0.15f*cfac}
Cw_a1_kd  a1_kd  vss  {0.15f*cfac}
Cw_a2_n   a2_n   vss  {0.15f*cfac}
Cw_a2     a2     vss  {0.15f*cfac}
Cw_a2_pu  a2_pu  vss  {0.15f*cfac}
Cw_a2_pd  a2_pd  vss  {0.15f*cfac}
Cw_a2_ku  a2_ku  vss  {0.15f*cfac}
Cw_a2_kd  a2_kd  vss  {0.15f*cfac}
Cw_a3_n   a3_n   vss  {0.15f*cfac}
Cw_a3_pu  a3_pu  vss  {0.15f*cfac}
Cw_a3_pd  a3_pd  vss  {0.15f*cfac}
Cw_a3_ku  a3_ku  vss  {0.15f*cfac}
Cw_a3_kd  a3_kd  vss  {0.15f*cfac}
Cw_b1_n   b1_n   vss  {0.15f*cfac}
Cw_b1     b1     vss  {0.15f*cfac}
Cw_b1_pu  b1_pu  vss  {0.15f*cfac}
Cw_b1_pd  b1_pd  vss  {0.15f*cfac}
Cw_b1_ku  b1_ku  vss  {0.15f*cfac}
Cw_b1_kd  b1_kd  vss  {0.15f*cfac}
Cw_b2_n   b2_n   vss  {0.15f*cfac}
Cw_b2_pu  b2_pu  vss  {0.15f*cfac}
Cw_b2_pd  b2_pd  vss  {0.15f*cfac}
Cw_b2_ku  b2_ku  vss  {0.15f*cfac}
Cw_b2_kd  b2_kd  vss  {0.15f*cfac}

.ends des_1to2
