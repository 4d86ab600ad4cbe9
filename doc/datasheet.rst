ALDEP datasheet
===============

ALDEP carries one DRAM data lane from the memory device's pad driver to the
controller's parallel output at 12.8 Gb/s (UI = 78.125 ps), with half-rate
clocking from a forwarded differential strobe. Every figure in this document
names the bench and the run that made it, and says whether it comes from
the schematic (pre-layout ASAP7 transistors with 0.15 fF x cfac on every
internal net) or from the lane model. No analog figure comes from an
extracted layout; the logic's flow figures come from its routed layouts
with the stock flow's own extracted parasitics (section 9).

1. Operation
------------

.. figure:: figures/block_diagram.png

   Blocks of one lane and the byte's strobe path (benches/plot_blocks.py).
   The device and the bus are at the left, the controller at the right.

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

2. Pins
-------

2.1 Cells
~~~~~~~~~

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
emph_leg_dn   pad en tap vddq vss (dvt_pad, dvt_tap, wire)                pad-sensing falling-edge leg (SLVT)
emph_leg_up   pad en_b tap vddq vss (dvt_pad, dvt_tap, wire)              pad-sensing rising-edge leg (SLVT)
dev_ref       vddq vss t_cal t_dn t_up                                    ratiometric taps with decoupling
pad_esd       pad vddq vss                                                pad metal and clamps
vref_ladder   vddq vss t0 ... t63                                         ratiometric ladder, 64 taps
vref_mux      t0 ... t63 c0 ... c5 vref vdd vss                           64:1 tap selector with decoupling
slicer        in ref clk q qb vdd vss (dvtp, dvtn, wire)                  StrongARM with held outputs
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
applied swing code has a half-LSB bit. Parameters are given in parentheses;
drv also takes wire_leg, which it passes to both legs as wire (section 8).

2.2 Logic
~~~~~~~~~

The device top's pins are listed below. Lane l of a bus takes bits
[16l+15:16l] of a word bus and [8l+7:8l] of a byte bus.

==========  ===  ====  =========  ===================================================
pin         dir  bits  clock      function
==========  ===  ====  =========  ===================================================
tx_clk800   in   1                800 MHz word clock
tx_clk1g6   in   1                1.6 GHz byte clock, rising edges with tx_clk800's
rst_n       in   1     async      active-low reset, released per clock domain
tx_word     in   128   tx_clk800  user words, bit 0 sent first, taken while tx_ready
tx_ready    out  1     tx_clk800  high while user words are sent
tx_d        out  64    tx_clk1g6  serialiser inputs d0..d7, word[7:0] then word[15:8]
swing_code  out  64    tx_clk800  applied code in half steps, equal on every lane
emph_en     out  8     tx_clk800  emphasis leg enable per lane
rep_code    out  7     tx_clk800  replica c0..c6
rep_half    out  1     tx_clk800  replica ch
cmp_swap    out  1     tx_clk800  comparator input swap
cmp_clk     out  1     tx_clk800  comparator strobe, one pulse a decision
cmp_q       in   1     tx_clk800  comparator output
sb_req      in   1     async      sideband request, toggles once a command
sb_addr     in   3     bundled    command, stable until sb_ack follows
sb_wdata    in   16    bundled    command data, stable until sb_ack follows
sb_ack      out  1     tx_clk800  acknowledge, toggles to equal sb_req
sb_rdata    out  16    tx_clk800  reply, stable a cycle before sb_ack toggles
==========  ===  ====  =========  ===================================================

The controller top's pins are listed below. Its sideband pins are the
device's with the directions reversed.

===============  ===  =====  ==========  ===========================================================
pin              dir  bits   clock       function
===============  ===  =====  ==========  ===========================================================
ctl_clk800       in   1                  training, sequencer and registers
rx_clk1g6        in   1                  deserialiser rck, one byte per lane per rising edge
rst_n            in   1      async       active-low reset
rx_q             in   64     rx_clk1g6   q0..q7 per lane, q0 earliest, even slicer on q0, q2, q4, q6
rx_word          out  128    rx_clk1g6   user words
rx_valid         out  1      rx_clk1g6   high for one cycle per user word
dly_code         out  7      ctl_clk800  strobe delay code, one step a move
dly_ld           out  1      ctl_clk800  toggles once after each step
vref_code        out  96     ctl_clk800  slicer s on [6s+5:6s], slicer 2l is lane l's even
psel, penable    in   1, 1   ctl_clk800  register bus strobes
pwrite           in   1      ctl_clk800  write on psel, penable and pwrite
paddr, pwdata    in   8, 16  ctl_clk800  register address and data
prdata           out  16     ctl_clk800  read data while psel
pready, pslverr  out  1, 1   ctl_clk800  always ready; error on an unmapped address
===============  ===  =====  ==========  ===========================================================

3. Registers
------------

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

The registers are 16 bits wide, one an address, on ctl_clk800. An access
takes two cycles: psel with paddr (and pwrite and pwdata) in the first,
penable added in the second, at whose end a write takes effect and
prdata is taken (pready is always high). They are listed below.

=========  ==============  =====  ======  =======  ==============================================================
address    register        bits   access  reset    meaning
=========  ==============  =====  ======  =======  ==============================================================
0x00       CTRL            8      RW      0x08     [0] start, [1] retrack enable, [2] PRBS15 for training, [3]
                                                   emphasis enable, [4] take a scan point (or the held scan's next
                                                   point), [5] keep the forced swing code
0x01       STATUS          12     RO      0x000    [0] done, [1] locked, [2] flag_low, [3] flag_high, [6:4] step
                                                   that stopped training, [7] time-out, [8] check mode running,
                                                   [9] check counts frozen, [10] scan point ready, [11] scan held
0x02       SWING_CODE      8      RW      0        calibrated code in half steps; a write forces it
0x03       DELAY_CODE      7      RW      0        strobe delay; a write moves the line one step at a time
0x04       RETRACK_PERIOD  16     RW      0xFFFF   ctl_clk800 cycles between retrack bursts
0x05       TIMEOUT         16     RW      0xFFFF   cycles allowed a step, and for the device's calibration
0x06       SCAN_DELAY      7      RW      0        scan point's delay code
0x07       SCAN_VREF       6      RW      46       scan point's vref code, applied to every slicer
0x08       SCAN_COUNT      16     RO      0        saturating sum of the 16 error counts at the scan point
0x09       MODE            4      RW      0        [0] PRBS check mode, [1] PRBS15 in the check mode, [2] freeze
                                                   the check counts, [3] hold the scan between points
0x0A       WINDOW          16     RW      64       ctl_clk800 cycles of a count window in the check mode and at a
                                                   scan point
0x0B-0x0D  WORD_COUNT      48     RO      0        words that ERR_COUNT covers, bits [15:0] at 0x0B: the check
                                                   mode's total since entry (saturating), or the last scan point's
0x10+s     VREF_CODE[s]    6      RW      46       slicer s's vref code
0x20+s     ERR_COUNT[s]    16     RO      0        slicer s's last error count, saturating; in the check mode its
                                                   total since entry
=========  ==============  =====  ======  =======  ==============================================================

STATUS reads 0x003 when the byte is trained and running, and 0x014 or
0x018 when calibration stopped on flag_low or flag_high. The step field
counts steps 1 (calibration) to 6 (run, retrack, check mode or scan).

3.1 PRBS check mode
~~~~~~~~~~~~~~~~~~~

With the byte running (step 6), setting MODE bit 0 switches the lane to the
device's own generator at an agreed word index: PRBS7, or PRBS15 with MODE
bit 1. The controller's per-slicer checkers then count errors in
consecutive windows of WINDOW cycles, and ERR_COUNT[s] holds each slicer's
total since entry (16 bits, saturating), while WORD_COUNT holds the words
checked. Each slicer decides 8 bits of a word, so its bit error ratio is
ERR_COUNT[s] / (8 x WORD_COUNT). The counts are handed across the clock
crossing only while frozen. To read them, set MODE bit 2, wait for STATUS
bit 9, read ERR_COUNT and WORD_COUNT, and clear bit 2; counting then goes on
from the same totals. Clearing MODE bit 0 ends the mode after the window in
progress, sends the training order (CTRL bit 2) to the device again, and
returns to user words at an agreed index, with none lost or repeated. No
retrack runs in the mode, because a retrack's edge searches would add
errors to the counts, and the first retrack comes one RETRACK_PERIOD after
the mode ends. The mode has no time-out, since it waits on the user; a
window that sees no word fails it at step 6, and a START leaves it and
trains again. A long window (up to 0xFFFF cycles) keeps the gaps between
windows small.

3.2 Two-dimensional scan
~~~~~~~~~~~~~~~~~~~~~~~~

With MODE bit 3 set, each write of CTRL bit 4 measures one point of vref
code against strobe delay code. Every slicer's vref is set to SCAN_VREF,
the strobe delay walks to SCAN_DELAY, and each slicer's errors over WINDOW
cycles are held in ERR_COUNT[s] once STATUS bit 10 is set. WORD_COUNT
holds the point's words (WINDOW plus about five). Each slicer therefore has
its own map, and its trained point is its own vref code at the trained
delay. The lane stays on training words between points, so the switch to
training words and back (about 600 words) is paid once a scan. Clearing
MODE bit 3 restores every vref code and walks the delay back to its
trained code. Without bit 3, CTRL bit 4 takes one point in a burst of its
own and returns to user words. The scan's results are in sections 6.1 and 10.

4. Training
-----------

Training starts when CTRL bit 0 is written and runs the steps below, each
under its own TIMEOUT counter that sets STATUS bit 7 and the step number
and stops training. Every start, from idle, after a time-out or while
running, first switches the receive side back to training words at a word
index agreed with the device. A count window that saw no word fails the
operation that asked for it, so training stops with its step number in
STATUS rather than training on counts that were not made.

1. Swing calibration on the device (two searches, the second swapped).
2. Coarse vref of each slicer from code 46, its passing interval found at
   four delay codes over one UI. A seek that meets a noisy interval edge
   drops a code whose second count fails and goes on to the next code, so
   a slicer whose interval lies away from code 46 still finds it.
3. Strobe delay scan with every slicer at its own vref, every fourth code
   and then code by code at the edges, keeping the widest window common to
   all 16 slicers and taking its centre.
4. Fine vref scan of each slicer at that delay.
5. Word alignment: the device restarts its PRBS from the agreed seed on a
   word boundary and the controller compares its own seeded copy at each of
   the 16 bit slips.
6. Run, with a retrack burst every RETRACK_PERIOD cycles, while tx_ready
   and rx_valid keep user words from being lost or repeated. A burst
   re-measures each window edge from its last position. An edge that has
   not moved costs two count windows (its last passing code and the next
   code out), and a delay edge that has moved is followed in strides of
   four codes and then halved to one code. The delay line takes one load
   every three ctl_clk800 cycles, and each vref code steps toward its
   centre one code every two cycles.

The checker tests each slicer's own bits with the decimated recurrence
(b(n) = b(n-12) xor b(n-14) for PRBS7), and counts a stream with no
transition or with an over-long run as errors. Where code 63 still passes,
a slicer's vref is set to the nominal eye centre plus its offset measured
against the static low level, and retracks then move that vref with the
slicer's lower window edge.

The table below gives the length of each step from reset on the committed
lane model of each corner, one lane's offsets on all eight, with the
default settle and dwell, and of the first retrack burst after the lock on
an eye that has not moved (make train-timing on the revision whose commit
begins "Merge branch 'timing'", model; one word is one tx_clk800 cycle of
1.25 ns). Step 5 includes the switch to user words 256
words ahead. Step 2 is the longest, because each slicer's passing interval
is sought at four delay codes.

=========================================  ==========  ==========  ==========
step (make train-timing, model)            tt          ss          ff
=========================================  ==========  ==========  ==========
1, swing calibration                       0.31 us     0.31 us     0.31 us
2, coarse vref                             21.36 us    21.98 us    26.69 us
3, strobe delay scan                       6.34 us     6.18 us     6.10 us
4, fine vref                               6.63 us     5.89 us     7.38 us
5, word alignment and switch to user       3.18 us     3.18 us     3.18 us
training in all                            37.82 us    37.53 us    43.66 us
                                           30,253      30,028      34,930
                                           words       words       words
retrack burst, eye not moved               2.23 us     2.68 us     2.69 us
=========================================  ==========  ==========  ==========


The model bench checks that the trained eye survives drift. The logic
trains from reset on the corner's model, with the lane's two slicer
offsets on every lane of the byte. VDD and VDDQ then step together by 5%
toward 0.70 V (tt down to 0.665 V, ss and ff to 0.70 V), and the
temperature ramps to the nearer end of -20 to 105 C and across to the
other, with a retrack every 256 ctl_clk800 cycles and one temperature step
of at most 25 C between retracks. The stepped supply is simulated on
transistors at the corner's temperature and at both ends of the range, and
the model is linear in temperature between these points. The drift points
keep the corner's swing code, because a retrack moves only the vref and
delay codes. The figures below are the worst, over every checkpoint after a
retrack, of both slicers' statistical eyes at 1e-12 with 3 mV rms noise
and 0.8 ps rms jitter assumed (model bench, CI run of the logic, section 6).

=========================================  =========  =========  =========  ============
figure (model bench)                       tt         ss         ff         row
=========================================  =========  =========  =========  ============
eye width after drift                      0.500 UI   0.406 UI   0.594 UI   0.20 UI
eye height after drift                     97.8 mV    102.3 mV   117.8 mV   25 mV
eye after the step, before a retrack       0.563 UI,  0.547 UI,  0.656 UI,
                                           120.0 mV   67.8 mV    154.5 mV
retracks after the step                    8          6          6
model time of the ramp                     27.3 us    23.6 us    22.3 us
retrain time                               3.80 us    4.57 us    3.68 us    2.0 us (stretch)
=========================================  =========  =========  =========  ============

The ramp's model time stands for seconds or more of real thermal drift,
because the loop sees steps, not time. No eye closes after the supply
step, so the retrain time is the length of the first retrack burst, which
walks each delay edge code by code at one 0.1 to 0.16 us count window a
point. It misses the 2.0 us stretch row (design notes, 15.2).

5. Interface timing
-------------------

Bit i of the word that d0..d7 present at the rising ck1g6 edge k * 625 ps
is centred at the serialiser output at k * 625 + 585.9 + i * 78.125 ps plus
its clock to q. The inputs may change from 309 ps before to 311 ps after
that edge. The deserialiser's outputs change 9 to 17 ps after rck falls, so
the logic samples them on rck's rising edge with about 300 ps either side.
In the lane, bit 0 reaches its eye centre at dq_rx 693.5 ps after the
bench clocks' first rising edge at tt (712.9 ps at ss, 681.2 ps at ff), and
the model puts it within 0.8 ps of that. The delay code that the logic
found on the model puts each slicer's clock crossing within 1.6 ps of the
eye centre (lane bench, CI sign-off run of section 6).

6. Electrical figures
---------------------

The block figures below come from the CI sign-off run of the datasheet's
blocks: `.ci/run` on a clean clone of the revision whose commit begins
"Leg-tap fault patch remade", which ended SIGNOFF OPEN. The figures that
depend on the logic (its codes, the lane's sample margins and vref start,
the drift rows and the retrain time) come from the CI run of the logic:
`.ci/run` on a clean clone of the revision whose commit begins "Flow
benches first", which also ended SIGNOFF OPEN. In that run the serialiser,
driver, leg, slicer, vref and strobe rows of the table below were compared
with the first run's and were the same, and the deserialiser's stage margin
read 52.5, 43.5 and 57.7 ps. All are from the schematic except
the model's rows, which say so. The table gives each figure at the three corners, from
the bench named in the first column.

==============================================  ===========  ===========  ===========  =====================================
figure (bench)                                  tt           ss           ff           budget or row
==============================================  ===========  ===========  ===========  =====================================
serialiser clock to q (ser)                     41.74 ps
serialiser duty-cycle distortion (ser)          0.016 ps     0.045 ps     0.102 ps     2 ps
serialiser bit errors (ser)                     0            0            0            0
ck6g4 skew carried, early and late (ser)        39 ps        39 ps        39 ps        39 ps
ck3g2 skew carried, early and late (ser)        78 ps        78 ps        78 ps        78 ps
applied swing code, seed 1 (driver)             113          206          53
swing over 10 comparator seeds (driver)         249.2-250.1  235.2-235.8  264.6-265.9  230 to 270 mV
output resistance at the low level (driver)     395.8 ohm    396.5 ohm    335.4 ohm    200 ohm
largest applied code step (driver)              0.424%       0.308%       0.554%       0.9%
pad capacitance, pd low, pad at VDDQ (driver)   133.1 fF     150.2 fF     115.9 fF     170 fF, idle device (larger and over
                                                                                       170 fF with pd high at the low level)
pd 10-90% edge, slowest (driver)                19.0 ps      24.5 ps      16.2 ps      15 to 25 ps
eye at dq_rx, legs on (emphasis)                217.3 mV     174.0 mV     251.9 mV
eye at dq_rx, legs off (emphasis)               113.8 mV     not run      not run
emphasis gain (emphasis)                        90.9%        not run      not run      25% at tt
trip level less tap, falling / rising (leg)     2.0/0.3      1.6/1.9      3.1/-3.4     +/-5 mV
tap margin to trip level, fall / rise (emph.)   28.5/31.5    28.9/23.0    27.3/29.3    30 mV
leg switch-off, falling / rising (emphasis)     30.2/62.2    42.0/79.9    22.8/47.8    15 ps
partial and early trips of the legs (emphasis)  0            0            0            0
largest static leg current (emphasis)           1.08 uA      2.76 uA      1.39 uA      10 uA
slicer clock to q, 2 mV (slicer_tcq)            23.8 ps      33.8 ps      17.9 ps      45 ps
slicer kickback, pad / vref (slicer_tcq)        0.11/0.87    0.07/0.59    0.21/1.25    5 / 2 mV
slicer input-referred noise (slicer_noise)      3.05 mV      4.03 mV      2.61 mV      1.5 mV
residual offset, worst of 20 seeds (slicer)     2.4 mV       5.2 mV       2.2 mV       10 mV
raw offset, worst of 20 seeds (slicer)          59.1 mV      59.1 mV      59.1 mV      53 mV (stretch)
vref INL (vref)                                 0.001        0.075        0.001        1 LSB
ladder current (vref)                           66.7 uA      55.1 uA      82.4 uA      100 uA
vref settling, full scale (vref)                8.1 ns       12.5 ns      5.2 ns       20 ns
strobe delay, largest step (strobe)             1.76 ps      1.70 ps      1.72 ps      4 ps
strobe delay, smallest step (strobe)            0.38 ps      0.24 ps      0.39 ps      0
strobe delay range (strobe)                     126.3 ps     137.7 ps     123.6 ps     78 ps, 117 at ff
strobe even/odd skew (strobe)                   0.28 ps      0.58 ps      0.42 ps      3 ps
lost or added divided edges (strobe)            0            0            0            0
one lane's clock load a phase (strobe)          1.30 fF      1.18 fF      1.48 fF      1.48 fF
deserialiser bit errors, 4 states (des)         0            0            0            0
deserialiser stage margin, worst (des)          52.0 ps      43.4 ps      57.2 ps      39 ps
==============================================  ===========  ===========  ===========  =====================================

The slicer's raw offset misses its 53 mV stretch row at every corner
(59.1 mV for seed 13), so about 6% of 16-slicer bytes would run out of trim
range at ss. The emphasis legs meet the gain row, the trip-level rows and
the partial-trip row, and miss the tap-margin and switch-off rows listed in
section 12.

Each leg's trip level is the pad voltage at which its trip node crosses
half of VDDQ while the leg's own bench (leg) ramps the pad past it at 1 mV
per 100 ps, and the emphasis bench reads its tap margins and switch-off
against that level. A leg that stops with its enable still asserted and
the pad short of its level counts as an early trip. The emphasis bench
runs its legs-off lane deck at tt only, where the gain row is held, so it
prints no legs-off eye or gain at ss and ff. Over 20 seeds of sense-pair
mismatch (`make leg-mismatch`, outside CI, schematic; design notes, 6.24)
the falling leg's trip level spreads with 17.7 mV sigma at every corner
(worst seed -46 mV) and the rising leg's with 19 to 22 mV (worst seed
+41 mV at tt, and above VDDQ at ss). Against the worst seeds the tap
margins at tt fall to -15.6 and +15.1 mV on the falling leg and -9.4 and
-1.0 mV on the rising leg. A pair large enough to hold every seed within
5 mV would put about 46 fF on the pad, and a per-leg trim of 6 bits in
2.5 mV steps would need a 64-tap selector for each leg and a calibration
step.

The deserialiser bench drives both slicer cells from one PRBS7 stream
through the pad, their references from vref_dac at code 46, at 125 mV and
at 2 mV of input, with the data delayed by 0, 2, 4 and 6 UI so that every
divider phase is met. Its stage margin is therefore set by the slicer's
own clock to output, fastest at 125 mV (design notes, 8.5 and 8.6).

The lane model takes the slicer's input noise from a short seeded run of
the slicer_noise bench's deck in each characterisation (48 decisions at
six input levels), with the fit's standard error. The table below holds
it against the slicer_noise bench's own figure (264 decisions), both from
the CI sign-off run of this section on the schematic. The noise enters
each model decision as n in d = [v(ts) + n > vref + vos]; the eye at
1e-12 still assumes 3 mV rms noise and 0.8 ps rms jitter.

======  =========================  ======================
corner  short run (lane, model)    slicer_noise bench
======  =========================  ======================
tt      4.11 mV, error 1.11 mV     3.05 mV, error 0.32 mV
ss      4.10 mV, error 1.12 mV     4.03 mV, error 0.47 mV
ff      4.04 mV, error 1.07 mV     2.61 mV, error 0.28 mV
======  =========================  ======================

The lane's figures are given below. The lane bench is the model bench's
script run as a second bench: at its corner it repeats the model's block
characterisation and the logic's training on the model (Icarus under
cocotb), then carries PRBS7 through ngspice with every data-path block as
transistors on the codes that the logic found, and compares the bits after
start-up; a short run proves no low error rate. Its even slicer carries the
slicer bench's worst mismatch seed (seed 13, raw offset -59.07 mV) and its
odd slicer the same threshold shifts with opposite signs, and each slicer
takes its own vref code. Each slicer's sample margin is read against its
vref plus its offset. The model's figures are estimates of the lane model
at the codes that the logic found on it, at 1e-12 with 3 mV rms noise and
0.8 ps rms jitter assumed. The model's sampling offset and eye for the
lane's own bits are read with the lane's own eye measurement.

================================================  ==============  ==============  ==============  ================
figure (bench)                                    tt              ss              ff              row
================================================  ==============  ==============  ==============  ================
bit errors / bits compared (lane)                 0 / 137         0 / 137         0 / 141         0 / 127
slicer-input eye height (lane)                    213.4 mV        169.8 mV        247.7 mV        75 mV at ss
slicer-input eye width (lane)                     0.859 UI        0.797 UI        0.922 UI        0.40 UI at ss
sample offset, even / odd (lane)                  0.08/0.00       1.57/1.45       0.21/0.19       +/-6 ps
sample margin, even / odd (lane)                  95.8/96.9       74.5/79.4       111.6/98.8      37.5 mV
vref at first checked bit less final, e / o       -0.35/+0.24     -0.27/+0.23     -18.6/-35.1     +/-1.58 mV
training locked / stop step (lane, model)         1 / 0           1 / 0           1 / 0           1
model's sampling offset less the lane's (lane)    -0.04/-0.01     -1.17/-1.11     -0.36/-0.37     +/-3 ps
model's eye, same bits (lane, model)              199.2 mV        158.4 mV        236.0 mV
model against lane eye height (lane)              6.7%            6.7%            4.7%            20%
energy per bit (lane)                             0.277 pJ        0.241 pJ        0.323 pJ        1.0 pJ (stretch)
codes swing / vref e, o / delay (logic)           112/63,28/36    206/63,27/53    52/62,29/77
eye height at 1e-12 (model)                       122.5 mV        85.5 mV         170.3 mV        100 mV at tt
eye width at 1e-12 (model)                        0.625 UI        0.484 UI        0.703 UI
eye width after drift, 1e-12 (model)              0.500 UI        0.406 UI        0.594 UI        0.20 UI
eye height after drift, 1e-12 (model)             97.8 mV         102.3 mV        117.8 mV        25 mV
retrain time (model)                              3.80 us         4.57 us         3.68 us         2.0 us (stretch)
repeated step against the first (model)           2.20 mV         2.45 mV         2.26 mV         5 mV
================================================  ==============  ==============  ==============  ================

The swing code is the logic's from the model; the model's responses are
taken at the driver bench's calibrated code, one half step higher at tt and
ff (113 and 53). The even slicer's vref sits at or near the top of the
ladder (code 63 at tt and ss), where the logic's range rule places it from
the static low level (design notes, 13.2). The model predicts each
slicer's sampling point within 1.2 ps of where the lane measures it (1.2 ps
earlier at ss).

Each block's shortest bench was also run once, outside CI, at four
crossings of the specification's ranges that the locked corners leave out:
ss at -20 C, ff at 105 C and 0.665 V, passives +15% at ff and -15% at ss
(`make crossed`, schematic, design notes, section 16). Three cases failed
there. The serialiser bench's first skew deck found no operating point at
ss and -20 C, because a clock source started mid-ramp; the bench's clocks
now start from a rail, and it meets every row there. The falling emphasis
leg's gate was held part-way 5 times at ff, 105 C and 0.665 V, on
single-bit plateaus that come within 2 to 8 mV of its tap, and one lane's
clock load reached 1.526 fF at ff with passives +15%, against the 1.48 fF
that the strobe bench's spine assumes. The last two stand in
signoff/pending.

6.1 Built-in checks
~~~~~~~~~~~~~~~~~~~

Two runs outside CI carry the tt lane on transistors on the codes that the
logic trains on the tt lane model (swing 112, vref 63 and 29, delay 36),
and count each slicer's errors with the controller's own checker
(prbs_check in Icarus, fed with the deserialised bytes). Lane 0's PRBS15
from the device's generator gave ERR_COUNT 0 on both slicers over 512 bits
each (1,121 bits simulated, 1,073 compared with those sent, no error), with
least sample margins of 94.7 and 94.2 mV (make lane-prbs on the revision
whose commit begins "Transistor lane checks", schematic, 78.9 CPU minutes).
A short run proves no low error rate.

Four points of the two-dimensional scan were run the same way with 64
PRBS7 bits a slicer at each point, against the lane model at the same
codes (make scan-points, schematic and model). The edge points lie where
the model's error ratio first reaches 1e-2. The transistor lane has no
noise source, so it counts no error there, and neither does the model with
its noise and jitter turned off. The table below gives the counts.

=============  ================  ==================  =====================  ========================
point          delay / vref e,o  lane errors e, o    lane margin e, o       model errors e, o
=============  ================  ==================  =====================  ========================
trained        36 / 63, 29       0, 0                94.5, 95.9 mV          0, 0
vref edge      36 / 37, 2        0, 0                7.8, 12.3 mV           3, 0
delay edge     5 / 63, 29        0, 0                17.8, 15.7 mV          0, 0
half a UI off  75 / 63, 29       23, 26              -45.7, -37.5 mV        23, 24
=============  ================  ==================  =====================  ========================

The full scans run through the logic on the lane model at every corner
(make scan, 64 vref codes by every second delay code, about 100 words or
830 bits a slicer a point, about 24 CPU minutes a corner). The figures
below are the worst slicer's, lane 0's even slicer with the worst mismatch
seed; a clean point is error-free over those bits only, so these openings
are far wider than an eye at 1e-12. The ladder's top code lies below the
eye's upper edge for most slicers, so most heights are lower bounds (model,
with parameters from schematic block simulations; revision whose commit
begins "PRBS check mode, held two-dimensional scan").

====================================  ====================  ====================  ====================
figure (make scan, model)             tt                    ss                    ff
====================================  ====================  ====================  ====================
trained delay code                    35                    52                    77
worst slicer's trained vref code      63                    63                    62
its vref interval                     42..63, 70.0 mV       47..63, 50.7 mV       32..63, 108.5 mV
its delay interval                    7..65, 57.9 ps        30..76, 50.2 ps       45..109, 62.5 ps
least unclipped height                49 codes, 163.3 mV    37 codes, 117.2 mV    none
least width of any slicer             58 codes, 57.9 ps     46 codes, 50.2 ps     64 codes, 62.5 ps
====================================  ====================  ====================  ====================

7. Energy
---------

Energy per bit is the lane's VDD and VDDQ supply power, its termination
current, one eighth of the strobe pair's terminations and of the strobe
path's supply (receiver, delay line and clock drivers), and the bench clock
sources' drive, over 127 bits after start-up, on the transistor lane. The
table below gives the parts at each corner (lane bench, schematic, CI
sign-off run of the revision whose commit begins "Fault patches are left",
whose figures equal those of the run of section 6). The stretch row is
1.0 pJ a bit.

==================================  ==========  ==========  ==========
part (lane bench)                   tt          ss          ff
==================================  ==========  ==========  ==========
lane's VDD                          0.0195 pJ   0.0173 pJ   0.0232 pJ
lane's VDDQ, termination apart      0.0386 pJ   0.0270 pJ   0.0538 pJ
termination (40 ohm to VDDQ)        0.1674 pJ   0.1484 pJ   0.1899 pJ
strobe path supply, one eighth      0.0086 pJ   0.0075 pJ   0.0108 pJ
strobe terminations, one eighth     0.0427 pJ   0.0406 pJ   0.0450 pJ
bench clock sources' drive          0.0001 pJ   0.0001 pJ   0.0001 pJ
total                               0.2768 pJ   0.2408 pJ   0.3227 pJ
==================================  ==========  ==========  ==========

The termination carries the pull-down's calibrated current for every zero,
so it is 59 to 62% of the total. The logic's energy is not
included, since its layout has no power analysis here.

8. Doubled wire loads
---------------------

Nothing analog is drawn on ASAP7, so every schematic carries an estimated
wire load of 0.15 fF x cfac on each net inside a cell or parent (clk_buf's
outputs carry 0.6 fF), placed in the cell that drives the net.
tests/test_wires.py reads every subcircuit in cells/ and fails on a net
without one. The slicer and both emphasis legs, whose timing rests on the
smallest nodes, take a parameter wire (default 1) that scales every wire
load inside them, and drv passes its wire_leg to both legs. The command
benches take the scale from SIGNOFF_WIRE, which `signoff sim ... --at
wire=2` sets, and benches/wires.py writes copies of the des and slicer_tcq
decks with wire=2 on each slicer. studies/aldep_wires.toml holds these
doubled-wire benches beside the design's: the lane (whose model is
characterised from its own block runs at the same loads), emphasis, leg,
slicer, slicer_tcq and des benches.

`make wires` runs every doubled-wire bench at tt, ss and ff and writes the
table below (benches/wires.py) against a sign-off run of the design, and
benches/plot_wires_eye.py draws the ss eye of both lanes. It is not part of
CI, because the CI run is already over its CPU budget (section 11): the
doubled-wire benches took 119.9 CPU minutes and 20.9 minutes on 8 cores
(design notes, 17.5), the doubled-wire lane alone 14.8 CPU minutes at ss. The
doubled-wire lane at ss holds its own rows in studies/aldep_wires.toml, at
the locked ss limits, and in the run of the table it met them all: no
bit error, an eye of 169.45 mV (75 mV) and 0.781 UI (0.40 UI), and the
logic locked on the lane's own model.

.. include:: wires.rst

No row that is met at 1x misses at 2x. The slicer's clock to output grows
the most, by 14 to 19% (33.8 to 40.3 ps at ss against 45 ps), and the
deserialiser's stage margin grows at every corner as the slicer's output
comes later. The ss lane keeps its bits and its trained codes, its eye loses
0.4 mV and 0.016 UI, and the model's eye-height error rises by at most
0.23 points. The legs' trip levels move by less than 0.1 mV and their
switch-off by 1 to 4 ps, the rising tap margin at ss falls by 0.9 mV, and
the static current rises by 0.3 uA at tt. The switch-off and tap-margin
rows were already missed at 1x (section 12). No leg gate is held part-way,
and no leg trips early.

9. Logic implementation
-----------------------

The logic is synthesisable SystemVerilog in rtl/, listed in order in
rtl/files.f. The device top dev_top holds eight lanes of ser16to8 and
prbs_gen and one swing_cal. The controller top ctl_top holds eight lanes of
des8to16, rx_ctrl and prbs_check, and eye_train (with one vref_track per
slicer), train_seq and regs. The receive side's checker counts are
pipelined (errors, then each slicer's step, then a two-byte count with a
registered carry), and the controller sees a count window as busy until
its last count has settled, so the freeze-and-read crossing hands over
final counts.

The table below gives each top mapped to the kit's cells by the stock
flow's synthesis at the slow corner, before and after the logic was
restructured for timing, with its worst setup slack in each clock at the
slow corner with a 5% derate and ideal clocks (synthesis, not placed;
design notes, section 18).

==========================  ===========  ===========  ==========  ====================================
top (synthesis, slow)       cells        area         flip-flops  worst setup slack, ps
==========================  ===========  ===========  ==========  ====================================
ctl_top before              27,147       3,553.6 um2  3,355       -984.4 (rx_clk1g6), -351.7
                                                                  (ctl_clk800)
ctl_top                     28,752       3,909.5 um2  4,044       136.4 (rx_clk1g6), 134.1 (ctl_clk800)
dev_top                     2,571        407.2 um2    549         353.3 (tx_clk1g6), 336.6 (tx_clk800)
==========================  ===========  ===========  ==========  ====================================

Each top goes through the kit's stock OpenROAD flow by flow/flow.sh, with
flow/dev_top.mk or flow/ctl_top.mk and the top's SDC (make flow). The flow
reads the SystemVerilog itself, maps at the slow corner and repairs at the
slow and fast corners with margins of 20 ps on setup and 15 ps on hold.
After the clock tree, flow/post_cts.tcl reads the SDC again, so that each
port's budget counts from its clock's mean arrival at the registers. The
routed database is then timed at each corner in its own run with the
flow's extracted parasitics, the committed SDC and a 5% derate, and the
unconstrained endpoints are counted. The SDCs are in ps and fF and declare
no clock groups. tx_clk1g6 and tx_clk800 rise together. Every path between
ctl_clk800 and rx_clk1g6 (the measurement settings, switch index and slip
one way, the error counts, word counts and alignment flags the other) has a
maximum delay of one rx_clk1g6 period that ignores clock latency, and a
minimum delay of 0. Synchronous ports keep 40% of their clock's period
outside and hold 10% of it, tx_d and rx_q follow section 5, and the
sideband bundles have half a tx_clk800 period on each side. Two paths have
two cycles for setup: cmp_q into swing_cal, which reads it two cycles after
the comparator's strobe, and the register read mux from paddr and psel to
prdata, which the bus takes at the end of the access's second cycle.

Both tops are routed in every CI run: the flow bench routes ctl_top at 4
threads and the flow_dev bench routes dev_top at 2 (design notes, 19.13).
The table below gives their figures in the CI run of the routed controller
(section 11), from the routed layouts with the flow's own extracted
parasitics, timed at each corner with the committed SDC and the 5% derate.
No figure here comes from an extraction by the sign-off.

=================================  ==================  ==================
figure (stock flow, routed)        dev_top             ctl_top
=================================  ==================  ==================
cells placed, without fill and     3,302               32,741
taps
die                                38.1 x 38.1 um      102.9 x 102.9 um
standard-cell area                 466 um2             4,241 um2
utilisation                        41%                 44%
DRC and antenna violations         0                   0
setup slack, slow / fast           +153.4 / +234.7 ps  +60.7 / +190.9 ps
hold slack, slow / fast            +35.9 / +15.3 ps    +35.4 / +13.7 ps
unconstrained endpoints            0                   0
threads                            2                   4
clock / CPU minutes                13.1 / 16.8         50.2 / 147.2
peak memory                        1.8 GiB             10.1 GiB
=================================  ==================  ==================

ctl_top's detailed routing takes 31.7 of its 50.2 minutes and 118.0 of its
147.2 CPU minutes, with 7,848, 616, 352, 8 and 0 violations after its five
iterations, and it sets the length of the CI run (section 11).

10. Plots
---------

Every plot is made by a committed script in benches/ or flow/ from the run
named in its caption.

.. figure:: figures/channel_loss.png

   Insertion loss and crosstalk of the bus from the victim's driving
   position to dq_rx, with the four idle loads and the open end
   (benches/plot_channel.py, the project's bus model).

.. figure:: figures/eye_legs_tt.png

   Eye at dq_rx of the tt lane with the emphasis legs on and off
   (benches/plot_eye.py, emphasis bench's tt waveforms, CI sign-off run of
   section 6, schematic).

.. figure:: figures/training_trace.png

   Training and retrack trace of lane 0 on the tt lane model (model
   bench's drift case, CI run of the logic, section 6; model, with
   parameters from schematic block simulations). The logic trains from
   reset at 0.70 V and 25 C; VDD and VDDQ then step to 0.665 V, and a
   retrack follows each temperature step from 25 to -20 C and then to
   105 C. Top, the delay code and both vref codes as applied (the
   excursions are the retracks' edge searches), dots where a retrack
   completed. Bottom, temperature and supply.

.. figure:: figures/eye_wires_ss.png

   Eye at dq_rx of the ss lane on its trained codes with the slicers' and
   legs' wire loads at 1x and 2x (lane and lane_wire2 benches, the two runs
   of the table, schematic).

.. figure:: figures/bathtub_ss.png

   Estimated bit error ratio against sampling phase at ss for lane 0's two
   slicers at their trained codes, from the lane model's statistical eye
   with 3 mV rms noise and 0.8 ps rms jitter assumed (make bathtub, model,
   with parameters from schematic block simulations). The dashed line marks
   the trained phase. The opening at 1e-12 is 0.486 UI on the even slicer
   and 0.530 UI on the odd one, and the trained phase lies within 1.1 ps of
   each opening's centre.

.. figure:: figures/scan_tt.png

   Error ratio of lane 0's even slicer, the one with the worst mismatch
   seed, over vref code against strobe delay code at tt, its trained point
   marked (make scan, 64 by 64 points at about 100 words a point; model,
   with parameters from schematic block simulations). The line bounds the
   points with no error. The slicer trains to code 63, the top of the
   ladder, so its interval's upper edge lies beyond the scan.

.. figure:: figures/scan_ss.png

   The same at ss.

.. figure:: figures/layout_dev_top.png

   Routed layout of dev_top, 38.1 um on a side (flow/layout_png.py from the
   GDS of the flow_dev bench in the CI run of the routed controller, routed
   layout). Upper signal metals in the kit's colours (M4 brown, M5 blue),
   the supply grid in green, the rows dark grey with the placed logic cells
   lighter, and the die outlined in purple; M1 to M3 are not drawn.

.. figure:: figures/layout_ctl_top.png

   Routed layout of ctl_top, 102.9 um on a side, drawn the same way from
   the GDS of the flow bench in the same run (M6 red, M7 lavender).

11. Run time
------------

The CI run of the routed controller is `.ci/run` on a clean clone of the
revision whose commit begins "Flow rows measured on ctl_top", on 8 cores
with nothing else on the machine. It ended SIGNOFF OPEN with every failure
in signoff/pending and all four faults caught, and took 73.1 minutes and
376.3 CPU minutes (/usr/bin/time over the run): set-up and unit tests 1.6
minutes, the sign-off's main phase 61.2 and its fault phase 10.3. The
table gives each bench's minutes on the clock in that run, from its
command file to its log, at every corner that its rows name. A bench of
one process takes its clock time or less of CPU; the lane, model, logic
and flow benches count their CPU themselves (in parentheses). Benches run
one ngspice thread each, eight side by side, and the model and lane
benches run their own decks side by side only on cores that the machine
leaves idle.

============  ============  ============  ============  =========================
bench         tt            ss            ff            plan (CPU minutes a corner)
============  ============  ============  ============  =========================
flow          50.2 (147.2)                              measured (ctl_top)
flow_dev      13.1 (16.8)                               12 to 27
lane          11.9 (12.5)   11.2 (11.5)   18.7 (17.7)   15
des           12.5          12.3          14.9
model         11.5 (10.4)   9.2 (8.4)     9.9 (8.5)     8
strobe        10.0          9.0           9.4           3
emphasis      7.0           5.0           5.2           5
slicer_noise  3.0           2.9           2.8
logic         2.4 (5.0)                                 3 (no corners)
slicer_tcq    1.8           1.7           1.4
ser           1.3           1.2           1.8           2
driver        1.7           1.5           1.5           2
vref          1.6           1.5           1.8
slicer        1.6           1.5           1.7           4
leg           0.2           0.1           0.2
channel       0.1                                       1
============  ============  ============  ============  =========================

The sign-off starts the benches in the order of their first row, so the
flow bench starts about 11 minutes in, once ten of the seventeen runs
ahead of it have ended, and flow_dev, whose rows come first of the
project's own, starts with it. Every other bench had ended 31.1 minutes
in, so ctl_top's detailed routing ran alone on 4 of the 8 cores for the
last 30 minutes of the main phase, which therefore lasts the flow bench's
start plus ctl_top's flow. The fault phase runs the four faults side by
side, and the layout fault's dev_top flow (10.3 minutes) sets it; the
leg-tap fault's model run took 4.4 minutes, the logic fault's 2.3 and the
comparator fault's 1.1. The machine's memory in use peaked at 10.6 GiB,
while ctl_top's detailed routing ran alone.

The run met its 90-minute bound and is over its 30 minutes and 180 CPU
minutes, so a 2-core machine would need at least 188 minutes, past CI's
two hours. ctl_top's detailed routing alone takes 31.7 minutes at 4
threads, so the 30-minute aim is out of reach while the present controller
is routed in the run; the controller with one search engine shared by its
sixteen slicers is the lever (design notes, 19.14; signoff/pending,
ci_cpu and flow_cost). Before the flow joined it, the CI run of the
revision whose commit begins "Leg-tap fault patch remade" took 31.1
minutes and 211.6 CPU minutes, and the CI run of the logic (section 6),
whose flow bench stopped ctl_top at 30 minutes, took 75.3 minutes and
339.5 CPU minutes with a ctl_top flow running beside it outside the run
for its first 24 minutes.

The make targets outside CI took the times below, each in its own run
named in the design notes (CPU minutes, on a machine shared with other
work).

=================  ====================  ===================================================
target             CPU minutes           run
=================  ====================  ===================================================
make scan          24.6, 24.3, 24.1      tt, ss, ff, one corner a process (design notes, 20.6)
make lane-prbs     78.9                  one ngspice run at tt, 82.1 minutes on the clock (22)
make scan-points   65.7                  four points, one ngspice run, 68.0 on the clock (22)
make bathtub       1.3                   ss lane model (22.4)
make train-timing  about 1 a corner      tt, ss, ff (section 4)
make wires         119.9                 20.9 minutes on 8 cores (17.5)
make flow          143.2 and 18.0        ctl_top, dev_top, 4 threads, 44.4 and 7.3 min (19.13)
=================  ====================  ===================================================

12. Not met
-----------

Every row not met, and every part not built, stands in signoff/pending,
which CI prints with its reason and best figure. Every row of the
specification is measured. The rows that the CI run of the routed
controller (section 11) missed are listed below, with the same figures as
in the CI run of the logic (section 6).

=====================  =========================================  ==========
row                    figure in the CI run of the routed         limit
                       controller
=====================  =========================================  ==========
slicer_noise           3.05, 4.03, 2.61 mV at tt, ss, ff          1.5 mV
leg_tap_margin_dn      28.5, 28.9, 27.3 mV                        30 mV
leg_tap_margin_up      31.5, 23.0, 29.3 mV                        30 mV
leg_switch_off_dn      30.2, 42.0, 22.8 ps                        15 ps
leg_switch_off_up      62.2, 79.9, 47.8 ps                        15 ps
lane_vref_start        -18.6 and -35.1 mV at ff (met at tt, ss)   +/-1.58 mV
slicer_raw             59.1 mV (stretch row)                      53 mV
retrain_time           3.80, 4.57, 3.68 us (stretch row)          2.0 us
=====================  =========================================  ==========

The energy stretch row is met (0.323 pJ at ff, the worst corner), and so
are the flow rows on both routed tops (section 9). The list also holds two
cases found at crossed corners outside CI (section 6), six faults of the
sequencer and its timers that no logic case runs yet, the legs' seeded
mismatch and early trips, which no row in CI sees, the worst slicer seed
past the top of the vref ladder at ss, the controller with one shared
search engine, which is not built, and the budgets not met: the flow's
cost, the lane at ff, the model, strobe, emphasis, des and logic benches,
and the whole run's CPU and wall time (section 11).

13. Prior work
--------------

Two published works are the starting points of the design. Both are in
Korean with English abstracts, and their titles are given in translation.

The emphasis driver follows J.-B. Kim and O.-K. Kwon, "A New Pre-Emphasis
Driver Circuit for a Packet-Based DRAM" (Transactions of the Korean
Institute of Electrical Engineers, 2001), section 2 with its two cases in
2.1 and 2.2. On a bus terminated at its far end, a read step from a device
in the middle first moves the pad by half the swing, holds that level for
the round trip to the open end and back, and then settles. The paper's
auxiliary drivers add current during that intermediate level and turn off
by themselves once the pad has passed it, so the device needs no control
signal faster than the data. It does this with threshold-stacked devices
whose gate-source voltage follows the pad (a 0.4 V and a 0.7 V device in
series for the falling edge, one device from the supply for the rising
edge), at 1.32 Gb/s in a 0.18 um process with a 28 ohm bus.

ALDEP keeps the principle and changes the sensing. At 0.7 V on ASAP7 a
threshold stack has neither the headroom nor a trip level that holds over
corners, so each leg compares the pad with its own ratiometric tap of
dev_ref in a sense pair and latches itself off at the first crossing
(section 1). The plateau lasts one UI (the loaded round trip at
12.8 Gb/s), and the rising leg draws from VDDQ. The trip level, its spread
over mismatch and the switch-off time are therefore design parameters of
their own, measured by the leg and emphasis benches (section 6).

The serialiser's last stage follows D.-H. Kim et al., "Design of a 2.7 Gb/s
Transmitter for the DisplayPort 1.1a Standard" (17th Korean Conference on
Semiconductors, 2010), section 2. There a multi-phase 5:1 serialiser's
uneven phases would appear as output jitter, so a final 2:1 serialiser
realigns the data on one clock and alone sets the output's bit widths.
ALDEP's 8:1 tree of CMOS latch-muxes ends the same way: ser_mux2_hr at
6.4 GHz retimes both half-rate streams. The serialiser bench carries 39 ps
of skew on the 6.4 GHz clock and 78 ps on the 3.2 GHz clock with no bit
error, and the output's duty-cycle distortion stays at 0.016 to 0.102 ps
(section 6). The paper's stages are
current-mode and its emphasis is a one-tap current difference after a
delay, whereas ALDEP's stages are CMOS and its emphasis is the pad-sensing
legs above.
