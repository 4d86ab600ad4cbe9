ALDEP design notes
==================

Each entry records a design failure met while the blocks were built, with
its cause and the fix that was applied. Figures are from the schematic
(pre-layout transistors) or from the bench's own bus model, as each entry
says.

1. Bus model
------------

1.1 Flight time too long
   With a 24 ps unloaded trace the loaded flight came out at 45 to 49 ps.
   The skin and dielectric branches add internal inductance and capacitance
   at low frequency, which slows the loaded line. The trace was shortened to
   18.75 ps at high frequency (about 29 ps at low frequency), which gives
   39.2 ps (channel bench).

1.2 Incomplete couplings
   ngspice warned of incomplete K couplings in every section of the coupled
   bus, because the two aggressors had no coupling between them. An explicit
   K of zero between them was added.

1.3 Strobe line faster than the data line
   Without the data line's coupling capacitance the strobe copies arrived
   about 1.5 ps early with 0.1 dB less loss. The coupling capacitance of
   each copy is kept, tied to ground, so the strobe matches the victim.

1.4 Flight time definition
   The rx step of the loaded bus is a staircase, so its 50% point is taken
   against the first arrival (the mean over 60 to 100 ps after the edge),
   and the tx point against the plateau. Against half the settled rx level
   the flight would read 44 ps.

1.5 Trace loss levelled off above 10 GHz
   One skin pole and one dielectric pole per section, at 5.1 and 8.0 GHz,
   gave the trace alone a log-log loss slope of 0.28 between 12.8 and
   20 GHz. Three skin branches (corners 0.3, 2.7 and 18 GHz) and three
   dielectric branches per section bring it to 0.74 (trace-alone deck in
   tests/test_channel.py).

1.6 Victim at 38 ohm
   The self capacitance of 25 fF plus twice the coupling capacitance made
   the quiet-neighbour victim 37.85 ohm at 6.4 GHz. The self capacitance
   was cut to 21.75 fF, so self plus coupling is 25 fF a ps (39.91 ohm,
   open and short deck of one segment).

1.7 Separate skin and dielectric shapes moved the impedance
   A square-root skin term with a dielectric term proportional to
   frequency gave 36 to 38 ohm over 3 to 20 GHz and 51 ohm at 0.1 GHz in a
   Python ABCD model of the section. Each dielectric branch now mirrors a
   skin branch (same corner, C = L/1600, R = 1600/R), so the line is 40 ohm
   at every frequency.

1.8 First re-tune missed loss and flight
   Keeping 3.75 ps segments gave -5.51 dB and a 41.0 ps flight, because
   the new branches slow the line at low frequency. 3.25 ps segments with a
   larger loss scale give -5.997 dB and 39.1 ps (channel bench, tt).

1.9 Long coupled-line ac sweep stalled
   On the new ladder an ac sweep of 16 coupled segments took 84 s for eight
   points, and 30 segments did not finish in 9 minutes. The impedance test
   uses one segment, open and then shorted.

2. Measurement package
----------------------

2.1 A reversed seed order passed
   The first PRBS test window was a palindrome for the mutated generator,
   so a reversed seed bit order was not caught. Hand-derived first bits for
   two seeds now catch it.

2.2 A half-UI phase error passed
   A flat-topped synthetic eye tolerated the wrong phase. A peaked eye with
   a unique best phase now catches it.

3. Driver
---------

3.1 Predriver duty-cycle distortion
   A plain two-stage predriver gave about 9 ps of duty-cycle distortion at
   pd, because its input stage was unbalanced. Re-sizing brought it to
   0.7 ps or less (driver bench, every corner).

3.2 Pull-down gate edges spread over corners
   Plain inverters gave pd edges from about 15 ps at ff to 33 ps at ss. A
   strong inverter driving through series resistors (140 and 230 ohm x rfac)
   sets both edges, now 15.7 to 24.3 ps at every corner.

3.3 Time step too small
   The driver transient stopped at the 31st UI with a maximum step of
   0.25 ps. A maximum step of 0.5 ps runs cleanly.

3.4 Pad capacitance over budget at ss
   140 fF of pad metal gave 173 fF at ss, which leaves less than the legs'
   30 fF within 200 fF. The pad metal was cut to 120 fF (150 fF at ss with
   driver and clamps).

3.5 Time step too small at the comparator's strobe
   With a maximum step of 2 to 50 ps, ngspice aborted at a strobe edge of
   cal_cmp. A 1 ps step runs cleanly, and each decision is kept short.

3.6 A fast strobe biased the calibration tap
   The first offset search strobed cal_cmp every 500 ps, and each decision
   saw t_cal 1.3 to 1.5 mV above its DC level, left from the last kick on
   1 pF behind about 4.6 kohm. This gave a +1.5 mV shift common to both
   swap states (driver bench, tt). In use there is one strobe every
   12.5 ns. Each decision is now a single strobe from the operating point,
   searched by bisection.

3.7 A shift that the input swap could not cancel
   With single strobes the threshold still moved the same way in both swap
   states, by 0.70 to 0.78 mV at tt and 0.94 to 1.09 mV at ff, against the
   1.0 mV budget. zq recovers through 80 ohm within a few ps while the tap
   sits on 1 pF, so the kick reaches the two inputs differently. 40 fF on
   each gate node behind the swap switches brings it under 0.1 mV (driver
   bench at ff, tt and ss).

3.8 Slow code table
   Every operating point of the 256-code table fell back to gmin stepping
   (38 s), and a solver note landed inside a printed result row at tt.
   `.options noopiter` gives the same levels in 20 s, and results are
   written to a file.

3.9 The planted comparator fault crashed the bench
   With the swap fault applied, the second search window held no change of
   decision, so the bench exited without a swing figure, which is no catch.
   The offset search now reads which way q flips from the window's ends,
   widens to 30 mV when needed, and the loop uses the direction measured.

3.10 Leg cells on the enables
   The driver bench loaded each leg enable with 1 fF. Both leg cells now
   load them, with their dev_ref taps, and their pads held at VDDQ, the
   idle bus level, so that they leave the measured pad to drv_main. With
   0.15 fF of wire on pd, en_dn and en_up_b as well, the slowest pd edge
   went from 18.92 to 19.02 ps at tt, and from 24.4 and 16.1 ps in the last
   CI run to 24.49 and 16.18 ps at ss and ff, against 25 ps. At tt the
   enable skew went from 2.5 to 4.3 ps and the predriver's energy from 9.13
   to 9.35 fJ an edge, and the calibration, swing, output resistance, pad
   capacitance and code-step figures stayed the same (driver bench under
   signoff sim, schematic). The bench took 79, 125 and 116 CPU s at tt, ss
   and ff, and 102 CPU s at tt before the change under a different load.

4. Lane bench
-------------

4.1 Serialiser inputs a word late
   In bring-up on behavioural stand-ins the upper four serialiser inputs
   were driven one 1.6 GHz period late, so the serial stream at dq_tx did
   not match the bits sent and the eye read -200 mV. Each input's word now
   starts at a stated offset from the word's first clock edge.

4.2 Stand-in delay line loaded its source
   The bring-up delay stand-in drove a 50 ohm delay line straight from a
   1 kohm node, so the strobe never reached a logic level. A buffer now
   drives the line. This concerned the bench-only stand-ins, never a cell.

5. Serialiser
-------------

5.1 Clock buffer off 50% duty
   The clk_buf input inverter (3:3 fins) switched below vdd/2 behind the
   100 ohm source, so the clock was 3 ps off 50% at tt and 5 ps at ss, and
   the serial output showed 6.5 ps of duty-cycle distortion. A 9:7 input
   inverter and a 4-fin phase splitter match the buffer's four delays within
   0.2 ps (ser bench: 0.13 ps at tt).

5.2 Pattern-dependent jitter in the final stage
   A clocked-inverter output selector has floating internal nodes that kept
   charge from the earlier bit, giving 2.5 ps of pattern-dependent jitter at
   ss. Transmission gates between actively driven nodes replaced it in
   ser_mux2_hr (0.3 ps or less).

5.3 Bit errors with an early 6.4 GHz clock
   With ck6g4 39 ps early at ss, stage B's clock to q plus the latch setup
   used up the 78 ps half period (17 errors). Delaying the whole of stage C
   by four inverters fixed both the errors and the duty-cycle distortion
   that delaying only the latch clock caused.

5.4 Comparisons in the bench's control code
   `>` in an ngspice `let` is taken as output redirection, so every bit
   compared wrong. The bench uses `gt` and `ne`.

5.5 Serialiser bench with the real driver load
   Loading q and qb with the whole drv cell cost 61 CPU s a run at tt. The
   early and late skew runs are combined (each stage retimes on its own
   clock, so one run tests both windows), with a 2 ps step and KLU. Against
   a 1 ps step, clock to q moves 0.4 ps and the duty-cycle distortion
   0.001 ps. The bench takes 86 to 108 CPU s a corner.

6. Emphasis legs
----------------

6.1 Idle clamp current
   Clamping the sense output low while idle drew 39 uA through both inputs'
   common source. The outputs are now clamped high only (0.21 uA at tt).

6.2 Leg tripped on the plateau
   A large tail with narrow loads drove the sense pair into triode, so the
   leg tripped on the plateau. 12-fin loads leave the pair 0.11 V of drain.

6.3 Late switch-off
   A single-stage comparator with a keeper fighting the set device switched
   off 30 ps late, and an up leg driving its 7 fF gate from a weak node 43 ps
   late. A reference-mirrored second stage with a kill device on the leg
   gate, and for the up leg a PMOS set stage with a 16-fin NAND, brought
   switch-off to 15 to 26 ps. It still misses the 15 ps budget (datasheet,
   section 6), because the pad moves only 2 to 4 mV/ps at the
   crossing and the comparator needs about 30 mV of overdrive.

6.4 Comparators that were dropped
   Diode loads gave a gain below one, a cross-coupled load was slower for
   its hysteresis, and a common-source pair partly turned the leg off on the
   plateau.

6.5 Long leg pulse after an isolated zero
   At ss an isolated zero kept the down leg on for 104 to 107 ps, because its
   driver pull-down and the NAND's enable input were too small. 12 and 6 fins
   bring it to 69 to 71 ps.

6.6 Emphasis bench slow at ss and ff
   At ss and ff each solver iteration cost about three times that at tt
   with the same iteration count (30-bit runs: 75.5 s at ss, 77.3 s at ff,
   25.4 s at tt). `.options klu` brings them to 32.4, 27.3 and 29.0 s with
   waveforms within 0.01 mV.

6.7 Emphasis bench with the serialiser's last stage as cells
   Driving d and db from ser_mux2_hr with a 0.5 ps step cost 356 CPU s at
   tt. d and db now carry the ser bench's measured edges (6.8, 9.3 and
   5.6 ps at tt, ss and ff, qb within 0.11 ps of q) with a 1 ps step and
   143 bits. Against 0.5 ps at tt the eye moved 0.2 mV, margins 0.7 mV and
   switch-off 0.1 ps, with the same partial trips.

6.8 Tap margins after a single bit
   Once plateaus after runs of every length were counted, the worst margin
   came from the plateau after a single bit: the pad then starts from the
   opposite plateau rather than the rail, so its next plateau sits 11 to
   20 mV from the tap (emphasis bench, every corner). Open.

6.9 Up leg's turn-on counted as a partial trip
   The up leg's gate spent 12.0 ps (tt), 14.7 ps (ss) and 10.8 ps (ff)
   between 80% and 20% of VDDQ on every turn-on, because the 120-fin leg
   gate was discharged through a 12+12-fin series pair (36, 54 and 35
   partial trips). A 28+28-fin pair, 24-fin pull-ups, a 10-fin enable
   inverter and a 14-fin gate driver bring the trips to 0 at tt, ss and ff
   (emphasis bench).

6.10 Slicer clock phase in the emphasis bench
   The assumed eye-centre instants were 15 ps late at ff and 10 ps late at
   ss. They are set per corner (117, 120 and 95 ps after the bit opening at
   tt, ss and ff), and the runs show the slicer clocks within 0.4 ps of the
   eye centre.

6.11 Up leg's trip sagged at ss
   With t_up at 0.914 VDDQ the plateau after a single zero sat 20 to 38 mV
   below the tap, where the up leg's second stage (16-fin set device
   against a 2-fin reference) is half on at ss, so its trip node sagged
   over about 60 ps and a pulse ended by the data took 11 to 15 ps through
   the band. t_up moved to 0.940 VDDQ, and the ss up-leg trips went to 0.

6.12 Down leg's gate fell slowly at ss
   The 16-fin kill device fought the 8-fin gate driver pull-up while trip
   rose slowly, giving 10.0 to 10.7 ps in the band at ss. A 24-fin kill
   device and a 4-fin gate driver pull-down give 0 trips at ss.

6.13 Tap margin after a single bit against the final level
   For each leg the margin after a one-bit run and the margin to the final
   level add up to a fixed amount at each corner (falling 65.6, 63.5 and
   66.0 mV at tt, ss and ff; rising 61.8, 55.4 and 66.4 mV), so no single
   VDDQ ratio gives 30 mV on both sides for the falling leg at ff or the
   rising leg at ss. The taps are balanced over the corners: t_dn at 0.718
   and t_up at 0.940 VDDQ. The rising margin is met at tt and ff (30.2 and
   30.6 mV) and the falling one is not (17.5, 20.9 and 12.1 mV). These
   figures are the emphasis bench's on the schematic at its 1 ps step,
   before 6.16.

6.14 A lower falling tap slowed the switch-off
   The down leg's first stage sits well off balance at the tap crossing, so
   trip starts only once the pad is about 20 mV past the tap, and a lower
   tap is crossed on a flatter part of the edge. Moving t_dn from 0.722 to
   0.702 VDDQ raised the falling switch-off by 1.1, 1.7 and 0.6 ps, so t_dn
   stays at 0.718 VDDQ with a 16-fin set device and an SLVT hold device.

6.15 Changes to the down leg that were dropped
   A 1-fin reference device let trip rise closer to the crossing but too
   slowly at ss (6 partial trips), and a 32-fin kill device loaded trip and
   slowed the switch-off by 0.2 ps at tt and 0.4 ps at ss.

6.16 The emphasis bench over the run's CPU line
   The emphasis bench's two lane decks (legs on and off, 143 bits each) ran
   at a 1 ps ceiling, 3.5 to 4.3 CPU minutes a corner in the CI run that
   came to 180.6 CPU minutes. At a 2 ps ceiling, against that run's figures
   (emphasis bench under signoff sim, schematic): the eyes within 0.6 mV
   at tt, ss and ff, widths and sample offsets the same, switch-off within
   0.15 ps, partial trips 0, static current the same (its leg decks keep
   their ceiling), and 117 to 142 CPU s a corner. The tap margins move most:
   falling at ff 12.19 to 10.74 mV, rising at ss 27.41 to 28.22 mV, both
   rows staying missed against 30 mV. The lane decks now run at 2 ps.

6.17 Legs tripped short of their taps
   Each leg's second stage set Nset (16 fins) against a 1:1 mirror (Nrun)
   of a 2-fin reference, so at balance it sourced eight times what Nrun
   sank, and trip rose before the pad reached its tap. On the leg bench
   (slow ramp, schematic, the cells before this change) the falling leg
   tripped 11.5, 21.0 and 10.3 mV above t_dn and the rising leg 32.9, 44.4
   and 34.1 mV below t_up at tt, ss and ff. The tap margins were read against the tap
   voltage, and a switch-off with the pad short of the tap counted as ended
   by the data, so no row saw it. The margins and switch-off are now read
   against each leg's trip level, an early trip is timed from the start of
   its pulse, and the leg bench holds the trip level within 5 mV of the tap
   at tt, ss and ff. With Nrun the only change, 14 fins put the falling leg
   within 1.4 mV (12 fins: +1.5 to +2.2 mV, 16 fins: -1.6 to +0.6 mV) and
   16 fins the rising leg within 0.6 mV (14 fins: -3.1 to -5.0 mV, 20 fins:
   +12 to +14 mV). Notes 6.19 and 6.20 changed these sizes again.

6.18 A leg's own current on a slow ramp
   With the pad driven through 15 ohm, the loaded bus's driving point, an
   armed leg that starts to turn off moves the pad back by up to 30 mV. The
   pad then holds near the threshold while trip climbs over about 1.5 ns,
   and jumps once the latch snaps, so the pad at trip's crossing is no
   value of the ramp (at tt the falling leg read +33 mV at the crossing
   against +11 mV where the pad held). The leg bench drives the pad through
   1 ohm, so a leg's 2 mA moves it 2 mV at most, and reads the pad where trip
   crosses half of VDDQ.

6.19 Switch-off read against the trip level
   Timed from the trip-level crossing, the balanced second stages switched
   off late: 26.2 ps (falling) and 61.2 ps (rising) at tt, 35.2 and 76.6 ps
   at ss with one partial trip of the rising leg (emphasis bench, the
   mirrors of 6.17, taps unchanged). The rising leg's sense node falls only
   to 0.41 V, 25 mV under mir, so Nset gains about twice its balance current
   while Nrun keeps its own, and trip charges slowly whatever the overdrive:
   38 to 41 ps from the crossing to trip for 30 to 100 mV past the tap
   (single leg with a 4-fin tail, pad stepped at the lane's 1.3 mV/ps, tt,
   1 ohm drive, schematic). From the crossing to the leg gate's half level
   on that run, 30 mV past: 53.6 ps as built, 43.7 ps with a 4-fin tail,
   49.0 and 46.6 ps with 4- and 8-fin references, and 40.4 ps with both. The 4-fin tail and reference were kept, with Nrun at 17 fins.
   In the emphasis lane with the taps of 6.22 this gave 28.4 and 52.6 ps at
   tt, but 39.3 and 65.6 ps at ss with 14 partial trips (3 falling, 11
   rising), each a switch-off edge of 10.0 to 12.0 ps through the 20 to 80%
   band.

6.20 A release device on the trip mirror
   Ncut (12 fins), in series with Nrun and driven by tripb, lets go of Nrun
   once trip starts, so trip snaps. The falling leg's tripb pull-down went
   from 4 to 8 fins so that the release starts low on trip, with Nkill. The
   release moves the trip level earlier, so Nrun went to 20 fins (falling)
   and 34 fins (rising) to bring it back within 3.5 mV of the tap. On the
   single-leg run at ss, 25 mV past the tap, the gate's 20 to 80% time went
   from 9.8 to 8.5 ps (rising) and from 9.6 to 9.0 ps (falling). Dropped: a
   2-fin hold device alone (8.6 and 9.4 ps), a 32-fin kill device (9.3 ps),
   and a 12-fin tripb pull-down with a 24-fin Ncut (9.6 ps). The switch-off
   is still 22.9 to 41.9 ps (falling) and 47.9 to 80.1 ps (rising) against
   15 ps (emphasis bench, tt, ss and ff), because the pad settles only
   about 30 mV past the trip level and the stage needs more overdrive than
   that. A sense stage whose output swings to the rail below balance (a
   folded stage, or a PMOS pair for the rising leg) is the next attempt.

6.21 Partial trip at arming
   At ss the rising leg's gate rose to 0.30 V for about 28 ps at bit 55 (a
   single one after a single zero) with the pad 54 to 60 mV below its trip
   level, the one partial trip left after 6.20 (emphasis bench, ss). The
   same deck cut to 4.6 ns with the leg's nodes written showed the cause.
   The idle leg had left nb at -0.19 V, and after arming the 4-fin
   reference needed about 30 ps to bring Nrun's 34-fin gate up
   while Nset already conducted, so trip rose to 0.31 V before Nrun caught
   up. A 1-fin device now holds nb at vss while the leg is idle. On the cut
   deck trip then peaks at 0.21 V and the gate stays on, the trip levels
   move by 0.02 mV at most (leg bench), and the emphasis bench counts no
   partial trip at tt, ss or ff.

6.22 Taps placed against the trip levels
   With each trip level at its tap, the margin of the plateau after a
   single bit and that of the final level add up to 63.8, 61.5 and 62.8 mV
   for the falling leg and 63.1, 58.9 and 65.7 mV for the rising leg at tt,
   ss and ff (emphasis bench, mirrors of 6.17, t_dn at 0.718 and t_up at
   0.940 VDDQ). The falling leg's midpoint sits 12 mV lower at ff than at ss,
   so one VDDQ ratio leaves about 26 mV on its worse side, and the rising
   leg's sum at ss allows at most 29.5 mV. t_dn moved to 0.6955 VDDQ and
   t_up to 0.9415 VDDQ, with t_cal kept at 0.643 VDDQ and 20 kohm in all.
   With the legs of 6.21 the falling and rising margins are 30.7 and
   31.5 mV at tt (both met), 29.0 and 26.0 mV at ss, and 28.0 and 28.5 mV at
   ff (emphasis bench under signoff sim, schematic).

6.23 The emphasis bench's slicer references from vref_dac
   The slicers' references now come from vref_dac at code 46 on both taps,
   tied by the bench, in place of an ideal source. Its two muxes add 528
   devices to each lane deck, so at tt a legs-on deck took about 200 CPU s
   against 49 s with an ideal reference over the same 8,277 time points,
   and the bench went from 2.3 to 2.7 CPU minutes a corner to 7.5 to 8.6
   (signoff sim under /usr/bin/time, with other runs on the machine).
   The two references stayed within 0.2 mV of each other at every corner,
   and the bench fails if either strays half an LSB from its code's level.

6.24 Seeded mismatch of the sense pairs
   `make leg-mismatch` runs the leg bench with 20 seeds at tt, ss and ff.
   Each input device's threshold is shifted through delvtrand by the
   slicer's 12 mV at 8 fins scaled by the square root of its fins: 9.8 mV a
   device (13.9 mV a pair) for the falling leg's 12-fin pair, and 17.0 mV
   (24.0 mV a pair) for the rising leg's 4-fin pair. The trip level follows
   the pair's offset one for one. The spread of the trip level less its tap
   is given below (leg bench, schematic, the cells before the nb clamp of
   6.21, which is off while a leg is armed).

   ======  ==============  =====================  ==============  ================================
   corner  falling sigma   falling worst (seed)   rising sigma    rising worst (seed)
   ======  ==============  =====================  ==============  ================================
   tt      17.7 mV         -46.4 mV (13)          21.7 mV         +41.1 mV (6)
   ss      17.7 mV         -46.9 mV (13)          18.9 mV         seed 6 never trips (above VDDQ)
   ff      17.7 mV         -45.4 mV (13)          21.5 mV         +38.0 mV (6)
   ======  ==============  =====================  ==============  ================================

   At ss the rising sigma is over the 19 seeds that trip; seed 6's trip
   level lies above VDDQ, more than 38.9 mV past t_up, so that leg never
   switches itself off. The falling sigma is above 13.9 mV because seeds 3
   and 13 drew pair offsets of 45 and 48 mV. Against the worst seeds at tt
   the margins of 6.22 become -15.6 mV on the falling leg's final side (seed 13 never trips
   at the settled low level, so the leg stays on until the data changes)
   and +15.1 mV on its plateau side (seed 20), -9.4 mV on the rising leg's
   final side (seed 6) and -1.0 mV on its plateau side (seed 2, which trips
   on the plateau after a single bit). Holding the worst of 20 seeds within
   5 mV of the tap would take a pair sigma near 2 mV, about 580 fins a
   device, so about 23 fF of gate on the pad a leg at 0.040 fF a fin (an
   SLVT device at the falling leg's bias, tt), 46 fF for both legs. A trim
   of each leg's tap over three pair sigmas (+/-42 mV falling, +/-72 mV
   rising) in 2.5 mV steps needs 6 bits a leg (12 a lane), a 64-tap
   selector beside dev_ref for each leg, and a calibration step that reads
   each leg's trip with the pad held at known levels.

6.25 The legs-off lane deck at tt only
   With its slicers on vref_dac the emphasis bench took 8.6, 7.5 and 8.1
   CPU minutes at tt, ss and ff (6.23), most of it in its two lane decks.
   The legs-off deck serves only the eye with the legs off and the gain,
   and the gain row is held at tt alone, so that deck now runs at tt only;
   at ss and ff the bench prints no gain. Every other row reads the
   legs-on deck, which is unchanged.

7. Receiver
-----------

7.1 Slow SR latch
   A NAND SR latch switched q and qb one after the other, 60 ps at ss. Each
   output is now pulled up from one side and down from the other (33.8 ps at
   ss, slicer_tcq bench).

7.2 History-dependent decisions
   Output drivers gated straight from the StrongARM's internal nodes loaded
   them by a capacitance that depended on the held decision, about 1.3 mV of
   alternating decisions near threshold. The internal nodes now drive only
   an inverter.

7.3 Offset search aborted
   Vref drift from kickback moved one seed's threshold across a grid point
   between two scans. Each bracket is widened by 1 mV before it is scanned
   again.

7.4 A linear read-out of the slicer's noise was not linear
   Reading the difference of the integrating nodes at a fixed instant gave
   3.2 and 9.8 mV for two equal 2 mV input steps at tt, because about
   22 mV rms of noise swamped the linear range. The noise bench fits a
   Gaussian to the decision probability against input instead.

7.5 Noise sources made the noise run slow
   trrandom sources with a 0.5 ps hold on every device cost 1.4 s a clock
   cycle against 0.29 s without noise. Seeded PWL sources on the eleven
   core devices, switched on only around each clock crossing, cost about
   1 s a cycle.

7.6 Delay stage rising tail at full load
   At ss with every load switched in (code 127), a 3-fin pull-up driving
   eight 7-fin unit loads, whose channels invert near the top of the
   swing, left the even nodes' highs 21 to 27 mV short of vdd, and falls
   were 10 to 12 ps slower than rises in every stage (strobe bench's tail
   deck, ss). A 4-fin pull-up in dly_stage and in clk_dist's first
   inverters brings the tail to 9.3 mV, on a par with the falling one, and
   every strobe row is met at tt, ss and ff.

7.7 First strobe pulse lost after an idle
   At ss and code 127 the bus narrows the first strobe pulse after 4 UI at
   one level to about 63 ps at the line's input, and because falls are
   still slower than rises the odd nodes' low phase is only 64 to 66 ps, so
   that pulse shrinks stage by stage and dies at stage 8 or 10 (strobe
   bench, ss, idle_lost_pulses = 1). Not fixed. A balanced stage with a
   3-fin pull-down is the candidate, which would need larger unit loads to
   keep the ff range above 117 ps. A continuous strobe is assumed.

7.8 A lost and an added divided edge cancelled
   The glitch count compared the number of divided edges with the number
   expected, so one lost and one added edge gave 0. Each clock pin is now
   checked for one pulse a period, and the divider must toggle exactly once
   between two clock rises.

7.9 Default tolerance of approximate comparisons
   pytest.approx carries an absolute tolerance of 1e-12, so checks of
   femtofarad and femtocoulomb figures accepted any value. The strobe
   tests give explicit tolerances.

7.10 Slicer noise over budget
   The slicer's input-referred noise is 3.05 mV rms at tt, 4.03 at ss and
   2.61 at ff against 1.5 mV (slicer_noise bench, schematic), with an
   integration phase of about 8 ps at tt and an input common mode of
   0.57 V that limits how far the integrating nodes can swing. The input
   pair alone gives 2.17 mV at tt, the latch devices alone 1.51 mV. Three
   attempts were run on copies of the cell (the cell is unchanged):

   - 1 fF x cfac on each integrating node gave 2.61, 2.90 and 2.13 mV with
     every other slicer row met, at a cost of 5.9 ps of clock to output at
     ss (39.65 ps against 45).
   - nmos_rvt latch devices raised the noise to 5.47 mV at tt, probably
     because the input pair leaves saturation as the integrating nodes fall
     further (not checked).
   - A 4-fin tail gave 3.29 mV at tt, within the bench's 13% spread of the
     8-fin tail.

   Scaling the first attempt as 1/C puts the integrating nodes near 2.7 fF,
   so 1.5 mV at tt would need about 8.5 fF more, about 50 ps of clock to
   output at ss against 11 ps of margin. The other route, about four times
   the input pair and tail, roughly triples the slicer's clock load. The
   row stays open with these figures.

7.11 Slicer offset runs held to a 0.5 ps step
   The slicer bench's three offset runs (20 slicers, 16 cycles each) took
   about 5.3 CPU minutes a corner at a 0.5 ps largest step, against 4 in
   the plan. At 2 ps they gave the same raw and residual offsets for all
   20 seeds at tt, ss and ff (every printed figure identical), in 110, 126
   and 128 CPU s against 319, 357 and 318 (slicer bench under signoff sim,
   schematic, run side by side with other benches). The step control still
   takes fine steps through each decision. The bench and the model's offset
   search now run at 2 ps. The same change in the slicer noise bench moved
   its figure from 3.05 to 3.27 mV at tt for 20% less CPU, so that bench
   keeps 0.5 ps.

8. Deserialiser
---------------

8.1 Stage 2 capture on the margin limit
   The odd stage-1 outputs arrive one UI after the even ones, so a fast
   divider put the odd capture exactly a quarter window from its window's
   start. The divider's own 30 to 35 ps delay now places the stage-2 capture
   between the two windows' middles.

8.2 rck skewed the stage-2 clocks
   rck was first the stage-2 clock net itself; its 5.8 fF load gave a 29 ps
   edge and 11 to 15 ps of skew within the clock pair, a hold hazard. A
   separate output buffer (qout) now drives rck (pair skew 2.7 ps or less).

8.3 Operating point of a held divider state
   With the divider nodes held, some start states did not converge at ff.
   The bench starts with uic and sets both latches of each divider by .ic.

8.4 A failed run that printed a pass
   An early bench printed a passing margin on a failed run. A failed or
   incomplete run now prints 64 errors and a zero margin.

8.5 Slicer cells in the deserialiser bench
   The deserialiser bench took its inputs from two ideal sources that
   crossed half supply 30 or 45 ps after each clock edge. Both slicer cells
   now sample one PRBS7 stream through the pad's 25 ohm and 200 fF, with
   references from vref_dac at code 46, on the bench's clk_e and clk_o. A
   start without an operating point (uic), which set the dividers' states,
   left vref 8 to 29 mV low for several ns, because the mux devices' own
   nodes start at 0 V and the 240 fF decoupling recovers behind six series
   gates. Holding the divider nodes at the operating point still did not
   converge at ff in one state (8.3). Each run now starts from the free
   operating point and delays the data by 0, 2, 4 or 6 UI, which puts the
   data at each phase of both dividers. A run fails unless both vrefs hold
   their mean within half an LSB of their tap (0.16 mV or less at tt, ss
   and ff).

8.6 Fast slicer decisions set the stage margin
   The stage-1 capture sits near the end of its window, so an earlier
   slicer output leaves less margin. The 30 ps stand-in was slower than the
   slicer with 125 mV of input (21.9 ps at ss, 12.8 ps at ff), and the
   worst margin fell from 56.6 ps in the last CI run to 43.4 ps at ss and
   from 60.1 to 57.2 ps at ff. With 2 mV of input the slicer took 29.9 ps at ss and 16.6 ps at
   ff, and the margin was 51.2 and 61.1 ps. At tt the worst margin is
   52.0 ps against 66.7 ps before, with 16.5 and 21.5 ps of clock to
   output (des bench under signoff sim, schematic, the revision that adds
   these notes).

9. Lane
-------

9.1 The whole lane costs about 40 CPU minutes a corner
   About 1900 BSIM-CMG devices cost about 60 ms a time point, and the
   operating point alone took 95 s with 5300 iterations. The lane now
   starts from uic with gear integration and a 1 ps step, finds its codes
   from short runs of the blocks (the device and bus for the eye, the strobe
   path for the delay table) run side by side, and runs the whole lane once.

9.2 Eye width cut at the bit start
   The eye width search stopped at the ends of the phase grid, so an eye
   straddling the bit start read 0.25 UI where it was open for about 0.8 UI.
   The width is now searched up to one UI either side of the best instant,
   and a test observes one eye at several offsets within the UI.

9.3 Lane words garbled until the references settled
   The lane starts from uic, so vref (240 fF behind the ladder and the
   mux) and the dev_ref taps (500 fF and 1 pF behind 20 kohm) charged for
   several ns. The first words read all ones, the received stream began
   before the first bit sent, and the alignment found no slip (53 errors in
   113 bits at tt). Runs of the slicers and deserialiser alone on the
   recorded waveforms showed both blocks correct. The lane now solves the
   reference networks' operating point at its codes and starts those nodes
   there, and drops the first five received words (0 errors in 152 bits at
   every corner in the CI sign-off run).

9.4 Sampling offset at tt
   In the CI sign-off run of the first lane the lane sampled 12.8 ps from
   the eye centre at tt against 1.3 ps at ss and 2.4 ps at ff. The cause
   was the reference, not the strobe path: the eye was measured at its best
   phase, and at tt the eye's top is flat to 5 mV from -4 to +16 ps around
   the middle of the opening (181.5 to 186.2 mV in a 2 ps tt lane), so the
   best phase wandered 5 to 15 ps after the middle. Measured against the
   middle of the opening the clocks were -0.36 ps off, and the strobe
   path's delay in the whole lane differs from the search run's by only
   -0.2 to +0.9 ps. The eye centre is now the middle of the opening at the
   eye's centre level, both for the delay code and for the figures, and each
   slicer's offset and margin are printed at its own clock crossings.

9.5 Bit 0 lost while the delay line took its code
   The clock intervals were 155, 236 and 167 ps around 0.96 ns while the
   delay line loaded its code, which cost 1 error in 159 bits (tt). The
   check starts at the first bit after both clocks are steady within 3 ps.

9.6 Power-up counted as a code load
   The first strobe search at tt saw 8 load changes for 7 loads. Control
   changes before the first ld toggle are ignored.

9.7 No clean edge at two or three cycles a code
   The receiver-to-clock path is up to 2.3 strobe periods, so a code held
   for two or three cycles gave no edge clear of the change (tt). The
   lane's strobe search holds each code four cycles with a 10 ps guard.

9.8 Strobe search stopped at a larger step
   The strobe search stopped with timestep too small at node c0 with gear
   at 3 ps (tt) and 2 ps (ff), and at a strobe bus node with trap at 2 ps
   (ff). It runs gear at 1 ps.

9.9 A larger lane step lowered the eye
   Gear at a 3 ps largest step gave an eye 3.06 mV lower than gear at 1 ps
   at tt with the same codes. Trap at 2.5 ps gave 0.73 mV lower at tt and
   0.28 mV at ss with the same bits, and runs in about 9 CPU minutes.

9.10 Trap at 2.5 ps stopped at ff
   At ff the trap 2.5 ps lane stopped with timestep too small at the
   predriver's pull-up node at 0.569 ns, and ngspice retried the failed
   transient at every resume point. The bench reads the abort from the log
   and stops the run at once, then reruns at the 1 ps reference step
   (16.3 CPU minutes of lane). Trap at 2 ps runs through at ff and gave the
   same bits over 140 and an eye 0.04 mV lower than the 1 ps reference
   (9.0 CPU minutes), so ff uses it.

9.11 Received words framed differently between runs
   The deserialiser's dividers start in either phase, so the received
   words of two runs of one lane differ in framing. The step check compares
   decisions per bit sent.

9.12 The lane at ff over 15 CPU minutes
   The ff lane took 17.7 CPU minutes under signoff sim (4.1 for the swing
   code, the two searches and the references, the rest for the 166-bit
   lane), and 17.5 under the CI run's load, against 15. On the lane's first
   2.5 ns at ff, device evaluation is 89% of the run: about 1425 BSIM-CMG
   devices at about 15 us an evaluation, four Newton iterations a time
   point, with the 2 ps ceiling setting most time points. Three attempts
   on that 2.5 ns deck:

   - trap at 2.5 ps, with ngspice's xmu at 0.5, 0.49 and 0.45: each stops
     with timestep too small by 0.57 ns (a serialiser latch node, then bus
     nodes);
   - gear at 2 ps and at 2.5 ps: both stop by 0.88 ns at bus nodes;
   - looser tolerances at trap 2 ps: reltol 2e-3 saved 3% of the
     iterations, vntol 1e-5 with abstol 1e-10 none, trtol 14 none.

   Keeping only the written vectors (save) cut the lane's memory to a
   third and its CPU by 4%, and is kept. In the next two CI runs the ff
   lane took 16.6 and 15.5 CPU minutes (tt 13.9 and 12.9, ss 13.0 and
   12.7); it stays over its budget and is listed in signoff/pending
   (lane_cpu_ff).

9.13 Thresholds still settling during the checked bits
   The lane started from uic with only vref_e, vref_o and the three dev_ref
   taps set to their DC levels, so every node inside vref_dac (the ladder's
   taps, the mux trees and the code complements) started at 0 V and took
   charge from the taps' decoupling. In the lane bench at tt on the
   revision before this change (signoff sim, schematic), vref_e was
   12.7 mV and vref_o 22.8 mV below their levels at the end of the run at
   the first checked bit, each averaged over one clock period, and in the
   ss lane of the CI sign-off run vref_o was 17.6 mV low at the first
   checked crossing and settled only at 12 ns. The lane's transient now
   starts from the deck's own operating point at its sources' values at
   time zero (no uic, no .ic), so every node starts settled, the
   references' inner nodes and the bus's dielectric branches included. The
   bench prints each vref's distance as vref_start_mv, and the own row
   lane_vref_start holds it within 1.58 mV, half an LSB at 0.665 V. On the
   tt lane deck the operating point converges by dynamic gmin stepping
   after singular-matrix warnings at unbiased internal drain nodes, in 1164
   iterations and about 25 CPU s (the deck alone, one run).

   At ff the lane's operating point found no solution at first, on the
   trained codes of the ff run: with KLU (dynamic gmin, true gmin and source
   stepping all failed, "trouble with node ck1g6"), with the default solver
   (173 CPU s), with KLU, rshunt = 1e12 and noopiter (83 CPU s), and with
   KLU, itl1 = 500, gminsteps = 100 and srcsteps = 100 (1 CPU s). Starting
   from uic with every named node of the reference networks set from their
   own operating point (205 nodes) did not help: on vref_dac alone, so
   started, vref_e fell 25 mV and vref_o 47 mV within 0.3 ns at ff, the same
   as in the whole lane, because the devices' internal drain and source
   nodes start at 0 V (ngspice ignores .ic on them) and take charge from the
   taps through the mux trees. In the lane bench at ff so started,
   vref_start_mv was -18.6 and -35.2 mV. The ff lane now starts from its
   own operating point too, with a 10 Gohm shunt on every node (9.16). A
   lane whose operating point still fails starts from uic with those 205
   nodes set, and its vref_start figure shows what is left.

   In the lane bench runs of the revision that made the lane start from its
   operating point (signoff sim, schematic, two benches side by side on two
   cores) vref_start_mv was -0.36 and +0.24 mV (even, odd) at tt and -0.27
   and +0.24 mV at ss. The bench took 13.5, 12.9 and 18.5 CPU minutes at tt,
   ss and ff (/usr/bin/time over signoff sim), against 13.5 at tt for the
   revision before that change on the same machine and 13.8 and 19.6 at ss
   and ff in the CI sign-off run. The operating point and the slicer noise's
   short run each add about 25 CPU s at tt, within the run-to-run spread of
   the lane's own transient. The ff figures from its own operating point are
   in 9.16.

9.14 The lane's top-level nets carried no wire load
   The nets that the lane bench builds between its blocks (the slicer
   outputs, the strobe pair after the receiver, the delay line's outputs,
   the clocks, the vrefs, the deserialiser's outputs and the serialiser's
   inputs and outputs) had no wire load. Every net of the deck that reaches
   a block of the lane now carries 0.15 fF x cfac (39 nets), found from the
   deck's instance lines so that a new net cannot be missed, and the model's
   step deck does the same. The supplies, the bench's channels and its
   source nodes carry none.

9.15 The lane ran on codes from a stopped training
   The lane bench printed training_locked and went on to the transistor
   lane whatever the sequence left. The own row lane_training_locked now
   holds it at 1 at every corner, and training_stop_step prints the step in
   STATUS bits 6:4 (0 when no step stopped it, -1 when the logic gave no
   STATUS). In the ss run of the revision that adds the slicer's measured
   noise to the model (11.8), the logic stopped at step 2 (STATUS 0x20,
   no time-out), and the transistor lane on the codes it left (vref 54 and
   29, delay 70) sampled 20.9 and 21.0 ps late with a smallest margin of
   29.25 mV, against 6 ps and 37.5 mV, with no bit error in 137 bits (lane
   bench, ss, schematic). On that run's ss model the logic alone (benches/
   train.py) locked with 1.5 and 3.0 mV of slicer noise (codes 63, 29, 52
   and 63, 27, 52) and stopped at step 2 with 4.03 mV (the slicer_noise
   bench's ss figure) and 4.10 mV. The even slicer there carries the worst
   offset (-59.07 mV) and needs a vref above the top tap. The cause lay in
   vref_track's seek at a noisy interval edge and is mended (10.16); the
   lane at ss then locked and met its rows (10.17).

9.16 The lane's operating point at ff
   At ff every PWL source of the lane deck is at a rail at t = 0. The bench
   clocks are low until their first edge at 187.5 ps, each data word and the
   ld pin are at a rail, and the aggressor and strobe currents are 0 or
   6.25 mA. So no clock sits at mid-rail as in the ser deck of 16.2. The
   solver's last solution held NaN at every node, so the node it named
   (ck1g6) says nothing of the cause. The operating point of the
   strobe path alone (the strobe pair on its bus, strobe_rx, strobe_dly and
   clk_dist) failed in the same way at ff, also with all its 172 named
   nodes held by .ic, and converged with the ff corner at 25 C instead of
   -20 C. The cause is the cold devices, whose leakage leaves internal nodes
   close to floating. ngspice reported singular matrices at the internal
   drains of the delay stages' load devices and at chain nodes such as
   xdly.e6. These further attempts, all with KLU, did not converge. The
   first three ran on an ff lane deck built with nearby codes (vref 62 and
   30, delay 70, no slicer mismatch), the rest on the ff run's own deck:

   - ngspice's transient operating point after the failed gmin and source
     steps (100 ns step to 10 us): timestep too small (803 CPU s);
   - that transient alone from 0 V with the supplies ramped over 1 ns
     (10 ns step to 1 us): no result after 352 CPU s, stopped;
   - the same without the ramp: timestep too small at once (8 CPU s);
   - a .nodeset of all 2580 named nodes, taken from a 150 ps uic run with
     the reference networks at their own operating point: gmin and source
     stepping failed;
   - all those nodes held by .ic (no uic): dynamic gmin stepping failed,
     stopped;
   - rshunt = 1e11 and 3e11: no convergence (86 and 90 CPU s).

   rshunt = 1e9 converged (38 CPU s) and put vref_e and vref_o 0.53 and
   0.92 mV below the reference networks' own operating point. rshunt = 1e10
   converged in 28 CPU s with vref_e and vref_o 0.05 and 0.09 mV below it,
   so the ff lane runs with a 10 Gohm shunt on every node. On the first
   2.5 ns of the ff lane from uic the shunt moved dq_rx by at most 1.7 uV,
   the clock crossings by 0.0003 ps and the vrefs by at most 0.04 and
   0.07 mV (243 against 229 CPU s, one run each). The tt and ss decks are
   unchanged.

   In the lane bench at ff on this revision (signoff sim, schematic, beside
   other benches) the lane started from its operating point, and
   vref_start_mv was -0.485 and +0.403 mV (even, odd), so lane_vref_start
   is met at every corner. The codes were those of the run from uic just
   before this change (swing 52, vref 62 and 29, delay 76). Against that
   run it checked 139 bits with no error (141, no error), with the same eye
   of 244.57 mV and 0.906 UI, sample offsets of -0.67 and -0.76 ps (-0.70
   and -0.73), an eye_height_error_pct of 5.05 (5.05), model_offset_error_ps
   of 0.15 and 0.21 (0.18 and 0.17) and 0.3161 pJ a bit (0.3166). The
   smallest sample margins rose to 119.86 and 119.11 mV (109.73 and
   92.51), because the thresholds no longer start tens of mV low. The bench
   took 25.2 CPU minutes (lane 19.3) against 20.7 (lane 15.8) for the run
   from uic (/usr/bin/time over signoff sim). The machine was busier for
   the second run: its unchanged parts, the characterisation and the
   training, took 1.21 times as long, and the lane 1.22 times. The change's
   own cost is the operating point, about 0.5 CPU minutes on the deck
   alone, and the shunt's transient cost is not resolved by these runs.
   lane_cpu_ff stays open.

9.17 The ff operating point on the CI run's codes
   In the first CI sign-off run of this revision the ff training found
   delay 77 (76 in the run of 9.16), and the lane's operating point with
   the 10 Gohm shunt failed on that deck, so the lane ran from uic with
   the reference networks' levels and vref_e and vref_o started 18.56 and
   35.09 mV low (lane_vref_start missed at ff; met at tt and ss). On that
   deck, with the lane's .ic lines taken out and an .op in place of the
   transient, a 1 Gohm shunt failed (DC solution failed, 74 CPU s), and a
   3 Gohm shunt, a 10 Gohm shunt with gmin at 1e-10, and a 10 Gohm shunt
   with itl1 = 1000 and 200 gmin and source steps each failed gmin and
   source stepping; their transient operating points were stopped after a
   few minutes. The shunted operating point thus converges on some ff
   codes and not on others, and the row stays open (signoff/pending).

10. Logic
---------

10.1 A search skipped after its start pulse
   eye_train read the slicers' done flags in the same cycle as the seek
   pulse took effect, so the first coarse delay and the whole fine step
   were skipped and training stopped with STATUS 0x40 (logic bench on the
   synthetic tt model, and the link test). A wait state now follows every
   seek, retrack, step and centre pulse.

10.2 The delay mover ran on after an abort
   A step time-out aborted the mover for one cycle, which it saw only in
   its step state, so an abort during load or settle was missed and the
   code moved on by up to 18 steps after STATUS showed the time-out (logic
   bench, time-out cases of steps 2 and 3). The abort is now held until the
   current step has settled.

10.3 A free-running word between the static zeros and the seed
   Switching the device's pattern at the command edge sent one word of
   free-running PRBS ahead of the seed word, which could let alignment pass
   at a wrong slip. The source now switches on the same cycle as the
   restart, and every lane's seed makes its first bit a 1.

10.4 Bit-level loops slow in Icarus
   Per-bit loops in prbs_gen and prbs_check ran about 30 times slower than
   whole-vector logic (eight generators took 16 s for 8,000 words). Both
   are whole-vector logic now, about 0.5 ms a word for ctl_top with PRBS
   flowing.

10.5 Temporaries in a reset flip-flop block
   Local temporaries inside an asynchronously reset always_ff gave 88
   read_slang warnings. The function moved to a continuous assignment.

10.6 Package constants in a generate port
   Icarus turned package constants used in a generate block's port
   expression into implicit nets. The values are computed outside the
   generate.

10.7 Instance named checker
   checker is a SystemVerilog keyword. The instance was renamed.

10.8 Switch index set with its toggle
   The word index at which the device switches pattern was written in the
   same cycle as its sideband toggle, so it had no bundled-data margin. It
   is now set one cycle before.

11. Lane model
--------------

11.1 Drift from a cold start
   Started from zero node voltages, the bus's dielectric branches took
   several ns to charge, so dq_rx crept 20 mV over the first 24 bits and a
   repeated step differed from the first by 12 mV (model bench, tt). The
   characterisation starts from its operating point, the level holds at
   VDDQ, and the repeat error is 2.1 mV.

11.2 Crosstalk taken for the data's arrival
   The aggressor steps were placed ahead of the victim's first edge to save
   a transient, and the arrival detector found them at 0 ps. The measured
   aggressor responses are subtracted before the data steps are extracted.

11.3 Each window's end bent by the next edge
   The next edge moves the pad 10 to 20 ps before its 1% arrival, which
   bent every tail by about 2 mV. The last half UI of each window is
   dropped and the tail carried on along its fitted exponential.

11.4 Long tails on the bus
   A response is still about 8 mV short of its DC level 12 UI after the
   edge. Each response is measured over 8 UI, extended to 16 UI along its
   exponential, then blended onto the DC swing; the blend is printed as
   model_tail_adjust_mv (4.4 to 5.0 mV at tt, ss and ff).

11.5 Full strobe delay table too costly for the model
   All 128 codes ran past 8.7 CPU minutes in the strobe table alone. The
   model takes nine codes (every 16th and 127) and interpolates; against
   the strobe bench's 128-code table at tt the error is at most 0.50 ps
   (0.23 ps rms) and the range agrees within 0.03 ps.

11.6 Step transient slow on the bus
   The step transient cost 3.75 CPU s a UI with the default solver, and
   1.87 s with KLU. Runs of two and three bits reuse the response after a
   run of four; on the earlier bus they agreed within 3 mV.

11.7 Slicer offset search too costly for the model
   The slicer bench's 20-seed search cost 262 CPU s. The model simulates
   only the seed with the largest threshold difference (about 15 s), which
   gives the same -59.1 mV.

11.8 The model's slicer noise was a typed budget
   The model trained with the 1.5 mV budget as the slicer's input noise,
   while the slicer_noise bench measures 2.6 to 4.0 mV, because that
   bench's run (a coarse and a fine seeded transient, 264 decisions, about
   3.5 CPU minutes) would repeat in seven characterisations of a CI run. The
   characterisation now takes the noise from a short run of the same bench
   at its corner: the same device noise tables, pilot, deck and seeded
   noise sources, but one transient of 48 decisions (and two warm-up
   cycles) at 0.5, 1.0 and 1.5 times a 3 mV prior either side of zero, and
   the same maximum-likelihood fit. Its standard error comes from the fit's
   Fisher information and is printed with it (slicer_noise_error_mv). The
   noise enters the model only as n in each decision
   d = [v(ts) + n > vref + vos]. The printed eyes at 1e-12 keep the assumed
   3 mV rms and 0.8 ps rms. The drift points carry the corner's figure.
   The short run took 25 to 38 CPU s in trial runs of 48 decisions on
   this machine, against about 3.5 CPU minutes for the bench (at tt the lane
   bench's block runs grew from 160.4 to 184.4 CPU s), and its figures
   stand against the bench's as follows (short run: lane bench runs of this revision under
   signoff sim; bench: the CI sign-off run; both schematic).

   ======  ===========================  ====================
   corner  short run, 48 decisions      slicer_noise bench
   ======  ===========================  ====================
   tt      4.11 mV, error 1.11 mV       3.05 mV (264)
   ss      4.10 mV, error 1.12 mV       4.03 mV (264)
   ff      4.04 mV, error 1.07 mV       2.61 mV (264)
   ======  ===========================  ====================

   The three short runs use the same seed, so their noise sequences are
   alike and their errors are not independent. The tt and ff figures lie
   0.95 and 1.3 of their standard errors above the bench's.

11.9 A short run that nearly separates fits a small sigma
   The short run first placed its inputs at 1 and 2 times the prior either
   side of zero, and gave 2.13, 4.01 and 3.05 mV at tt, ss and ff (one run
   each, same seed). Fits of simulated decisions showed the cause of a
   wide spread: at 2 times the prior nearly every decision is right, so a
   48-decision run often almost separates and its fitted sigma collapses.
   Of 400 simulated runs with a true sigma of 3 mV, 13% fitted less than
   half of it, and 35% at 2.5 mV. Six levels no further out than 1.5 times
   the prior bring this to 1.2% and 2.2% (400 runs each), with the median
   within 4% of the true sigma and the spread between the 16th and 84th
   percentiles within 3% of the stated error at 3 mV. A unit test holds
   these at 2.5 and 4 mV.

11.10 The model and drift scripts imported each other
   benches/model.py imported benches/drift.py for the drift case, and
   drift.py imported model.py back for the characterisation, its readers
   and the side-by-side runner. The characterisation and those helpers
   moved to benches/blocks.py, which both import, so the bench scripts form
   a tree (model imports blocks, drift and lane; drift imports blocks). A
   unit test reads every bench script's imports and fails on a cycle.

10.9 Slip wrap leaves a lane a word behind
   Each lane picks its lowest passing bit slip on its own while the word
   index is shared, so a lane whose slip wraps past 15 lands one word
   behind the others. This shows only with the whole-bit lane skews that
   the logic bench adds to reach all 16 slips; those runs accept and report
   a one-word lag per lane, and the nominal byte requires exact framing.
   Per-bit deskew is later work.

10.10 Logic bench over its CPU budget
   One training on the model is about 25,000 words, at about 0.6 ms a word
   in Icarus and 0.6 ms in Python with the lane model, so the bench's
   eight trainings take about 5.5 CPU minutes against 3. Fewer trainings or
   faster RTL simulation would be needed to meet it.

10.11 Vref set by the range rule did not follow drift
   On the tt lane model every slicer's passing vref interval reaches code
   63, so the range rule sets every vref (code 46 plus the offset measured
   against the static low level). The rule ran only in training, and
   retracks held these slicers out of recentring, so after the logic
   bench's supply step (+10 ps, -10 mV) and two retracks every code was
   still 46 or 47 against eye centres near 39. When the rule loads a code
   it now records the code's distance above the slicer's lower window edge,
   and a retrack moves the code one step at a time toward the re-measured
   lower edge plus that distance, falling back to the interval's centre if
   that point leaves the interval. The codes then move from 46 to 42 to 44
   against centres of 39 to 40, within the case's tolerance of two codes
   or an eighth of the eye height (logic bench, 16 of 16 cases).

10.12 A restart after a step-6 time-out trained on no words
   A retrack burst whose sideband transfer timed out (STATUS 0xe0) left
   the receive side framing user words, where its checkers do not count.
   START from IDLE went straight to step 1, so steps 2 to 4 measured
   windows of 0 words, every slicer passed every point, and the codes
   came out as delay 63 and vref 38 whatever the lane did. The logic bench
   case restart_after_timeout, run once on the unchanged RTL after a
   byte trained with opposite offsets, ended with STATUS 0x50 (alignment
   failed in step 5) and no lane trained. Every START now first switches
   the receive side to training words at an index agreed with the device,
   as a START from RUN already did, and a count window that saw no word
   fails the operation that asked for it, so the step stops with its
   number in STATUS. A first version failed each slicer's pass instead;
   in a generic Yosys synthesis of ctl_top (synth -flatten) it took 25,418
   cells against 25,064 before, where the check at the one call that
   waits for a window takes 25,090, with no added flip-flop. With the
   window check alone on a copy (START unchanged) the restart stopped in
   step 2 with STATUS 0x20 instead of training on nothing. The case now
   trains every lane to the model's centres with error-free user words
   (logic bench, tt model, at this revision). The case lets the held
   sideband transfer end before it writes START. A START while a transfer
   is still held has its own request dropped and takes the held reply,
   which this change does not address.

10.13 Mutants of the count crossing and of the step-6 time-out
   Two mutants of the RTL were each applied to a copy and run once
   against the nominal run of the logic bench (tt model). The one that
   takes the error counts in the cycle after meas_run falls, while the
   receive side still counts, passed error_bursts and is caught by
   window_edges, whose errors fill the first and the last words of a
   window: ERR_COUNT summed to 752 against 776 counted from the bytes that
   entered the checkers. The one without a step-6 time-out is caught by
   timeout_step6, where training never stopped while the sideband was
   held, and restart_after_timeout then had nothing to restart from.

10.14 The worst slicer seed past the top of the ladder at ss
   The ss byte case runs on the ss characterisation (its eye of 152.0 mV
   closed by a slow tail to 72.8 mV, the ss row's height) with seeded
   offsets and the slicer bench's worst seed on lane 0 (-59.07 mV on the
   even slicer, +59.07 mV on the odd). The even slicer's passing interval
   runs from code 56 to a virtual 75, so its centre (65.5) lies past code
   63. The range rule set code 63, the nearest code there is, and the
   case missed on a tolerance of 2.4 codes from the centre. The case now
   measures a vref against its centre limited to codes 0 to 63 and prints
   the slicers whose centre lies past the ladder. Lane 0 ran error-free
   over 8,608 bits at codes 63 and 28 (logic bench, ss model, at this
   revision). A copy of the case run once on the ss characterisation
   without the tail (152.0 mV) also trained every lane error-free, with
   delay 51 in 27..76 and the even slicer at code 63 in 44..87. A wider
   vref range or a coarse trim in the slicer would centre such a slicer.

10.15 Slips left out by the ss byte
   The bit-slip case takes lanes 0 to 7 bits late from the tt byte and
   lanes 8 to 15 bits late from the ss byte. On the ss characterisation
   the trained delay window has a bit lag of 1 where the tt window has 2,
   so the two runs found slips 2 to 9 and 9 to 15 and 0, and slip 1 was
   never taken. The ss byte's lane skews now add the difference of the
   two models' bit lags at the middle of their widest delay windows (9 to
   16 bits on these files).

10.16 A noisy interval edge ended the coarse vref search
   On the lane bench's ss model with the slicer's simulated noise
   (4.10 mV rms, 11.8) and the worst seed on every lane (-59.07 mV on the
   even slicer, +59.07 mV on the odd), step 2 stopped when one even slicer
   had no interval at any of the four coarse delays. Code 46 lies outside
   that slicer's interval, so its seek meets the interval at the lower
   edge. With 4.1 mV of noise against a 3.17 mV vref step, a code near the
   edge passes a 64-word count window only part of the time, and the
   search counts the code it found again at the start of each edge search.
   A failed second count there, with the interval still one code wide,
   ended the search with no interval. A trace of benches/train.py on the
   RTL before the restart change of 10.12 (seed 1, STATUS 0x20) showed the
   even slicer of lane 4 find codes 56, 46 and 49 at delays 34, 52 and 70
   and lose each of them to one failed count, while no code passed at
   delay 16. On the RTL with the restart change the stop depends on the
   noise draws: in the coarse step alone, 10 of 30 bench seeds stopped, each
   on an even slicer, and seed 1 passed (Icarus, this model). With 1.5 mV
   the edge is about one code wide and the search rarely met it.

   A failed second count at the code the seek found, while the interval
   holds that code alone, now drops the code and continues the seek with
   its next code. A code still enters an interval only through the same
   counts as before, every seek ends within the 64 codes plus one count
   for each dropped code, and a retrack, which re-measures known edges,
   still fails when its first count fails. In a generic Yosys synthesis
   of ctl_top (synth -flatten) the change takes 24,874 cells against
   25,090 before, and one flip-flop more, since the 16 tracks' seek flags
   are equal and merge. With this change none of the
   same 30 seeds stopped in the coarse step. The logic bench case
   noise_ss_byte (seed 16, one of the ten) locks with every lane centred
   and error-free over 5,712 bits (delay 52 in 31..76, the even slicers at
   code 63 with centres 65 to 66.5 past the ladder), where a copy of the
   RTL before the change stopped with STATUS 0x20. The direct test of
   vref_track (test_track.py) fails three of its six cases on that copy.

10.17 The ss lane on the codes of a training that locks
   With the search of 10.16, the lane bench at ss (schematic, this
   revision) trained on its own model to STATUS 0x03 (training_stop_step
   0) with swing 206, vref 63 and 28 and delay 52. The transistor lane on
   these codes made no bit error in 137 bits, with an eye of 171.1 mV and
   0.797 UI. The even slicer sampled 1.22 ps late with a smallest margin
   of 74.34 mV, the odd slicer 1.11 ps late with 78.44 mV, against 6 ps
   and 37.5 mV, and the vrefs at the first checked bit were -0.277 and
   +0.226 mV from their settled levels. The model's sampling offset was
   within 1.16 ps of the lane's. The run took 15.8 CPU minutes (training
   1.0, lane 10.3). The tt and ff lanes were not run again at this
   revision.

10.18 A count-window case tied to one model's latency
   After the parameter files were remade with the new legs, the wire
   loads and the slicer's measured noise, the logic bench failed one case
   (signoff sim logic at tt, model): window_edges saw no error in the
   first counted word. Its first error band began when meas_run rose and
   lasted 8 words, but on the new tt model the count opened one word
   before the first flipped word reached the checker (counted cycles 994
   to 1131, the band's errors at 996 to 1013). A first repair flipped
   every word from the scan request on; the case then passed, but the
   flips also reached words of the scan's entry, so the user words
   delivered after it differed from those sent and retrack_traffic and
   supply_step failed, which the CI sign-off run of this revision showed
   (logic bench failures 2). A second repair flipped only the words sent
   while user words were held, with the same result. The band now starts
   while eye_train's measurement settles (its MEAS_SETTLE and MEAS_QUIET
   states), only a window that opens after the request counts, and every
   flip is cleared when the case ends. With it the nominal cases all
   passed on the new tt file (window_edges with errors in the first and
   the last counted words, retrack_traffic with 1,614 user words intact,
   supply_step with 1,065). The mutant that reads the counts one cycle
   late was not rerun after this change; the closing band that caught it
   is unchanged.

12. Run time
------------

12.1 The strobe sweep cannot hold a code for one cycle
   The strobe bench's sweep (about 13 of its 13 to 15 CPU minutes a
   corner in the two CI runs of this change) holds each code for two
   strobe cycles on the way up. Its tt run under signoff sim (schematic;
   26,444 time points over 47.5 ns, about 28 ms each, the 2 ps ceiling
   setting most of them) was read back to ask whether one cycle would do:
   with one cycle, no code at tt leaves an edge 55 ps clear of its load
   changes on both phases, 8 of 126 do at 30 ps and 39 at 20 ps, because
   the load windows are up to 34 ps wide and the edge meets the changed
   stage at a phase fixed by the code's column. A 4 ps ceiling cut the
   CPU by a third but moved every delay by +1.25 ps on average and the
   smallest step from 0.375 to 0.162 ps, and a 6 ps ceiling stopped with
   timestep too small at 2.9 ns. The sweep is unchanged and stands in
   signoff/pending (strobe_cpu).

12.2 Whole run at its CPU line
   Three changes brought the CI run from 203 to 180.6 CPU minutes and from
   32.3 to 27.0 minutes: the slicer bench's 2 ps step (7.11), the logic
   bench's tests in three processes (fault phase 4.9 to 2.6 minutes on the
   clock), and keeping only the written vectors in the lane and strobe
   decks (9.12). Tried and not kept, each against the same bench at tt:
   KLU in the deserialiser, slicer_tcq, slicer and slicer noise decks
   (0 to 8% less CPU, and the noise figure moved from 3.05 to 3.38 mV), and
   a 2 ps step in the slicer noise bench (20% less, figure to 3.27 mV). A
   2 ps step in the emphasis bench's leg decks as well as its lane decks
   read the legs' static current as 1.86 against 0.54 uA, so only the lane
   decks took it (6.16). That run stayed 0.6 CPU minutes over 180, with the
   strobe bench (43 CPU minutes against 9 planned) and the lane (43.5
   against 45, ff 16.6 against 15) the largest parts. With the emphasis
   bench's lane decks at 2 ps (6.16) added, the next CI run took 156.1 CPU
   minutes and 23.3 minutes; its other benches ran the same decks as the
   run before and took from 14% less to half as long, so about 20 of the
   24.5 CPU minutes saved came from the machine's load, not from the
   change, and the margin under 180 is smaller than the run shows.

12.3 The strobe sweep at 3 ps
   The lane bench and the model bench's drift case added about 22 CPU
   minutes at the three corners, and the model fault reruns the model
   bench at tt, so the strobe bench's sweep was moved from a 2 ps to a 3 ps
   ceiling, a smaller change than the 4 ps of 12.1. Against the CI run of
   3ca1607 at 2 ps (strobe bench under signoff sim, schematic, one run a
   corner): the largest step 1.763, 1.695 and 1.718 ps against 1.660,
   1.684 and 1.542 ps at tt, ss and ff, the smallest 0.384, 0.235 and
   0.389 against 0.375, 0.268 and 0.420 ps, the range 126.28, 137.69 and
   123.62 against 126.51, 137.91 and 123.92 ps, the insertion delay about
   0.6 ps longer, with 22,190 time points against 26,444. The comparator
   fault's row moved to a typical own row (swing_typical), so that fault
   reruns one driver run instead of three.

12.4 Whole run with the lane on the logic's codes and the drift case
   The first CI run with the lane bench on the model's script, the drift
   case and the model fault (revision whose commit begins "One side-by-side
   runner") took 201.5 CPU minutes and 29.2 minutes, although its fault
   phase stopped early (14.2). The model and lane benches then ran their
   own decks side by side (the strobe table, the offset search and the step
   transient, and up to three drift points of two decks each), so up to 13
   processes ran on 8 cores, and the small benches took up to twice their
   CPU of the run of 3ca1607 (ser 6.6 against 3.3 CPU minutes over the three
   corners). The benches now run their own decks side by side only on
   cores that the machine leaves idle (os.getloadavg against the core
   count), which changes no figure: the next CI run (revision whose commit
   begins "Fallback log lines name the run") gave the same values.csv and
   took 191.2 CPU minutes and 29.5 minutes, main phase 23.3 and fault phase
   4.5, with the model fault's run complete. Recorded attempts against the
   180 CPU minutes: the strobe sweep at 3 ps (12.3), the model's strobe table
   at three codes with the step transient beside it (13.4), the comparator
   fault on a typical row (12.3) and the idle-core rule above. The lane
   bench (47.1 CPU minutes over three corners, the ff lane at a 1.5 ps
   ceiling 15.2 of its 19.6), the model bench with its drift case (32.4, and
   about 12 again in the fault phase) and the strobe bench (33.5) are the
   largest parts, and the run stays 11.2 CPU minutes over 180
   (signoff/pending, ci_cpu).

12.5 Price of each bench and of the work that follows
   The first table gives each bench's CPU minutes a corner in the CI run of
   the revision whose commit begins "Fallback log lines name the run"
   (191.2 CPU minutes, 29.5 minutes on 8 cores), as the datasheet's run-time
   table gives them. The benches' own figures add to 173.9 CPU minutes in
   the main phase, and the fault phase took about 12 (model bench at tt),
   up to 6.3 (logic bench, three processes for 2.1 minutes) and 1.2 (driver
   bench at tt).

   ============  =====  =====  =====  =====
   bench         tt     ss     ff     all
   ============  =====  =====  =====  =====
   lane          13.7   13.8   19.6   47.1
   model         12.2   9.8    10.4   32.4
   strobe        11.4   10.0   12.1   33.5
   des           3.6    3.3    3.6    10.5
   slicer_noise  3.6    3.5    3.3    10.4
   emphasis      3.2    2.4    2.3    7.9
   slicer        2.0    2.0    2.0    6.0
   ser           1.7    1.8    2.1    5.6
   driver        1.7    1.8    1.9    5.4
   vref          1.3    1.7    2.1    5.1
   slicer_tcq    1.2    1.4    1.1    3.7
   logic         6.1                  6.1
   channel       0.2                  0.2
   ============  =====  =====  =====  =====

   The second table prices each change that is made or planned. Measured
   figures are user plus system time of `signoff sim` under /usr/bin/time,
   one corner a run, on a machine shared by about nine runnable processes
   on 8 cores. The des bench as it stood took 4.5 CPU minutes at tt there
   against 3.6 in the CI run, so measured figures may read up to a quarter
   high. Rows marked estimate are to be replaced by their benches' measured
   figures.

   ==================================  ================================  =======
   change                              basis                             CPU min
   ==================================  ================================  =======
   des on slicer cells and vref_dac    measured, 11.1, 9.1 to 11.7 and   +22
                                       11.8 to 12.9 a corner against
                                       3.6, 3.3 and 3.6
   driver with both leg cells          measured, 1.3, 2.1 and 1.9 a      0
                                       corner against 1.7, 1.8 and 1.9
   vref deck under KLU                 measured side by side, 31% less   -1.6
                                       at tt (12.7)
   leg trip-level bench                estimate, about 2 a corner        +6
   model's own slicer noise            estimate, one 3.5-minute          +14
                                       transient a corner, and the
                                       model fault at tt
   new logic cases                     estimate, four more trainings     +6
                                       at 0.76 each, bench and fault
   doubled-wire lane at ss             estimate, one more lane run       +14
   logic stock flow                    estimate                          +20
   ==================================  ================================  =======

   With these the run comes to about 270 CPU minutes against 180, and on
   8 cores it cannot finish within 30 minutes, since a fully packed run
   needs its CPU over 8. Scaled by the des bench's own before-run, its rise
   would be about 16 CPU minutes in the CI run. It is the price of the
   slicer cells and the vref_dac (528 more devices, more than half of the
   deck), and to a small part of an operating point at each of its four
   runs (8.5), about 10 of each run's 135 to 172 CPU s at ss. KLU with
   the operating point started at gmin stepping (noopiter) gave the same
   figures in that deck but no saving: one run at ss took 156.2 CPU s
   against 156.0 s without, side by side, so the deck keeps the defaults.
   Both slicers on one vref_ladder tap without the muxes took 55% less CPU
   in one run at ss (77.8 against 171.8 s, side by side) and gave the same
   figures with 125 mV of input (margin 43.42 against 43.39 ps), but with
   2 mV it made 29 bit errors and an 8.2 ps margin, since each slicer's
   kick lands on a tap without decoupling. It was not kept.

12.6 The strobe sweep, device by device and step by step
   The strobe bench at tt took 9.8 CPU minutes under signoff sim on the
   revision that adds these notes, with the CI run's figures (largest step
   1.763 ps, smallest 0.384 ps, range 126.28 ps, skew 0.275 ps, no lost or
   added edge, lane load 1.295 fF). Its sweep deck took 518 of the 586 CPU
   s, the tail deck 43, and the lane_load and receiver decks 10 and 11. The
   sweep holds about 640 devices: 320 in the 32 delay stages, 132 in the
   decoder, 64 in the code synchroniser, 56 in the seven code latches, 30
   in the receiver, 16 in the clock drivers and 16 in the divider that the
   glitch row counts. Each either sets a delay or loads the codes as the
   logic does, which the glitch row needs on the way up and down, so none
   can leave the deck without a source in its place. Of the sweep's 22,191
   time steps 12,620 sit at the 3 ps ceiling and 9,572 are shorter, and
   7,562 of those start within 10 ps after a corner of a source's ramp
   (1,205 on each strobe source, 948 on the code pins and ld together). The
   way down (32 codes at one cycle, about a tenth of the run) serves the
   glitch row, which counts edges while the code steps either way. No
   change was made.

12.7 The vref deck under KLU
   The vref deck ran at tt in 60.6 CPU s with KLU against 87.6 s without,
   the two side by side (55.1 against 87.7 s in an earlier pair), and every
   figure stayed within 2e-6 LSB (INL 0.001468 against 0.001470 LSB, ladder
   66.670 uA, settling 8.1245 ns). At ss and ff it gave the CI run's
   figures as the datasheet rounds them (INL 0.075 and 0.001 LSB, 55.1 and
   82.4 uA, 12.5 and 5.2 ns) in 67.6 and 92.1 CPU s against 1.7 and 2.1 CPU
   minutes in that run. The deck now runs under KLU.

12.8 Order of the benches and the wall time
   signoff's help gives no order and no worker count for `signoff run`, and
   `minutes` is only a run's time-out, so the configuration sets neither,
   and the order could not be read without a whole run, which was not made.
   In the CI run the main phase took 23.3 minutes for 173.9 CPU minutes of
   benches, so its 8 cores were busy about 93% of the time. A perfect
   packing needs 21.7 minutes, and the longest run (the lane at ff, 19.6
   minutes) fits inside it only if it starts within the first 2 minutes.
   The fault phase followed with three benches side by side (five processes
   at most) for 4.5 minutes, about 24 core-minutes left idle. Any order of
   the benches can therefore save at most about 1.6 minutes, and only
   signoff could put the faults beside the main phase. With the work priced
   in 12.5 the run needs about 34 minutes on 8 cores even when fully
   packed, so its CPU, not its order, sets the wall time. The bench entries
   keep their order.

12.9 Whole run with the third review's repairs
   Two CI sign-off runs were made on clean clones of this work. The first
   (revision whose commit begins "Datasheet: every start returns") ended
   SIGNOFF FAIL on two logic cases (10.18) and the ff lane's vref start-up
   (9.17); its main phase took 38.9 minutes, and the des bench's runs
   started last of all, 25 minutes in, because the benches started in the
   order of their first row in signoff/aldep.toml and the des rows came
   last. The des rows were then listed first of the own rows. The second
   (revision whose commit begins "Pending and design note 9.17") ended
   SIGNOFF OPEN with all three faults caught, and took 38.1 minutes and
   257.9 CPU minutes (/usr/bin/time over .ci/run): main phase 31.2 minutes,
   fault phase 5.4. Against the run of 12.4 (191.2 CPU minutes) the lane
   bench rose from 47.1 to 53.5 CPU minutes over its three corners (the
   slicer noise's short run, the operating point, and at ff a failed
   operating point before the run from uic), the model bench from 32.4 to
   38.7, the des bench from 10.5 to about 42, the emphasis bench from 7.9
   to about 21, the slicer_noise bench from 10.4 to about 14 and the logic
   bench from 6.1 to 8.1; the leg bench added 0.3. Run-to-run load moves
   the single-process benches' figures by up to a quarter (12.5). The
   recorded attempts at room are the vref deck under KLU (12.7, kept), KLU
   and a bare ladder tap in the des deck (12.5, not kept), the strobe
   sweep's devices and steps (12.6, no change), the legs-off emphasis deck
   at tt only (6.25, kept) and the des rows first (kept). The run stays
   over its 180 CPU minutes and 30 minutes, and on a 2-core machine it
   would need about 130 minutes, more than CI's two hours; the des bench
   on vref_dac and the ff lane's failed operating point are the first
   places to look (signoff/pending, ci_cpu).

12.10 Stored vectors in the deserialiser deck
   The des deck stored every node at each of its 4,033 to 4,050 time points
   a run, while its figures read 30 vectors. It now stores only those
   (.save). The des bench at tt under signoff sim (schematic), before and
   after side by side, took 648.0 against 626.1 CPU s. Two pairs of one run
   of the deck (data delayed 0 UI, 125 mV), run side by side by ngspice on
   the deck that signoff sim wrote, took 198.2 against 182.7 and 216.6
   against 205.5 CPU s, so the saving is 3 to 8%. Every printed figure of
   the four runs was the same to its last digit at tt against the run
   before, and at tt, ss and ff against the CI run of the revision whose
   commit begins "Emphasis bench reads its waveforms" (no bit error, worst
   margins 51.999, 43.3851 and 57.19 ps). The ss and ff runs took 551.0 and
   654.7 CPU s beside one other run of this work. The change was kept.

12.11 The deserialiser deck at a 2.5 ps ceiling
   One run of the tt deck (data delayed 0 UI, 125 mV) by ngspice on the
   deck that signoff sim wrote gave a margin of 52.019 ps at a 2.5 ps
   ceiling and 52.101 ps at 3 ps against 51.999 ps at 2 ps, in 130.3 and
   112.7 CPU s. A run at 2 ps took 162 CPU s on average in the before run
   of 12.10, on a busier machine. The 3 ps ceiling changes the datasheet's
   52.0 ps. The des bench with stored vectors (12.10) and a 2.5 ps ceiling
   then ran under signoff sim (schematic), with 3,414 to 3,439 time points
   a run against 4,033 to 4,050. At tt it took 524.7 CPU s and gave no bit
   error and margins of 52.019, 57.282, 57.104 and 52.442 ps against
   51.999, 57.473, 57.237 and 52.503 ps. At ff it took 540.5 CPU s against
   654.7 s at 2 ps, beside one other run, and gave no bit error, but the
   worst margin fell from 57.19 to 57.109 ps (57.1 against the datasheet's
   57.2), the 2 mV runs' margins from 61.280 and 61.054 to 60.834 and
   60.611 ps, and their clock to output from 16.63 to 16.23 ps. The ss run
   was not made. The ceiling stays at 2 ps.

12.12 Fewer or shorter deserialiser runs
   A 2.6 ns run of the tt deck (data delayed 0 UI, 125 mV, ngspice on the
   deck that signoff sim wrote, 60.4 CPU s) was read to ask whether the
   four divider phases could be reached in fewer runs or after less
   settling. The dividers hold the operating point's state in every run, so
   the phase is set only by the data's delay, and rck rises at 0.561, 1.186
   and 1.811 ns. The eight words are read at the rck edges from 1.811 to
   6.186 ns, and the vref and supply windows run to 6.7 and 6.5 ns. Reading
   from the 1.186 ns edge would move every word one earlier, and at the 2,
   4 and 6 UI delays the first word would then hold the level before the
   stream starts, which the word search cannot place. The two vrefs' means,
   taken over each clock period, still moved by about 0.1 mV between 1.4
   and 2.0 ns (vref_e from -0.23 to -0.12 mV against v0), a twentieth of
   the 2 mV runs' input, so an earlier read window can move their
   decisions. A second phase in the same run needs a break in the stream
   and about one word to refill the deserialiser, and it then follows
   another history, so its margins are no longer those of a start from the
   operating point. Such a run would save one operating point (about 4 CPU
   s) and about 1 ns of the 13.4 ns that two runs take. No change was made.

12.13 Stored vectors in the emphasis lane deck and the step transient
   The emphasis bench's lane decks and the lane model's step transient
   store every node as well. The CI run's tt lane_on deck of the emphasis
   bench, run by ngspice with only its 14 written vectors stored, took
   191.7 against 185.4 CPU s, one after the other, and wrote the same file
   to the byte as the CI run. The model bench's tt step transient of that
   run, twice each way in turn, took 53.1 and 59.8 against 51.4 and 59.1
   CPU s with the same data.dat. Neither deck resolved a saving, so both
   are unchanged.

12.14 Failed first attempts before a fallback
   In the CI run of the revision whose commit begins "Emphasis bench reads
   its waveforms", the model bench's drift point at ss, 0.70 V and -20 C
   ran its step transient twice, because the first attempt's operating
   point failed and the bench ran it again with a 10 Gohm shunt on every
   node (the fallback of blocks.py). That point's two decks were run by
   ngspice side by side. The first failed its gmin and source stepping
   after 42.5 CPU s, and the shunted deck took 70.9 CPU s and wrote the CI
   run's data.dat to the byte. Starting that point shunted would save about
   0.7 CPU minutes a CI run with the same figures, but it needs a list of
   points whose operating point is known to fail, kept by hand, so it was
   not made. The lane bench's ff lane also spent about 50 s (one process,
   from the run's file times) on its shunted operating point before the run
   from uic. That point converges on some ff codes (9.16 and 9.17), so the
   attempt is not always lost, and it is unchanged.

12.15 Whole run with the doubled-wire study
   Three CI sign-off runs were made on clean clones of this work, one after
   the other with nothing else running. The first (revision whose commit
   begins "Both eye plots draw through one function") ended SIGNOFF FAIL,
   because the leg-tap fault's patch no longer applied to drv.sp (14.4);
   it took 34.0 minutes and 232.6 CPU minutes, with no model run in its
   fault phase. The second (revision whose commit begins "Leg-tap fault
   patch remade") ended SIGNOFF OPEN with all three faults caught and
   every bench figure and row value the same as the first, and took 31.1
   minutes and 211.6 CPU minutes: main phase 24.5 minutes, fault phase
   5.0. Its benches took 10 to 21% less CPU than in the first run with the
   same decks (the lane 42.7 against 49.4 CPU minutes over three corners,
   the des bench 33.6 against 39.6), so the machine, not the tree, made
   most of the difference between the two. A third run, on the revision
   whose commit begins "Doubled-wire table and ss eye plot", ended SIGNOFF OPEN with the same figures in 30.5
   minutes and 208.3 CPU minutes. Against the CI run of 12.9
   (257.9 CPU minutes) the des deck's stored vectors (12.10) save 3 to 8%
   of that bench, and the rest is the machine. The doubled-wire lane
   (about 15 CPU minutes at ss, 17.5) is not in the run, and the run stays
   over 180 CPU minutes and 30 minutes (signoff/pending, ci_cpu).

13. Lane on the logic's codes
-----------------------------

13.1 The model's sampling offset read against the best phase
   The model bench printed a sampling offset of -12.43 ps at tt (signoff
   sim model --corner tt on the revision that started this work, model),
   although the logic had centred its delay window on the model's eye. The
   offset was taken against the model eye's best phase, which on a
   flat-topped eye lies 10 to 13 ps after the middle of its opening, as
   design note 9.4 found for the lane. The model now reads the middle of the
   opening at its centre level with the lane's own function, over the same
   bits and span as the lane, and prints each slicer's offset from it. In
   the lane bench runs below the model predicted +0.23 and +0.17 ps at tt
   where the lane measured -0.84 and -0.87 ps.

13.2 Mismatched slicers at the top of the vref range
   The lane's slicers carry the slicer bench's worst seed (seed 13, raw
   offset -59.07 mV) on the even slicer and its negative on the odd one.
   The even slicer's threshold then needs a vref 59 mV above the eye centre,
   which is above code 63 at ss (545 mV eye centre, 598.5 mV top tap). The
   logic's range rule places such a slicer from the static low level, and
   trained codes 63 and 28 at tt and ss and 62 and 30 at ff. In the lane
   bench runs the smallest sample margins were 93.5 mV at tt and 70.5 mV at
   ss against 37.5 mV (schematic).

13.3 Trap at 2 ps stopped at ff on the trained codes
   With the trained codes and mismatched slicers the ff lane stopped 1.3 ns
   in at its 2 ps trap ceiling (timestep too small at a node of the bus
   ladder), where the same deck with the lane's own codes had run through.
   The ladder's sections ring near 340 GHz, far above what a 2 ps step
   resolves, and trap does not damp them. On the first 2.6 ns of that deck
   gear at 2 ps stopped at 2.5 ns and trap at 1.5 ps ran through (179 CPU s).
   The lane at ff now runs trap at 1.5 ps. Against the gear run at 1 ps
   that the bench fell back to (lane bench under signoff sim at ff,
   schematic, the same bits), it gave an eye 0.06 mV higher, the same
   width and sample offsets 0.19 ps later, and took 17.2 CPU minutes for the
   whole bench against 23.4 with the failed trap run and the fallback. It
   stays over the lane's 15 CPU minutes (signoff/pending, lane_cpu_ff).

13.4 Characterisation trimmed for the lane bench
   The lane bench repeats the model's characterisation and training, so
   both were made cheaper. The step responses run trap at a 2 ps ceiling
   (dq_rx within 1.45 mV of gear at 1 ps at fixed times, 71 against 120
   CPU s in runs of the tt deck side by side with one other bench), and the
   strobe table takes fewer codes: in the strobe bench's sweep of every code
   in the CI run of 3ca1607, a straight line through codes 0, 32, 64, 96
   and 127 missed no code by more than 0.64 ps at any corner, and one
   through 0, 64 and 127 by no more than 0.84 ps. The lane bench took 11.6
   CPU minutes at tt (nine strobe codes) and 12.2 at ss (five codes) under
   signoff sim, its transistor lane 8.1 and 9.0 of them. To keep the whole
   run near its CPU line the table then went to three codes, the step
   transient runs beside the strobe table, and the strobe bench's sweep
   went to a 3 ps ceiling (12.3); the lane bench was not rerun on three
   codes before the CI run of 12.4.

14. Planted faults
------------------

14.1 Emphasis legs on each other's tap
   The planted fault drv_leg_taps_swapped connects the falling leg to
   t_up (0.940 VDDQ) and the rising leg to t_dn (0.718 VDDQ) in drv. The
   slip is easy to make because the two leg instances are written alike,
   with the tap as their third port, and the two tap names differ in one
   word. Either order gives a netlist that runs without a warning. The
   swing calibration does not see it either, because drv_replica and
   cal_cmp carry no legs, so the calibrated code stays at 113 and the
   logic still locks. Each wrong tap lies between the pad's starting
   level and its plateau, so it is crossed on the way to the plateau. In
   the step run's dq_tx the pad leaves the unpatched waveform about 17 ps
   (falling) and 33 ps (rising) after those crossings, near the start of
   the plateau.

   The figures of the two runs are given below. Both are runs of the model
   bench under signoff sim at tt on the revision that adds this fault,
   with every block characterised on the schematic and the eye an
   estimate at 1e-12 with 3 mV rms noise and 0.8 ps rms jitter assumed.
   The first is the unpatched tree, and the second is a copy with the
   patch applied.

   ===================================  ==========  ==========
   figure (model bench, tt)             unpatched   patched
   ===================================  ==========  ==========
   eye height at 1e-12                  127.25 mV   38.00 mV
   eye width at 1e-12                   0.656 UI    0.516 UI
   inner eye, same bits as the lane     201.56 mV   103.07 mV
   calibrated / trained swing code      113 / 112   113 / 112
   trained vref codes, even / odd       46 / 46     48 / 47
   trained delay code                   35          32
   bench CPU                            239.8 s     231.3 s
   ===================================  ==========  ==========

   The row model_eye_typical holds the tt eye height to at least 100 mV,
   so the fault misses it by 62 mV and the unpatched tree meets it with
   27 mV to spare. The bound comes from the slow corner, where the same
   bench with the same cells read 89.75 mV (0.562 UI, 188.2 CPU s)
   against 169.5 mV at ff (0.703 UI, 247.1 CPU s), so ss keeps 0.705 of
   the tt eye. At ss the eye must cover the receiver's terms that the
   model leaves out on each side of the threshold (10 mV residual offset,
   5 mV kickback at the pad, 2 mV at vref, half a 4 mV vref step and the
   2 mV input of the clock-to-output row, 21 mV a side) and still leave
   the 25 mV that the drift rows ask for. That is 67 mV at ss, or 95 mV
   at tt, rounded up to 100 mV. The fault was not run through the
   emphasis bench, and the model bench was not run with the patch at ss
   or ff.

14.2 The planted fault's drift point had no operating point
   In the first CI run with the drift case (revision whose commit begins
   "One side-by-side runner"), the fault phase reran the model bench at tt
   with drv_leg_taps_swapped applied, and the step transient of the drift
   point at 0.665 V and -20 C failed at its operating point (NaN node
   voltages, singular matrix at the legs' sense nodes) at the 2 ps and the
   1 ps settings alike. The bench stopped, so the row gave no value and the
   fault counted as not caught. That deck ran from zero initial conditions
   (uic) without trouble, so a step transient whose operating point fails
   now runs from zero at 1 ps with gear, and says so in its log. The
   unpatched design's operating points converged at every point.

14.3 The leg-tap fault against the new driver
   The driver's parent drv.sp gained wire loads on its nets, so the patch of
   drv_leg_taps_swapped no longer applied (its context ended at .ends).
   It was made again against the new file, and its first lines give the
   taps' new ratios (t_up 0.9415 and t_dn 0.6955 VDDQ). The model bench
   at tt with the patch applied, on the revision that adds the new legs
   and before the slicer's measured noise (signoff sim, schematic blocks,
   model eye), gave 37.25 mV at 1e-12 against the 100 mV of
   model_eye_typical, so the fault is still caught; it took 13.7 CPU
   minutes.

14.4 The leg-tap fault against drv's wire_leg
   drv.sp's leg instances gained wire={wire_leg} (17.2), so the patch of
   drv_leg_taps_swapped failed to apply in the fault phase of the first CI
   run of 12.15, after the whole main phase. It was made again against
   the new lines, and the second CI run caught the fault. The same patch
   had broken on drv.sp once before (14.3). Applying the patches is part
   of the sign-off's own fault check, so the project has no test of its
   own for it; after a change to a file that a fault patches, `signoff run
   signoff/aldep.toml --only faults` shows whether the patch still applies.

15. Drift case
--------------

The model bench's drift case trains the logic from reset on the corner's
model, with the corner's two slicer offsets on every lane. It then steps
VDD and VDDQ together by 5% toward 0.70 V (tt down to 0.665 V, ss up and
ff down to 0.70 V), and ramps the temperature to the nearer end of -20 to
105 C and across to the other: tt goes 25 to -20 to 105 C, ss 105 to
-20 C and ff -20 to 105 C. Retracks run every 256 ctl_clk800 cycles. The
first retrack after the step is at the corner's temperature, and each
later one follows one temperature step of at most 25 C. The stepped supply
is simulated at the corner's temperature and at both ends of the range,
and the model between these points is linear in temperature. The points
keep the corner's swing code, since a retrack moves only the vref and delay
codes, and they carry the corner's slicer offsets and calibration table,
because the slicer offset search reads the corner's header from the
environment. Each point measures delay codes 0 and 127 and scales the
corner's delay table by the measured change. The eyes are read at 1e-12
for both slicers of lane 0, each at its own threshold and sampling
instant, with 3 mV rms noise and 0.8 ps rms jitter assumed. The retrain
time runs from the supply step to the end of the first retrack after which
both slicers' eyes are at least 0.20 UI wide and 25 mV high.

A retrack takes 3.3 to 6.3 us of model time, so the ramp of 29 to 35 us
stands for a thermal ramp of seconds or more, compressed by four orders
of magnitude or more. The loop sees steps, not time. At tt a 25 C step
moves the sampling point against the data by about 3.5 ps and the swing by
about 4 mV, from the points' parameters. The supply step moved them by
10 ps and 24 mV, and the trained codes still left a 0.578 UI, 125 mV eye
before any retrack (model bench, tt, schematic).

15.1 Drift points over the model bench's CPU budget
   The first tt run, with 10 C steps and three retracks at 25 C, took
   872.7 CPU s against 780: 403.8 for the three points, 134.9 for the logic
   and 132.5 for 23 checkpoints' eyes (model bench, tt, schematic). Its
   points already left out the calibration searches, which cost about
   28 CPU s a point, and measured two delay codes instead of nine. Steps of
   25 C, two retracks at 25 C and one eye evaluation for checkpoints with
   the same temperature and codes brought the run to 645.6 CPU s (345.0
   points, 82.3 logic, 41.1 eyes) with the same worst eye, 0.531 UI and
   104.5 mV at 105 C. The last tt run, with one retrack at 25 C and the
   trained point's eyes left to the model bench's own figures, took
   708.0 CPU s (373.8 points, 95.2 logic, 49.5 eyes). It did less work than
   the run before, so the machine's load moved the figure by about 10%.

   The reduced point was checked once against model.characterise with all
   its runs at 0.665 V and 105 C (python3 benches/drift.py --check in the tt
   corner's settings, schematic, 316.8 CPU s). The sampling origin t0
   differed by 0.002 ps, the delay table by 0.37 ps at most, the odd clock's
   skew by 0.49 ps at most and the swing by 0.0003 mV. Both gave 0.531 UI
   and 104.5 mV at the codes of the 105 C checkpoint.

15.2 Retrack bursts longer than the retrain row
   The retrain time was 5.64 us at tt, 6.33 at ss and 5.71 at ff against the
   2.0 us stretch row (model bench, schematic). No eye closed: the first
   retrack after the step already restores it, so the figure is one burst,
   which began as soon as retracks were enabled because the retrack timer
   had run out while the trained codes were read. A step at any other time
   can wait up to one period (0.32 us) more. A burst walks each delay edge code by
   code from its last position and then both vref edges of every slicer,
   each point one count window of 0.1 to 0.16 us. At tt the step moved the
   upper delay edge in by 13 codes and the lower edge lies below code 0, so
   the first burst took about 5.6 us against 3.3 to 4.6 us for the later
   ones.
   A period of 16 cycles gave 5.84 us (logic and eyes only, on the same tt
   points), since the burst itself is longer than the row. A shorter count
   window or a coarser edge walk in the retrack would be needed, both in
   eye_train, and neither has been tried.

15.3 The model bench at ff over its CPU budget
   The ff run took 694.5 CPU s against 660 (model bench, ff, schematic):
   206.0 for the corner's own blocks, 340.5 for the two stepped-supply
   points, 99.5 for the logic and 40.4 for seven eye evaluations. An ff
   point costs about 170 CPU s against about 125 at tt, because the ff
   corner's step transient alone takes 78.3 CPU s against 65.6 at tt. The
   points already run the fewest runs that model.characterise accepts (two
   delay codes, as its delay table must rise over every code, and no
   calibration search), and fewer temperature steps would save about 10 CPU s
   a retrack. The fix needs a cheaper part outside the drift case, such as a
   shorter strobe schedule for a two-code table or a statistical eye that
   builds each phase's histograms in fewer array operations. It stays open.


15.4 A drift point at ss with no operating point
   With the new legs, the wire loads and the slicer's measured noise, the
   model bench at ss (make model-params, schematic) printed a drift eye of
   0 UI and 0 mV against the 0.20 UI and 25 mV rows. The step transient
   of its point at 0.70 V and -20 C found no operating point (NaN at
   every node, about 4 CPU minutes), ran again from zero, and its pad's
   high level came out at 0.640 V against 0.700 V, so the model
   interpolated toward a wrong -20 C point and each retrack on the way
   down lost more of the eye (102, 100, 85, 60 and 31 mV, then closed).
   As at the ff lane (9.16), the cold devices leave near-floating internal
   nodes. With a 10 Gohm shunt on every node the operating point of that
   deck converged in 14 CPU s with dq_tx 1.6 uV below VDDQ. A step
   transient whose operating point fails now runs again with that shunt,
   and only one that still fails runs from zero. The model bench at ss
   then gave a drift eye of 0.391 UI and 102.3 mV (signoff sim model at
   ss, schematic blocks, model eye at 1e-12 with 3 mV rms and 0.8 ps rms
   assumed), against 0.453 UI and 105.0 mV in the CI run before the new
   legs. The first, failing operating point still costs its CPU.

16. Crossed corners
-------------------

16.1 Runs at the crossings
   The locked corners pair the slow process with a hot chip and the fast
   process with a cold one, and the passives follow the process. Four
   crossings inside the specification's ranges were run once outside CI,
   each block's shortest bench at each, to find a block that stops working
   between the locked corners. They are the corners of the table below.

   ==========  =======  =======  ====  ===========  =======
   crossing    process  VDD, V   C     rfac, cfac   rcalfac
   ==========  =======  =======  ====  ===========  =======
   ss_cold     ss       0.665    -20   1.15         1.01
   ff_hot_low  ff       0.665    105   0.85         0.99
   ff_rc_high  ff       0.735    -20   1.15         0.99
   ss_rc_low   ss       0.665    105   0.85         1.01
   ==========  =======  =======  ====  ===========  =======

   VDDQ equals VDD in every crossing. `make crossed` writes
   build/crossed/aldep_crossed.toml from signoff/aldep.toml (benches/crossed.py),
   so the locked corners come from the included limits and the crossings
   are added, and runs `signoff sim` on it one bench and one crossing at a
   time. The emphasis bench keys its serialiser edge and slicer sample
   instant by corner name, so at a crossing it takes the entries of the
   locked corner with the same process. A run of its legs-on lane deck
   alone at ff_hot_low with the ser bench's own edge there (7.04 ps, qb
   0.12 ps ahead) gave the same 5 partial trips and a falling tap margin
   1.2 mV lower. `signoff sim` judges every row of a bench at the corner it
   runs, including rows that the configuration holds at fewer corners.
   Those rows are reported as printed: the channel rows (held at tt) do not
   move, emphasis_gain (held at tt) is met at every crossing, and
   strobe_range_ff (held at ff) is met at every crossing, where the range
   is no shorter than ff's 123.9 ps.

   The figures below are the worst that `signoff sim` printed for each row
   (schematic, except the channel rows, which come from the bench's own bus
   model). They come from one `make crossed` run on the revision whose
   commit begins "Crossed-corner configuration and runs". A row marked
   "pend." is already listed in signoff/pending for its miss at the locked
   corners, and one marked "miss" is met at every locked corner.

   The rows of each bench are given in the table below.

   ===================  ===========  ===========  ===========  ===========  ===========
   row                  limit        ss_cold      ff_hot_low   ff_rc_high   ss_rc_low
   ===================  ===========  ===========  ===========  ===========  ===========
   channel_loss         -6.3..-5.7   -6.00 dB     -6.00 dB     -6.00 dB     -6.00 dB
   channel_flight       38..40       39.1 ps      39.1 ps      39.1 ps      39.1 ps
   channel_crosstalk    -31..-29     -29.97 dB    -29.97 dB    -29.97 dB    -29.97 dB
   ser_bits             0            no run       0            0            0
   ser_dcd              2 ps         no run       0.35 ps      0.06 ps      0.05 ps
   ser_skew_c (both)    39 ps min    no run       39 ps        39 ps        39 ps
   ser_skew_b (both)    78 ps min    no run       78 ps        78 ps        78 ps
   swing                230..270     234.6 mV     239.6 mV     265.9 mV     235.2 mV
   driver_rout          200 min      582.8 ohm    301.0 ohm    335.4 ohm    396.5 ohm
   driver_pad_cap       170 fF       150.2 fF     115.9 fF     151.9 fF     114.2 fF
   driver_code_step     0.9%         0.342%       0.450%       0.554%       0.308%
   driver_pd_edge       15..25       20.6 ps      18.5 ps      17.8 ps      22.7 ps
   emphasis_gain        25% min      78.7%        81.8%        103.2%       66.2%
   leg_static           10 uA        1.16 uA      4.66 uA      1.61 uA      2.69 uA
   leg_tap_margin_dn    30 mV min    24.6 pend.   12.5 pend.   12.8 pend.   20.1 pend.
   leg_tap_margin_up    30 mV min    26.6 pend.   29.5 pend.   29.7 pend.   28.5 pend.
   leg_switch_off_dn    15 ps        26.0 pend.   16.5 pend.   16.7 pend.   23.3 pend.
   leg_switch_off_up    15 ps        31.2 pend.   10.8 ps      18.4 pend.   20.3 pend.
   leg_partial_trips    0            0            5 miss       0            0
   slicer_tcq           45 ps        29.1 ps      23.0 ps      19.3 ps      30.9 ps
   slicer_kick_pad      5 mV         0.06 mV      0.14 mV      0.20 mV      0.08 mV
   slicer_kick_vref     2 mV         0.63 mV      1.04 mV      0.95 mV      0.80 mV
   vref_inl             1 LSB        0.0003       0.072        0.0008       0.073
   vref_ladder_current  100 uA       55.1 uA      74.5 uA      60.9 uA      74.5 uA
   vref_settling        20 ns        12.0 ns      6.1 ns       8.1 ns       8.6 ns
   des_bits             0            0            0            0            0
   des_margin           39 ps min    60.7 ps      65.3 ps      61.6 ps      60.6 ps
   delay_step           4 ps         1.73 ps      1.60 ps      1.53 ps      1.71 ps
   delay_monotonic      0 min        0.41 ps      0.52 ps      0.39 ps      0.39 ps
   delay_range          78 ps min    127.1 ps     135.1 ps     124.1 ps     138.0 ps
   strobe_range_ff      117 ps min   127.1 ps     135.1 ps     124.1 ps     138.0 ps
   strobe_skew          3 ps         0.33 ps      0.20 ps      0.22 ps      0.40 ps
   strobe_glitches      0            0            0            0            0
   strobe_lane_load     1.48 fF      1.155 fF     1.459 fF     1.526 miss   1.137 fF
   ===================  ===========  ===========  ===========  ===========  ===========

   A limit with one number is a maximum unless it says min. Each bench's
   CPU minutes at each crossing in the same run, taken from the user and
   system time of its `signoff sim` process and children, are given in the
   next table.

   ==========  =======  ==========  ==========  =========
   bench       ss_cold  ff_hot_low  ff_rc_high  ss_rc_low
   ==========  =======  ==========  ==========  =========
   channel     0.15     0.15        0.11        0.11
   ser         0.65     1.39        1.40        1.08
   driver      1.36     1.10        1.13        1.12
   emphasis    1.77     2.09        2.18        2.31
   slicer_tcq  1.28     1.40        1.59        1.44
   vref        1.21     1.12        1.22        1.10
   des         3.27     2.86        3.52        3.77
   strobe      12.05    12.54       12.42       11.59
   ==========  =======  ==========  ==========  =========

   The run took 90.5 CPU minutes. The ser bench at ss_cold stopped after
   its first skew deck (16.2).

16.2 Serialiser operating point at ss_cold
   The ser bench stopped at ss_cold in its first skew deck (ck3g2 78 ps
   early on ck1g6, ck6g4 a further 39 ps early): the transient's operating
   point failed with timestep too small at ck1g6 and a singular matrix
   inside stage C, with and without KLU. In that deck the ck6g4 source
   starts at 38% of VDD at t = 0, so the operating point is solved with
   stage C's clock at mid-rail, and at ss and -20 C it finds none. The same
   deck runs at the locked corners and at the other crossings. With that
   source starting at 0 V and stepping to 38% of VDD in 1 fs, the deck ran
   and its bits were correct. The whole bench, with every clock source so
   started by a probe script under build/ (not committed), met every row at
   ss_cold: 0 bit errors, 0.19 ps duty-cycle distortion, 39 and 78 ps skew
   carried early and late, 49.6 ps clock to q (1.5 CPU minutes). The
   bench now starts a clock whose first edge would straddle t = 0 one
   period later, from its low rail. With that change the ser bench under
   signoff sim gave at tt, ss and ff the same figures as the CI run of
   3ca1607 (clock to q 41.74, 54.53 and 33.65 ps, duty-cycle distortion
   0.016, 0.045 and 0.102 ps, every skew window carried), and at ss_cold
   (benches/crossed.py --bench ser --corner ss_cold) it met every row with
   0.19 ps of duty-cycle distortion.

16.3 Falling leg gate held part-way at ff_hot_low
   At ff_hot_low the falling leg's gate stayed between 20% and 80% of VDDQ
   for over 10 ps five times (leg_partial_trips 5, against 0 at the locked
   corners). Each is a plateau after a single bit on which the pad comes
   within 2 to 8 mV of t_dn without crossing it. There the sense stage
   sits only 9 to 23 mV above mir, so trip rises to 0.26 to 0.31 V (0.43 to
   0.45 V on a full trip), and the 24-fin kill device, conducting against
   the 8-fin gate driver pull-up, pulls the leg gate below 0.532 V (80% of
   VDDQ) for 16 to 42 ps. The same deck at ff (code 53) keeps sense 63 to
   135 mV above mir on plateaus that come within 5 mV of t_dn or cross it
   by up to 2.6 mV, and trip below 0.19 V. The first stage's balance point
   thus lies well past the tap at -20 C and 0.735 V (6.14) and moves close
   to it at 105 C and 0.665 V. Both runs are the legs-on lane deck run
   alone with trip, sense and mir kept (schematic). The cause is the
   single-bit tap margin of 6.8 and 6.13 (12.5 mV at this crossing). No
   size was changed, because neither candidate is a small fix. A stronger
   trip pull-down (Nrun) delays every real trip, and the falling
   switch-off row already misses. A trip inverter that switches lower
   turns these near misses into full trips that end the emphasis early.
   Open.

16.4 One lane's clock load above the spine's figure at ff_rc_high
   The strobe bench's lane_load deck gave 1.526 fF at ff_rc_high against
   the 1.48 fF that the spine carries for each lane. The figure was taken
   as the largest of the three locked corners (1.30, 1.18 and 1.48 fF at
   tt, ss and ff). Fast devices at -20 C and 0.735 V have the largest gate
   charge, and the clock net's wire load then grows with cfac at 1.15
   instead of 0.85. The strobe sweep at that crossing met every delay row
   with the spine's 1.48 fF a lane, so it carries about 0.37 fF a phase
   less than eight such lanes would. The spine's per-lane figure would
   have to be at least 1.53 fF, with the strobe sweep rerun at every corner
   on it. Open.

16.5 Rows already open
   The emphasis rows listed as unmet at the locked corners miss by more at
   some crossings. At ss_cold the rising and falling switch-off are 31.2
   and 26.0 ps (21.3 and 23.9 ps at ss) and the rising tap margin is
   26.6 mV (28.2 mV at ss). The falling tap margin at the two ff
   crossings (12.5 and 12.8 mV) stays above ff's 10.7 mV. The rising
   switch-off is met at ff_hot_low (10.8 ps). The strobe bench's first
   pulse after an idle (7.7) is lost at ss_rc_low as at ss
   (idle_lost_pulses 1), and not at ss_cold.

16.6 Not run
   Only each block's shortest bench was run at the crossings. The slicer
   offset and slicer noise benches, the lane, the model and the logic bench
   were not, and no crossing was run on an extracted layout. No cell was
   changed, so no bench was rerun at the locked corners.

17. Doubled wire loads
----------------------

17.1 Wire load on every net of every cell and parent
   tests/test_wires.py reads every subcircuit in cells/ and fails on a net
   inside one that carries no Cw capacitor of at least 0.15 fF x cfac to
   the cell's ground, or on a Cw written otherwise. The cells wire the
   nets that they drive, so a parent's net counts as wired when a child
   carries a Cw on the port it meets (ser8's clocks inside clk_buf,
   strobe_dly's line nodes inside dly_stage, vref_dac's 64 taps inside
   vref_ladder). Every net of the 27 subcircuits met the rule as they
   stood, so no net is left out and no cell changed. The lane's top level
   is a bench netlist, and lane.wire_loads gives each of its block nets
   a load there (tests/test_lane_bench.py).

17.2 The wire parameter
   The slicer and both emphasis legs take wire (default 1), which scales
   every Cw inside them, and drv passes its wire_leg to both legs. The
   benches pass the scale from SIGNOFF_WIRE on every slicer, leg and drv
   instance that they write, the model's characterisation decks included,
   so a lane at 2x takes its model from block runs at 2x. The des and
   slicer_tcq decks are plain decks, which cannot read the environment, so
   benches/wires.py writes copies of them with wire=2 on each slicer
   (exactly two a deck, or it fails). studies/aldep_wires.toml includes the
   design's configuration and adds the six doubled-wire benches, and its
   own rows hold the ss lane at 2x to the locked ss limits.

17.3 First doubled-wire run
   `make wires-run` on the revision whose commit begins "Wire-load scale on
   the slicer" (schematic, every doubled-wire bench at tt, ss and ff)
   took 105.4 CPU minutes and 19.0 minutes on 8 cores, beside two other
   simulations. Against the CI run of the revision whose commit begins
   "Emphasis bench reads its waveforms through the leg bench's column
   reader", which had the same cells at 1x: the ss lane kept 0 bit errors
   and its eye moved from 169.84 to 169.45 mV and from 0.797 to 0.781 UI,
   with the same trained codes (63, 28, delay 53) and the model's eye
   height error from 6.72 to 6.95%. The slicer's clock to output at ss
   went from 33.77 to 40.29 ps against 45 ps, the deserialiser's stage
   margin at ss from 43.39 to 47.24 ps, and no leg gate was held part-way
   at any corner. The falling leg's switch-off at ss read 137.9 ps with one
   early trip against 42.0 ps, which 17.4 traced to the measurement.

17.4 A late switch-off read as an early trip
   In the ss lane deck at 2x the falling leg's pad passed its trip level at
   8.668 ns, bottomed 29 mV past it as the bit ended, and was back 9 mV
   short when the leg's gate fell through half supply at 8.711 ns, with
   the enable still above half supply on its way down. The switch-off
   measure looked at the pad only at the switch-off, so it took that pulse
   for an early trip and timed it from the pulse's start (137.9 ps). At 1x
   the same event came 2 ps sooner, with the pad still 8 mV past the level,
   and read 42.0 ps from the crossing, the row's worst at ss. The leg had
   not tripped in the 32 ps that the pad spent past its level, and the
   enable ended it in both cases. A pulse in which the pad passed the
   level is now timed from the last such crossing, whatever the pad does
   after it, and only a pulse in which the pad never passed the level can
   be an early trip. Read again from the stored waveforms of the two runs
   above, the ss falling switch-off at 2x is 44.69 ps with no early trip,
   and at 1x every corner keeps its figure except the rising leg at tt,
   60.83 to 62.18 ps, while the switch-offs counted rise from 26 to 30 a
   corner to 35, since pulses ended by the data after the pad passed the
   level were dropped before. Both switch-off rows were already open
   (signoff/pending).

17.5 The doubled-wire run of the datasheet
   `make wires-run` on the revision whose commit begins "Merge the run-time
   attempts" (schematic, with the switch-off measure of 17.4 and the des
   deck's stored vectors of 12.10) took 119.9 CPU minutes and 20.9 minutes
   on 8 cores with nothing else running; its lane benches counted 15.6,
   14.8 and 21.8 CPU minutes at tt, ss and ff, the des runs 12 to 14
   minutes each and the emphasis benches 9.2, 5.3 and 5.7. Every figure
   of the first run (17.3) was the same except the emphasis bench's
   switch-offs, now 31.83 / 63.57, 44.69 / 83.86 and 23.84 / 49.17 ps
   (falling / rising) at tt, ss and ff with no early trip. The rows of
   studies/aldep_wires.toml were met: no bit error at any corner, and at
   ss an eye of 169.45 mV and 0.781 UI and the logic locked. The lane at 2x
   would add about 15 CPU minutes to a CI run that is already over its
   180, so it stays a make target (datasheet, section 8).

18. Logic timing closure
------------------------

18.1 How the logic's timing was measured
   Each top was put through the stock flow's synthesis step alone
   (SYNTH_HDL_FRONTEND = slang, CORNER = WC, the rtl/ files in their
   compile order) and its netlist read by OpenSTA with the WC NLDM
   libraries, `set_timing_derate -late 1.05 -early 0.95` and ideal clocks.
   ctl_top had rx_clk1g6 at 625 ps and ctl_clk800 at 1250 ps in
   asynchronous groups, since the real constraints bound the crossings by
   set_max_delay. dev_top had tx_clk1g6 at 625 ps and tx_clk800 at
   1250 ps as related clocks, so ser16to8's crossing was timed. No input
   or output delay was set. The target was 120 ps of setup slack in every
   clock group after synthesis, a margin for placement, wires and the
   clock tree. The asynchronous group (reset recovery into unbuffered
   reset nets, -14.8 ns in ctl_top and -1.5 ns in dev_top at synthesis)
   is left to the flow's buffering and is not counted here. Synthesis
   maps every adder to a ripple of the kit's full and half adders, which
   its later logic optimisation cannot restructure, and small changes
   elsewhere moved a given path by up to 50 ps from run to run.

18.2 Paths that failed
   The first synthesis of ctl_top missed by far in both clocks. The worst
   path of each register group is listed below (slack in ps).

   ==================================  ===========  ======  =================================
   Register group                      Clock        Slack   Path
   ==================================  ===========  ======  =================================
   prbs_check counts                   rx_clk1g6    -984.4  run rule, step sum, 16-bit add
   rx_ctrl window_words                rx_clk1g6    -315.2  16-bit saturating increment
   rx_ctrl alignment match count       rx_clk1g6    -196.8  mode fan-out, word compare, count
   rx_ctrl index                       rx_clk1g6    -191.2  16-bit increment
   rx_ctrl alignment generators        rx_clk1g6    -187.1  mode fan-out, compare, advance
   eye_train timer_main                ctl_clk800   -351.7  vref target adders, 16-way AND
   eye_train scan_count and total      ctl_clk800   -344.0  slicer select, 17-bit add
   vref_track distance, home, code     ctl_clk800   -306.5  vref target adders
   ==================================  ===========  ======  =================================

   dev_top met the target as it stood (353.3 ps on tx_clk1g6 and 336.6 ps
   on tx_clk800), and no dev_top source was changed.

18.3 Changes to the receive clock
   prbs_check now registers each byte's mismatches and run ends, then
   each slicer's step, and adds the step into the count's low byte, whose
   carry reaches the high byte a cycle later. A carry into a high byte of
   all ones marks the count full, and a full count is set to all ones on
   the next cycle. The prediction and the PRBS15 run's older terms use
   held bits alone, so they are formed a cycle ahead. clear and count_en
   are delayed with the data, and a count is final four cycles after its
   last byte. ctl_top holds meas_busy, as the controller sees it, until
   then (three flush stages and a register after rx_ctrl's window busy),
   so the freeze-and-read crossing still hands over final counts.
   window_words and rx_ctrl's word index count in two bytes with the carry
   taken on the cycle between two word ticks, so the index is exact at
   every tick. A word is held for two cycles, so the seeded comparison,
   the match count's next value and its end are registered on the word's
   tick and acted on in the cycle after it, and lane 0's first seeded word
   sets the index to 1 on that cycle, before the next tick. The switch
   comparison of index and target is made on the cycle before each tick
   for every value the index and the target can take at it. The
   alignment generators take their mode from a register of their own,
   loaded as an alignment window opens, which takes them off the
   checkers' mode net.

18.4 Changes to the controller clock
   vref_track registers its target, so the recentring step and
   at_target compare the code with a register. Its inputs are settled at
   least a cycle before a retrack's recentring begins. The scan sum takes
   each slicer's count from a register loaded a cycle ahead and adds it
   in two bytes with a carry select.

18.5 Result
   The tables give each top's worst slack per clock in ps, and its cells,
   area and flip-flops, from synthesis (not placed) with the loop of 18.1
   on the revision whose commit begins "Timing closed: ctl_top and
   dev_top meet".

   ========  ===========  ============  ===========  ==========
   Top       Clock        Setup before  Setup after  Hold after
   ========  ===========  ============  ===========  ==========
   ctl_top   rx_clk1g6    -984.4        121.7        62.9
   ctl_top   ctl_clk800   -351.7        152.8        63.1
   dev_top   tx_clk1g6    353.3         353.3        63.1
   dev_top   tx_clk800    336.6         336.6        63.1
   ========  ===========  ============  ===========  ==========

   ========  ===============  =================  =============
   Top       Cells            Area (um2)         Flip-flops
   ========  ===============  =================  =============
   ctl_top   27,147 / 28,173  3,553.6 / 3,820.8  3,355 / 3,896
   dev_top   2,571 / 2,571    407.2 / 407.2      549 / 549
   ========  ===============  =================  =============

   Each pair is before / after. ctl_top's cells grew by 3.8% and its area
   by 7.5%, nearly all of it in the added pipeline registers. The worst hold paths are direct register-to-register connections
   (shift registers and synchronisers) at 63 ps. The receive clock's
   margin of 121.7 ps is within the run-to-run spread of 18.1, so it is a
   figure to check again after placement.

18.6 Latency seen by the tests
   prbs_check's unit test now reads the counts four cycles after the last
   counted byte instead of one. A count is final three cycles after its
   last byte, or four when that byte's carry saturates it, and a read
   after two cycles fails the test. No reference model in tests/logic
   changed otherwise, and the logic bench and the reset test passed
   unchanged (logic bench, tt model, at this revision).

18.7 Mutants of the count crossing and of the step-6 time-out, again
   The two mutants of 10.13 were made again on copies of the revision of
   18.5 and each run once against the logic bench (tt model). The one that
   takes the error counts in the cycle after meas_run falls is caught by
   window_edges: ERR_COUNT read 45 to 50 a slicer against 51 to 56
   counted from the checkers' bytes, and SCAN_COUNT 749 against 826. The
   one without a step-6 time-out is caught by timeout_step6 (training
   did not stop) and restart_after_timeout (no time-out to restart from).
   Every other case passed in both runs. Both were run once more on the
   merged revision of 18.9. The first is then also caught by check_prbs7
   and check_prbs15 (ERR_COUNT about 12 short on each failing slicer,
   WORD_COUNT 205 and 204 against 422 and 420 bytes counted), with
   window_edges at 45 to 53 against 51 to 56 and SCAN_COUNT 749 against
   821. The second is caught by the same two cases as before.

18.8 Left open
   No cell was saved. The 256-bit copy of the error counts in eye_train
   is what a register read returns while the next window counts, so it
   cannot go without a change of behaviour. Placement, wires and the
   clock tree are not in these figures, and the reset recovery paths are
   left to the flow. Each synthesis of ctl_top took 2.1 to 3.4 minutes on
   one thread and each of dev_top 20 to 45 s.

18.9 Closure again with the check mode and the retrack in strides
   With the PRBS check mode, the held scan and the retrack in strides
   merged in, ctl_clk800 failed again (loop of 18.1): the 48-bit word
   count added a window's words in one cycle (-564.8 ps), and the edge
   search went from the counts' pass of all slicers through its halfway
   adder and limit steps into edge_code and the state (-372.0 ps). The
   word count now takes a registered sum of its low 16 bits and
   registered increments of its two upper parts, and picks among them by
   the carries. The pass of all slicers is registered, since every state
   that reads it follows MEAS_WAIT, and the edge search's halfway codes,
   their closed tests and its next codes are formed a cycle ahead for
   either result of the count. rx_ctrl's window count takes whether its
   high byte is all ones from a register, as the checkers' counts do. The
   merged revision whose commit begins "Timing closed: merged" gave the
   figures below, from synthesis (not placed).

   ========  ===========  ===========  ==========
   Top       Clock        Setup (ps)   Hold (ps)
   ========  ===========  ===========  ==========
   ctl_top   rx_clk1g6    136.4        62.9
   ctl_top   ctl_clk800   134.1        63.1
   dev_top   tx_clk1g6    353.3        63.1
   dev_top   tx_clk800    336.6        63.1
   ========  ===========  ===========  ==========

   ctl_top then had 28,752 cells, 3,909.5 um2 and 4,044 flip-flops;
   dev_top was unchanged. The logic bench passed every case (logic bench,
   tt model, at that revision).


19. Logic flow
--------------

19.1 Flow and settings
   Each top goes through the stock OpenROAD flow scripts on asap7 by
   flow/flow.sh, with flow/dev_top.mk or flow/ctl_top.mk (both include
   flow/common.mk) and the top's SDC. The flow reads the SystemVerilog
   itself (SYNTH_HDL_FRONTEND = slang, VERILOG_FILES in the order of
   rtl/files.f), maps at the slow corner (CORNER = WC) and repairs at slow
   and fast (CORNERS = slow fast with the kit's WC and BC NLDM libraries).
   The tree's own repair is replaced by flow/post_cts.tcl, which reads the
   SDC again with the tree built, so that each port's budget counts from
   its clock's mean arrival at the registers, and then repairs setup and
   hold. Repair works to a margin of 20 ps on setup and 15 ps on hold, and
   the per-stage timing reports are skipped (SKIP_REPORT_METRICS). After
   the flow, flow/sta.tcl times the final database at each corner in its
   own openroad run, with the flow's extracted parasitics (6_final.spef),
   the committed SDC and a 5% derate (late 1.05, early 0.95), and counts
   the unconstrained endpoints (OpenSTA's check_setup). The flow bench
   (benches/flow.py) runs both tops side by side at 2 threads each; the
   flow_dev bench runs dev_top alone for the layout fault. Build folders
   go under build/ or the bench's run folder.

   The floorplans are given below.

   =======  ================  =============  ==================================
   top      CORE_UTILIZATION  PLACE_DENSITY  other
   =======  ================  =============  ==================================
   dev_top  35                0.50           CORE_MARGIN 2
   ctl_top  40                0.50           CORE_MARGIN 2
   =======  ================  =============  ==================================

19.2 Constraints
   Both SDCs are in ps and fF and declare no clock groups, since OpenSTA
   keeps a maximum delay between two clocks only within one group.
   tx_clk1g6 and tx_clk800 rise together. Synchronous ports keep 40% of
   their clock's period outside, and inputs hold 10% of it. tx_d must
   settle within 311 ps of the rising tx_clk1g6 edge and may change from
   309 ps before it (output delay 314 ps maximum, 309 ps minimum), and rx_q
   changes 9 to 17 ps after rx_clk1g6 falls. Every path between ctl_clk800
   and rx_clk1g6 (the measurement settings, switch index and slip one way,
   the error counts, window words and alignment flags the other) has a
   maximum delay of one rx_clk1g6 period with -ignore_clock_latency and a
   minimum delay of 0. The sideband bundles (sb_addr, sb_wdata and the
   request, sb_rdata and the acknowledge) have half a tx_clk800 period on
   each side of the pins, and rst_n one rx_clk1g6 or tx_clk1g6 period to
   its synchronisers.

19.3 A false path left the synchronisers' first stages unconstrained
   With false paths into the first stages of sync2 and rst_sync, and the
   asynchronous inputs without a clock, check_setup counted the first
   stage of dev_top's request synchroniser as unconstrained, so the
   unconstrained-endpoint rows could never read 0. OpenSTA counts an
   endpoint that only unclocked inputs reach as unconstrained, even under
   a maximum delay. The false paths were replaced by the crossing's own
   bound, and the asynchronous inputs (sb_req, sb_addr, sb_wdata, rst_n on
   the device, sb_ack, sb_rdata, rst_n on the controller) carry a zero
   input delay on the clock that takes them, which the maximum delays
   replace. The only false path left is rst_n's hold (removal) check into
   the reset synchronisers, where a minimum delay of 0 failed by 6.6 ps
   against the flops' removal time and the second stage already covers
   the release.

19.4 Port budgets from the ideal clock
   In the first dev_top run the port budgets counted from the ideal clock
   edge at the pins. The tree's 140 to 180 ps of insertion delay then came
   out of every output's budget (tx_d failed by 14 ps after the tree) and
   added to every input's hold requirement, so the flow inserted 412 hold
   buffers (6.5% of the area) on tx_word. With the budgets counted from
   the mean arrival at the registers (the sign-off's own sdc.tcl,
   at_mean_arrival, after the tree), the same repair inserted 21.

19.5 The comparator input read as a one-cycle path
   The next two dev_top runs failed setup at slow by 0.8 ps and then 17.0
   ps (with a 20 ps repair margin) on the path from cmp_q through
   swing_cal's adder into swing_code, with 500 ps of the tx_clk800 period
   outside. swing_cal reads cmp_q only in its DECIDE state, two cycles
   after the edge that raises cmp_clk, and the comparator holds q from
   that strobe to the next. The SDC now gives the path from cmp_q two
   cycles for setup, with the hold check left at the strobe's edge.


19.6 The register read mux as a one-cycle path
   prdata and pslverr are decoded from paddr and psel through the read mux
   in regs. With 40% of ctl_clk800's period outside on each side the mux
   had 250 ps, and the placed ctl_top of the first run missed by 390.4 ps
   at prdata[0]. The bus presents paddr and psel a cycle before penable
   and takes prdata at the end of that second cycle (pready is always
   high), so the SDC gives the paths from those pins to prdata and
   pslverr two cycles for setup. pslverr's path from penable keeps one.

19.7 ctl_top on the RTL before the timing restructure
   The first ctl_top run (CORE_UTILIZATION 45, PLACE_DENSITY 0.60) was
   timed after placement with the SDC of 19.2 (placement parasitics, slow
   corner, 5% derate): no unconstrained endpoint, and 489 endpoints failed
   setup on rx_clk1g6 and 348 on ctl_clk800. The worst of each register
   group are listed below (slack in ps).

   ==========================================  ===========  =======
   endpoint                                    clock        slack
   ==========================================  ===========  =======
   prbs_check count_odd (lane 4)               rx_clk1g6    -913.3
   rx_ctrl alignment match count (lane 5)      rx_clk1g6    -401.3
   eye_train timer_main                        ctl_clk800   -376.4
   rx_ctrl window_words                        rx_clk1g6    -338.6
   eye_train state                             ctl_clk800   -336.4
   rx_ctrl index                               rx_clk1g6    -307.6
   vref_track code                             ctl_clk800   -273.1
   eye_train scan_count                        ctl_clk800   -212.5
   eye_train total                             ctl_clk800   -210.0
   ==========================================  ===========  =======

   The crossings met their bound (the worst, slip into des8to16's word,
   52.2 ps). That run's repair after the tree had spent 18 minutes on 853
   failing endpoints without moving the worst (-889.8 ps) when it was
   stopped. A second run (with the SDC of 19.6, and TNS_END_PERCENT 5 and
   SKIP_LAST_GASP 1 given on the command line, so that repair works on the
   worst 5% only) took 26.7 minutes on the clock and 38.9 CPU minutes from
   synthesis to global routing, with 887 endpoints still failing and a
   worst slack of -968.5 ps after global routing. Its detailed routing ran
   37.0 minutes (70.8 CPU minutes) and was 80% through its first iteration,
   with 4,024 violations, when it was stopped for the restructured RTL.


19.8 Results
   dev_top, run by the flow_dev bench's command (python3 benches/flow.py
   dev_top) on the restructured RTL of section 18, routed with no DRC or
   antenna violation and met every own row. Its figures come from the
   routed layout with the flow's extracted parasitics, not from an
   extraction by signoff.

   =============================  =============  ==================
   figure                         dev_top        ctl_top
   =============================  =============  ==================
   cells (without fill and taps)  3,302          34,021 (timer)
   area, um2                      466            4,241
   utilisation                    41%            44%
   violations (DRC and antenna)   0              not routed
   setup slack, slow / fast, ps   153.4 / 234.7  20.1 / 188.8
   hold slack, slow / fast, ps    35.9 / 15.3    37.8 / 15.6
   unconstrained endpoints        0              0
   =============================  =============  ==================

   ctl_top's figures come from its global-routing database (5_1_grt.odb)
   with global-route parasitics, each corner in its own openroad run with
   the committed SDC and the 5% derate (its cell count is the timer's
   instance count), since its detailed routing was
   stopped unfinished at the end of this work (CORE_UTILIZATION 40,
   PLACE_DENSITY 0.50). Its worst setup paths at slow end in prbs_check's
   even count (20.1 ps) and train_seq's step timer (25.9 ps), and the
   crossings keep 61.5 ps of their bound. The flow bench has not yet run
   both tops to the end.

19.9 Cost
   The flow's CPU minutes are those of flow.sh and every process under it
   (user and system), at 2 threads, with other work on the machine (load
   average 6 to 11 on 8 cores). Two runs of dev_top on the same RTL took
   28.3 and 30.1 CPU minutes, 18.1 and 17.9 minutes on the clock; detailed
   routing is about half of it (its first iteration leaves about 600
   violations that the next ones clear). ctl_top on the restructured RTL
   took 34.1 CPU minutes and 21.2 on the clock from synthesis to global
   routing (synthesis 1.8, global placement 3.1, tree and repair 1.5,
   global routing with its repair and pin access 11.0 on the clock).
   Its detailed routing was stopped at the end of this work after 24.3
   minutes on the clock and 48.0 CPU minutes (pin access about 10 of
   them), 40% through its first iteration with 1,458 violations, so its
   total is not known; on
   the earlier RTL at CORE_UTILIZATION 45 and PLACE_DENSITY 0.60 (19.7) the
   first routing iteration alone had taken more than 37 minutes and 70.8
   CPU minutes. Per-stage timing reports are skipped. The route is never
   left out.

19.10 The layout fault
   tests/faults/flow_dev_swing_code_unconstrained.patch leaves swing_code
   out of the device top's list of tx_clk800 outputs, a slip that leaves
   64 ports without an output delay. The fault entry names the row
   flow_dev_unconstrained, so the fault phase reruns dev_top's flow alone.
   It was checked by applying the patch to a copy of the tree and running
   python3 benches/flow.py dev_top there: the flow completed, every slack
   and the violations were as without the patch, and the bench printed
   unconstrained_endpoints = 64 against the row's 0. The sign-off's own
   fault phase was not run.


19.11 Left open
   At this stage ctl_top's detailed routing, its routed slacks and
   violations and its layout picture were not done, and the flow's cost
   against the CI run's budget was open. Sections 19.13 to 19.16 close the
   first three and price the run.

19.12 Attempts to fit the flow into the run
   Three attempts were made, and none brings the flow inside the run's
   180 CPU minutes and 30 minutes.

   A lower utilisation for dev_top (CORE_UTILIZATION 20 and PLACE_DENSITY
   0.35 on the command line, 2 threads, the restructured logic) took 29.0
   CPU minutes and 17.2 on the clock against 28.3 to 30.1 and 17.9 to
   18.1 at 35 and 0.50. Its detailed routing took 11.3 minutes on the
   clock (21.6 CPU) against 11.5 (21.7), and its first iteration still
   left violations for the later ones, so the larger die was not kept.

   Repair limited to the worst 5% of the failing endpoints with the last
   gasp left out (TNS_END_PERCENT 5, SKIP_LAST_GASP 1, 19.7) bounded the
   repair's time on the logic before its restructure, but its detailed
   routing was still not through its first iteration after 37 minutes.

   ctl_top on the merged revision (commit beginning "Merge branch 'flow'")
   at 6 threads reached detailed routing after 18 minutes on the clock
   (synthesis 2.3, global placement 2.5, tree 1.9 and global routing with
   its repair 8.3, about 35 CPU minutes). Its detailed routing was 20%
   through its first iteration after 11 minutes, on a machine that was
   also running the CI run, and was stopped. More threads shorten the
   clock time only and leave the CPU as it is.

   The flow bench is held to CI's 30 minutes, so that the run ends in
   bounded time while ctl_top's detailed routing cannot finish; the locked
   flow rows therefore stand in signoff/pending. Listing the two flow
   benches first in signoff/aldep.toml did not start them first: in the
   CI run the sign-off started the flow bench 24 minutes in, after the
   benches with corners, and flow_dev later still. A smaller controller top,
   one search engine shared by the slicers for example, is the remaining
   way to a routed ctl_top inside the run.


19.13 ctl_top routed in the run
   The flow bench now runs ctl_top alone (python3 benches/flow.py ctl_top
   --threads 4), so its flow rows are the controller's, and flow_dev runs
   dev_top at 2 threads with its own rows and the layout fault. Each top
   goes through the flow once in the main phase. The bench prints, beside
   the rows' figures, each stage's clock and CPU minutes and peak memory
   from the stock flow's step logs, the violations left after each
   detailed-routing iteration, and the largest resident set of any process
   of the flow.

   Before it joined the run, flow/flow.sh routed ctl_top at 4 threads on
   the revision whose commit begins "Design review: the repairs name
   findings 19 to 21", beside dev_top's flow (its first 9 minutes) and a
   lane bench (8 minutes). It took 44.4 minutes on the clock and 143.2 CPU
   minutes (/usr/bin/time), 10.2 GiB at its peak in detailed routing, and
   gave the figures of the CI run below. The flow bench's limit is 65
   minutes, about half again over that run for a loaded machine; a
   time-out there would still end the run inside 90 minutes (11 minutes
   to the bench's start, 65, and a 10-minute fault phase). dev_top under
   signoff sim took 8.7 minutes and 14.0 CPU minutes at 2 threads and 7.3
   and 18.0 at 4, with the same figures, so flow_dev keeps 2 threads.

   The sign-off starts the benches in the order of their first row. The
   flow rows of the locked limits come last of those, so the flow bench
   starts once ten of the seventeen runs ahead of it have ended, about 11
   minutes in. In the CI run of the logic flow_dev started among the last
   runs, beside ctl_top's detailed routing. Its rows are now the first of
   the own rows, so it starts with the flow bench and runs beside
   ctl_top's synthesis and placement, which use about one thread.

   The CI run of the routed controller (`.ci/run` on a clean clone of the
   revision whose commit begins "Flow rows measured on ctl_top", 8 cores,
   CI=true, an empty HOME) ended SIGNOFF OPEN with every failure pending
   and 4 of 4 faults caught. Both tops met every flow row. The figures
   below come from the routed layouts with the flow's own extracted
   parasitics (6_final.spef), timed by flow/sta.tcl at each corner with
   the committed SDC and the 5% derate.

   =============================  ===================  ===================
   figure                         dev_top (flow_dev)   ctl_top (flow)
   =============================  ===================  ===================
   cells in synthesis (slow)      2,571                28,752
   cells placed, without fill     3,302                32,741
   and taps
   die, um                        38.1 x 38.1          102.9 x 102.9
   standard-cell area             466 um2              4,241 um2
   utilisation                    41%                  44%
   violations after each          627, 38, 17, 4, 0    7,848, 616, 352,
   routing iteration                                   8, 0
   DRC and antenna violations     0                    0
   setup slack, slow / fast, ps   +153.4 / +234.7      +60.7 / +190.9
   hold slack, slow / fast, ps    +35.9 / +15.3        +35.4 / +13.7
   unconstrained endpoints        0                    0
   threads                        2                    4
   clock / CPU minutes            13.1 / 16.8          50.2 / 147.2
   peak memory                    1.8 GiB              10.1 GiB
   =============================  ===================  ===================

   ctl_top's stages took the times below in that run (clock and CPU
   minutes, peak memory, from the flow's step logs).

   ==================  =====  =====  =========
   stage               clock  CPU    peak GiB
   ==================  =====  =====  =========
   synthesis           2.0    1.7    0.34
   floorplan           1.0    1.0    0.45
   placement           4.8    6.8    0.85
   clock tree          1.0    1.1    0.66
   global routing      5.2    12.6   1.02
   detailed routing    31.7   118.0  10.13
   fill and GDS        2.0    2.2    1.21
   ==================  =====  =====  =========

   The other 2.4 minutes on the clock are the STA runs. The figures equal
   those of the run outside CI to the last digit, and the routing
   iterations are the ones that the review recorded.

19.14 Price of the run with ctl_top routed
   The run's clock time is the set-up and unit tests, the sign-off's main
   phase and its fault phase. The main phase is at least the flow bench's
   start plus ctl_top's flow, and the fault phase at least dev_top's flow,
   which the layout fault reruns. In the CI run of the routed controller
   this gave 1.6 + 61.2 + 10.3 = 73.1 minutes on 8 cores and 376.3 CPU
   minutes (/usr/bin/time over .ci/run; the sign-off's own check times are
   3,670.8 s for the rows and 617.9 s for the faults). The flow bench
   started 11.0 minutes into the sign-off and ended at 61.2. Every other
   bench had ended by 31.1 minutes, so for the last 30 minutes of the main
   phase ctl_top's detailed routing ran alone on 4 of the 8 cores. The
   fault phase ran the four faults side by side: the comparator fault 1.1
   minutes, the logic fault 2.3, the leg-tap fault 4.4 (model bench at tt)
   and the layout fault 10.3 (dev_top's flow). The machine's memory in
   use, read every 15 s, peaked at 10.6 GiB, while ctl_top's detailed
   routing ran alone; no process of the run passed 10.1 GiB.

   The table gives each bench's minutes on the clock from its command file
   to its log in that run, at every corner its rows name, with the CPU
   minutes that the lane, model, logic and flow benches count themselves in
   parentheses. A bench of one process takes its clock time or less of CPU.

   ============  ============  ============  ============  ===============
   bench         tt            ss            ff            start, minutes
   ============  ============  ============  ============  ===============
   flow          50.2 (147.2)                              11.0
   flow_dev      13.1 (16.8)                               11.2
   lane          11.9 (12.5)   11.2 (11.5)   18.7 (17.7)   0
   des           12.5          12.3          14.9          11.9 to 16.2
   model         11.5 (10.4)   9.2 (8.4)     9.9 (8.5)     6.5 to 10.0
   strobe        10.0          9.0           9.4           0 to 1.5
   emphasis      7.0           5.0           5.2           0 and 19.8
   slicer_noise  3.0           2.9           2.8           24.4 to 25.1
   logic         2.4 (5.0)                                 10.5
   slicer_tcq    1.8           1.7           1.4           21.9 to 24.3
   ser           1.3           1.2           1.8           18.2 to 19.6
   driver        1.7           1.5           1.5           0
   vref          1.6           1.5           1.8           25.3 to 25.7
   slicer        1.6           1.5           1.7           1.7 to 4.8
   leg           0.2           0.1           0.2           21.4 to 21.7
   channel       0.1                                       18.1
   ============  ============  ============  ============  ===============

   The two flows took 164.0 of the main phase's CPU minutes and the layout
   fault's flow 16.8 more, so the benches with corners, the logic, the
   other faults and the unit tests took about 195. The run met its 90-minute bound on 8
   cores, and stays over its 30 minutes and 180 CPU minutes. A run of 376
   CPU minutes needs at least 188 minutes on a 2-core machine, past CI's
   two hours. ctl_top's detailed routing alone (31.7 minutes on the clock
   at 4 threads, 118.0 CPU minutes) is longer than the 30-minute aim, so
   the aim is out of reach while the present controller is routed in the
   run. The lever is its size: 28,752 cells against about 15,000 with one
   search engine shared by the sixteen slicers (signoff/pending,
   controller_halved, flow_cost and ci_cpu).

   A second CI run, on a clean clone of the revision whose commit begins
   "Design note 19.14 and flow_cost" (the same benches, with docs and
   signoff/pending changed), gave the same values.csv and took 68.8
   minutes and 348.3 CPU minutes: main phase 56.8, fault phase 10.5, and
   ctl_top's flow 46.1 minutes and 137.4 CPU minutes. Run-to-run load
   moves these times by up to a tenth.

   More threads shorten the main phase's tail without more CPU. After the
   CI run, flow/flow.sh routed ctl_top at 8 threads on the same revision
   with nothing else on the machine: 27.7 minutes on the clock and 140.0
   CPU minutes (/usr/bin/time), detailed routing 16.5 minutes and 114.3
   CPU minutes against 31.9 and 120.6 at 4 threads, 11.2 GiB at its peak
   against 10.2, and the same violations after each iteration and the
   same slacks to the last digit. In the run, where ctl_top's routing runs
   alone for its last 30 minutes, that would take about 12 minutes off the
   main phase. The flow bench keeps 4 threads, the figure that its limit
   was set from; the 8-thread figures are the measured choice for the run
   with the halved controller.

19.15 Layout pictures
   The first picture drew every shape of M2 to M7 and the boundary layer
   with the stock flow's layer properties. Those tint every layer a
   near-white pastel (M4 and M5 differ in the last digits of their colour),
   and the boundary layer outlines every placed cell, so the 38 um dev_top
   read as one pinkish tint and a 103 um ctl_top would have been a flat
   one. flow/layout_png.py now takes the kit's own layer colours
   ($PDK_ROOT/asap7/klayout/asap7.lyp) and hides M1 to M3, the vias and
   the cells' inner layers. It draws the signal wires of M4 to M7 in the
   kit's colours, and the supply shapes of those layers, found by the net
   name that the flow's GDS keeps on each shape, in one colour of their
   own. The rows are filled dark grey with the placed logic cells (fill,
   decap and tap cells left out) lighter, and the die and the core are
   outlined. Both pictures were drawn from the GDS of the CI run of the
   routed controller.

19.16 A fresh Python stopped `make lane`
   With a Python that lacked the project's packages, `make lane` ended in
   "No module named 'numpy'", since only .ci/run installed them. The
   packages that the project imports are now pinned in requirements.txt,
   and `make deps`, a prerequisite of `make lane`, `make test` and every
   target that runs a bench, installs them into the interpreter that the
   benches run; .ci/run installs the same list. It was checked with a new
   virtual environment that held none of them first on PATH: `make lane`
   installed the pinned packages and ran the tt lane to its end (8.1
   minutes on the clock, 9.5 CPU minutes by the bench's count), with every
   lane row met on the same codes and figures as in CI.

20. PRBS check mode and two-dimensional scan
--------------------------------------------

Both modes run from step 6 (run) and use the training machinery as it
stands: the sequencer switches the device to training words at an agreed
word index, as for a retrack burst, eye_train opens count windows through
the freeze-and-read handshake with rx_ctrl, and the sequencer returns to
user words at an agreed index when the mode ends, so no user word is lost
or repeated. MODE (0x09) holds the mode bits, WINDOW (0x0A) the length of
each count window in ctl_clk800 cycles (reset 64), and WORD_COUNT (0x0B to
0x0D, 48 bits) the words that the counts in ERR_COUNT cover. STATUS bits 8
to 11 give the modes' state. Neither mode has a step time-out, because
each waits on the user; a START leaves either mode and trains again.

In the check mode (MODE bit 0) the sequencer first sends CONFIG with the
mode's order (MODE bit 1, PRBS15 when set) while user words still flow, so
the generator's restart falls on user words. eye_train then runs count
windows back to back. rx_ctrl clears the checkers only as the first window
opens, so each later window adds to the counts before it (saturating at
16 bits), and ERR_COUNT takes the totals as each window closes, once the
receive side has frozen them. WORD_COUNT adds each window's words. A
slicer decides 8 bits of each 16-bit word, so its bit error ratio is
ERR_COUNT[s] / (8 x WORD_COUNT). The checkers test the recurrence on each
slicer's own bits, so the mode needs no seeded restart. MODE bit 2
(freeze) ends the run of windows after the one in progress and holds both
counts (STATUS bit 9) until it is cleared, when counting resumes on the
same totals. Clearing bit 0 ends the mode after the window in progress;
the sequencer then sends CONFIG with the training order (CTRL bit 2), so
retracks keep running on the order that the checkers are set for, and
returns to user words.

The held scan (MODE bit 3) takes one point for each write of CTRL bit 4:
every slicer's vref is loaded with SCAN_VREF and the delay line walks to
SCAN_DELAY, one step a load, a window of WINDOW cycles counts, and ERR_COUNT
holds each slicer's count until the next point (STATUS bit 10). WORD_COUNT
holds the point's words. Clearing MODE bit 3 restores every slicer's vref
and walks the line back to the trained code before user words return.
CTRL bit 4 without MODE bit 3 still takes one point in its own burst, as
before, now counting for WINDOW cycles.

20.1 Retracks during the modes
   No retrack runs during either mode, and the retrack timer restarts when
   user words return, so the first retrack follows a whole RETRACK_PERIOD
   after the mode. The check mode measures the lane at fixed codes, and a
   retrack's edge searches would add the errors of failing codes to its
   counts. A user who runs the check mode for long enough to drift can
   leave it, let a retrack run and enter it again, since ERR_COUNT and
   WORD_COUNT restart at each entry.

20.2 A count window ending mid-word
   rx_ctrl opened and closed its count on any receive cycle, so a window
   could count an odd number of bytes, and the words counted would then
   differ from the bits checked by half a word. The count now opens and
   closes on word boundaries, and the window stays busy until its count
   has closed, so the checkers' counts are final before the controller
   reads them. Every existing logic case passed with the change.

20.3 Register-driven points instead of hardware stepping
   Every point's 16 counts must be read before the next point overwrites
   them, so hardware stepping would save the user two register writes a
   point against about 20 reads, while each axis's start, stop and step and
   a point counter would add about 40 flip-flops and their comparators. The
   held scan keeps the one-point mechanism driven by register writes and
   only stays in training words between points, so a full scan pays the
   switch to training words and back once (about 600 words) rather than
   at every point. ctl_top synthesised to 25,539 generic cells with 3,429
   flip-flops against 24,874 and 3,355 before the two modes (Yosys synth,
   53 s each, run while the modes were written).

20.4 Scan points counting more words than WINDOW
   The first run of the held-scan case failed its word check: every point
   counted 68 or 69 words in a 64-cycle window. The window's opening and
   closing each cross two synchronisers and its count ends on a word
   boundary, so it counts WINDOW plus about five words. The case now takes
   WINDOW to WINDOW + 8 words. The check mode's cases compare WORD_COUNT
   with the bytes that the checkers counted, exactly.

20.5 Logic cases
   The logic bench's opposite-offset run (run_offsets) goes on, once its
   byte has trained, to three cases. check_prbs7 and check_prbs15 enter the
   check mode with 48-cycle windows, flip bits of chosen slicers on three
   lanes in bands across the first window's opening, in a burst inside it,
   and in every word from the freeze request to the last window's close,
   and compare ERR_COUNT with the counts of the checkers' own bytes
   recorded at every receive cycle. Each found the counts exactly (324 or
   326 on the flipped slicers at PRBS7, 318 at PRBS15, 0 on the other 12),
   errors in the first and last counted words, WORD_COUNT equal to half the
   bytes counted (211 and 210 words), ERR_COUNT held while frozen, the
   codes unchanged and every user word delivered across the mode.
   scan_points takes six points of a held scan around the trained codes
   (both slicers' trained vrefs of lane 0, 4 codes earlier, vref code 6,
   half a UI off and vref code 63) and compares each slicer's count with
   the model's pass or fail at that point, where the model gives the same
   answer one code either side (63 slicer points inside and 32 outside).
   The three cases add 6.5 us to the 372 us that the bench simulates, about
   5,000 words. Under signoff sim at tt the whole bench took 557.9 CPU s
   (4 min 22 s on the clock) with every case passed, on a shared machine
   at a load average near 10. The logic fault (the even and odd vref codes
   swapped) still stops the opposite-offset run's training at step 2.

20.6 Full scans
   `make scan` trains a byte on the corner's lane model through the logic
   (Icarus and cocotb, as the logic bench), with seeded offsets on every
   slicer (12 mV sigma per device) and the slicer bench's worst seed on
   lane 0 (-59.1 mV on the even slicer, +59.1 on the odd). It then takes a
   held scan over every vref code and every second delay code (64 by 64
   points, the trained delay among them) with a 100-cycle window, which
   counted 104 or 105 words a point, and writes build/scan/CORNER/scan.json.
   benches/plot_scan.py gives each slicer's error-free intervals through
   its trained point and draws the slicer with the least height. The tt
   and ss scans ran side by side on the revision whose commit begins "PRBS
   check mode, held two-dimensional scan" and took 24.6 and 24.3 CPU
   minutes (26.6 and 26.4 on the clock) at a load average near 10, and the
   ff scan of the same revision took 24.1 (24.3) after them. The
   openings below are from the model, with parameters from schematic block
   simulations. They are free of errors over about 830 bits a slicer, so
   they are far wider than an eye at 1e-12.

   ====================================  ====================  ====================  ====================
   figure (make scan, model)             tt                    ss                    ff
   ====================================  ====================  ====================  ====================
   trained delay code                    35                    52                    77
   worst slicer                          0 (lane 0 even)       0 (lane 0 even)       0 (lane 0 even)
   its trained vref code                 63                    63                    62
   its vref interval                     42..63, 70.0 mV       47..63, 50.7 mV       32..63, 108.5 mV
   its delay interval                    7..65, 57.9 ps        30..76, 50.2 ps       45..109, 62.5 ps
   least unclipped height                49 codes, 163.3 mV    37 codes, 117.2 mV    none
   least width of any slicer             58 codes, 57.9 ps     46 codes, 50.2 ps     64 codes, 62.5 ps
   ====================================  ====================  ====================  ====================

   The ladder's top code (630 mV at tt, 598.5 mV at ss, 661.5 mV at ff)
   lies below the eye's upper edge for 15 of 16 slicers at tt, 12 at ss
   and 15 at ff, where the 16th reaches code 0, so their heights end at the
   ladder and are lower bounds. Lane 0's even slicer, with the worst seed,
   trains to code 63 at tt and ss and 62 at ff, and so sits at its
   interval's top, with no margin above it that the ladder can show
   (signoff/pending, vref_top_ss_worst_seed). The ff scan is not plotted.

.. figure:: figures/scan_tt.png

   Error ratio of lane 0's even slicer over vref code against strobe delay
   code at tt, the trained point marked (make scan on the revision whose
   commit begins "PRBS check mode, held two-dimensional scan"; model, with
   parameters from schematic block simulations). The line bounds the
   points with no error.

.. figure:: figures/scan_ss.png

   The same at ss.

20.7 Two sequencer hazards left open
   Reading train_seq while the modes were added found two hazards that no
   logic case runs. A START written while a retrack burst waits for its
   operation (BURST_WAIT) is dropped. Writing CTRL bit 2 (PRBS15 for
   training) while the byte runs changes the checkers' order at once but
   leaves the device on its old order until the next START, so the next
   retrack would count every word as an error; the check mode sends
   CONFIG again as it ends, which covers only the mode. Neither is mended,
   and both stand in signoff/pending.

21. Retrack time
----------------

The retrain time of the drift case is the length of the first retrack
burst after the supply step (15.2). A burst re-measures the lower and the
upper delay edge with every slicer at its own vref, moves the delay to
their centre, re-measures both vref edges of every slicer there and then
re-centres the vref codes. The sixteen vref tracks step together, so the
slicer with the most counts sets the burst's count. Each point is one
count window of about 0.12 us (16 ctl_clk800 cycles of settle and 64 of
dwell, with the crossings), and the burst begins and ends with a pattern
switch on the device, about 0.4 us each.

21.1 How the figures of this section were made
   The drift case's logic and eyes were rerun alone, through
   benches/drift.py's run_logic and eyes_of, on the corner parameters and
   stepped-supply points that the model bench wrote in the CI run of the
   revision whose commit begins "Fault patches are left to the sign-off's
   own fault check" (model, on drift points from schematic block runs).
   The transistor drift points and the corner characterisations were not
   rerun, and the model bench was not run under signoff sim. On that
   revision's logic the rerun gave the CI run's retrain times to the
   nanosecond (6.387, 7.015 and 5.938 us at tt, ss and ff). The drift
   trace now records the count windows, the words and the length of each
   burst. Each rerun took 140 to 170 CPU s.

21.2 Bursts before the change
   The first burst after the step took 31, 38 and 26 count windows, 6.18,
   6.78 and 5.76 us and 4,942, 5,420 and 4,610 words at tt, ss and ff, and
   the later bursts 11 to 24 windows and 3.3 to 5.2 us. An edge that had
   not moved already cost two windows (its last passing code and the next
   code out), so a burst on an unmoved eye takes eight windows, two for
   each delay edge and four for the vref edges (link test, before and
   after the change). The windows went on edges that had moved: the step
   moved the delay edges by 8 to 16 codes (at ss the lower edge in by 9
   and the upper edge out by 16), and each code cost one window. Besides
   the windows, the delay line moved at six cycles a code, about 1 us in
   the first burst with the edges an eye width apart, and the vref codes
   were re-centred at 18 cycles a code, about 0.5 us in the first burst
   at tt, where the odd slicer's code goes back 23 codes from its upper
   edge.

21.3 Delay edges in strides (kept)
   A retrack still counts the last edge and then the next code out from a
   pass or in from a fail, so an unmoved edge costs two windows. When the
   second count agrees with the first, the edge has moved, and the search
   goes on in strides of four codes, the stride of the training's delay
   scan, until a count disagrees. It then halves the codes between the
   last pass and the last fail until they are neighbours. Every edge still
   ends on a counted passing code whose outward neighbour was counted
   failing, with the same window and the same limits (code 0 or 127
   outward, the other edge inward, where a failing count still fails the
   burst). As in the training's scan, the codes that a stride passes over
   are not counted, so a passing interval narrower than four codes (about
   4 ps, against 16 ps for the eye row's 0.20 UI) lying wholly between two
   counts would fail the burst where the walk found it. The training's own
   edge walks keep one code a step. An edge moved by 8 codes costs six
   windows against nine or ten, and the link test's eye moved by 8 codes
   now takes 16 windows against 23.
   The first burst took 18, 25 and 18 windows and the retrain time fell to
   4.81, 5.44 and 5.01 us at tt, ss and ff. The later bursts took 11 to 20
   windows, since a 25 C step moves an edge by a few codes, where a stride
   saves little: an edge moved by one or two codes costs up to five
   windows against three or four.

21.4 Vref re-centring without a settle per code (kept)
   The re-centring step now moves each code that is off its target by one
   code every two cycles, instead of waiting 16 cycles after each code.
   No window is open from the last vref count to the end of the burst, so
   no count sees a code in motion, and in the model a code takes effect 12
   words after it is set. On the lane a full-scale vref change settles in
   8.1, 12.5 and 5.2 ns at tt, ss and ff (vref bench, CI run of the
   datasheet), and the burst ends at least 0.24 us after the last
   re-centring step (drift traces, sampled every 64 words), before user
   words resume. The codes still move one code at a time: the logic bench's
   supply-step case, which samples them once a word, counted 654 moves of
   one code and none larger. The retrain time fell to 4.31, 4.98 and
   4.41 us, with 18, 25 and 18 windows in the first burst.

21.5 Vref edges in strides (not kept)
   The same search in vref_track, for retracks only, gave 4.67 us at tt
   (21 windows) and 4.86 us at ss (24 windows) against 4.31 and 4.98 with
   the walk. The vref edges moved by one to five codes, where a stride
   costs more counts than the walk, and the slicer with the most counts
   sets the burst. It also took ctl_top from 24,942 to 30,984 generic
   cells (Yosys synth), about 380 a track. The walk was kept.

21.6 Delay moves at three cycles a code (kept)
   ctl_top's DLY_SETTLE is now 0, so the mover changes the code, toggles
   ld on the next cycle and changes the code again two cycles after the
   toggle: one unit load every three ctl_clk800 cycles (3.8 ns) against
   six. The strobe bench loads a new code every strobe cycle on the way
   down with no lost or added divided edge at any corner, and the load
   synchroniser takes a toggle on its second strobe edge, so each toggle
   reaches the line alone and its code is held for 2.5 ns after the
   toggle. The logic bench's delay model, which takes the code on the
   third receive-clock edge after a toggle, counted no load of more than
   one step. Training moves at the same rate, and the drift case's supply
   step came at 45.39 us of model time at tt against 46.36, on the same
   trained codes. The retrain time fell to 3.83, 4.14 and 3.80 us at tt,
   ss and ff. The first burst took 20, 23 and 19 windows, 3.81, 4.06 and
   3.75 us and 3,044, 3,246 and 2,996 words, and the later bursts 11 to 19
   windows and 2.5 to 3.6 us. With 21.3, 21.4 and 21.6, ctl_top
   synthesises to 24,993 generic cells against 24,874 before them (Yosys
   synth). The logic bench passed under signoff sim at tt, its
   cases' simulated times 7% shorter to 1% longer than in the CI run
   above. It took 9.5 CPU minutes (5.5 on the clock) against 6.6 in that
   CI run, on a machine shared with other runs at a load average near
   9.5, where the simulator ran up to 54% fewer simulated nanoseconds a
   second.

21.7 Shorter count windows (not built)
   A point passes only on a whole dwell with no error, so a shorter window
   would pass codes that the full one fails, and no passing point can be
   shortened. A fail is decided by one error, so only a window that has
   already counted an error could close early and keep its decision. Its
   result is unknown until it closes, and the counts cross to ctl_clk800
   only after the window has closed, so an early close needs a flag from
   every lane's checker across the count crossing. A window closed early
   would also leave ERR_COUNT with a shorter window's counts. Each edge
   holds at least one failing point, and an early close saves at most the
   dwell's 64 cycles (0.08 us) on each, 0.3 us on the four failing points
   of an unmoved eye. It was not built.

21.8 What remains
   A first burst still takes 19 to 23 windows (about 2.3 to 2.8 us),
   about 0.5 us of delay moves and 0.8 us of pattern switches, so the
   retrain time stays at 3.8 to 4.1 us against the 2.0 us stretch row. An
   unmoved eye alone costs eight windows, the moves across the eye and the
   two switches, about 2.2 us, so the row needs a shorter count window or
   fewer pattern switches a burst.

22. PRBS mode and scan points on transistors
--------------------------------------------

Two make targets outside CI run the whole transistor lane at tt on the
codes that the logic's training finds on the committed tt lane model (swing
112, vref 63 and 29, delay 36, the CI lane bench's codes). The device's
pattern is lane 0's generator after a restart (seed 0x4155 for PRBS15 and
0x45 for PRBS7, whose first words match prbs_gen in Icarus). The
deserialiser's bytes are counted by prbs_check itself in Icarus
(benches/prbs_count_tb.sv), with count_en raised from the first byte whose
30 earlier bits were all sampled with both clocks steady, and a Python copy
of the checker's rule must give the same counts. Each figure below is from
the schematic unless it says model. The runs below were made before the
branch took in the check mode of section 20 and the retrack changes of
section 21, which leave prbs_gen and prbs_check as they were. On the merged
tree the logic trains to the same tt codes (train_codes on the committed tt
model), so the runs were not repeated there.

22.1 PRBS15 through the lane
   `make lane-prbs` on the revision whose commit begins "Transistor lane
   checks of the PRBS mode" carried 1,121 bits of PRBS15 to 87.14 ns. The
   checker counted 0 errors on the even slicer and 0 on the odd one over
   512 bits each (128 bytes), and the direct comparison with the bits sent
   found 0 errors in 1,073. The run took 78.9 CPU minutes and 82.1 minutes
   on the clock, at a load average of 9 to 10 on the 8 cores. Read again
   from its stored waveforms on the revision whose commit begins "Scan and
   PRBS points also print", the smallest sample margins were 94.74 mV
   (even) and 94.22 mV (odd). A run of 1,024 bits proves no low error
   rate.

22.2 Scan points against the model
   `make scan-points` on the revision whose commit begins "Scan points run
   and report one at a time" ran four points of the 2-D scan with PRBS7, 128
   bits counted at each (64 a slicer), to 17.14 ns a point. The model's
   window edge at a point is where its error ratio over 4,096 bits a slicer,
   with its own slicer noise (4.11 mV rms) and jitter (0.8 ps rms), first
   reaches 1e-2. The vref point puts each slicer on the first code below its
   trained code that reaches it (37 on the even slicer, whose upper edge
   lies above code 63, and 2 on the odd one). The delay point is the nearer
   delay edge (code 5, 31 codes early), and the far point is half a UI late
   (code 75). The results are given below with the model's counts over the
   same bits, with and without its noise and jitter, and its ratio over
   32,752 bits a slicer. The run took 65.7 CPU minutes and 68.0 on the
   clock. Its sample margins were read again from the stored waveforms, as
   in 22.1.

   ==========  ============  ===========  ==============  =============  =============  ============
   point       delay / vref  lane errors  sample margin   model errors,  model errors,  model ratio
   codes       e, o          e, o / bits  e, o (mV)       noise, e, o    none, e, o     e, o
   ==========  ============  ===========  ==============  =============  =============  ============
   trained     36 / 63, 29   0, 0 / 64    94.53, 95.85    0, 0           0, 0           0, 0
   vref edge   36 / 37, 2    0, 0 / 64    7.84, 12.29     3, 0           0, 0           0.029, 0.023
   delay edge  5 / 63, 29    0, 0 / 64    17.82, 15.70    0, 0           0, 0           0.017, 0.006
   far         75 / 63, 29   23, 26 / 64  -45.68, -37.48  23, 24         22, 24         0.382, 0.383
   ==========  ============  ===========  ==============  =============  =============  ============

   The transistor lane has no noise source, so it counts no error at either
   edge point, and neither does the model without its noise. The model's
   edge errors come from its noise and jitter alone. A ratio r over every
   pattern means a worst margin of at most about Q^-1(r) (the inverse
   Gaussian tail) times the model's 4.11 mV slicer noise. At the vref point
   the model's 0.029 and 0.023 give at most 7.8 and 8.2 mV against the
   lane's 7.84 and 12.29 mV, so the two agree on the even slicer's edge and
   the model places the odd slicer's edge about 4 mV (one code) nearer the
   trained code than the lane. At the delay point the model's 0.017 and
   0.006 give at most 8.7 and 10.3 mV against the lane's 17.82 and 15.70 mV,
   so at that delay the lane's eye is taller than the model's. The lane's
   short run also meets fewer crosstalk patterns than the model's random
   neighbours. At the far point the lane and the model count within 2 errors
   of each other on each slicer.

22.3 The scan's first run was too slow for its slot
   The first `make scan-points` ran 256 bits a point beside the PRBS15 run
   on a machine with a load average near 10, and its first point reached
   8.1 of 27.14 ns in 10 minutes, which put the four points past two hours.
   Its results were only printed after the last point. It was stopped, the
   points now run and report one at a time, and the default is 128 bits a
   point, so that both targets finish side by side in two processes.

22.4 Bathtub at ss
   `make bathtub` (benches/plot_bathtub.py, 1.3 CPU minutes, run before and
   again after the merge of sections 20 and 21 with the same result) trains
   the logic on the committed ss lane model, which gives vref 63 and 28 and
   delay 53, and draws each slicer's bit error ratio against sampling phase
   at its own threshold from the model's statistical eye, with 3 mV rms
   noise and 0.8 ps rms jitter assumed, at 256 phases a UI
   (doc/figures/bathtub_ss.png, model). The opening at 1e-12 is 0.486 UI on
   the even slicer (-17.87 to +20.13 ps about the trained phase) and 0.530
   UI on the odd one (-19.99 to +21.40 ps), so the trained phase sits 1.1 ps
   early of the even slicer's centre and 0.7 ps early of the odd one's. The
   model bench's 0.484 UI at ss on a 64-phase grid is the same opening. The
   ratio at the trained phase is 1.4e-16 and 9.6e-17.

.. figure:: figures/bathtub_ss.png

   Estimated bit error ratio against sampling phase at ss for lane 0's two
   slicers at their trained codes, from the lane model's statistical eye
   with 3 mV rms noise and 0.8 ps rms jitter assumed (make bathtub, model,
   with parameters from schematic block simulations). The dashed line marks
   the trained phase.
