ALDEP slicer_tcq: slicer clock to output, kickback and clock load at 6.4 GS/s
* ---------------------------------------------------------------------------
* slicer_tcq.sp      Slicer clock to output and kickback bench
* ---------------------------------------------------------------------------
.include cells/vref_dac.sp

* ---------------------------------------------------------------------------
* Timing and levels
* ---------------------------------------------------------------------------
* Cycle k of the even clock starts its rising ramp at tk = 50 ps + k * 156.25 ps.
.param v0   = {vddq * (0.6 + 0.3 * 46 / 63)}
.param tper = 156.25p
.param t3   = 518.75p
.param t4   = 675p
.param t5   = 831.25p
.param t6   = 987.5p
.param t8   = 1300p
.param t9   = 1456.25p
.param t10  = 1612.5p
.param tend = 2081.25p

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdde    vdd_e  0  {vdd}
Vddo    vdd_o  0  {vdd}
Vddc    vdd_c  0  {vdd}
Vddq    vddq   0  {vddq}

* ---------------------------------------------------------------------------
* Strobe phases
* ---------------------------------------------------------------------------
Vcke    cke_s  0  PWL(0 0 25p {vdd} 78.125p {vdd} 103.125p 0 156.25p 0) r=0 td=50p
Vcko    cko_s  0  PWL(0 0 25p {vdd} 78.125p {vdd} 103.125p 0 156.25p 0) r=0 td=128.125p
Rcke    cke_s  cke_a  100
Rcko    cko_s  cko_a  100

* Two inverters give the slicer clock a 14 to 22 ps 20-80% edge over the corners.
Ncep1   cke_b  cke_a  vdd_c  vdd_c  pmos_lvt l=20n nfin=1
Ncen1   cke_b  cke_a  0      0      nmos_lvt l=20n nfin=1
Ncep2   cke_c  cke_b  vdd_c  vdd_c  pmos_lvt l=20n nfin=1
Ncen2   cke_c  cke_b  0      0      nmos_lvt l=20n nfin=1
Ncop1   cko_b  cko_a  vdd_c  vdd_c  pmos_lvt l=20n nfin=1
Ncon1   cko_b  cko_a  0      0      nmos_lvt l=20n nfin=1
Ncop2   clk_o  cko_b  vdd_c  vdd_c  pmos_lvt l=20n nfin=1
Ncon2   clk_o  cko_b  0      0      nmos_lvt l=20n nfin=1
Vmclk   cke_c  clk_e  0

* ---------------------------------------------------------------------------
* Pad
* ---------------------------------------------------------------------------
* The loaded bus drives dq_rx as about 25 ohm into the 200 fF pad. The input
* steps in the clock's low phase: +-2 mV around the tap for cycles 1 to 6,
* +-100 mV for cycles 7 to 9, then +2 mV held while kickback is measured.
Vpad    pad_s  0  PWL(0 {v0+2m} 133.125p {v0+2m} 158.125p {v0-2m} 289.375p {v0-2m}
+ 314.375p {v0+2m} 445.625p {v0+2m} 470.625p {v0-2m} 601.875p {v0-2m}
+ 626.875p {v0+2m} 758.125p {v0+2m} 783.125p {v0-2m} 914.375p {v0-2m}
+ 939.375p {v0+2m} 1070.625p {v0+2m} 1095.625p {v0-100m} 1226.875p {v0-100m}
+ 1251.875p {v0+100m} 1383.125p {v0+100m} 1408.125p {v0-100m} 1539.375p {v0-100m}
+ 1564.375p {v0+2m})
Rpad    pad_s  dq_rx  25
Cpad    dq_rx  0      200f

* ---------------------------------------------------------------------------
* VREF at code 46 for both slicers
* ---------------------------------------------------------------------------
Xdac 0 vdd_c vdd_c vdd_c 0 vdd_c 0 vdd_c vdd_c vdd_c 0 vdd_c vref_e vref_o
+ vddq vdd_c 0 vref_dac

* ---------------------------------------------------------------------------
* Slicers
* ---------------------------------------------------------------------------
* The odd slicer is the pad's second load and kicks it on the other phase.
Xeven   dq_rx  vref_e  clk_e  q_e  qb_e  vdd_e  0  slicer
Xodd    dq_rx  vref_o  clk_o  q_o  qb_o  vdd_o  0  slicer

* Deserialiser input taken as 1 fF, plus 0.15 fF of wire.
Cqe     q_e    0  {1.15f*cfac}
Cqbe    qb_e   0  {1.15f*cfac}
Cqo     q_o    0  {1.15f*cfac}
Cqbo    qb_o   0  {1.15f*cfac}

.tran 0.1p {tend} 0 0.5p

* ---------------------------------------------------------------------------
* Clock to output
* ---------------------------------------------------------------------------
* Each output is timed in the direction its decision must take, so a wrong
* or inverted decision shows as a delay of more than a period.
.meas tran dq_f3  TRIG v(clk_e) VAL='vdd/2' TD=t3 RISE=1 TARG v(q_e)  VAL='vdd/2' TD=t3 FALL=1
.meas tran dq_r4  TRIG v(clk_e) VAL='vdd/2' TD=t4 RISE=1 TARG v(q_e)  VAL='vdd/2' TD=t4 RISE=1
.meas tran dq_f5  TRIG v(clk_e) VAL='vdd/2' TD=t5 RISE=1 TARG v(q_e)  VAL='vdd/2' TD=t5 FALL=1
.meas tran dq_r6  TRIG v(clk_e) VAL='vdd/2' TD=t6 RISE=1 TARG v(q_e)  VAL='vdd/2' TD=t6 RISE=1
.meas tran dqb_r3 TRIG v(clk_e) VAL='vdd/2' TD=t3 RISE=1 TARG v(qb_e) VAL='vdd/2' TD=t3 RISE=1
.meas tran dqb_f4 TRIG v(clk_e) VAL='vdd/2' TD=t4 RISE=1 TARG v(qb_e) VAL='vdd/2' TD=t4 FALL=1
.meas tran dqb_r5 TRIG v(clk_e) VAL='vdd/2' TD=t5 RISE=1 TARG v(qb_e) VAL='vdd/2' TD=t5 RISE=1
.meas tran dqb_f6 TRIG v(clk_e) VAL='vdd/2' TD=t6 RISE=1 TARG v(qb_e) VAL='vdd/2' TD=t6 FALL=1
.meas tran dq_r8  TRIG v(clk_e) VAL='vdd/2' TD=t8 RISE=1 TARG v(q_e)  VAL='vdd/2' TD=t8 RISE=1
.meas tran dq_f9  TRIG v(clk_e) VAL='vdd/2' TD=t9 RISE=1 TARG v(q_e)  VAL='vdd/2' TD=t9 FALL=1

* 2 mV input, worst of both signs on q and qb
.meas tran tcq_ps param='1e12 * max(max(max(dq_f3, dq_r4), max(dq_f5, dq_r6)), max(max(dqb_r3, dqb_f4), max(dqb_r5, dqb_f6)))'

* 100 mV input, fastest q edge
.meas tran tcq_fast_ps param='1e12 * min(dq_r8, dq_f9)'

* ---------------------------------------------------------------------------
* Kickback
* ---------------------------------------------------------------------------
* dq_rx against its own source with the input held, vref_e against its DC
* value over every cycle
.meas tran kin_hi  MAX par('v(dq_rx) - v(pad_s)') FROM=t10 TO=tend
.meas tran kin_lo  MIN par('v(dq_rx) - v(pad_s)') FROM=t10 TO=tend
.meas tran kref_hi MAX v(vref_e) FROM=tper TO=tend
.meas tran kref_lo MIN v(vref_e) FROM=tper TO=tend
.meas tran kick_in_mv  param='1e3 * max(kin_hi, -kin_lo)'
.meas tran kick_ref_mv param='1e3 * max(kref_hi - v0, v0 - kref_lo)'

* ---------------------------------------------------------------------------
* Clock load and energy
* ---------------------------------------------------------------------------
* Clock charge over two rising halves, supply energy over the six 2 mV decisions
.meas tran qclk3 INTEG i(vmclk) FROM=t3 TO='t3 + tper / 2'
.meas tran qclk4 INTEG i(vmclk) FROM=t4 TO='t4 + tper / 2'
.meas tran qdd   INTEG i(vdde)  FROM='t3 - 2 * tper' TO='t3 + 4 * tper'
.meas tran c_clk_ff param='1e15 * (qclk3 + qclk4) / 2 / vdd'
.meas tran e_dec_fj param='-1e15 * qdd * vdd / 6'

.end
