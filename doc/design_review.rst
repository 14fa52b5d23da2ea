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
       corner; the trim bench is not built yet
   * - 3
     - The trim range was off-centre, so a low-resistor part needed
       code 33.
     - serious
     - Comes with the trim procedure (R0 = 0.78 R, unit 1.65 percent of R,
       code 13 nominal, a code outside 0 to 31 stops the procedure). The
       resistor string already has this split.
     - not built yet: pytest case implying code 33, trim_yield,
       iref_trim (listed as pending)
   * - 4
     - The repeated-reading rule rejected good parts whose code was 8
       or 24.
     - serious
     - Comes with the trim procedure (fit, verification and retry are
       separate steps).
     - not built yet: pytest cases landing on codes 8 and 24 (listed as
       pending)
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
     - Comes with the trim bench and the model, which restore the
       coefficient and print both figures.
     - not built yet: trim bench and model (listed as pending)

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
