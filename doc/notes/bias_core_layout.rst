=============================
Bias core layout and probes
=============================

Failure
=======

Four failures were met while drawing rb_reference and rb_mirror_tree and
judging them on their extracted netlists.

1. A res_xhigh_po unit drawn with the RPM marker (86/20) extracted as
   res_high_po, and LVS of the trial string failed.
2. Two ranks of 20 um devices with a tap ring round them failed Magic's
   LU.2 rule, which wants every diffusion within 15 um of a tap.
3. The startup bench probed the drain currents of the reference's start-up
   devices by instance name. Extracted devices are renumbered, so every run
   on the drawn cells failed. The planted faults dead_startup and
   crossed_bias changed only the schematics, so the extracted cells ran
   unchanged and neither was caught, and under a patched copy the kick into
   xref.gn and the probe of xref.nr found no such nets.
4. At ff, 70 C, 1.4 V with high resistors the kicked start-up run settled
   at 1.9 uA instead of 98.8 nA on the extracted reference. The operating
   point at full vdd had landed on a false state of the res_xhigh_po
   string, with string nodes at -0.9 and +5.9 V, which the transient then
   kept.

Cause
=====

Magic recognises res_xhigh_po by the URPM marker (79/20), and res_high_po
by RPM. The ring alone leaves the middle of a 40 um array too far from a
tap. Extraction keeps net names but not device names, and a patched copy
sees only the nets that the top cell labels. The expression resistor of
the kit converges to a false state from a cold operating point at full
supply.

Fix
===

1. The resistor units are drawn with URPM.
2. Tap strips run through the arrays between the ranks.
3. The startup benches no longer print the start-up devices' currents
   (istart_na). The two planted faults patch the layout script as well as
   the schematic and rebuild the GDS, and the reference's top cell labels
   gn and nr on met2.
4. The kicked run ramps the supply from 0 V in 1 us, so its operating point
   is the trivial one at 0 V. Both start-up benches now start every run
   from 0 V. The same false state is the likely cause of the follow bench's
   failed operating point at ss, 0 C, 1.2 V with low resistors (crossing
   record), which a DC sweep cannot avoid this way.
