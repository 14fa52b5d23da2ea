===============================
Compress bench run time
===============================

Failure
=======

The compress bench first swept the input and the pair's common mode as DC
sweeps of two open-loop macros. ngspice fell back to gmin stepping at every
point, and one corner took about eight minutes.

Cause
=====

The open-loop amplifier's high-gain nodes and the self-biased reference
give Newton no good starting point from one DC point to the next.

Fix
===

Both sweeps are slow ramps in one transient (600 us each). The pair's gate
of about 1.3 pF on 100 nA lags the ramp by well under 1 mV, and one corner
takes about 13 s.
