=========================
Mirror tree start-up
=========================

Failure
=======

In a first cut the tree's cascode bias could rest at zero current, because
the pfet cascode bias waited on the pfet master's gate, which in turn
needed the cascode bias.

At ss_000C_1v20 the present tree also brings its outputs up slowly. In the
system bench the outputs were seen to come up about 90 to 100 us after the
supply, because the master's gate carries the gates of sixteen
8 um by 20 um pfets and is slewed by the 100 nA branch alone.

Cause
=====

A loop of two biases with no path out of the zero state, and a large gate
capacitance on the master's gate.

Fix
===

The vcn branch is fed from the vcp diode, so neither cascode bias waits on
the master's gate. The slow start at ss_000C_1v20 is left as it is. The
system bench powers up at mid-rail for 100 us and measures its current only
at the end of the run, from 390 to 400 us. A faster start (a start-up
pull-down on the master's gate or smaller units for the outputs that do
not feed the compressors) is open.
