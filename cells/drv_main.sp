* ---------------------------------------------------------------------------
* drv_main.sp        Segmented current-mode pull-down
* ---------------------------------------------------------------------------

.subckt drv_main pad pd ch c0 c1 c2 c3 c4 c5 c6 vss

* ---------------------------------------------------------------------------
* Base segment
* ---------------------------------------------------------------------------
* No static high level reaches this cell, so both base devices take their
* gate from pd. A 2-stack needs a quarter of the pd gate area of a 4-stack
* carrying the same current.
Nbase_top     pad       pd  base_mid  vss  nmos_lvt  l=20n  nfin=136  $ 136 fins: 0.54 of nominal at code 0, tt
Nbase_bottom  base_mid  pd  vss       vss  nmos_lvt  l=20n  nfin=136

* ---------------------------------------------------------------------------
* Binary segments
* ---------------------------------------------------------------------------
* Each segment is a pd switch over three devices gated by its code bit. The
* 4-stack sets 13 uA a fin at the low level and keeps the output resistance
* near 400 ohm, so a 4-fin LSB is 0.82% of nominal and the 1:2 replica keeps
* whole fins. The 2-fin half segment ch carries the odd half step of the
* applied code, the mean of the two calibration searches.
Nsegh_switch  pad       pd  segh_a    vss  nmos_lvt  l=20n  nfin=2    $ 2 fins: half an LSB
Nsegh_upper   segh_a    ch  segh_b    vss  nmos_lvt  l=20n  nfin=2
Nsegh_middle  segh_b    ch  segh_c    vss  nmos_lvt  l=20n  nfin=2
Nsegh_lower   segh_c    ch  vss       vss  nmos_lvt  l=20n  nfin=2

Nseg0_switch  pad       pd  seg0_a    vss  nmos_lvt  l=20n  nfin=4    $ 4 fins: one LSB
Nseg0_upper   seg0_a    c0  seg0_b    vss  nmos_lvt  l=20n  nfin=4
Nseg0_middle  seg0_b    c0  seg0_c    vss  nmos_lvt  l=20n  nfin=4
Nseg0_lower   seg0_c    c0  vss       vss  nmos_lvt  l=20n  nfin=4

Nseg1_switch  pad       pd  seg1_a    vss  nmos_lvt  l=20n  nfin=8    $ 8 fins: 2 LSB
Nseg1_upper   seg1_a    c1  seg1_b    vss  nmos_lvt  l=20n  nfin=8
Nseg1_middle  seg1_b    c1  seg1_c    vss  nmos_lvt  l=20n  nfin=8
Nseg1_lower   seg1_c    c1  vss       vss  nmos_lvt  l=20n  nfin=8

Nseg2_switch  pad       pd  seg2_a    vss  nmos_lvt  l=20n  nfin=16   $ 16 fins: 4 LSB
Nseg2_upper   seg2_a    c2  seg2_b    vss  nmos_lvt  l=20n  nfin=16
Nseg2_middle  seg2_b    c2  seg2_c    vss  nmos_lvt  l=20n  nfin=16
Nseg2_lower   seg2_c    c2  vss       vss  nmos_lvt  l=20n  nfin=16

Nseg3_switch  pad       pd  seg3_a    vss  nmos_lvt  l=20n  nfin=32   $ 32 fins: 8 LSB
Nseg3_upper   seg3_a    c3  seg3_b    vss  nmos_lvt  l=20n  nfin=32
Nseg3_middle  seg3_b    c3  seg3_c    vss  nmos_lvt  l=20n  nfin=32
Nseg3_lower   seg3_c    c3  vss       vss  nmos_lvt  l=20n  nfin=32

Nseg4_switch  pad       pd  seg4_a    vss  nmos_lvt  l=20n  nfin=64   $ 64 fins: 16 LSB
Nseg4_upper   seg4_a    c4  seg4_b    vss  nmos_lvt  l=20n  nfin=64
Nseg4_middle  seg4_b    c4  seg4_c    vss  nmos_lvt  l=20n  nfin=64
Nseg4_lower   seg4_c    c4  vss       vss  nmos_lvt  l=20n  nfin=64

Nseg5_switch  pad       pd  seg5_a    vss  nmos_lvt  l=20n  nfin=128  $ 128 fins: 32 LSB
Nseg5_upper   seg5_a    c5  seg5_b    vss  nmos_lvt  l=20n  nfin=128
Nseg5_middle  seg5_b    c5  seg5_c    vss  nmos_lvt  l=20n  nfin=128
Nseg5_lower   seg5_c    c5  vss       vss  nmos_lvt  l=20n  nfin=128

Nseg6_switch  pad       pd  seg6_a    vss  nmos_lvt  l=20n  nfin=256  $ 256 fins: 64 LSB
Nseg6_upper   seg6_a    c6  seg6_b    vss  nmos_lvt  l=20n  nfin=256
Nseg6_middle  seg6_b    c6  seg6_c    vss  nmos_lvt  l=20n  nfin=256
Nseg6_lower   seg6_c    c6  vss       vss  nmos_lvt  l=20n  nfin=256

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_base_mid  base_mid  vss  {0.15f*cfac}
Cw_segh_a    segh_a    vss  {0.15f*cfac}
Cw_segh_b    segh_b    vss  {0.15f*cfac}
Cw_segh_c    segh_c    vss  {0.15f*cfac}
Cw_seg0_a    seg0_a    vss  {0.15f*cfac}
Cw_seg0_b    seg0_b    vss  {0.15f*cfac}
Cw_seg0_c    seg0_c    vss  {0.15f*cfac}
Cw_seg1_a    seg1_a    vss  {0.15f*cfac}
Cw_seg1_b    seg1_b    vss  {0.15f*cfac}
Cw_seg1_c    seg1_c    vss  {0.15f*cfac}
Cw_seg2_a    seg2_a    vss  {0.15f*cfac}
Cw_seg2_b    seg2_b    vss  {0.15f*cfac}
Cw_seg2_c    seg2_c    vss  {0.15f*cfac}
Cw_seg3_a    seg3_a    vss  {0.15f*cfac}
Cw_seg3_b    seg3_b    vss  {0.15f*cfac}
Cw_seg3_c    seg3_c    vss  {0.15f*cfac}
Cw_seg4_a    seg4_a    vss  {0.15f*cfac}
Cw_seg4_b    seg4_b    vss  {0.15f*cfac}
Cw_seg4_c    seg4_c    vss  {0.15f*cfac}
Cw_seg5_a    seg5_a    vss  {0.15f*cfac}
Cw_seg5_b    seg5_b    vss  {0.15f*cfac}
Cw_seg5_c    seg5_c    vss  {0.15f*cfac}
Cw_seg6_a    seg6_a    vss  {0.15f*cfac}
Cw_seg6_b    seg6_b    vss  {0.15f*cfac}
Cw_seg6_c    seg6_c    vss  {0.15f*cfac}

.ends drv_main
