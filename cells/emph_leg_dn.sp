* ---------------------------------------------------------------------------
* emph_leg_dn.sp     Self-timed falling-edge emphasis leg
* ---------------------------------------------------------------------------

* dvt_pad and dvt_tap are threshold shifts (V) of the pad and tap input
* devices, passed to delvtrand. A positive value lowers that device's threshold.
* wire scales every wire load of the cell: 1 in the design, 2 in the
* doubled-wire study.
.subckt emph_leg_dn pad en tap vddq vss dvt_pad=0 dvt_tap=0 wire=1

* enable inverse
Nenb_p   enb    en     vddq   vddq   pmos_slvt  l=20n  nfin=1   $ 1 fin: drives the 2-fin clear and the 1-fin nb clamp only
Nenb_n   enb    en     vss    vss    nmos_slvt  l=20n  nfin=1

* ---------------------------------------------------------------------------
* Sense stage
* ---------------------------------------------------------------------------
* The tail runs only while the leg conducts, so an idle or tripped leg draws
* leakage alone. sense is clamped high, never low, while en is low, because
* a low clamp would conduct from the diode through both inputs.
Nin_pad  mir    pad    tail   vss    nmos_slvt  l=20n  nfin=12 delvtrand={dvt_pad}  $ 12 fins: about 5 uA a fin, gain-bandwidth over area
Nin_tap  sense  tap    tail   vss    nmos_slvt  l=20n  nfin=12 delvtrand={dvt_tap}  $ matches Nin_pad
Ntail    tail   gate   vss    vss    nmos_slvt  l=20n  nfin=3   $ 3 fins: 0.26 V tail, about 120 uA for both stages
Nld_dio  mir    mir    vddq   vddq   pmos_slvt  l=20n  nfin=12  $ 12 fins: 0.32 V gate drive leaves the pair 0.11 V of drain
Nld_out  sense  mir    vddq   vddq   pmos_slvt  l=20n  nfin=12  $ matches Nld_dio
Nclamp   sense  en     vddq   vddq   pmos_slvt  l=20n  nfin=1   $ 1 fin: holds an idle node

* second stage: trip rises once sense falls below the balance level mir.
* Nrun is sized for the trip level and fights Nset at the crossing, so
* Ncut lets go of it once tripb starts to fall.
Nset     trip   sense  vddq   vddq   pmos_slvt  l=20n  nfin=16  $ 16 fins: charges the 24-fin kill gate in a few ps
Nref     nb     mir    vddq   vddq   pmos_slvt  l=20n  nfin=2   $ 2 fins: reference at an eighth of Nset's width
Nref_d   nb     nb     vss    vss    nmos_slvt  l=20n  nfin=2
Nnb_clr  nb     enb    vss    vss    nmos_slvt  l=20n  nfin=1   $ 1 fin: holds nb at vss while idle, so Nrun is ready at arming
Nrun     trip   nb     run_s  vss    nmos_slvt  l=20n  nfin=20  $ 20 fins: trips 1.6 to 3.1 mV short of the tap at tt, ss and ff
Ncut     run_s  tripb  vss    vss    nmos_slvt  l=20n  nfin=12  $ 12 fins: lets go of Nrun once trip starts, so trip snaps

* ---------------------------------------------------------------------------
* Trip latch
* ---------------------------------------------------------------------------
Nclear   trip   enb    vss    vss    nmos_slvt  l=20n  nfin=2   $ 2 fins: overrides the hold while en is low
Ntb_p    tripb  trip   vddq   vddq   pmos_slvt  l=20n  nfin=2   $ 2 fins: drives the NAND's trip input
Ntb_n    tripb  trip   vss    vss    nmos_slvt  l=20n  nfin=8   $ 8 fins: starts the snap low on trip, with Nkill
Nhold    trip   tripb  vddq   vddq   pmos_slvt  l=20n  nfin=1   $ 1 fin SLVT: snaps a rising trip, and the clear still wins

* ---------------------------------------------------------------------------
* Leg gate and leg
* ---------------------------------------------------------------------------
* Nkill turns the leg off straight from trip. The NAND path follows two
* stages later and keeps the leg off until en falls.
Nnd_pe   gateb  en     vddq   vddq   pmos_slvt  l=20n  nfin=6   $ 6 fins: leg off promptly when en falls
Nnd_pt   gateb  tripb  vddq   vddq   pmos_slvt  l=20n  nfin=6
Nnd_ne   gateb  en     nd     vss    nmos_slvt  l=20n  nfin=6   $ 6 fins: series pair, leg on 6 ps after pd
Nnd_nt   nd     tripb  vss    vss    nmos_slvt  l=20n  nfin=6
Ndrv_p   gate   gateb  vddq   vddq   pmos_slvt  l=20n  nfin=8   $ 8 fins: a third of Nkill, so Nkill wins at once
Ndrv_n   gate   gateb  vss    vss    nmos_slvt  l=20n  nfin=12  $ 12 fins: the 2.5 fF leg gate, at the end of the bit
Nkill    gate   trip   vss    vss    nmos_slvt  l=20n  nfin=24  $ 24 fins: takes gate through 80-20% within 10 ps at ss
Nleg     pad    gate   vss    vss    nmos_slvt  l=20n  nfin=44  $ 44 fins: 2.1 mA at VDDQ - 125 mV, tt

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_enb    enb    vss  {0.15f*cfac*wire}
Cw_mir    mir    vss  {0.15f*cfac*wire}
Cw_sense  sense  vss  {0.15f*cfac*wire}
Cw_tail   tail   vss  {0.15f*cfac*wire}
Cw_nb     nb     vss  {0.15f*cfac*wire}
Cw_trip   trip   vss  {0.15f*cfac*wire}
Cw_run_s  run_s  vss  {0.15f*cfac*wire}
Cw_tripb  tripb  vss  {0.15f*cfac*wire}
Cw_nd     nd     vss  {0.15f*cfac*wire}
Cw_gateb  gateb  vss  {0.15f*cfac*wire}
Cw_gate   gate   vss  {0.15f*cfac*wire}

.ends emph_leg_dn
