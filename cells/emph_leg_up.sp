* ---------------------------------------------------------------------------
* emph_leg_up.sp     Self-timed rising-edge emphasis leg
* ---------------------------------------------------------------------------

* dvt_pad and dvt_tap are threshold shifts (V) of the pad and tap input
* devices, passed to delvtrand. A positive value lowers that device's threshold.
* wire scales every wire load of the cell: 1 in the design, 2 in the
* doubled-wire study.
.subckt emph_leg_up pad en_b tap vddq vss dvt_pad=0 dvt_tap=0 wire=1

* enable
Nen_p    en     en_b   vddq   vddq   pmos_slvt  l=20n  nfin=10  $ 10 fins: drives the NAND's 52-fin en input
Nen_n    en     en_b   vss    vss    nmos_slvt  l=20n  nfin=10

* ---------------------------------------------------------------------------
* Sense stage
* ---------------------------------------------------------------------------
* The tap sits near 0.91 VDDQ, so the pair runs at a high gate drive to keep
* its tail clear of the loads. sense falls once the pad rises above tap, and
* is clamped high while the leg is idle.
Nin_pad  sense  pad    tail   vss    nmos_slvt  l=20n  nfin=4 delvtrand={dvt_pad}   $ 4 fins: 0.37 V of gate drive, tail at 0.27 V
Nin_tap  mir    tap    tail   vss    nmos_slvt  l=20n  nfin=4 delvtrand={dvt_tap}   $ matches Nin_pad
Ntail    tail   on     vss    vss    nmos_slvt  l=20n  nfin=4   $ 4 fins: twice the 2-fin current, so trip rises sooner
Nld_dio  mir    mir    vddq   vddq   pmos_slvt  l=20n  nfin=12  $ 12 fins: 0.28 V gate drive leaves the pair 0.15 V of drain
Nld_out  sense  mir    vddq   vddq   pmos_slvt  l=20n  nfin=12  $ matches Nld_dio
Nclamp   sense  en     vddq   vddq   pmos_slvt  l=20n  nfin=1   $ 1 fin: holds an idle node

* second stage: trip rises once sense falls below the balance level mir.
* Nrun is sized for the trip level and fights Nset at the crossing, so
* Ncut lets go of it once tripb starts to fall.
Nset     trip   sense  vddq   vddq   pmos_slvt  l=20n  nfin=16  $ 16 fins: sense swings only to 0.4 V here
Nref     nb     mir    vddq   vddq   pmos_slvt  l=20n  nfin=4   $ 4 fins: a quarter of Nset, and a wider diode moves nb sooner
Nref_d   nb     nb     vss    vss    nmos_slvt  l=20n  nfin=4   $ matches Nref
Nnb_clr  nb     en_b   vss    vss    nmos_slvt  l=20n  nfin=1   $ 1 fin: holds nb at vss while idle, so Nrun is ready at arming
Nrun     trip   nb     run_s  vss    nmos_slvt  l=20n  nfin=34  $ 34 fins: trips within 3.5 mV of the tap at tt, ss and ff
Ncut     run_s  tripb  vss    vss    nmos_slvt  l=20n  nfin=12  $ 12 fins: lets go of Nrun once trip starts, so trip snaps

* ---------------------------------------------------------------------------
* Trip latch
* ---------------------------------------------------------------------------
Nclear   trip   en_b   vss    vss    nmos_slvt  l=20n  nfin=2   $ 2 fins: overrides the hold while en_b is high
Ntb_p    tripb  trip   vddq   vddq   pmos_slvt  l=20n  nfin=2
Ntb_n    tripb  trip   vss    vss    nmos_slvt  l=20n  nfin=14  $ 14 fins: the falling tripb is the switch-off edge, into 52 fins
Nhold    trip   tripb  vddq   vddq   pmos_rvt   l=20n  nfin=1   $ 1 fin RVT: weak, so the clear wins

* tail enable, NOR of en_b and trip
Non_pe   on_m   en_b   vddq   vddq   pmos_slvt  l=20n  nfin=2   $ 2 fins: series pair into one tail gate
Non_pt   on     trip   on_m   vddq   pmos_slvt  l=20n  nfin=2
Non_ne   on     en_b   vss    vss    nmos_slvt  l=20n  nfin=1
Non_nt   on     trip   vss    vss    nmos_slvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Leg gate and leg
* ---------------------------------------------------------------------------
Nnd_pe   gp     en     vddq   vddq   pmos_slvt  l=20n  nfin=24  $ 24 fins: gp through 20-80% within 10 ps at ss
Nnd_pt   gp     tripb  vddq   vddq   pmos_slvt  l=20n  nfin=24  $ 24 fins: the 7 fF leg gate, once trip rises
Nnd_ne   gp     en     nd     vss    nmos_slvt  l=20n  nfin=28  $ 28 fins: series pair, gp through 80-20% within 10 ps at ss
Nnd_nt   nd     tripb  vss    vss    nmos_slvt  l=20n  nfin=28
Nleg     pad    gp     vddq   vddq   pmos_slvt  l=20n  nfin=120 $ 120 fins: 2.1 mA at VDDQ - 125 mV, tt, in triode

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_en     en     vss  {0.15f*cfac*wire}
Cw_sense  sense  vss  {0.15f*cfac*wire}
Cw_mir    mir    vss  {0.15f*cfac*wire}
Cw_tail   tail   vss  {0.15f*cfac*wire}
Cw_nb     nb     vss  {0.15f*cfac*wire}
Cw_trip   trip   vss  {0.15f*cfac*wire}
Cw_run_s  run_s  vss  {0.15f*cfac*wire}
Cw_tripb  tripb  vss  {0.15f*cfac*wire}
Cw_on_m   on_m   vss  {0.15f*cfac*wire}
Cw_on     on     vss  {0.15f*cfac*wire}
Cw_nd     nd     vss  {0.15f*cfac*wire}
Cw_gp     gp     vss  {0.15f*cfac*wire}

.ends emph_leg_up
