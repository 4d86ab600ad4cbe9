* ---------------------------------------------------------------------------
* div2.sp            Divide-by-two from two C2MOS latches
* ---------------------------------------------------------------------------

.subckt div2 clk clkb q qb m mb qout vdd vss

* ---------------------------------------------------------------------------
* Master latch, transparent while clk is low
* ---------------------------------------------------------------------------
* There is no reset. Either start state is legal, because the parent takes
* every capture phase of a rate from this one divider.

* input stage, master_n = slave
Nmp1  master_pu  slave_n    vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Nmp2  master_n   clk        master_pu  vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nmn2  master_n   clkb       master_pd  vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nmn1  master_pd  slave_n    vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack

* storage inverter
Nmp3  master     master_n   vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: drives the slave input and keeper
Nmn3  master     master_n   vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up

* keeper, on while clk is high
Nmp4  master_ku  master     vdd        vdd  pmos_lvt l=20n nfin=1  $ 1 fin: holds the node, never fights the input
Nmp5  master_n   clkb       master_ku  vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nmn5  master_n   clk        master_kd  vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nmn4  master_kd  master     vss        vss  nmos_lvt l=20n nfin=1  $ 1 fin: holds the node, never fights the input

* ---------------------------------------------------------------------------
* Slave latch, transparent while clk is high
* ---------------------------------------------------------------------------

* input stage, slave_n = not master
Nsp1  slave_pu   master     vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: stack drives like a 1-fin inverter
Nsp2  slave_n    clkb       slave_pu   vdd  pmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nsn2  slave_n    clk        slave_pd   vss  nmos_lvt l=20n nfin=2  $ 2 fins: as its stack partner
Nsn1  slave_pd   master     vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: balances the pull-up stack

* storage inverter
Nsp3  slave      slave_n    vdd        vdd  pmos_lvt l=20n nfin=1  $ 1 fin: drives the keeper only
Nsn3  slave      slave_n    vss        vss  nmos_lvt l=20n nfin=1  $ 1 fin: as the pull-up

* keeper, on while clk is low
Nsp4  slave_ku   slave      vdd        vdd  pmos_lvt l=20n nfin=1  $ 1 fin: holds the node, never fights the input
Nsp5  slave_n    clk        slave_ku   vdd  pmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nsn5  slave_n    clkb       slave_kd   vss  nmos_lvt l=20n nfin=1  $ 1 fin: as its stack partner
Nsn4  slave_kd   slave      vss        vss  nmos_lvt l=20n nfin=1  $ 1 fin: holds the node, never fights the input

* ---------------------------------------------------------------------------
* Master outputs
* ---------------------------------------------------------------------------
* Three stages follow the storage node, and the receive timing relies on the
* resulting 30 to 35 ps at tt from clock edge to output, which places each
* capture near the middle of its data window. The true output takes two inverters
* after the split and the complement an always-on transmission gate and one
* inverter, so m and mb cross within 2 ps of each other.

Nbp1  master_b1  master_n   vdd        vdd  pmos_lvt l=20n nfin=1  $ 1 fin: light load on the storage node
Nbn1  master_b1  master_n   vss        vss  nmos_lvt l=20n nfin=1  $ 1 fin: as the pull-up

Nbp2  master_b2  master_b1  vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: fan-out of two into the last stage
Nbn2  master_b2  master_b1  vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up
Nbp3  m          master_b2  vdd        vdd  pmos_lvt l=20n nfin=4  $ 4 fins: 4 to 6 ps edge into two clock pin pairs
Nbn3  m          master_b2  vss        vss  nmos_lvt l=20n nfin=4  $ 4 fins: as the pull-up

Nbp4  master_b3  vss        master_b1  vdd  pmos_lvt l=20n nfin=1  $ 1 fin: matches the delay of the inverter beside it
Nbn4  master_b3  vdd        master_b1  vss  nmos_lvt l=20n nfin=1  $ 1 fin: as the p side
Nbp5  mb         master_b3  vdd        vdd  pmos_lvt l=20n nfin=4  $ 4 fins: 4 to 6 ps edge into two clock pin pairs
Nbn5  mb         master_b3  vss        vss  nmos_lvt l=20n nfin=4  $ 4 fins: as the pull-up

* ---------------------------------------------------------------------------
* Slave outputs
* ---------------------------------------------------------------------------

Nbp6  slave_b1   slave_n    vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: fan-out of three branches
Nbn6  slave_b1   slave_n    vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up

Nbp7  slave_b2   slave_b1   vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: fan-out of two into the last stage
Nbn7  slave_b2   slave_b1   vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up
Nbp8  q          slave_b2   vdd        vdd  pmos_lvt l=20n nfin=4  $ 4 fins: 5 to 8 ps edge into four clock pins
Nbn8  q          slave_b2   vss        vss  nmos_lvt l=20n nfin=4  $ 4 fins: as the pull-up

Nbp9  slave_b3   vss        slave_b1   vdd  pmos_lvt l=20n nfin=1  $ 1 fin: matches the delay of the inverter beside it
Nbn9  slave_b3   vdd        slave_b1   vss  nmos_lvt l=20n nfin=1  $ 1 fin: as the p side
Nbp10 qb         slave_b3   vdd        vdd  pmos_lvt l=20n nfin=4  $ 4 fins: 5 to 8 ps edge into four clock pins
Nbn10 qb         slave_b3   vss        vss  nmos_lvt l=20n nfin=4  $ 4 fins: as the pull-up

* copy of q for the logic, whose load would otherwise skew q against qb
Nbp11 slave_b4   slave_b1   vdd        vdd  pmos_lvt l=20n nfin=2  $ 2 fins: fan-out of three into the last stage
Nbn11 slave_b4   slave_b1   vss        vss  nmos_lvt l=20n nfin=2  $ 2 fins: as the pull-up
Nbp12 qout       slave_b4   vdd        vdd  pmos_lvt l=20n nfin=6  $ 6 fins: 15 ps edge into 6 fF of logic clock load
Nbn12 qout       slave_b4   vss        vss  nmos_lvt l=20n nfin=6  $ 6 fins: as the pull-up

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw_master_n   master_n   vss  {0.15f*cfac}
Cw_master     master     vss  {0.15f*cfac}
Cw_master_pu  master_pu  vss  {0.15f*cfac}
Cw_master_pd  master_pd  vss  {0.15f*cfac}
Cw_master_ku  master_ku  vss  {0.15f*cfac}
Cw_master_kd  master_kd  vss  {0.15f*cfac}
Cw_slave_n    slave_n    vss  {0.15f*cfac}
Cw_slave      slave      vss  {0.15f*cfac}
Cw_slave_pu   slave_pu   vss  {0.15f*cfac}
Cw_slave_pd   slave_pd   vss  {0.15f*cfac}
Cw_slave_ku   slave_ku   vss  {0.15f*cfac}
Cw_slave_kd   slave_kd   vss  {0.15f*cfac}
Cw_master_b1  master_b1  vss  {0.15f*cfac}
Cw_master_b2  master_b2  vss  {0.15f*cfac}
Cw_master_b3  master_b3  vss  {0.15f*cfac}
Cw_slave_b1   slave_b1   vss  {0.15f*cfac}
Cw_slave_b2   slave_b2   vss  {0.15f*cfac}
Cw_slave_b3   slave_b3   vss  {0.15f*cfac}
Cw_slave_b4   slave_b4   vss  {0.15f*cfac}

.ends div2
