* ---------------------------------------------------------------------------
* slicer.sp          StrongARM slicer with SR latch
* ---------------------------------------------------------------------------
* dvtp and dvtn are threshold shifts (V) of the in and ref input devices,
* passed to delvtrand. A positive value lowers that device's threshold.
* wire scales every wire load of the cell: 1 in the design, 2 in the
* doubled-wire study.
.subckt slicer in ref clk q qb vdd vss dvtp=0 dvtn=0 wire=1

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* Input common mode reaches 0.42 V at ss, so the pair and the tail are SLVT.
Ntail   tail  clk  vss   vss  nmos_slvt l=20n nfin=8    $ 8 fins: pair current without a large clock load
Nin     xm    in   tail  vss  nmos_slvt l=20n nfin=8 delvtrand={dvtp}   $ 8 fins: gm for 2 mV in 45 ps at ss
Nref    xp    ref  tail  vss  nmos_slvt l=20n nfin=8 delvtrand={dvtn}   $ matches Nin
Nlatm   om    op   xm    vss  nmos_slvt l=20n nfin=6    $ 6 fins: regeneration gm
Nlatp   op    om   xp    vss  nmos_slvt l=20n nfin=6
Nlpm    om    op   vdd   vdd  pmos_slvt l=20n nfin=3    $ 3 fins: more slows the fall of om and op
Nlpp    op    om   vdd   vdd  pmos_slvt l=20n nfin=3

* precharge while clk is low
Nrom    om    clk  vdd   vdd  pmos_slvt l=20n nfin=2    $ 2 fins: full reset within the 78 ps low phase at ss
Nrop    op    clk  vdd   vdd  pmos_slvt l=20n nfin=2
Nrxm    xm    clk  vdd   vdd  pmos_slvt l=20n nfin=2
Nrxp    xp    clk  vdd   vdd  pmos_slvt l=20n nfin=2

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* om and op drive one inverter each. An output driver gated straight from
* them would load them by a capacitance that follows the held decision,
* about 1.3 mV of input-referred memory from one cycle to the next.
Ninvmp  omb   om   vdd   vdd  pmos_slvt l=20n nfin=2    $ 2 fins: light, symmetric load on om
Ninvmn  omb   om   vss   vss  nmos_slvt l=20n nfin=2
Ninvpp  opb   op   vdd   vdd  pmos_slvt l=20n nfin=2
Ninvpn  opb   op   vss   vss  nmos_slvt l=20n nfin=2
Nbufmp  omd   omb  vdd   vdd  pmos_slvt l=20n nfin=2    $ 2 fins: more adds load on omb for no gain
Nbufmn  omd   omb  vss   vss  nmos_slvt l=20n nfin=2
Nbufpp  opd   opb  vdd   vdd  pmos_slvt l=20n nfin=2
Nbufpn  opd   opb  vss   vss  nmos_slvt l=20n nfin=2

* each output is pulled up from one side and down from the other
Nupq    q     omd  vdd   vdd  pmos_slvt l=20n nfin=4    $ 4 fins: deserialiser input and keeper
Ndnq    q     opb  vss   vss  nmos_slvt l=20n nfin=4
Nupqb   qb    opd  vdd   vdd  pmos_slvt l=20n nfin=4
Ndnqb   qb    omb  vss   vss  nmos_slvt l=20n nfin=4

* keeper holds the decision through precharge
Nkqp    q     qb   vdd   vdd  pmos_slvt l=20n nfin=1    $ 1 fin: overpowered by the 4-fin drivers
Nkqn    q     qb   vss   vss  nmos_slvt l=20n nfin=1
Nkbp    qb    q    vdd   vdd  pmos_slvt l=20n nfin=1
Nkbn    qb    q    vss   vss  nmos_slvt l=20n nfin=1

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------
Cw_tail tail  vss  {0.15f*cfac*wire}
Cw_xm   xm    vss  {0.15f*cfac*wire}
Cw_xp   xp    vss  {0.15f*cfac*wire}
Cw_om   om    vss  {0.15f*cfac*wire}
Cw_op   op    vss  {0.15f*cfac*wire}
Cw_omb  omb   vss  {0.15f*cfac*wire}
Cw_opb  opb   vss  {0.15f*cfac*wire}
Cw_omd  omd   vss  {0.15f*cfac*wire}
Cw_opd  opd   vss  {0.15f*cfac*wire}

.ends slicer
