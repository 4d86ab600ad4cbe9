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
     - The logic bench's byte_offsets_ss case: a byte with seeded offsets
       (12 mV sigma a device) on an eye scaled to 76.7 mV trains and runs
       error-free on the model.
   * - 2
     - Retrack probes one step either side and parks one step inside the
       contour, leaving the sampling point up to 8 ps off centre at ss.
     - Serious
     - Each retrack re-measures the window edges from their last positions
       and re-centres.
     - The logic bench's supply_step case (codes back within two codes or
       an eighth of the eye height of the centre after two retracks), and
       the model bench's drift case at every corner: after a 5% supply step
       and a -20 to 105 C ramp with retracks, the worst checkpoint eye at
       1e-12 was 0.453 UI and 104.5 mV (drift_width and drift_height rows,
       CI sign-off run of the datasheet, section 6).
   * - 3
     - Swing budget did not close (truncating search, half-step mean,
       unflagged clipping by a 51 mV comparator offset).
     - Serious
     - 7-bit code over 0.5 to 1.6 of nominal, rounded last decision,
       3 mV sigma cal_cmp, dedicated dev_ref tap, range-end flags.
     - The driver bench's swing row at every corner, with the code found by
       swing_cal in Icarus against the transistor replica and comparator
       over 10 comparator seeds; the logic bench's cal_crossings and
       cal_out_of_range cases.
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
     - The strobe bench's range rows (117 ps held at ff) and the logic
       bench's eye_near_zero case.
   * - 8
     - A self-synchronising checker locks on a slipped word and passes a
       stuck slicer.
     - Serious
     - Alignment by a seeded frame at each of 16 slips; a stream with no
       transition or an over-long run counts as errors.
     - The logic bench's bit_slips case (all 16 slips) and stuck_slicers
       case (stuck at 0 and at 1).
   * - 9
     - The drift characterisation broke the CI time budget.
     - Serious
     - Four drift points, one code-stepping transient per delay table, the
       lane characterising its own corner only.
     - Partly: the model bench characterises its own corner in 4.5 to 5.0
       CPU minutes, and the lane takes 12.7 to 15.5 CPU minutes. The CI run
       of the revision that put the emphasis bench's lane decks at 2 ps took
       156.1 CPU minutes and 23.3 minutes on 8 cores, within 180 and 30 (the
       run before it, on mostly the same decks under more load, 180.6 and
       27.0). The lane at ff (lane_cpu_ff) and the strobe bench
       (strobe_cpu) stand in signoff/pending over their plan.
   * - 10
     - Gray-coded counters stepping by more than one per cycle read wrong.
     - Minor
     - Freeze-and-read handshake.
     - The logic bench's error_bursts case (bursts of up to 8 a word counted
       exactly) and the crossing test in tests/logic.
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
     - The per-slicer checker in rtl/prbs_check.sv, the checker tests in
       tests/logic and the logic bench's opposite_offsets case (+/-36 mV).
   * - 5
     - Vref's top tap cuts off the passing interval of a slicer with a large
       offset, so the interval's centre leaves more than 10 mV of offset.
     - Serious
     - If code 63 still passes, measure the offset against a static low
       level and set vref to the nominal eye centre plus that offset; the
       residual figure follows the sequencer's rule.
     - The sequencer applies the rule (rtl/eye_train.sv), and retracks move
       a slicer set by it with its lower window edge (design note 10.11).
       The logic bench's link test and supply_step case cover it. The slicer
       bench's residual still trims directly and clamps at code 63.
   * - 6
     - Nothing tells the device or the user that a retrack burst starts, so
       either user data is lost or training bits are delivered as data.
     - Serious
     - A retrack request and acknowledge between ctl_top and dev_top, a
       tx_ready that pauses user words and an rx_valid that marks user data,
       with a test of a retrack during user traffic.
     - The logic bench's retrack_traffic case (no user word lost or
       duplicated across a retrack) and the link test in tests/logic.

3. Review of the landed lane
----------------------------

The landed lane was read cell by cell and bench by bench, its measurement
code was probed with mutants, and the bus was solved again by an independent
nodal solver. The table gives each finding with the repair made and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The eye was read at its best phase, not where the lane samples; the
       tt lane sampled 12.8 ps off the centre, and 19.5 ps off the ss eye
       falls from 160 to about 51 mV.
     - Serious
     - The cause was the reference: a flat-topped eye's best phase wandered 5
       to 15 ps after the middle of the opening (design note 9.4). The eye
       centre is now the middle of the opening, and each slicer's offset from
       it and its margin against its vref at its own clock crossings are
       printed.
     - Own rows lane_sample_offset (+/-6 ps) and lane_sample_margin
       (37.5 mV) at every corner, and tests/test_lane_bench.py (offset sign,
       margin in both orders, a bit on the wrong side). The own row
       model_sample_offset holds the model's predicted offset within 3 ps of
       the lane's at every corner, and tests/test_agreement.py checks the
       prediction's sign, the odd slicer's skew and the span measured.
   * - 13
     - The lane tests no mismatch: both slicers are ideal and share one vref
       code.
     - Serious
     - The slicer bench's worst seed with opposite signs on even and odd,
       each slicer with its own trimmed code.
     - The lane bench: the even slicer carries seed 13's threshold shifts
       and the odd one their negatives, the logic trains each slicer's vref
       on the model with both offsets, and each slicer's margin is read
       against its vref plus its offset (design note 13.2).
   * - 14
     - A mean of two 7-bit codes rounded again to 7 bits can be a whole step
       off (270.4 mV at ff in the worst seed).
     - Serious
     - A half-LSB segment ch in drv_main, the applied code c1 + c2 in half
       steps, a 1:2 replica (LSB 2 fins, ch 1 fin) into 80 ohm, and cal_cmp
       with an input swap.
     - The driver bench's swing row at every corner over 10 comparator
       seeds, its code step row (0.554% at ff), and the fault
       cal_cmp_swap_straight, which the swing row catches.
   * - 15
     - The bus flattered the edges: single-pole skin and dielectric
       branches level off above 10 GHz (slope 0.2 at 20 GHz) and the victim
       was 38 ohm.
     - Serious
     - Three skin and three mirrored dielectric branches per section with
       corners from 0.3 to 18 GHz, and 21.75 fF self capacitance, re-tuned
       to the same rows.
     - The channel bench's three rows, and tests/test_channel.py (trace
       loss rising from 6.4 to 12.8 to 20 GHz with a slope of 0.5 or more,
       the quiet victim at 40 +/- 1 ohm, pulse against inverse FFT within
       2%).
   * - 16
     - CI's wall time and CPU did not close: the lane costs 6.5 CPU s a bit,
       the emphasis bench runs at every corner, and signoff runs faults last
       with the cores split among them.
     - Serious
     - The lane stops once 127 bits can be checked (166 bits) and runs on
       the codes that the logic found on the model, with no searches of its
       own; it runs trap with KLU at 2.5 ps (tt, ss) and 1.5 ps (ff), each
       shown to give the same bits and an eye within 1 mV of the gear 1 ps
       run at its corner (design notes 9.9, 9.10 and 13.3). The model's
       characterisation takes a three-code strobe table beside its step
       transient, the strobe sweep a 3 ps step, and the benches run their
       own decks side by side only on idle cores (design notes 12.3, 12.4
       and 13.4).
       The slicer bench's offset runs take a 2 ps step (the same offsets at
       each corner, design notes 7.11), the logic bench runs its tests in
       three processes, and the lane and strobe decks keep only the vectors
       that they write, and the emphasis bench's lane decks take a 2 ps
       step (design notes 6.16, 9.12 and 12.2).
     - The CPU of every bench at every corner, recorded in the datasheet
       from the CI sign-off run, with the main and fault phases' wall
       time. With the lane on the logic's codes, the drift case and the
       model fault, that run took 29.5 minutes, within 30, and 191.2 CPU
       minutes, over 180; the overrun stands in signoff/pending (ci_cpu).
   * - 17
     - A signed row's measurement could not fail: a strobe glitch count
       that always returns 0 passed every test, and the lane bench's own
       functions had none.
     - Serious
     - Known-answer tests of the glitch count with a lost, an added, and a
       lost plus an added divided edge (the old count gave 0 for the last),
       and of the skew with unequal edge indices; tests of the lane's
       read-out, the reference file and the termination energy's sign; one
       ngspice runner (model/aldep/spice.py) that reads the log as well as
       the exit code, used by every Python bench.
     - tests/test_strobe_bench.py, tests/test_lane_bench.py,
       tests/test_energy.py, tests/test_spice.py.
   * - 18
     - The emphasis bench had blind spots: tap margins only after four equal
       bits, switch-off timed from the first crossing, and half-tripped leg
       gates unseen.
     - Serious
     - Tap margins on plateaus after runs of every length, switch-off from
       the last crossing inside each gate pulse, and partial trips (a leg
       gate in 20 to 80% of VDDQ for over 10 ps) counted in an own row.
     - The emphasis bench's rows leg_tap_margin_dn/up, leg_switch_off_dn/up
       and leg_partial_trips at every corner, and tests/test_emphasis_bench.py
       (a crossing during turn-on, worst switch-off in both orders, partial
       trips of 6 and 14 ps). The margins, switch-off and trips are missed
       and listed in signoff/pending.

4. Repairs of the landed lane
-----------------------------

The repairs below came out of the same review and the work plan that
followed it. Each names its test or run.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Repair
     - Change
     - Covered by
   * - Bus loss
     - As finding 15.
     - The channel rows and tests/test_channel.py.
   * - CI cost
     - The lane stops once 127 bits can be checked (166 bits) and runs on
       the codes that the logic found on the model, with no searches of its
       own; it runs trap with KLU at 2.5 ps (tt, ss) and 1.5 ps (ff), each
       shown to give the same bits and an eye within 1 mV of the gear 1 ps
       run at its corner (design notes 9.9, 9.10 and 13.3). The model's
       characterisation takes a three-code strobe table beside its step
       transient, the strobe sweep a 3 ps step, and the benches run their
       own decks side by side only on idle cores (design notes 12.3, 12.4
       and 13.4).
       The slicer bench's offset runs take a 2 ps step (the same offsets at
       each corner, design notes 7.11), the logic bench runs its tests in
       three processes, and the lane and strobe decks keep only the vectors
       that they write, and the emphasis bench's lane decks take a 2 ps
       step (design notes 6.16, 9.12 and 12.2).
     - The CPU of every bench at every corner in the datasheet, section 11,
       from the CI sign-off run (29.5 minutes, main phase 23.3 and fault
       phase 4.5, and 191.2 CPU minutes in all, 11.2 over 180; the lane
       bench 13.7, 13.8 and 19.6 CPU minutes at tt, ss and ff, the ff run
       over its 15). Both overruns stand in signoff/pending (ci_cpu,
       lane_cpu_ff).
   * - Serialiser clock skew (finding 19)
     - The ser bench runs nominal, all-early and all-late clocks (ck3g2
       78 ps and ck6g4 39 ps against the slower clock), repeating a failing
       run stage by stage.
     - Own rows ser_skew_c_early/late (39 ps) and ser_skew_b_early/late
       (78 ps) at every corner.
   * - Real loads and drives (finding 19)
     - ser's q and qb drive the whole drv cell; the emphasis bench's dq_rx
       carries two clocked slicers and its d and db take the serialiser's
       measured edges; one measured per-lane clock load (1.48 fF, the
       largest of the three corners) in the strobe and lane benches.
     - The ser and emphasis benches' rows, and the strobe bench's own row
       strobe_lane_load.
   * - Energy (finding 20)
     - The strobe path has its own supply in the lane deck; each lane counts
       one eighth of it and of the strobe pair's terminations, plus the bench
       clock sources' drive.
     - The lane's energy row and its printed parts, and tests/test_energy.py
       (the termination current's sign, the parts' sum).
   * - Missing tests
     - As finding 17, and the emphasis switch-off worst-of in both orders.
     - The test files named under finding 17.
   * - Sampling offset
     - As finding 12.
     - As finding 12.
   * - Emphasis blind spots
     - As finding 18.
     - As finding 18.
   * - Documents (finding 21)
     - Every figure of README.md and doc/datasheet.rst names its run; the
       strobe figures are re-recorded; the claim that emphasis met every row
       is gone; the slicer_raw stretch row is stated as missed. The full-load
       tail of the delay stage was reproduced at ss and fixed with a 4-fin
       pull-up (design note 7.6).
     - The strobe bench prints tail_high_mv and tail_low_mv at every corner
       (make bench BENCH=strobe CORNER=ss reruns it). The counts cross
       by freeze-and-read, whose covering cases are the logic bench's
       (findings 24 to 26 and section 5).
   * - The main command
     - The lane bench writes each step to its log as it starts and a line per
       tenth of the lane's simulated time; the README gives make lane's run
       time and where to follow it.
     - make lane at tt. The lane bench is the model bench's script run as a
       second bench, so it prints every step of the characterisation and
       training before the lane.

5. Review of the logic, the model and the corners
--------------------------------------------------

The landed tree was run whole on a clean clone, its cells and benches were
read again, single legs and the vref DAC were rerun alone at tt, ss and ff,
the ss lane's waveforms were read with independent code, mutants of the
RTL were run against the logic bench, and ctl_top was synthesised to the
kit's cells. A last reading of the work plan found findings 33 to 35. The
table gives each finding with the repair made and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The emphasis legs tripped before their taps (the rising leg 26 to
       36 mV short of t_up), because the sense stage's 16-fin set device
       faced a 1:1 mirror of a 2-fin reference, and no row read where a leg
       really trips.
     - Serious
     - Trip mirrors sized for balance at the tap (falling Nrun 20 fins,
       rising Nrun 34 fins with a 4-fin tail and reference), a series
       release device (Ncut) that lets trip snap once it starts, and an
       idle clamp on nb so that the mirror is ready at arming; the taps
       re-placed at 0.6955 and 0.9415 VDDQ; the emphasis bench reads the
       tap margins and switch-off against each leg's trip level and counts
       a leg that stops short of it as an early trip (design notes 6.17 to
       6.23).
     - The leg bench's own rows leg_trip_dn and leg_trip_up (trip level
       within 5 mV of the tap on a 1 mV per 100 ps ramp) at tt, ss and ff,
       met with 2.0 and 0.3, 1.6 and 1.9, 3.1 and -3.4 mV (leg bench under
       signoff sim, schematic); tests/test_leg_bench.py. Read against the
       trip level, the tap margins are met at tt and missed at ss and ff,
       and the switch-off rows are missed at every corner; both stay in
       signoff/pending.
   * - 23
     - The lane's thresholds settled during the checked bits: vref_dac's
       inner nodes started at 0 V, and vref_o was 17.6 mV low at the first
       checked crossing at ss.
     - Serious
     - The lane's transient starts from the deck's own operating point
       (design notes 9.13).
     - The lane bench's own row lane_vref_start (each vref at the first
       checked bit within 1.58 mV, half an LSB at 0.665 V, of its level at
       the end of the run, each a clock period's mean) at every corner, and
       tests/test_lane_bench.py. Met at tt and ss; at ff the lane's
       operating point converges only with a 10 Gohm shunt on every node and
       not on every trained code, and on the CI run's codes the lane started
       from uic with the vrefs up to 35 mV low, so the row stays open at ff
       (design notes 9.16 and 9.17, signoff/pending).
   * - 24
     - A START after a step-6 time-out trained on no words, and every
       slicer, a stuck one too, passed every point.
     - Serious
     - Every START first sends the receive side back to training at a word
       index agreed with the device, and a count window that saw no word
       fails the operation that asked for it (design notes 10.12).
     - The logic bench's restart_after_timeout case, which failed on the
       earlier RTL with STATUS 0x50 and no lane trained, and passes now.
   * - 25
     - A mutant that read the error counts one cycle after meas_run fell,
       while the receive side still counted, passed every case.
     - Serious
     - Error bursts in the first and the last words of a count window,
       counted exactly.
     - The logic bench's window_edges case, which caught that mutant
       (ERR_COUNT 752 against 776) when it was run once on a copy (design
       notes 10.13).
   * - 26
     - A mutant with no step-6 time-out passed every case.
     - Serious
     - A case that holds the sideband during a retrack.
     - The logic bench's timeout_step6 case (STATUS 0xe0, the codes held
       for 1,024 cycles, the sequencer idle, then a restart that trains on
       real counts), which caught that mutant when it was run once on a
       copy (design notes 10.13).
   * - 27
     - ctl_top (about 23,000 of the kit's cells) failed setup by up to
       801 ps in the stock flow, and the whole run had no room for it.
     - Serious
     - Pipelining of the receive-domain checker and the slow paths, and a
       flow bench of dev_top alone for the layout fault.
     - Design notes 18 and 19 and the datasheet, section 9. After the
       restructure both tops keep at least 134 ps of setup slack after
       synthesis at the slow corner with the derate, and the mutants of
       findings 25 and 26 are caught again (18.7, 18.8). The flow and
       flow_dev benches run in CI, dev_top routes with no violation and
       positive slack at both corners, and the layout fault (a port bus
       left without its output delay) is caught by flow_dev's
       unconstrained-endpoint row. ctl_top met setup and hold after global
       routing, but its detailed routing does not end inside the flow
       bench's 30 minutes at 2 threads, so the flow rows and the run's
       cost stand in signoff/pending (flow_cost, ci_cpu).
   * - 28
     - The lane ran on codes from a training that did not finish.
     - Serious
     - The lane bench holds its training_locked and prints the step where a
       sequence stopped (design notes 9.15).
     - The lane bench's own row lane_training_locked at every corner, and
       training_stop_step in its figures, met at every corner in the CI
       sign-off run. With the slicer's measured noise in the model the
       training first stopped at step 2 at ss; vref_track's seek now drops a
       code whose second count fails at a noisy edge and goes on (design
       notes 10.16), covered by tests/logic/test_track.py and the logic
       bench's noise_ss_byte case, which failed on the earlier RTL.
   * - 29
     - The logic bench's slow byte was the typical model with a tail.
     - Serious
     - Committed ss and ff parameter files made by `make model-params`, and
       the ss byte case on the ss file with the slicer bench's worst seed
       (design notes 10.14 and 10.15).
     - The logic bench's byte_offsets_ss and bit_slips cases, and a test
       that every committed parameter file loads and says what made it.
       The supply_step case now reads the delay line's jump counter after
       the step, checks that every vref move is one step and that no vref
       moves while user words flow, and checks the user words across the
       step.
   * - 30
     - Stand-ins were left in benches: ideal slicer references in the
       emphasis bench, ideal slicer outputs in the deserialiser bench, 1 fF
       on the leg enables in the driver bench, and parent nets without wire
       loads.
     - Minor
     - The emphasis bench's slicers take their references from vref_dac;
       des.sp is driven by two slicer cells on vref_dac at 125 mV and 2 mV
       of input; the driver bench's enables drive both leg cells; every net
       of des.sp, drv.sp and the lane's top level carries 0.15 fF x cfac
       (design notes 3.10, 8.5, 8.6 and 9.14).
     - The emphasis, des and driver benches' rows at every corner; each
       bench fails when a vref strays half an LSB from its code's level.
       The strobe bench's lane_load deck still feeds its slicers' reference
       from a bench source (signoff/pending, strobe_lane_load_vref).
   * - 31
     - The model trained with the 1.5 mV noise budget typed in, while the
       slicer measures 2.6 to 4.0 mV.
     - Minor
     - Each characterisation takes the slicer's noise from a short seeded
       run of the slicer_noise bench's deck (48 decisions at six levels),
       with its standard error printed (design notes 11.8 and 11.9).
     - The model and lane benches' printed slicer_noise_mv and
       slicer_noise_error_mv, held against the slicer_noise bench in the
       datasheet, section 6, and tests/test_slicer_noise.py (the stated
       error, the collapse rate of the fit).
   * - 32
     - Doubled wire loads moved the slicer's clock to output at ss from
       33.8 to 40.3 ps and gave the legs a partial trip.
     - Minor
     - The doubled-wire study: a wire parameter on the slicer and both
       legs, six doubled-wire benches in studies/aldep_wires.toml and
       `make wires` (design notes 17.1 to 17.4). At 2x the slicer's clock
       to output at ss is 40.3 ps against 45, no leg gate is held
       part-way, and the ss lane meets its rows. The partial trip of the
       first look was not seen; a late falling switch-off at ss was read
       as an early trip, and the measure was mended (17.4).
     - tests/test_wires.py on every cell and parent, and the doubled-wire
       table of the datasheet, section 8 (make wires, outside CI).
   * - 33
     - The CPU target could not be met by the work it ordered.
     - Serious
     - Each addition priced first, bench by bench, and the whole run
       measured against 180 CPU minutes and 30 minutes on 8 cores.
     - Design notes 12.5 to 12.8 and the datasheet, section 11, from the CI
       sign-off run. The repairs added about 40 CPU minutes (the des
       bench on slicer cells and vref_dac, the emphasis bench's slicers on
       vref_dac, the slicer noise in each characterisation, the lane's
       operating point), and the whole run stays over both its 180 CPU
       minutes and its 30 minutes; the attempts are recorded in design notes
       6.25, 12.5 to 12.9 and 15.4, and the overrun stands in signoff/pending
       (ci_cpu).
   * - 34
     - A 5 mV bound on every mismatch seed of a leg's sense pair would need
       about 410 fins a side on the pad.
     - Serious
     - The 5 mV bound holds the nominal trip level; the seeded spread is
       measured and reported, with the tap margins against the worst seed
       and the cost of a larger pair or a per-leg trim.
     - `make leg-mismatch` (20 seeds of each pair at tt, ss and ff, outside
       CI, gating nothing), recorded in design notes 6.24 and the
       datasheet, section 6.
   * - 35
     - Asynchronous clock groups in OpenSTA void the crossing constraints,
       so slack rows would pass with the freeze-and-read buses untimed.
     - Serious
     - No clock groups; each crossing bus gets a maximum and a minimum
       delay, and the flow prints its unconstrained endpoints.
     - flow/dev_top.sdc and flow/ctl_top.sdc (no clock groups, every
       crossing bus under a maximum and a minimum delay), the own rows
       flow_unconstrained and flow_dev_unconstrained held at 0, and the
       layout fault, which completes its flow and fails on 64
       unconstrained endpoints (design notes, 19.2, 19.3 and 19.10).

6. Review of the landed flow, modes, scan and legs
--------------------------------------------------

The landing of the repairs, the doubled-wire study and most of the flow,
check-mode and scan work was read cell by cell and module by module, the
logic's mode changes were driven in Icarus on the real tops, the legs'
seeded runs were read against their margins, and each module of ctl_top
was synthesised alone. A reading of the next work plan found findings 42
to 46. The table gives each finding with its repair, or says that none is
made yet, and the test or run that covers it. Findings 47 to 51 concern
the next work on the lane model and the receiver, and nothing that they
change is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - One sense pair in twenty leaves a leg that never switches itself
       off, and CI runs the nominal pair only.
     - Serious
     - None yet.
     - None; signoff/pending, leg_mismatch_seeds.
   * - 37
     - A leg that trips early on its plateau is counted by no row.
     - Serious
     - None yet.
     - None; signoff/pending, leg_early_trip.
   * - 38
     - A time-out while entering the check mode leaves the checkers on the
       check mode's PRBS order, and START then stops at step 2.
     - Serious
     - None yet.
     - None; signoff/pending, logic_timeout_check_order.
   * - 39
     - A DELAY_CODE write while the byte runs drops the sequencer's next
       one-cycle request to eye_train.
     - Serious
     - None yet.
     - None; signoff/pending, logic_delay_write_drop.
   * - 40
     - A single scan point with a long window always times out, because
       the step timer runs through the window.
     - Serious
     - None yet.
     - None; signoff/pending, logic_scan_window_timeout.
   * - 41
     - The controller is too large for its flow, its flow rows were not
       measured, and dev_top was routed twice in the main phase.
     - Serious
     - The flow bench routes ctl_top alone at 4 threads with a 65-minute
       limit, and flow_dev routes dev_top once with its own rows and the
       layout fault (design notes, 19.13). One search engine shared by the
       sixteen slicers is not built.
     - The CI run of the routed controller: ctl_top routed with 0
       violations and slacks of +60.7 / +190.9 ps (setup) and +35.4 /
       +13.7 ps (hold) at slow / fast, every flow row met; the smaller
       controller stands in signoff/pending (controller_halved).
   * - 42
     - A 10,000-cell target for the controller lay below the floor of its
       replicated parts.
     - Serious
     - The target is about 15,000 cells, and the flow is priced on a
       measured run of the rebuilt controller.
     - None yet; signoff/pending, controller_halved.
   * - 43
     - The run's 30 minutes was out of reach before the flow was counted.
     - Serious
     - The run is priced part by part, and held to 90 minutes on 8 cores
       while the present controller is routed in it.
     - The CI run of the routed controller took 73.1 minutes: 11.0 to the
       flow bench's start, 50.2 of ctl_top's flow and a 10.3-minute fault
       phase (design notes, 19.14); the 30 minutes and 180 CPU minutes
       stand in signoff/pending (ci_cpu, flow_cost).
   * - 44
     - A leg calibration landed after the flow would leave the routed
       layouts and their pictures stale.
     - Serious
     - The flow runs in CI on every landing, so a change to a top is
       routed and timed with it.
     - The flow and flow_dev rows of every CI run; both layout pictures
       are made from the CI run of the routed controller.
   * - 45
     - Pending rows could be deleted without their faults being mended.
     - Serious
     - Each row leaves signoff/pending only when what it names is met or
       built.
     - The rows of signoff/pending, each with its reason and figure; the
       sign-off fails a pending row under which nothing fails.
   * - 46
     - An early-trip planted case at every corner would rerun three
       emphasis runs in the fault phase.
     - Serious
     - A fifth fault on an own early-trip row held at ss alone.
     - None yet; signoff/pending, leg_early_trip.
