* ---------------------------------------------------------------------------
* strobe_rx.sp       Differential strobe receiver to CMOS clock pair
* ---------------------------------------------------------------------------
* The input common mode sits within 0.2 V of the supply, so every stage is
* NMOS-input. Two mirror amplifiers of opposite sense and their
* common-source stages are exact mirror images, so clk rises on the rising
* input crossing and clkb on the falling one with the same delay.

.subckt strobe_rx inp inn clk clkb vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
Rb      vdd    vb     {8k*rfac}
Nb      vb     vb     vss    vss  nmos_lvt  l=20n nfin=1   $ 1 fin: about 25 uA reference

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* The loads drop only 0.1 V, which keeps the pair in saturation with its
* common mode at 0.7 V. Wide devices in weak inversion give the gain.
Nin     in_n   inp    tail1  vss  nmos_slvt l=20n nfin=16  $ 16 fins: gain of 2 from a 0.1 V load drop
Nip     in_p   inn    tail1  vss  nmos_slvt l=20n nfin=16  $ matches Nin
Nt1     tail1  vb     vss    vss  nmos_lvt  l=20n nfin=2   $ 2 fins: 50 uA tail
Rln     vdd    in_n   {5k*rfac}
Rlp     vdd    in_p   {5k*rfac}

* ---------------------------------------------------------------------------
* Mirror amplifiers
* ---------------------------------------------------------------------------
* out_a rises when inp is above inn, out_b when it is below.
Nad     mir_a  in_p   tail_a vss  nmos_slvt l=20n nfin=4   $ 4 fins: input common mode near 0.6 V
Nao     out_a  in_n   tail_a vss  nmos_slvt l=20n nfin=4   $ matches Nad
Nam     mir_a  mir_a  vdd    vdd  pmos_lvt  l=20n nfin=4   $ 4 fins: diode near 0.35 V below vdd
Nan     out_a  mir_a  vdd    vdd  pmos_lvt  l=20n nfin=4   $ matches Nam
Nat     tail_a vb     vss    vss  nmos_lvt  l=20n nfin=2   $ 2 fins: 50 uA tail

Nbd     mir_b  in_n   tail_b vss  nmos_slvt l=20n nfin=4   $ mirror image of amplifier a
Nbo     out_b  in_p   tail_b vss  nmos_slvt l=20n nfin=4
Nbm     mir_b  mir_b  vdd    vdd  pmos_lvt  l=20n nfin=4
Nbn     out_b  mir_b  vdd    vdd  pmos_lvt  l=20n nfin=4
Nbt     tail_b vb     vss    vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Common-source stages
* ---------------------------------------------------------------------------
* Each switches where its mirror balances rather than at an inverter's trip
* point. 10 fins against the 2-fin sink put the threshold where the duty
* cycle error is least over the corners. 8 or 12 fins move it by 4 ps at ss.
Ncap    sw_a   out_a  vdd    vdd  pmos_lvt  l=20n nfin=10  $ 10 fins: threshold at the mirror's balance
Ncan    sw_a   vb     vss    vss  nmos_lvt  l=20n nfin=2   $ 2 fins: 50 uA sink
Ncbp    sw_b   out_b  vdd    vdd  pmos_lvt  l=20n nfin=10  $ matches Ncap
Ncbn    sw_b   vb     vss    vss  nmos_lvt  l=20n nfin=2   $ matches Ncan

* weak cross-coupling makes the decision follow out_a against out_b
Nkap    sw_b   sw_a   vdd    vdd  pmos_lvt  l=20n nfin=1   $ 1 fin: 2 fins add 25 ps at 100 mV, ss
Nkan    sw_b   sw_a   vss    vss  nmos_lvt  l=20n nfin=1
Nkbp    sw_a   sw_b   vdd    vdd  pmos_lvt  l=20n nfin=1
Nkbn    sw_a   sw_b   vss    vss  nmos_lvt  l=20n nfin=1

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
Nop     clk    sw_a   vdd    vdd  pmos_lvt  l=20n nfin=6   $ 6 fins: two line stages and a clock tap
Non     clk    sw_a   vss    vss  nmos_lvt  l=20n nfin=4   $ 4 fins: rise and fall matched
Nobp    clkb   sw_b   vdd    vdd  pmos_lvt  l=20n nfin=6   $ matches Nop
Nobn    clkb   sw_b   vss    vss  nmos_lvt  l=20n nfin=4   $ matches Non

* clk and clkb cross together
Ndap    clkb   clk    vdd    vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: a third of the output drive
Ndan    clkb   clk    vss    vss  nmos_lvt  l=20n nfin=2
Ndbp    clk    clkb   vdd    vdd  pmos_lvt  l=20n nfin=2
Ndbn    clk    clkb   vss    vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------
Cw_vb     vb      vss  {0.15f*cfac}
Cw_tail1  tail1   vss  {0.15f*cfac}
Cw_in_n   in_n    vss  {0.15f*cfac}
Cw_in_p   in_p    vss  {0.15f*cfac}
Cw_mir_a  mir_a   vss  {0.15f*cfac}
Cw_out_a  out_a   vss  {0.15f*cfac}
Cw_tail_a tail_a  vss  {0.15f*cfac}
Cw_mir_b  mir_b   vss  {0.15f*cfac}
Cw_out_b  out_b   vss  {0.15f*cfac}
Cw_tail_b tail_b  vss  {0.15f*cfac}
Cw_sw_a   sw_a    vss  {0.15f*cfac}
Cw_sw_b   sw_b    vss  {0.15f*cfac}
Cw_clk    clk     vss  {0.15f*cfac}
Cw_clkb   clkb    vss  {0.15f*cfac}

.ends strobe_rx
