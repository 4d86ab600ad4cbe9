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
   section 3), because the pad moves only 2 to 4 mV/ps at the
   crossing and the comparator needs about 30 mV of overdrive.

6.4 Comparators that were dropped
   Diode loads gave a gain below one, a cross-coupled load was slower for
   its hysteresis, and a common-source pair partly turned the leg off on the
   plateau.

6.5 Long leg pulse after an isolated zero
   At ss an isolated zero kept the down leg on for 104 to 107 ps, because its
   driver pull-down and the NAND's enable input were too small. 12 and 6 fins
   bring it to 69 to 71 ps.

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
   In the CI sign-off run the lane sampled 12.8 ps from the eye centre at
   tt against 1.3 ps at ss and 2.4 ps at ff. The delay code comes from runs
   of the strobe path alone, whose insertion delay differs from that in the
   whole lane. The eye is 0.875 UI wide there, so no bit failed; the cause
   has not been run down yet.
