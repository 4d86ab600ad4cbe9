* ---------------------------------------------------------------------------
* dev_ref.sp         Device ratiometric taps with decoupling
* ---------------------------------------------------------------------------

.subckt dev_ref vddq vss t_cal t_dn t_up

* ---------------------------------------------------------------------------
* Ladder
* ---------------------------------------------------------------------------
* 20 kohm in all, 35 uA at tt. Each leg trips within 5 mV of its tap, and
* the tap sits between the plateau after a single bit, which starts from the
* opposite plateau rather than the rail, and the settled final level,
* balanced over the tt, ss and ff corners of the emphasis lane.
Rtop     vddq   t_up   {1.17k*rfac}   $ t_up  = 0.9415 VDDQ
Rup_dn   t_up   t_dn   {4.92k*rfac}   $ t_dn  = 0.6955 VDDQ
Rdn_cal  t_dn   t_cal  {1.05k*rfac}   $ t_cal = 0.643 VDDQ
Rcal     t_cal  vss    {12.86k*rfac}

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
Cup      t_up   vss    {500f*cfac}    $ 500 fF: a sense pair's kick moves the tap well under 1 mV
Cdn      t_dn   vss    {500f*cfac}
Ccal     t_cal  vss    {1p*cfac}      $ 1 pF: the calibration comparator's input pair is 16 times the slicer's

.ends dev_ref
