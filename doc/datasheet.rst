ALDEP datasheet
===============

ALDEP carries one DRAM data lane from the memory device's pad driver to the
controller's parallel output at 12.8 Gb/s (UI = 78.125 ps), with half-rate
clocking from a forwarded differential strobe. Every figure in this document
names the bench and the run that made it, and says whether it comes from
the schematic (pre-layout ASAP7 transistors with 0.15 fF x cfac on every
internal net) or from the lane model. No figure comes from an extracted
layout.

1. Operation
------------

The device takes eight 1.6 Gb/s inputs (d0 first) and serialises them 8:1
in a latch-mux tree whose final half-rate stage alone sets the UI widths.
The predriver drives the segmented pull-down (pd high for bit 0) and arms
the two emphasis legs. The pull-down sinks the calibrated current from the
mid-bus pad, so the pad first falls about 98 mV, holds that plateau for the
loaded round trip of one UI, and settles 250 mV below VDDQ. The falling leg
adds pull-down current and the rising leg pull-up current during the
plateau; each senses the pad against its own ratiometric dev_ref tap and
latches itself off at the first crossing, so no control signal runs faster
than the data.

The swing is calibrated against the bench resistor. drv_replica, a 1:2
copy of the pull-down with a 1-fin half-weight segment, sinks its current
through Rcal (80 ohm x rcalfac) to VDDQ at zq, and cal_cmp compares zq with
dev_ref's 0.643 VDDQ tap. swing_cal runs two 7-bit binary searches, the
second with the comparator's inputs swapped, each rounded to nearest with
the half-weight segment, and applies c1 + c2 in half steps to drv_main,
whose own half-LSB segment ch takes bit 0 of that 8-bit code. Either search
that ends at 0 or 127 sets flag_low or flag_high.

The controller receives the strobe differentially, delays it by a 7-bit
switched-load line loaded through the ld handshake in the strobe domain,
and buffers both phases onto the byte's clock spine. The even slicer
samples on clk_e's rising edge and the odd slicer on clk_o's, each against
its own vref tap. One divider per rate clocks the deserialiser, so in every
divider start state q0..q7 carry eight consecutive bits with q0 the
earliest, and only the word boundary differs (by 2, 4 or 6 bits).

2. Cells and ports
------------------

The leaf cells below are listed in signoff/aldep.toml. The parents ser8,
drv, vref_dac, strobe_dly and des are made only of instances and are
included by the decks. Port order is the subcircuit's.

============  ==========================================================  ==========================================
cell          ports                                                       function
============  ==========================================================  ==========================================
clk_buf       in clk clkb vdd vss                                         bench clock to complementary CMOS clock
ser_mux2      d0 d1 clk clkb q vdd vss                                    2:1 latch-mux, stages A and B
ser_mux2_hr   d0 d1 clk clkb q qb vdd vss                                 final half-rate 2:1 at 6.4 GHz
predriver     d db emph_en pd en_dn en_up_b vdd vss                       pull-down gate drive and leg enables
drv_main      pad pd ch c0 ... c6 vss                                     segmented pull-down with half-LSB segment ch
drv_replica   zq pd ch c0 ... c6 vss                                      1:2 replica, half-weight segment ch
cal_cmp       inp inn swap clk q vdd vss (dvta, dvtb)                     calibration comparator with input swap
emph_leg_dn   pad en tap vddq vss                                         pad-sensing falling-edge leg (SLVT)
emph_leg_up   pad en_b tap vddq vss                                       pad-sensing rising-edge leg (SLVT)
dev_ref       vddq vss t_cal t_dn t_up                                    ratiometric taps with decoupling
pad_esd       pad vddq vss                                                pad metal and clamps
vref_ladder   vddq vss t0 ... t63                                         ratiometric ladder, 64 taps
vref_mux      t0 ... t63 c0 ... c5 vref vdd vss                           64:1 tap selector with decoupling
slicer        in ref clk q qb vdd vss (dvtp, dvtn)                        StrongARM with held outputs
strobe_rx     inp inn clk clkb vdd vss                                    differential strobe receiver
dly_sync      clk clkb ld load loadb vdd vss                              ld synchroniser in the strobe domain
dly_latch     d load loadb q qb vdd vss                                   code bit latch
dly_dec       c0 ... c6, c0b ... c6b, row0b ... row6b, col0b ... col14b   code to row and column thermometer
dly_stage     in out row0b ... row6b colb vdd vss                         delay stage with eight unit loads
clk_dist      ie io clk_e clk_o vdd vss                                   byte clock drivers, both phases
div2          clk clkb q qb m mb qout vdd vss                             divide by two, master and slave phases
des_1to2      d clk clkb q0 q1 vdd vss                                    1:2 deserialiser stage
============  ==========================================================  ==========================================

Three ports differ from the first cut of the plan. div2 gains m and mb (the
master phase) and qout (a buffered copy of q for the logic's load), because
the deserialiser takes both capture phases from one divider. strobe_dly
gains ld, because the code is taken in the strobe domain after the logic
toggles ld. drv_main, drv_replica and the parent drv gain ch ahead of
c0..c6 (drv: d db emph_en ch c0 ... c6 pad vdd vddq vss), because the
applied swing code has a half-LSB bit.

3. Block figures
----------------

The table gives each block's figures at the three corners, from the bench
named in the first column.

=========================================  =========  =========  =========  =============
figure (bench)                             tt         ss         ff         budget
=========================================  =========  =========  =========  =============
serialiser clock to q (ser)                43.0 ps    57.1 ps    34.0 ps
serialiser even/odd UI difference (ser)    0.13 ps    0.04 ps    0.14 ps    2 ps
serialiser bit errors of 56 (ser)          0          0          0          0
calibrated code (driver)                   56         102        26
swing (driver)                             249.2 mV   234.5 mV   264.6 mV   230 to 270
output resistance at the low level         401 ohm    405 ohm    341 ohm    200 at ss
largest code step (driver)                 0.85%      0.62%      1.11%      0.9%
pad capacitance, pull-down and clamps      133 fF     150 fF     116 fF     200 with legs
pd 10-90% edge, slowest (driver)           18.9 ps    24.3 ps    16.1 ps    15 to 25
eye at dq_rx, legs on (emphasis)           229 mV     164 mV     264 mV
eye at dq_rx, legs off (emphasis)          121 mV     111 mV     131 mV
emphasis gain (emphasis)                   89.7%      48.7%      101%       25% at tt
leg switch-off, falling / rising           19.9/26.5  25.4/25.9  15.3/21.5  15 ps
largest static leg current (emphasis)      0.21 uA    2.44 uA    0.07 uA    10 uA
slicer clock to q, 2 mV (slicer_tcq)       23.8 ps    33.8 ps    17.9 ps    45 at ss
slicer kickback, pad / vref (slicer_tcq)   0.11/0.87  0.07/0.59  0.21/1.25  5 / 2 mV
slicer clock input capacitance             0.94 fF    0.83 fF    1.12 fF
vref LSB (vref)                            3.33 mV    3.16 mV    3.50 mV
vref INL (vref)                            0.002      0.075      0.001      1 LSB
ladder current (vref)                      66.7 uA    55.1 uA    82.4 uA    100 uA
vref settling, full scale (vref)           8.1 ns     12.5 ns    5.2 ns     20 ns
residual offset, worst seed (slicer)       2.4 mV     5.2 mV     2.2 mV     10 mV
raw offset, worst seed (slicer)            59.1 mV    59.1 mV    59.1 mV    reported
deserialiser bit errors, 4 states (des)    0          0          0          0
deserialiser stage margin, worst (des)     66.7 ps    56.6 ps    60.1 ps    39 ps
strobe delay, largest step (strobe)        1.62 ps    2.47 ps    1.54 ps    4 ps
strobe delay, smallest step (strobe)       0.52 ps    0.09 ps    0.43 ps    0
strobe delay range (strobe)                136.6 ps   147.6 ps   133.5 ps   117 at ff
strobe even/odd skew (strobe)              0.24 ps    1.01 ps    0.30 ps    3 ps
strobe insertion delay, code 0 (strobe)    239 ps     322 ps     184 ps
clock edge at the loaded pins (strobe)     12.1 ps    17.1 ps    8.9 ps
lost or added divided edges (strobe)       0          0          0          0
=========================================  =========  =========  =========  =============

The driver, strobe, swing and slicer offset figures are from the CI
sign-off run named in README.md section 2. The serialiser, emphasis (ss and
ff), slicer_tcq, vref and des figures are from the blocks' own benches as
they were last run while the blocks were designed; the same benches ran
again in that sign-off run and met every row that holds them. The emphasis figures at ss and ff and the two temperature sweeps
(ss at -20 C: gain 77.7%; ff at 105 C: gain 53.5%, static leg current
4.3 uA) were run while the legs were designed.

4. Timing
---------

Bit i of the word that d0..d7 present at the rising ck1g6 edge k * 625 ps
is centred at the serialiser output at k * 625 + 585.9 + i * 78.125 ps plus
its clock to q. The inputs may change from 309 ps before to 311 ps after
that edge. The deserialiser's outputs change 9 to 17 ps after rck falls, so
the logic samples them on rck's rising edge with about 300 ps either side.
The lane bench's figures are those of README.md section 2.

5. Logic
--------

The logic is synthesisable SystemVerilog in rtl/, listed in order in
rtl/files.f. The device top dev_top holds eight lanes of ser16to8 and
prbs_gen and one swing_cal. The controller top ctl_top holds eight lanes of
des8to16, rx_ctrl and prbs_check, and eye_train (with one vref_track per
slicer), train_seq and regs. Both tops go through Yosys (read_slang) with no
latch; ctl_top synthesises to about 25,000 generic cells and dev_top to
about 2,100. The stock flow is not built yet.

The device top's pins are listed below. Lane l of a bus takes bits
[16l+15:16l] of a word bus and [8l+7:8l] of a byte bus.

===============  ====  ====  ==========  ===================================================
pin              dir   bits  clock       function
===============  ====  ====  ==========  ===================================================
tx_clk800        in    1                 800 MHz word clock
tx_clk1g6        in    1                 1.6 GHz byte clock, rising edges with tx_clk800's
rst_n            in    1     async       active-low reset, released per clock domain
tx_word          in    128   tx_clk800   user words, bit 0 sent first, taken while tx_ready
tx_ready         out   1     tx_clk800   high while user words are sent
tx_d             out   64    tx_clk1g6   serialiser inputs d0..d7, word[7:0] then word[15:8]
swing_code       out   64    tx_clk800   applied code in half steps, equal on every lane
emph_en          out   8     tx_clk800   emphasis leg enable per lane
rep_code         out   7     tx_clk800   replica c0..c6
rep_half         out   1     tx_clk800   replica ch
cmp_swap         out   1     tx_clk800   comparator input swap
cmp_clk          out   1     tx_clk800   comparator strobe, one pulse a decision
cmp_q            in    1     tx_clk800   comparator output
sb_req           in    1     async       sideband request, toggles once a command
sb_addr          in    3     bundled     command, stable until sb_ack follows
sb_wdata         in    16    bundled     command data, stable until sb_ack follows
sb_ack           out   1     tx_clk800   acknowledge, toggles to equal sb_req
sb_rdata         out   16    tx_clk800   reply, stable a cycle before sb_ack toggles
===============  ====  ====  ==========  ===================================================

The controller top's pins are listed below. Its sideband pins are the
device's with the directions reversed.

===============  ====  ====  ==========  ===================================================
pin              dir   bits  clock       function
===============  ====  ====  ==========  ===================================================
ctl_clk800       in    1                 training, sequencer and registers
rx_clk1g6        in    1                 deserialiser rck, one byte per lane per rising edge
rst_n            in    1     async       active-low reset
rx_q             in    64    rx_clk1g6   q0..q7 per lane, q0 earliest, even slicer on q0, q2, q4, q6
rx_word          out   128   rx_clk1g6   user words
rx_valid         out   1     rx_clk1g6   high for one cycle per user word
dly_code         out   7     ctl_clk800  strobe delay code, one step a move
dly_ld           out   1     ctl_clk800  toggles once after each step
vref_code        out   96    ctl_clk800  slicer s on [6s+5:6s], slicer 2l is lane l's even
psel, penable    in    1, 1  ctl_clk800  register bus strobes
pwrite           in    1     ctl_clk800  write on psel, penable and pwrite
paddr, pwdata    in    8, 16 ctl_clk800  register address and data
prdata           out   16    ctl_clk800  read data while psel
pready, pslverr  out   1, 1  ctl_clk800  always ready; error on an unmapped address
===============  ====  ====  ==========  ===================================================

The controller writes the device's mode registers over the sideband. The
commands are given below.

=======  ==========  ============================================================  =====================================
sb_addr  name        write data                                                    reply
=======  ==========  ============================================================  =====================================
0        CONFIG      [0] PRBS15, [1] emphasis enable; restarts the generator       echo
1        PATTERN     0 training PRBS, 1 static low, 2 restart from the seed on     switch index for 3 and 4, else 0
                     the next word, 3 training from index + 256, 4 user words
                     from index + 256
2        CAL_START   time-out in cycles; starts the swing calibration              0
3        CAL_STATUS  none                                                          [12] timed_out, [11] flag_high,
                                                                                   [10] flag_low, [9] done, [8] busy,
                                                                                   [7:0] swing code
4        SWING       [8] force, [7:0] code                                         echo
=======  ==========  ============================================================  =====================================

The registers are 16 bits wide, one an address, on ctl_clk800. They are
listed below.

=========  ==============  =====  ======  =======  ==============================================================
address    register        bits   access  reset    meaning
=========  ==============  =====  ======  =======  ==============================================================
0x00       CTRL            8      RW      0x08     [0] start, [1] retrack enable, [2] PRBS15, [3] emphasis
                                                   enable, [4] take a scan point, [5] keep the forced swing code
0x01       STATUS          8      RO      0x00     [0] done, [1] locked, [2] flag_low, [3] flag_high, [6:4] step
                                                   that stopped training, [7] time-out
0x02       SWING_CODE      8      RW      0        calibrated code in half steps; a write forces it
0x03       DELAY_CODE      7      RW      0        strobe delay; a write moves the line one step at a time
0x04       RETRACK_PERIOD  16     RW      0xFFFF   ctl_clk800 cycles between retrack bursts
0x05       TIMEOUT         16     RW      0xFFFF   cycles allowed a step, and for the device's calibration
0x06       SCAN_DELAY      7      RW      0        scan point's delay code
0x07       SCAN_VREF       6      RW      46       scan point's vref code, applied to every slicer
0x08       SCAN_COUNT      16     RO      0        saturating sum of the 16 error counts at the scan point
0x10+s     VREF_CODE[s]    6      RW      46       slicer s's vref code
0x20+s     ERR_COUNT[s]    16     RO      0        slicer s's last error count, saturating
=========  ==============  =====  ======  =======  ==============================================================

STATUS reads 0x03 when the byte is trained and running, and 0x14 or 0x18
when calibration stopped on flag_low or flag_high. The step field counts
steps 1 (calibration) to 6 (run, retrack or scan).

6. Training
-----------

Training starts when CTRL bit 0 is written and runs the steps below, each
under its own TIMEOUT counter that sets STATUS bit 7 and the step number
and stops training.

1. Swing calibration on the device (two searches, the second swapped).
2. Coarse vref of each slicer from code 46, its passing interval found at
   four delay codes over one UI.
3. Strobe delay scan with every slicer at its own vref, every fourth code
   and then code by code at the edges, keeping the widest window common to
   all 16 slicers and taking its centre.
4. Fine vref scan of each slicer at that delay.
5. Word alignment: the device restarts its PRBS from the agreed seed on a
   word boundary and the controller compares its own seeded copy at each of
   the 16 bit slips.
6. Run, with a retrack burst every RETRACK_PERIOD cycles. A burst
   re-measures each window edge from its last position and moves each code
   one step toward its centre, while tx_ready and rx_valid keep user words
   from being lost or repeated.

The checker tests each slicer's own bits with the decimated recurrence
(b(n) = b(n-12) xor b(n-14) for PRBS7), and counts a stream with no
transition or with an over-long run as errors. Where code 63 still passes,
a slicer's vref is set to the nominal eye centre plus its offset measured
against the static low level, and retracks then move that vref with the
slicer's lower window edge. On the tt lane model one training takes about
25,000 words (about 39 us with the default settle and dwell), and one
retrack burst about 3.9 us (link test on a stand-in eye); the retrain row
is not assessed yet.
