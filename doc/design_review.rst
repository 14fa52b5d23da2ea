=====================================
norbias-railbuffer design review table
=====================================

1. Plan review findings
=======================

The plan was reviewed before design work against the specification, the
locked limits and the kit. The table below keeps each finding with its
failing case, its severity, the fix and the run or test that covers it. The
runs named here are single-bench runs of the form
``signoff sim signoff/railbuffer.toml BENCH --corner CORNER`` on the
schematic, and the whole ``signoff run signoff/railbuffer.toml`` of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At ss_000C_1v20 the compressor output window was too narrow for a
       slope of 0.28 over the whole input range and 0.35 at mid-rail.
     - serious
     - The window is measured from the first stage, not assumed. The
       compress bench sweeps the pair's common mode and prints the top
       (tail current 5 percent down) and the bottom (a pair device's
       source-drain voltage at 0.1 V), with the compressor's output range
       and slopes. The project's compressor rows judge the slope and the
       spare at each end. The present compressor holds a slope of at
       least 0.28 at every corner, but at high input at ss_000C_1v20 its
       output runs 41 mV above the window top, and its largest slope at
       ff_070C_1v40 is 0.69 against 0.45, so those two rows are pending
       (see the compressor note).
     - compress bench and the compressor rows at the three corners;
       follow, offset and loop at ss_000C_1v20
   * - 2
     - The reference current was off by the slope factor, so no code
       reached 100 nA at ss.
     - serious
     - The K devices have their bodies at vss, so Iref = UT ln(K)/R. The
       resistor came out at 60 units of 7.2 kOhm at code 13 (about 430 kOhm), because
       the simulated resistor voltage is about 43 mV rather than the ideal
       35.8 mV (see the reference note).
     - startup bench, which prints the settled Iref at code 13 at each
       corner; the trim bench finds a code between 4 and 25 at the five
       corners (trim bench note)
   * - 3
     - The trim range was off-centre, so a low-resistor part needed
       code 33.
     - serious
     - R0 = 0.81 R, unit 1.47 percent of R, code 13 nominal (resized
       after the trim model, section 5). The
       procedure (railbuffer/trim.py) stops with an error and no code when
       a computed or retry code lies outside 0 to 31.
     - pytest case trim_code_33 (readings that imply code 33.2 must fail);
       trim_yield from the model at every corner; iref_trim from the trim
       bench at every corner
   * - 4
     - The repeated-reading rule rejected good parts whose code was 8
       or 24.
     - serious
     - The fit, the verification and the retry are separate steps, and a
       repeat is two readings for one code within one step.
     - pytest cases trim_code_8 and trim_code_24 (codes landing exactly
       on a fit code take a fresh reading and return that code)
   * - 5
     - The compressors' bias currents took the offset outside its budget.
     - moderate
     - The tree sources that feed the compressors are three 8/20
       pfet_01v8_lvt devices in series, and the compressors' own sources
       and sinks are 20 um long units.
     - offset bench, 50 samples at tt_027C_1v20 (judged) and once at the
       other corners
   * - 6
     - The output pole sat too close to the widest loop bandwidth at
       ff_070C_1v40.
     - moderate
     - Output stage at 1.8 uA, Rz of about 1.0 MOhm (res_high_po) and
       Cc of 1.5 pF. The first cut with Rz near 200 kOhm gave 46.3 degrees
       at ff_070C_1v40 (see the loop note).
     - loop bench at cm_frac 0, 0.5 and 1 at the three corners
   * - 7
     - The resistor's temperature coefficient was misread, and ngspice
       drops it.
     - moderate
     - The trim bench restores the body's coefficient at 0, 27 and 70 C
       by scaling the body length leff of the kit's res_xhigh_po
       subcircuit, because the combined models hold no var_mult and their
       sheet-resistance parameter cannot be altered. It prints the
       restored drift (iref_drift_pct) beside the simulated one
       (iref_drift_sim_pct), and a one-unit operating point at 27 and
       70 C that shows the loss first (unit_resistance_change_pct, about
       -0.1 percent from the heads alone). The stretch row iref_drift is
       missed, about 21 percent, as the plan expected (trim bench note).
     - trim bench at every corner; pytest case of a PTAT current over
       the restored body, I(70 C)/I(27 C) = 1.143/0.942 = 1.214
       (tests/test_trim_bench.py)

2. Second review cases
======================

Two further cases were found by reading the plan. Both held for the plan
and were fixed in the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The supply bench held the input at mid-rail, so a compressor
       branch whose current grows with the input near a rail would pass.
     - moderate
     - The supply bench steps the input over 0, 0.25, 0.5, 0.75 and 1 of
       vdd through 1 MOhm, lets each step settle for 60 us, and prints
       the largest current as idd_ua. At tt_027C_1v20 the current is
       2.61 uA with the input at 0 V and 4.61 to 4.64 uA from mid-rail to
       vdd, the largest at 0.75 of vdd, so no branch grows toward a rail.
     - supply_current
   * - 2
     - A reference that never starts settles on its leakage, so a
       start-up time measured against its own final value passes.
     - serious
     - The startup bench first runs the reference with a 1 uA kick into
       the core for the started-state Iref, then ramps the supply and
       measures the time to within 3 percent of that value. A power-up
       run that ends outside the band prints 1500 us. The planted fault
       dead_startup leaves the start-up capacitor out, and the row fails
       with 1500 us (Iref 8 pA) at tt_027C_1v20.
     - startup row and the fault dead_startup

3. Review of the first circuit
==============================

The first circuit was reviewed as landed, with its own benches run at the
skewed process corners and at crossings, and with its waveforms read. The
skewed corners sf_000C_1v20 and fs_070C_1v20 became locked corners. The
table below keeps each finding with the run that now covers it. The runs
are schematic, from ``signoff run signoff/railbuffer.toml`` (CI) unless a
single-bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 8
     - The compressor's level leaves the pair's window at the skewed
       corners. At sf_000C_1v20 the output reaches 0.79 V against a window
       top of 0.61 V and the loop's unity-gain frequency is 20.1 kHz at
       cm_frac 1. At fs_070C_1v20 the output falls to 0.02 V against a
       floor of 0.09 V, the unity-gain frequency is 21.0 kHz at cm_frac 0
       and the follower error 10.9 mV.
     - serious
     - Not mended. Level knobs set by hand at each corner, as a perfect
       level servo would set them, did not meet the compressor rows at
       both skewed corners, so no servo was built (compressor note,
       section 6). loop_ugb and the compressor rows are on
       signoff/pending with their figures.
     - loop, follow, compress and system at the five locked corners
   * - 9
     - The system bench judged the buffer's output, not the sampling
       capacitor, and its regular-Vt transmission gate barely conducted at
       mid-rail at ss_000C_1v20.
     - serious
     - error_mv is now the capacitor's error against inp just before each
       sample switch opens. The bench's switch is a transmission gate with
       its nfet gate boosted to 1.8 V, 0.45 kOhm at mid-rail at
       ss_000C_1v20 (replica switch in the bench).
     - system_typical and system
   * - 10
     - The startup bench timed the reference alone, while the tree's
       outputs came up about 100 us after the supply at ss_000C_1v20.
     - serious
     - The startup bench prints bias_ready_us, the worst of a 10 us ramp,
       a 1 ms ramp and a brown-out to 0.4 V, and the project row
       bias_ready holds it at 200 us. A start-up branch in the tree cut the
       worst case from 122.8 to 54.5 us at ss_000C_1v20 on the schematic
       (tree start-up note), and it is 88.5 us there with the bias core
       extracted. The system bench prints ready_us.
     - bias_ready at the five corners; system (ready_us)
   * - 11
     - The system bench's precharge source was live before the supply and
       lifted out to 0.7 V through the switch junctions.
     - moderate
     - The far-rail source, the switch drivers and the boost rail ramp
       with vdd.
     - system waveform at power-up (single run at ss_000C_1v20 and
       fs_070C_1v20)
   * - 12
     - Supply rejection was measured nowhere.
     - moderate
     - The psrr bench runs the closed loop at cm_frac 0, 0.5 and 1 with
       AC on vdd and prints the least rejection at 1, 10 and 100 kHz. It
       has no row, so CI does not run it. The compensation was left
       referred to vdd, because the compressor was not changed.
     - psrr, single runs at the five corners (README)
   * - 13
     - Settling after the capacitor connects was measured nowhere.
     - moderate
     - The system bench prints settle_us, the longest time from a
       connection until the capacitor stays within 1 mV of its value
       when the switch opens, 58 us after connection.
     - system (settle_us)
   * - 14
     - A reversed feedback sign could pass the loop rows.
     - minor
     - The loop bench voids its figures with a line when the loop gain's
       phase at 0.1 Hz is not within 10 degrees of zero. It is read at
       0.1 Hz rather than 1 Hz, because at ss_000C_1v20 and mid-rail the
       dominant pole near 7 Hz already turns the phase by 11.8 degrees at
       1 Hz. With xcp and xcn swapped the phase at 0.1 Hz is 127.7
       degrees and the figures are voided.
     - loop at the five corners; a swapped copy of the loop deck at
       tt_027C_1v20 (single run)

4. Review of the tree's start-up branch
=======================================

The start-up branch added to rb_mirror_tree (tree start-up note) was given,
before it was built, to a reviewer who had only the specification, the
architecture and the change. The reviewer ran the change at the five
corners and at crossings, at codes 13, 0 and 31, with brown-outs, supply
dips and the test mirror enabled.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At ss, 0 C, 1.4 V and code 31 the three nfet sink outputs flipped
       by 8.2 percent from one time step to the next with trapezoidal
       integration, and the startup bench printed the 3000 us penalty.
       The same deck with Gear integration gave 81.3 us.
     - moderate
     - The startup bench runs with Gear integration. The ringing is
       numerical, because it never decays and moves no node by more than
       2 uV.
     - bias_ready at the five corners; the crossing runs

The reviewer found no state in which the branch stays on or holds the tree
in a wrong state, an extra current after start of 1.2 to 4.4 pA, and a
test-mirror ratio unchanged to 1e-4. After a fast return from a brown-out
the start node is left partly charged and the branch barely acts, but the
tree was still ready 59.7 to 83.2 us after the return. Mismatch samples,
extraction and ramps between 10 us and 1 ms were not run in that review.

5. Faults found by the trim model
=================================

The model bench, once built, showed a fault of the plan's trim budget. The
trim array was resized (a change of sizes, not of blocks or loops), so no
separate review was held. The table below keeps the case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - At ss_000C_1v20 the high resistors put the parts on codes 1 to 8,
       where one code moved itest by 1.9 to 2.2 percent. A part near the
       middle of a step read outside the 1 percent verification band at
       both neighbours, and the model rejected 32 of 1000 parts
       (trim_yield 96.8 percent against 99). The plan's quantisation
       residual of 0.83 percent holds only at code 13.
     - serious
     - The procedure and its band are kept. The unit is shortened from
       2.3 to 2.02 um and R0 lengthened from 47 to 55 units, so the parts
       spread over codes 0 to 30 and the step at the lowest part is
       1.88 percent. Over 40 model seeds the least yield is 99.0 percent
       and the mean 99.5, so the margin is thin (trim step note).
     - trim_yield at the five corners (99.5 to 100 percent in the
       sign-off run of 768f64e); iref_trim; the ref_startup and startup
       rows on the redrawn cell
   * - 2
     - With the new resistor string the follow bench's DC sweep voided
       its run at sf_000C_1v20, when one iterate overflowed a
       res_xhigh_po body expression.
     - moderate
     - The follow bench shunts every node with 1e15 Ohm (1 fA at 1 V);
       the errors agree with the plain sweep within 3 uV at the five
       corners.
     - follower_error at the five corners; crossed_bias fault
