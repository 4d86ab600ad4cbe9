* ---------------------------------------------------------------------------
* predriver.sp       Pull-down gate drive and emphasis leg enables
* ---------------------------------------------------------------------------

.subckt predriver d db emph_en pd en_dn en_up_b vdd vss

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------
* d and db each drive an equal inverter, so the serialiser sees matched
* loads. The weak cross-coupled pair pulls the two crossings together.
Npin_db    din     db       vdd     vdd  pmos_lvt  l=20n  nfin=14  $ 14 fins: pd stage at fanout 5
Nnin_db    din     db       vss     vss  nmos_lvt  l=20n  nfin=6   $ 6 fins: equal rise and fall delay
Npin_d     dbin    d        vdd     vdd  pmos_lvt  l=20n  nfin=14  $ as the db input
Nnin_d     dbin    d        vss     vss  nmos_lvt  l=20n  nfin=6

Npcross_a  din     dbin     vdd     vdd  pmos_lvt  l=20n  nfin=2   $ 2 fins: a seventh of the input stage
Nncross_a  din     dbin     vss     vss  nmos_lvt  l=20n  nfin=1
Npcross_b  dbin    din      vdd     vdd  pmos_lvt  l=20n  nfin=2
Nncross_b  dbin    din      vss     vss  nmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Pull-down gate drive
* ---------------------------------------------------------------------------
* Each edge is set mostly by a series resistor into the gate load, so both
* edges stay between 15 and 25 ps across the corners and match each other.
Nppd       pd_up   din      vdd     vdd  pmos_lvt  l=20n  nfin=64  $ 64 fins: on-resistance well under 140 ohm
Nnpd       pd_dn   din      vss     vss  nmos_lvt  l=20n  nfin=40  $ 40 fins: on-resistance well under 230 ohm
Rpd_up     pd_up   pd       {140*rfac}                             $ 140 ohm: 19 ps rise at tt
Rpd_dn     pd_dn   pd       {230*rfac}                             $ 230 ohm: 19 ps fall at tt

* ---------------------------------------------------------------------------
* Leg enables
* ---------------------------------------------------------------------------
Npemph_b   emph_b  emph_en  vdd     vdd  pmos_lvt  l=20n  nfin=1   $ 1 fin: static level
Nnemph_b   emph_b  emph_en  vss     vss  nmos_lvt  l=20n  nfin=1

* en_dn = NOR(din, emph_b)
Npdn_a     dn_mid  emph_b   vdd     vdd  pmos_lvt  l=20n  nfin=4   $ 4 fins: series pair, edge with pd
Npdn_b     en_dn   din      dn_mid  vdd  pmos_lvt  l=20n  nfin=4
Nndn_a     en_dn   din      vss     vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: falls with pd into 1 fF
Nndn_b     en_dn   emph_b   vss     vss  nmos_lvt  l=20n  nfin=2

* en_up_b = NAND(din, emph_en)
Npup_a     en_up_b din      vdd     vdd  pmos_lvt  l=20n  nfin=3   $ 3 fins: rises with pd into 1 fF
Npup_b     en_up_b emph_en  vdd     vdd  pmos_lvt  l=20n  nfin=3
Nnup_a     en_up_b din      up_mid  vss  nmos_lvt  l=20n  nfin=2   $ 2 fins: series pair, edge with pd
Nnup_b     up_mid  emph_en  vss     vss  nmos_lvt  l=20n  nfin=2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_din     din     vss  {0.15f*cfac}
Cw_dbin    dbin    vss  {0.15f*cfac}
Cw_pd_up   pd_up   vss  {0.15f*cfac}
Cw_pd_dn   pd_dn   vss  {0.15f*cfac}
Cw_emph_b  emph_b  vss  {0.15f*cfac}
Cw_dn_mid  dn_mid  vss  {0.15f*cfac}
Cw_up_mid  up_mid  vss  {0.15f*cfac}

.ends predriver
