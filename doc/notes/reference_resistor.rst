==============================
Reference current 25 % high
==============================

Failure
=======

With the planned 358 kOhm the beta multiplier settled about 25 percent
above 100 nA at code 13 in a scratch deck of the reference alone (the deck
was not kept).

Cause
=====

The voltage across the resistor settles near 43 mV, not at
UT ln(4) = 35.8 mV. The share of each non-ideality in the difference (the
mirror's ratio error, the drain voltages of the pair, the slope factor
that does not fully cancel) was not separated.

Fix
===

The resistor string holds 86 units of res_xhigh_po (0.69 um by 2.02 um,
about 6.4 kOhm each), R0 of 55 units and segments of 16, 8, 4, 2 and 1
units, so code 13 inserts 68 units, about 433 kOhm. The first string had
78 units of 0.69 um by 2.3 um (7.25 kOhm) with R0 of 47 units, and its code
step was too coarse for the trim at ss_000C_1v20 (design note Trim step of
the reference).

The startup bench prints the settled Iref at
code 13: 100.2 nA at tt_027C_1v20, 79.2 nA at ss_000C_1v20 and 135.4 nA at
ff_070C_1v40 (``signoff sim signoff/railbuffer.toml startup --corner ...``,
bias core extracted).
