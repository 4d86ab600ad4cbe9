* ---------------------------------------------------------------------------
* dly_sync.sp        Load handshake: ld synchroniser and load window
* ---------------------------------------------------------------------------
* sync1 and sync2 take ld on rising edges of clk, and sync3 keeps sync2's
* previous value. A toggle of ld reaches sync2 on the second rising edge
* after it, and load then opens for the low half of that cycle. Every flop
* is static, so no node floats while the strobe is stopped.

.subckt dly_sync clk clkb ld load loadb vdd vss

* ---------------------------------------------------------------------------
* Clock taps
* ---------------------------------------------------------------------------
* One equal inverter on each phase keeps the loads of clk and clkb equal.
* clk_p follows clk, and clk_n is its complement.
Nap     clk_n  clk    vdd    vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: seven gate inputs and wire
Nan     clk_n  clk    vss    vss  nmos_lvt  l=20n nfin=2
Nbp     clk_p  clkb   vdd    vdd  pmos_lvt  l=20n nfin=2   $ matches Nap
Nbn     clk_p  clkb   vss    vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Flops
* ---------------------------------------------------------------------------
* Each flop is a master latch open while clk is low and a slave latch
* open while it is high. Every device has 1 fin: the latches load only
* each other and the window gate.

* first synchroniser flop
Nm1gn     ld       clk_n    m1_st    vss  nmos_lvt  l=20n nfin=1
Nm1gp     ld       clk_p    m1_st    vdd  pmos_lvt  l=20n nfin=1
Nm1ip     m1b      m1_st    vdd      vdd  pmos_lvt  l=20n nfin=1
Nm1in     m1b      m1_st    vss      vss  nmos_lvt  l=20n nfin=1
Nm1op     m1       m1b      vdd      vdd  pmos_lvt  l=20n nfin=1
Nm1on     m1       m1b      vss      vss  nmos_lvt  l=20n nfin=1
Nm1fn     m1       clk_p    m1_st    vss  nmos_lvt  l=20n nfin=1
Nm1fp     m1       clk_n    m1_st    vdd  pmos_lvt  l=20n nfin=1

Nsync1gn  m1       clk_p    sync1_st vss  nmos_lvt  l=20n nfin=1
Nsync1gp  m1       clk_n    sync1_st vdd  pmos_lvt  l=20n nfin=1
Nsync1ip  sync1b   sync1_st vdd      vdd  pmos_lvt  l=20n nfin=1
Nsync1in  sync1b   sync1_st vss      vss  nmos_lvt  l=20n nfin=1
Nsync1op  sync1    sync1b   vdd      vdd  pmos_lvt  l=20n nfin=1
Nsync1on  sync1    sync1b   vss      vss  nmos_lvt  l=20n nfin=1
Nsync1fn  sync1    clk_n    sync1_st vss  nmos_lvt  l=20n nfin=1
Nsync1fp  sync1    clk_p    sync1_st vdd  pmos_lvt  l=20n nfin=1

* second synchroniser flop
Nm2gn     sync1    clk_n    m2_st    vss  nmos_lvt  l=20n nfin=1
Nm2gp     sync1    clk_p    m2_st    vdd  pmos_lvt  l=20n nfin=1
Nm2ip     m2b      m2_st    vdd      vdd  pmos_lvt  l=20n nfin=1
Nm2in     m2b      m2_st    vss      vss  nmos_lvt  l=20n nfin=1
Nm2op     m2       m2b      vdd      vdd  pmos_lvt  l=20n nfin=1
Nm2on     m2       m2b      vss      vss  nmos_lvt  l=20n nfin=1
Nm2fn     m2       clk_p    m2_st    vss  nmos_lvt  l=20n nfin=1
Nm2fp     m2       clk_n    m2_st    vdd  pmos_lvt  l=20n nfin=1

Nsync2gn  m2       clk_p    sync2_st vss  nmos_lvt  l=20n nfin=1
Nsync2gp  m2       clk_n    sync2_st vdd  pmos_lvt  l=20n nfin=1
Nsync2ip  sync2b   sync2_st vdd      vdd  pmos_lvt  l=20n nfin=1
Nsync2in  sync2b   sync2_st vss      vss  nmos_lvt  l=20n nfin=1
Nsync2op  sync2    sync2b   vdd      vdd  pmos_lvt  l=20n nfin=1
Nsync2on  sync2    sync2b   vss      vss  nmos_lvt  l=20n nfin=1
Nsync2fn  sync2    clk_n    sync2_st vss  nmos_lvt  l=20n nfin=1
Nsync2fp  sync2    clk_p    sync2_st vdd  pmos_lvt  l=20n nfin=1

* previous value of sync2
Nm3gn     sync2    clk_n    m3_st    vss  nmos_lvt  l=20n nfin=1
Nm3gp     sync2    clk_p    m3_st    vdd  pmos_lvt  l=20n nfin=1
Nm3ip     m3b      m3_st    vdd      vdd  pmos_lvt  l=20n nfin=1
Nm3in     m3b      m3_st    vss      vss  nmos_lvt  l=20n nfin=1
Nm3op     m3       m3b      vdd      vdd  pmos_lvt  l=20n nfin=1
Nm3on     m3       m3b      vss      vss  nmos_lvt  l=20n nfin=1
Nm3fn     m3       clk_p    m3_st    vss  nmos_lvt  l=20n nfin=1
Nm3fp     m3       clk_n    m3_st    vdd  pmos_lvt  l=20n nfin=1

Nsync3gn  m3       clk_p    sync3_st vss  nmos_lvt  l=20n nfin=1
Nsync3gp  m3       clk_n    sync3_st vdd  pmos_lvt  l=20n nfin=1
Nsync3ip  sync3b   sync3_st vdd      vdd  pmos_lvt  l=20n nfin=1
Nsync3in  sync3b   sync3_st vss      vss  nmos_lvt  l=20n nfin=1
Nsync3op  sync3    sync3b   vdd      vdd  pmos_lvt  l=20n nfin=1
Nsync3on  sync3    sync3b   vss      vss  nmos_lvt  l=20n nfin=1
Nsync3fn  sync3    clk_n    sync3_st vss  nmos_lvt  l=20n nfin=1
Nsync3fp  sync3    clk_p    sync3_st vdd  pmos_lvt  l=20n nfin=1
* ---------------------------------------------------------------------------
* Load window
* ---------------------------------------------------------------------------
* A toggle shows as sync2 unequal to sync3. The window is gated by the low
* phase of clk, while both flop outputs are settled.

* loadb = not (clk_n (sync2 xor sync3))
Nwn1    loadb  clk_n  w_x    vss  nmos_lvt  l=20n nfin=2   $ 2 fins: three-high stack into seven latches
Nwn2    w_x    sync2  w_y    vss  nmos_lvt  l=20n nfin=2
Nwn3    w_y    sync3b vss    vss  nmos_lvt  l=20n nfin=2
Nwn4    w_x    sync2b w_z    vss  nmos_lvt  l=20n nfin=2
Nwn5    w_z    sync3  vss    vss  nmos_lvt  l=20n nfin=2
Nwp1    loadb  clk_n  vdd    vdd  pmos_lvt  l=20n nfin=2   $ 2 fins: matches the stack's pull-down
Nwp2    loadb  sync2  w_u    vdd  pmos_lvt  l=20n nfin=2
Nwp3    loadb  sync3b w_u    vdd  pmos_lvt  l=20n nfin=2
Nwp4    w_u    sync2b vdd    vdd  pmos_lvt  l=20n nfin=2
Nwp5    w_u    sync3  vdd    vdd  pmos_lvt  l=20n nfin=2

Nlp     load   loadb  vdd    vdd  pmos_lvt  l=20n nfin=3   $ 3 fins: fourteen latch gates
Nln     load   loadb  vss    vss  nmos_lvt  l=20n nfin=2

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------
Cw_clk_n     clk_n     vss  {0.15f*cfac}
Cw_clk_p     clk_p     vss  {0.15f*cfac}
Cw_m1_st     m1_st     vss  {0.15f*cfac}
Cw_m1b       m1b       vss  {0.15f*cfac}
Cw_m1        m1        vss  {0.15f*cfac}
Cw_sync1_st  sync1_st  vss  {0.15f*cfac}
Cw_sync1b    sync1b    vss  {0.15f*cfac}
Cw_sync1     sync1     vss  {0.15f*cfac}
Cw_m2_st     m2_st     vss  {0.15f*cfac}
Cw_m2b       m2b       vss  {0.15f*cfac}
Cw_m2        m2        vss  {0.15f*cfac}
Cw_sync2_st  sync2_st  vss  {0.15f*cfac}
Cw_sync2b    sync2b    vss  {0.15f*cfac}
Cw_sync2     sync2     vss  {0.15f*cfac}
Cw_m3_st     m3_st     vss  {0.15f*cfac}
Cw_m3b       m3b       vss  {0.15f*cfac}
Cw_m3        m3        vss  {0.15f*cfac}
Cw_sync3_st  sync3_st  vss  {0.15f*cfac}
Cw_sync3b    sync3b    vss  {0.15f*cfac}
Cw_sync3     sync3     vss  {0.15f*cfac}
Cw_w_x       w_x       vss  {0.15f*cfac}
Cw_w_y       w_y       vss  {0.15f*cfac}
Cw_w_z       w_z       vss  {0.15f*cfac}
Cw_w_u       w_u       vss  {0.15f*cfac}
Cw_loadb     loadb     vss  {0.15f*cfac}
Cw_load      load      vss  {0.15f*cfac}

.ends dly_sync
