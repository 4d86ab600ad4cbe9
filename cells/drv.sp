* ---------------------------------------------------------------------------
* drv.sp             DQ driver with self-timed emphasis legs
* ---------------------------------------------------------------------------

* wire_leg scales the emphasis legs' wire loads (1 in the design, 2 in the
* doubled-wire study); drv's own nets keep theirs.
.subckt drv d db emph_en ch c0 c1 c2 c3 c4 c5 c6 pad vdd vddq vss wire_leg=1
Xpre   d db emph_en pd en_dn en_up_b vdd vss   predriver
Xmain  pad pd ch c0 c1 c2 c3 c4 c5 c6 vss      drv_main
Xdn    pad en_dn t_dn vddq vss                 emph_leg_dn wire={wire_leg}
Xup    pad en_up_b t_up vddq vss               emph_leg_up wire={wire_leg}
Xref   vddq vss t_cal t_dn t_up                dev_ref
Xesd   pad vddq vss                            pad_esd

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cw_pd       pd       vss  {0.15f*cfac}
Cw_en_dn    en_dn    vss  {0.15f*cfac}
Cw_en_up_b  en_up_b  vss  {0.15f*cfac}
Cw_t_cal    t_cal    vss  {0.15f*cfac}
Cw_t_dn     t_dn     vss  {0.15f*cfac}
Cw_t_up     t_up     vss  {0.15f*cfac}

.ends drv
