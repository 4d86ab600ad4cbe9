* ---------------------------------------------------------------------------
* dly_latch.sp       Static code latch, transparent while load is high
* ---------------------------------------------------------------------------
* The code is held for as long as the strobe is stopped, so storage is
* static.

.subckt dly_latch d load loadb q qb vdd vss

* input gate
Ngn     d      load   store  vss  nmos_lvt  l=20n nfin=1   $ 1 fin: the code pin settles long before load
Ngp     d      loadb  store  vdd  pmos_lvt  l=20n nfin=1

* storage and outputs
Nsp     qb     store  vdd    vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: drives q's inverter only
Nsn     qb     store  vss    vss  nmos_lvt  l=20n nfin=1
Nqp     q      qb     vdd    vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: five decoder inputs
Nqn     q      qb     vss    vss  nmos_lvt  l=20n nfin=2

* feedback gate, closed while load is low
Nfn     q      loadb  store  vss  nmos_lvt  l=20n nfin=1   $ 1 fin: holds the node only
Nfp     q      load   store  vdd  pmos_lvt  l=20n nfin=1

* wire
Cw_store store  vss   {0.15f*cfac}
Cw_q     q      vss   {0.15f*cfac}
Cw_qb    qb     vss   {0.15f*cfac}

.ends dly_latch
