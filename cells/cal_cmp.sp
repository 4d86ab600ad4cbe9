* ---------------------------------------------------------------------------
* cal_cmp.sp         Calibration comparator with input swap
* ---------------------------------------------------------------------------
* dvta and dvtb are threshold shifts (V) of the input devices on the a and b
* sides, passed to delvtrand. A positive value lowers that device's threshold.
.subckt cal_cmp inp inn swap clk q vdd vss dvta=0 dvtb=0

* ---------------------------------------------------------------------------
* Input swap
* ---------------------------------------------------------------------------
* swap low: inp to side a, inn to side b. swap high: exchanged. The gates
* swing the full supply and the inputs sit near 0.45 V, so both halves of
* each gate conduct.
Nswb_p    swap_b  swap    vdd     vdd  pmos_lvt   l=20n  nfin=1    $ 1 fin: static level
Nswb_n    swap_b  swap    vss     vss  nmos_lvt   l=20n  nfin=1

Ntg_pa_n  inp     swap_b  ga      vss  nmos_slvt  l=20n  nfin=4    $ 4 fins: gate charge within a settle cycle
Ntg_pa_p  inp     swap    ga      vdd  pmos_slvt  l=20n  nfin=4
Ntg_nb_n  inn     swap_b  gb      vss  nmos_slvt  l=20n  nfin=4
Ntg_nb_p  inn     swap    gb      vdd  pmos_slvt  l=20n  nfin=4
Ntg_pb_n  inp     swap    gb      vss  nmos_slvt  l=20n  nfin=4
Ntg_pb_p  inp     swap_b  gb      vdd  pmos_slvt  l=20n  nfin=4
Ntg_na_n  inn     swap    ga      vss  nmos_slvt  l=20n  nfin=4
Ntg_na_p  inn     swap_b  ga      vdd  pmos_slvt  l=20n  nfin=4

* The strobe kicks both gates. zq recovers through 80 ohm within a few ps
* while the tap sits on 1 pF, so without local capacitance the two sides
* saw the kick differently, and the threshold moved up to 1.1 mV the same
* way in both swap states, where the swap cannot cancel it. Equal
* capacitors behind the switches bring that under 0.1 mV.
Cga       ga      vss     {40f*cfac}                                $ 40 fF: swap-common shift under 0.1 mV
Cgb       gb      vss     {40f*cfac}

* ---------------------------------------------------------------------------
* Clock buffer
* ---------------------------------------------------------------------------
Nckb_p    clkb    clk     vdd     vdd  pmos_lvt   l=20n  nfin=2    $ 2 fins: light load on the strobe flop
Nckb_n    clkb    clk     vss     vss  nmos_lvt   l=20n  nfin=2
Ncki_p    clki    clkb    vdd     vdd  pmos_lvt   l=20n  nfin=8    $ 8 fins: tail and precharge gates
Ncki_n    clki    clkb    vss     vss  nmos_lvt   l=20n  nfin=8

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* 16 times the slicer's input area, so each device carries 3 mV sigma
Ntail     tail    clki    vss     vss  nmos_slvt  l=20n  nfin=16   $ 16 fins: an eighth of an input device, a light load on clki
Nina      xm      ga      tail    vss  nmos_slvt  l=20n  nfin=128 delvtrand={dvta}   $ 128 fins: 16 times the slicer's 8
Ninb      xp      gb      tail    vss  nmos_slvt  l=20n  nfin=128 delvtrand={dvtb}   $ matches Nina
Nlatm     om      op      xm      vss  nmos_slvt  l=20n  nfin=6    $ 6 fins: as in the slicer's latch
Nlatp     op      om      xp      vss  nmos_slvt  l=20n  nfin=6
Nlpm      om      op      vdd     vdd  pmos_slvt  l=20n  nfin=3
Nlpp      op      om      vdd     vdd  pmos_slvt  l=20n  nfin=3

* precharge while clk is low
Nrom      om      clki    vdd     vdd  pmos_slvt  l=20n  nfin=2
Nrop      op      clki    vdd     vdd  pmos_slvt  l=20n  nfin=2
Nrxm      xm      clki    vdd     vdd  pmos_slvt  l=20n  nfin=4    $ 4 fins: the pair's drains are large
Nrxp      xp      clki    vdd     vdd  pmos_slvt  l=20n  nfin=4

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
Ninvmp    omb     om      vdd     vdd  pmos_slvt  l=20n  nfin=2
Ninvmn    omb     om      vss     vss  nmos_slvt  l=20n  nfin=2
Ninvpp    opb     op      vdd     vdd  pmos_slvt  l=20n  nfin=2
Ninvpn    opb     op      vss     vss  nmos_slvt  l=20n  nfin=2
Nbufmp    omd     omb     vdd     vdd  pmos_slvt  l=20n  nfin=2
Nbufmn    omd     omb     vss     vss  nmos_slvt  l=20n  nfin=2
Nbufpp    opd     opb     vdd     vdd  pmos_slvt  l=20n  nfin=2
Nbufpn    opd     opb     vss     vss  nmos_slvt  l=20n  nfin=2

* each output is pulled up from one side and down from the other
Nupq      q       omd     vdd     vdd  pmos_slvt  l=20n  nfin=2    $ 2 fins: one logic input
Ndnq      q       opb     vss     vss  nmos_slvt  l=20n  nfin=2
Nupqb     qb      opd     vdd     vdd  pmos_slvt  l=20n  nfin=2
Ndnqb     qb      omb     vss     vss  nmos_slvt  l=20n  nfin=2

* keeper holds the decision through precharge
Nkqp      q       qb      vdd     vdd  pmos_slvt  l=20n  nfin=1
Nkqn      q       qb      vss     vss  nmos_slvt  l=20n  nfin=1
Nkbp      qb      q       vdd     vdd  pmos_slvt  l=20n  nfin=1
Nkbn      qb      q       vss     vss  nmos_slvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_swap_b swap_b  vss  {0.15f*cfac}
Cw_ga     ga      vss  {0.15f*cfac}
Cw_gb     gb      vss  {0.15f*cfac}
Cw_clkb   clkb    vss  {0.15f*cfac}
Cw_clki   clki    vss  {0.15f*cfac}
Cw_tail   tail    vss  {0.15f*cfac}
Cw_xm     xm      vss  {0.15f*cfac}
Cw_xp     xp      vss  {0.15f*cfac}
Cw_om     om      vss  {0.15f*cfac}
Cw_op     op      vss  {0.15f*cfac}
Cw_omb    omb     vss  {0.15f*cfac}
Cw_opb    opb     vss  {0.15f*cfac}
Cw_omd    omd     vss  {0.15f*cfac}
Cw_opd    opd     vss  {0.15f*cfac}
Cw_qb     qb      vss  {0.15f*cfac}

.ends cal_cmp
