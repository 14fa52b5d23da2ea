=========================
Long devices out of bin
=========================

Failure
=======

Mirror and source devices drawn 40 um long in the first cuts of the tree and
the compressor simulated with currents far from the hand estimate.

Cause
=====

The kit's BSIM4 bins stop at L = 20 um. A longer device falls outside every
bin.

Fix
===

Devices longer than 20 um are series stacks of separate instances, each at
most 20 um long (for example two 4/20 nfets for a 4/40 unit). Separate
instances also keep separate mismatch draws.
