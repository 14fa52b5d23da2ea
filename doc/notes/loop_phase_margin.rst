=============================
Phase margin at the fast corner
=============================

Failure
=======

With a zero resistor of about 200 kOhm the loop bench gave a phase margin
of 46.3 degrees at ff_070C_1v40 and cm_frac 0.0, below the 50 degree
limit.

Cause
=====

At ff_070C_1v40 the compressor slope near the bottom of the range is
highest, so the loop crossing moves toward the output pole. The Miller zero
was too far out to add the missing phase.

Fix
===

Rz is about 350 kOhm (res_high_po, 0.35 um by 375 um). The loop bench then
gives 53.0, 56.6 and 66.9 degrees at cm_frac 0, 0.5 and 1 at ff_070C_1v40,
with a unity-gain frequency of 87 to 98 kHz
(``signoff sim signoff/railbuffer.toml loop --corner ff_070C_1v40``,
schematic). The margin at ff is the narrowest of the three corners.

Rz was later raised to about 1.0 MOhm (0.35 um by 1000 um) with Cc at
1.5 pF, which puts the zero near the loop crossing. The least margin is
then 57.7 degrees at ff_070C_1v40 and cm_frac 0 (note on the pair window
top and slow-corner bandwidth).
