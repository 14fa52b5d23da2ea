=================================
Regular pfet threshold too high
=================================

Failure
=======

At 100 nA a 10/2 pfet_01v8 needs a source-gate voltage of 0.93 V at
tt_027C and 1.0 V or more at ss_000C (gmid/vgs_100na.csv, made by
``make gmid`` from ngspice sweeps of the kit models). A pfet mirror or
follower on top of any nfet device then leaves no headroom in a 1.2 V
supply at ss_000C_1v20, and the compressor's pfet followers would shift
their input by almost the whole supply.

Cause
=====

The regular-Vt pfet of the kit is built for 1.8 V logic. Its threshold
does not leave weak-inversion headroom at 1.2 V.

Fix
===

Every pfet of the macro is pfet_01v8_lvt (0.39 V at tt_027C, 0.53 V at
ss_000C, 0.22 V at ff_070C for the same device). The lvt pfet has the
largest mismatch coefficient of the four models (10.9 mV um) and the widest
threshold spread across corners (about 0.31 V from ss to ff against 0.11 V
for the nfets), so matched pfets are long stacks and the compressor's
levels move with the pfet corner.
