==========
Trim bench
==========

1. Bench
========

The trim bench (railbuffer/trim_bench.py) runs the production trim
procedure of railbuffer.trim on the extracted rb_reference and
rb_mirror_tree at each corner. Every reading is a transient of its own.
The supply ramps from 0 V to 1.2 V in 10 us, the trim pins and test_en
follow it through the register's 10 kOhm, and the tester holds itest at
0.6 V. itest is averaged from 150 to 200 us, and the two halves of that
window must agree within 0.01 percent. The seven tree outputs are loaded
by diodes like their consumers' own.

The readings, Iref over supply, the drift runs and the code step are made
at 27 C and 1.2 V whatever temperature and supply the corner passes. The
temperature is set with ``option temp`` before every analysis, and the
bench reads the temperature of each analysis back from the ngspice log.

Iref is taken at the accepted code in one transient whose supply steps
from 1.2 V to 1.3 V and 1.4 V after power-up, 150 us a step. In a trial
at tt_027C_1v20 the plateaus agreed with separate power-ups at 1.3 V and
1.4 V within 0.001 percent. iref_error_pct is the worst of the three against
100 nA.

The code step runs from code 24 to the accepted code, because that is the
change the tester makes after the second fit reading. The step comes at
200 us, and code_settle_us is the time until itest stays within 1 percent
of its value from 350 to 400 us. code_settle_0p1pct_us is the same time to
0.1 percent, the tester's reading error, and gives the tester's wait.

Every transient uses Gear integration and starts from 0 V. A run fails
when xref.nr rises above 0.2 V anywhere in it. The start-up overshoot
reaches 103 to 122 mV.

2. Resistor coefficient
=======================

The combined models hold no var_mult, and ``alterparam`` of the sheet
resistance sw_sky130_fd_pr__res_xhigh_po_rs fails with "not found". The
bench therefore sets the subcircuit parameter leff of
sky130_fd_pr__res_xhigh_po, which reaches the extracted
sky130_fd_pr__res_xhigh_po_0p69 units too. For a 0.69 um by 2.02 um unit
leff is 1.9608 um, and at each of 0, 27 and 70 C it is scaled by
1 + tc1 (T - 25) + tc2 (T - 25)^2. The card's body coefficients are used
in the following table. The heads keep their own coefficient in ngspice
and are left alone.

.. list-table::
   :header-rows: 1

   * - Resistor corner
     - tc1 (1/K)
     - tc2 (1/K2)
   * - typical
     - -1.47e-3
     - 2.7e-6
   * - high
     - -1.62e-3
     - 2.7e-6
   * - low
     - -1.32e-3
     - 2.7e-6

One unit carrying 100 nA is solved at 27 C and 70 C first. As simulated
it changes by -0.13 percent, which is the heads alone, and with leff
restored by -5.75 percent at typical. The bench fails when the simulated
change exceeds a quarter of the card's body change, because restoring the
coefficient would then add it twice. It also fails when the restored
change misses the card by more than a quarter.

iref_drift_sim_pct is the worst change of Iref at 0 C and 70 C against
27 C as simulated, and iref_drift_pct the same with leff restored at all
three temperatures.

3. Supply current
=================

idd_trimmed_ua is the supply current of the whole macro at the accepted
code, at the corner's own supply and temperature. The stimulus is the
supply bench's, in which inp steps through 0, 0.25, 0.5, 0.75 and 1 of
vdd through 1 MOhm with 20 pF on the output, and the worst mean over the
last 20 us of a plateau counts. The amplifier blocks are schematic.

The command takes one argument. ``core`` runs the procedure, Iref, the
drift and the code step, and ``idd`` runs the procedure again and then
the whole macro. The trim bench lists only the two drawn cells and runs
``core``, so its rows are judged on the extracted netlists and it runs
once a corner, at 27 C. A second bench, trim_supply, lists all five cells
and runs ``idd`` at the corner's own temperature. Without an argument the
command runs everything. A core run takes 24 to 26 s and an idd run 13 to
15 s.

A part that the procedure rejects fails the run with a plain message and
a non-zero exit, after the readings are printed.

4. Results
==========

The figures below come from ``signoff sim signoff/railbuffer.toml trim
--corner CORNER`` and ``signoff sim signoff/railbuffer.toml trim_supply
--corner CORNER``. Iref and the drift are from the extracted reference and
tree, and the supply current is from the extracted reference and tree
with the schematic amplifier blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Iref error (%)
     - Drift as simulated (%)
     - Drift, card coefficient (%)
     - Code settling (us)
     - Trimmed supply (uA)
   * - tt_027C_1v20
     - 13
     - 0.40
     - 14.0
     - 21.0
     - 32.0
     - 4.67
   * - ss_000C_1v20
     - 4
     - 0.47
     - 13.9
     - 21.7
     - 38.6
     - 4.22
   * - ff_070C_1v40
     - 25
     - 0.44
     - 14.0
     - 20.2
     - 6.2
     - 5.52
   * - sf_000C_1v20
     - 13
     - 0.29
     - 14.0
     - 21.0
     - 31.7
     - 4.20
   * - fs_070C_1v20
     - 13
     - 0.56
     - 14.1
     - 21.1
     - 32.4
     - 5.43

The stretch row on drift is unmet at every corner with the card's
coefficient, as expected for a reference without compensation of the
resistor's coefficient. The code settling at ff_070C_1v40 is short
because the step there is one code.

5. Failures
===========

5.1 Bench cases read as trim readings
-------------------------------------

The first wrdata cases of the bench's tests were named
trim_bench_*.txt, and four of them failed in the trim procedure's own
tests, which read every trim_*.txt under tests/cases as a readings file.
The cause was the shared prefix and suffix. The bench's cases now end in
.dat.

5.2 Temperature lost on reset
-----------------------------

In a trial of the one-unit check, an operating point after ``alterparam``
and ``reset`` ran at the header's temperature, not at the one set before
the reset, because ``reset`` reloads the circuit with the deck's own
temperature. The bench now sets
the temperature after every reset, and fails when any analysis ran at
another temperature than intended.

5.3 Rows labelled schematic
---------------------------

With all five cells listed in one bench, signoff labelled iref_trim and
iref_drift as met on the schematic, although the reference and the tree
were extracted. The amplifier blocks of the supply-current run were the
cause. The supply current moved to a bench of its own, which also saves
about 14 s of CPU time a corner.

5.4 Code step before the reading had settled
--------------------------------------------

The step first came at 150 us. The settling check found the two halves of
the window before it 0.012 percent apart at tt_027C_1v20, against 0.01
percent allowed, because the power-up at code 24 settles last. The step
now comes at 200 us, the end of a reading's window.
