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
