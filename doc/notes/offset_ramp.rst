=====================================
Offset sample lost on the supply ramp
=====================================

Failure
=======

In the offset bench at ff_070C_1v40 one of the 50 mismatch samples (seed
14) ended with the output at 1.38 V and a supply current of -0.45 uA, so
the bench printed 1000 mV for it and a sigma of 141 mV. Its reference node
sat at 0.06 V against 0.59 V in the other samples.

Cause
=====

The reference never started because the simulation left the circuit. At
5.6 us, near the top of the supply ramp, one trapezoidal step put the top
of the trim resistor string at 119 V, and from there the res_xhigh_po
model ran away to several megavolts. The same sample rerun with a maximum
step of 0.2 us, or with Gear integration, starts normally (Iref node
0.593 V, supply 6.39 uA at 150 us).

Fix
===

The offset bench runs with Gear integration. With the circuit of that
time the offset sigma came to 4.68 mV at tt_027C_1v20, 6.53 mV at
ss_000C_1v20 and 3.85 mV at ff_070C_1v40, with every sample started
(offset bench, schematic, 50 samples each). The row is judged at
tt_027C_1v20 only.
