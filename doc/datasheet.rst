ALDEP datasheet
===============

ALDEP carries one DRAM data lane from the memory device's pad driver to the
controller's parallel output at 12.8 Gb/s (UI = 78.125 ps), with half-rate
clocking from a forwarded differential strobe. Every figure in this document
comes from the schematic (pre-layout ASAP7 transistors with 0.15 fF x cfac
on every internal net) and names the bench that made it. No figure comes
from a model or an extracted layout yet.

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
drv_main      pad pd c0 ... c6 vss                                        segmented current-mode pull-down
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

Two ports differ from the first cut of the plan. div2 gains m and mb (the
master phase) and qout (a buffered copy of q for the logic's load), because
the deserialiser takes both capture phases from one divider. strobe_dly
gains ld, because the code is taken in the strobe domain after the logic
toggles ld.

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
