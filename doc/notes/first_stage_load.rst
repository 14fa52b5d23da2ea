================================
First-stage load and pair well
================================

Failure
=======

A cascoded pfet mirror load left the first-stage output no room at
ff_070C_1v40, and an input pair with its n-well on the common source
lost the bottom of its common-mode window at the fast corner.

Cause
=====

The output stage's lvt pull-up holds the first-stage output within about
0.26 V of vdd at ff and 70 C, which is less than a cascoded load needs.
With the well on the common source the pair's threshold is lower, which
raises the window top but at ff lets the pair's drains leave saturation
with the gates still above ground.

Fix
===

The load is an uncascoded mirror of two 7/14 pfet_01v8_lvt devices in
series on each side, and the pair's wells are at vdd. With the first
80/2.5 pair and 3/4 tail the measured window (compress bench, schematic)
was -0.19 to 0.64 V at tt_027C_1v20, -0.35 to 0.53 V at ss_000C_1v20 and
-0.02 to 0.95 V at ff_070C_1v40. The present tail, pair and folding level,
and the window they give, are in the note on the pair window top and
slow-corner bandwidth.
