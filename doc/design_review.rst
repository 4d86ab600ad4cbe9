ALDEP design review
===================

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below comes
with the case that fails, its severity, the fix taken into the plan, and the
test or run that covers it. A second reading of the plan, with nothing
simulated, gave the cases of section 2. Where no test covers a finding yet,
the table says so, and the item stands in signoff/pending.

1. First review
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Training starts at vref code 31 (0.75 VDDQ) while the eye centre is
       near code 46; with 16 untrimmed slicers a common window exists in
       about 0.5% of bytes at the ss eye-height limit.
     - Serious
     - Start at code 46, find each slicer's coarse vref at four delays, then
       scan delay with each slicer at its own vref.
     - Not covered yet: the training logic and its bench are not built.
   * - 2
     - Retrack probes one step either side and parks one step inside the
       contour, leaving the sampling point up to 8 ps off centre at ss.
     - Serious
     - Each retrack re-measures the window edges from their last positions
       and re-centres.
     - Not covered yet: the model's drift rows and the logic bench are not
       built.
   * - 3
     - Swing budget did not close (truncating search, half-step mean,
       unflagged clipping by a 51 mV comparator offset).
     - Serious
     - 7-bit code over 0.5 to 1.6 of nominal, rounded last decision,
       3 mV sigma cal_cmp, dedicated dev_ref tap, range-end flags.
     - The driver bench's swing row at every corner (code from a rounded
       binary search against the ratiometric target). The replica,
       comparator and logic cases are not built yet.
   * - 4
     - Pad levels taken from an unloaded bus, and threshold-set leg trips
       that cannot hold over temperature.
     - Serious
     - Legs sense the pad against ratiometric dev_ref taps, armed by the
       data edge and latched off at the first crossing, with levels taken
       from the simulated channel step.
     - The emphasis bench (gain, tap margins, static leg current) and the
       driver bench's swing row.
   * - 5
     - Deserialiser stage 1 sampled the odd stream within a few ps of its
       transition.
     - Serious
     - Each stream is captured by clocks derived from the opposite phase,
       near the middle of its window; slicer clock to output 45 ps or less
       at ss.
     - The deserialiser bench's stage margins at every corner, and the
       lane's PRBS rows.
   * - 6
     - A binary delay code change asynchronous to the strobe can swallow a
       pulse.
     - Serious
     - One unit load per code step, the code applied in the strobe domain,
       retracks that move one code at a time.
     - The strobe bench's code-step transient and glitch count.
   * - 7
     - A 1 UI delay range splits the passing window at the line's ends.
     - Serious
     - 7-bit line of at least 1.5 UI (117 ps) at ff; the widest contiguous
       window is kept.
     - The strobe bench's range figure; the logic case with the eye near
       code 0 is not built yet.
   * - 8
     - A self-synchronising checker locks on a slipped word and passes a
       stuck slicer.
     - Serious
     - Alignment by a seeded frame at each of 16 slips; a stream with no
       transition or an over-long run counts as errors.
     - Not covered yet: the checker and the logic bench are not built.
   * - 9
     - The drift characterisation broke the CI time budget.
     - Serious
     - Four drift points, one code-stepping transient per delay table, the
       lane characterising its own corner only.
     - Partly: the model bench is not built; the lane characterises its own
       corner only, and its code searches run side by side. The CI sign-off
       run took 43 minutes of benches on 8 cores (README, section 2), above
       the 30 minute aim, because the whole lane costs about 35 CPU minutes
       a corner.
   * - 10
     - Gray-coded counters stepping by more than one per cycle read wrong.
     - Minor
     - Freeze-and-read handshake.
     - Not covered yet: the logic is not built.
   * - 11
     - About 48 mV of trim range above the ss eye centre, so about 6% of
       16-slicer bytes run out of trim.
     - Minor
     - None: the range is the specification's. The raw offset is reported.
     - The slicer bench's raw offset figure.

2. Second reading
-----------------

These cases were found by reading the plan, with nothing simulated. Each
held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Separate even and odd dividers start in an unknown relative phase;
       in about half of all starts the interleaved word reads b2 b1 b4 b3,
       which no bit slip repairs.
     - Serious
     - One divider per rate; both capture phases come from its master and
       slave latches, so their order is fixed.
     - The deserialiser bench runs all four divider start states at every
       corner and compares the bit order in each.
   * - 2
     - The strobe path drives eight lanes' slicers and dividers but was
       simulated with one lane's load, so its edges could exceed the half
       period.
     - Serious
     - A clock distribution cell (clk_dist) after strobe_dly; the strobe
       and lane benches load clk_e and clk_o with the other seven lanes'
       clock inputs and the byte's spine wire.
     - The strobe bench's edge figure and the lane's PRBS rows.
   * - 3
     - A binary delay code caught mid-change by a strobe edge loads 0 or
       127 for a cycle and slips the dividers.
     - Serious
     - A load pin ld on strobe_dly; the strobe domain synchronises it and
       takes all seven bits together.
     - The strobe bench's glitch count while the code steps both ways.
   * - 4
     - The self-synchronising checker mixes even and odd bits, so slicers
       with offsets of opposite sign cannot be trimmed apart.
     - Serious
     - Check each slicer's own bits with the decimated recurrence
       (b(n) = b(n-12) xor b(n-14) for PRBS7, b(n-28) xor b(n-30) for
       PRBS15), with a logic case of opposite offsets.
     - Not built yet: the checker is listed in signoff/pending with this
       rule.
   * - 5
     - Vref's top tap cuts off the passing interval of a slicer with a large
       offset, so the interval's centre leaves more than 10 mV of offset.
     - Serious
     - If code 63 still passes, measure the offset against a static low
       level and set vref to the nominal eye centre plus that offset; the
       residual figure follows the sequencer's rule.
     - Not built yet: the sequencer is listed in signoff/pending with this
       rule. The slicer bench's residual now trims directly and clamps at
       code 63.
   * - 6
     - Nothing tells the device or the user that a retrack burst starts, so
       either user data is lost or training bits are delivered as data.
     - Serious
     - A retrack request and acknowledge between ctl_top and dev_top, a
       tx_ready that pauses user words and an rx_valid that marks user data,
       with a test of a retrack during user traffic.
     - Not built yet: listed in signoff/pending with this rule.
