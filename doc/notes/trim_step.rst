==========================
Trim step of the reference
==========================

1. Failure
==========

The model bench gave trim_yield_pct = 96.8 at ss_000C_1v20 against the
specification's 99 percent (``signoff sim signoff/railbuffer.toml model
--corner ss_000C_1v20``, model, bias core extracted). The production
procedure rejected 32 of the 1000 parts. The other four corners gave 99.9
to 100 percent.

2. Cause
========

With high resistors the parts trimmed to codes 1 to 8. The fit of the
simulated Iref, 1/I = a + b code, gives a/b = 45.44 units at ss_000C_1v20
and ff_070C_1v40 rather than the 47 units of R0, because the resistor
voltage falls as the code adds resistance (from 43.5 mV at code 0 to 42.8
mV at code 31 at ss_000C_1v20). One code therefore moves itest by 1/(45.44
+ code), which is 2.15 percent at code 1 and 1.87 percent at code 8. A
part whose exact code lies near the middle of a step reads outside the
procedure's 1 percent band at both neighbours and is rejected after its
one retry. The mismatch of the units that a code change swaps (seven
against eight from code 7 to 8) and the tester's 0.1 percent reading error
widen single steps further. Over 40 seeds the model gives 96.4 percent at
ss_000C_1v20 as drawn, 97.3 percent without unit mismatch and 97.8 percent
without reading error, so the step size is the main cause.

The step cannot be made as small as one likes. At the model's seed the
parts need exact codes of 0.58 to 8.43 at ss_000C_1v20 and 18.01 to 27.60
at ff_070C_1v40, so 1/I must span 46.0 to 73.0 of these units, a ratio of
1.59 that the resistor corners and the untrimmed mismatch set (sigma of
1.2 codes at ss_000C_1v20 and 1.6 at ff_070C_1v40). Thirty-one equal steps
over that ratio leave at least 1.89 percent at the lowest ss part, even
with no spare code at either end. Code 0 and codes 29 to 31 were unused,
and the fix spends them.

3. Fix
======

The unit is shorter and R0 holds more units, so the resistance that the
parts need spans more of the code range. The table below compares the two
arrays. The unit resistance is that of one unit carrying 100 nA at
tt_027C_1v20 (schematic), and a/b comes from the model bench at
ss_000C_1v20.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before
     - After
   * - unit, w by l (um)
     - 0.69 by 2.3
     - 0.69 by 2.02
   * - unit resistance (kOhm)
     - 7.25
     - 6.37
   * - R0 (units)
     - 47
     - 55
   * - units in the row
     - 78
     - 86
   * - a/b (units)
     - 45.44
     - 53.27
   * - step at code 0 (percent)
     - 2.20
     - 1.88
   * - LSB switch on-resistance at ss, 0 C (percent of a unit)
     - 2.9
     - 3.3

The segments keep 16, 8, 4, 2 and 1 units, interleaved with R0 in one row,
and code 13 stays nominal. R0 must hold an odd count of units, because it
turns at every unit and must end next to the switches, and the layout
script stops on an even count. The drawn rb_reference grows from 97.0 by
95.5 um to 98.2 by 95.2 um, 9350 um2 in ``signoff run
signoff/rb_reference.toml``.

4. Study
========

The candidates were compared by running the model's 1000-part population
(railbuffer.model with the production procedure) on the reference fits of
model bench runs made at all five corners before the change. For a unit of
length L the fit's unit term b was scaled by the unit's resistance at the
corner's resistor corner, with the body following the sheet resistance and
the heads unchanged. The rest of the offset, a - 47 b, was kept in ohms, so
a' = R0 b' + a - 47 b. For the chosen array this predicted a/b = 53.23 and
the code ranges and yields that the model bench later printed at every
corner, within one part.

Each candidate ran with 40 seeds, 40 000 parts a corner. The table below
gives the step at the lowest ss part, the mean yields at the two corners
that bound the code range, the least of the five corners' means, the
parts rejected at ss_000C_1v20, and the parts stopped because their
computed or retry code left 0 to 31 (percent of parts).

.. list-table::
   :header-rows: 1

   * - R0
     - L (um)
     - Step (%)
     - ss yield (%)
     - ff yield (%)
     - Least (%)
     - ss rejected
     - ss stopped
     - ff stopped
   * - 47
     - 2.30
     - 2.15
     - 96.42
     - 99.98
     - 96.42
     - 3.58
     - 0
     - 0
   * - 49
     - 2.18
     - 2.04
     - 98.19
     - 99.97
     - 98.19
     - 1.81
     - 0
     - 0.02
   * - 51
     - 2.12
     - 1.98
     - 98.83
     - 99.96
     - 98.83
     - 1.17
     - 0
     - 0.03
   * - 53
     - 2.05
     - 1.91
     - 99.32
     - 99.83
     - 99.32
     - 0.68
     - 0
     - 0.17
   * - 55
     - 2.01
     - 1.87
     - 99.53
     - 99.90
     - 99.53
     - 0.45
     - 0.02
     - 0.10
   * - 55
     - 2.02
     - 1.88
     - 99.51
     - 99.96
     - 99.51
     - 0.43
     - 0.05
     - 0.04
   * - 55
     - 2.03
     - 1.88
     - 99.38
     - 99.98
     - 99.38
     - 0.53
     - 0.09
     - 0.02
   * - 57
     - 1.96
     - 1.81
     - 99.65
     - 99.85
     - 99.65
     - 0.26
     - 0.09
     - 0.15
   * - 57
     - 1.97
     - 1.81
     - 99.50
     - 99.95
     - 99.50
     - 0.29
     - 0.21
     - 0.07

A shorter unit lowers the step and the rejections at ss_000C_1v20, and
loses more parts at the ends of the code range. 55 units of 2.02 um lose
about as many parts at the bottom (0.05 percent) as at the top (0.04
percent), so the array is centred on the spread, and no seed of the 40
gives less than 99 percent at any corner. 57 units of 1.96 um give a
higher least yield, but the model's own seed already needs code 31.6 at
ff_070C_1v40, beyond the last code, so a small shift of the resistor
would cost parts at once.

The margin that remains is small. At ss_000C_1v20 0.43 percent of the
parts are still rejected, and the same study gives 99.72 percent with the
unit's mismatch halved (wider units) and 99.80 percent without the
reading error. A smaller untrimmed spread would allow a finer step. Neither
is done.

5. Results
==========

The figures below come from ``signoff sim signoff/railbuffer.toml model
--corner CORNER`` with the bias core extracted and the other blocks
schematic. The yield and the trimmed spread are model figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_yield_pct
     - Rejected
     - Stopped
     - Codes
     - Sigma, worst (%)
   * - tt_027C_1v20
     - 99.8
     - 2
     - 0
     - 8 to 18
     - 0.66, 2.45
   * - ss_000C_1v20
     - 99.5
     - 5
     - 0
     - 0 to 8
     - 0.68, 2.81
   * - ff_070C_1v40
     - 100
     - 0
     - 0
     - 20 to 30
     - 0.60, 2.45
   * - sf_000C_1v20
     - 100
     - 0
     - 0
     - 8 to 18
     - 0.64, 2.60
   * - fs_070C_1v20
     - 99.9
     - 1
     - 0
     - 9 to 18
     - 0.66, 2.07

At the model's seed the exact codes run from -0.22 at ss_000C_1v20 to
30.64 at ff_070C_1v40, inside the -0.5 to 31.5 that the procedure can
reach. With the parameters of these runs and 40 seeds the least yield is
99.52 percent (ss_000C_1v20), and no seed gives less than 99.0 percent.

The trim bench runs the procedure on the extracted reference and tree
(``signoff sim signoff/railbuffer.toml trim --corner CORNER``), and the
startup bench times the reference and the tree after a 10 us ramp with
the bias core extracted (``signoff sim signoff/railbuffer.toml startup
--corner CORNER``). Their figures are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - iref_error_pct
     - startup_us
     - bias_ready_us
   * - tt_027C_1v20
     - 13
     - 0.40
     - 21.7
     - 83.5
   * - ss_000C_1v20
     - 4
     - 0.47
     - 23.0
     - 88.3
   * - ff_070C_1v40
     - 25
     - 0.44
     - 19.5
     - 59.4
   * - sf_000C_1v20
     - 13
     - 0.29
     - 21.2
     - 87.5
   * - fs_070C_1v20
     - 13
     - 0.56
     - 22.7
     - 89.8

The same startup runs on a copy of the project before the change gave
23.0 and 88.5 us at ss_000C_1v20 and 19.6 and 59.4 us at ff_070C_1v40, so
the start-up times moved by 0.2 us or less.

6. Follow bench at sf_000C_1v20
===============================

With the new string the follow bench gives no value at sf_000C_1v20
(``signoff sim signoff/railbuffer.toml follow --corner sf_000C_1v20``).
Its DC sweep falls back to gmin stepping at every point, as before, and at
one point near the top of the range an iterate overflows the body
expression of one res_xhigh_po unit ("out of range for ^"). ngspice
recovers and the sweep ends with 1.77 mV, but the error line voids the
run. The same bench on a copy of the project before the change gives
1.77 mV without the error, and the other four corners still give values.

A trial copy of the bench with ``.option rshunt=1e15`` (1 fA at 1 V on
every node) ran without a singular matrix or an error at all five corners
and in about half the time. Its errors were 0.350, 0.264, 0.714, 1.77
and 10.93 mV from tt_027C_1v20 to fs_070C_1v20, within 3 uV of the plain
sweep where that gives a value. A shunt of 1e12 Ohm moved the sf figure
to 220 mV, so the shunt must stay in the femtoampere range. The bench
itself is not changed, and follower_error is not measured at
sf_000C_1v20 until it is.
