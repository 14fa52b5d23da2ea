=============================
Start-up branch left on
=============================

Failure
=======

A first start-up branch held its sense node up with a pfet leaker that was
strong enough to keep the start-up device conducting after the reference
had started at ff_070C_1v40, adding current to the core.

Cause
=====

A leaker sized to hold the node in the zero-current state also fights the
pull-down device once the core runs, and at the fast corner the pull-down
is not strong enough to win by a wide margin.

Fix
===

A 25 um2 MiM capacitor from the sense node to vdd lifts the node during the
supply ramp, and the leaker is a minimum lvt pfet with its gate at vdd,
which only replaces junction leakage. After start-up the start-up devices
carried 2.7 pA at tt_027C_1v20 and 0.31 nA at ff_070C_1v40 in the
schematic startup bench of the first circuit (its istart_na figure). The
bench no longer prints it, because the extracted cell renumbers the
devices that it probed. Without the capacitor the core stays at zero current, as
the planted fault dead_startup shows (Iref 8 pA after the ramp at
tt_027C_1v20).
