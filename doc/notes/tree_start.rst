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
the master's gate.

The slow start is shortened by a start-up branch in rb_mirror_tree. A start
node sd is held low through the supply ramp by a 5 x 5 um MiM capacitor and
an off nfet leaker. While sd is low, xsi lifts the input gate (iref) and a
switched copy of the input current (xspg over xsn) pulls the master's gate
pg down. Once the master conducts, xsp lifts sd to vdd and all three are
off, so after start the branch carries 1.2 to 4.4 pA. The settled Iref,
every tree output and the test-mirror ratio are unchanged to better than
0.01 percent.

The worst bias_ready_us of the startup bench (schematic, ``signoff sim
signoff/railbuffer.toml startup --corner CORNER``) is the 10 us ramp at
every corner. It is given below before and after the branch, at code 13.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (us)
     - After (us)
   * - tt_027C_1v20
     - 106.4
     - 48.9
   * - ss_000C_1v20
     - 122.8
     - 54.5
   * - ff_070C_1v40
     - 90.5
     - 34.8
   * - sf_000C_1v20
     - 111.7
     - 64.3
   * - fs_070C_1v20
     - 101.6
     - 75.4

At codes 0 and 31 the branch brings the worst case at ss_000C_1v20 from
147.3 to 77.5 us (trial runs of the startup bench on a copy with the code
changed). The slow ramp and the brown-out are counted from the end of the
ramp, because the tree cannot run before vdd reaches about 0.86 V.
Counted from the start of the ramp they take 430 to 770 us with or without
the branch.

Review of the branch
====================

With trapezoidal integration the three nfet sink outputs flipped by up to
8 percent from one time step to the next at ss, 0 C, 1.4 V and code 31,
which no node voltage showed (iref and vcn moved by 1 and 2 uV). The bench
then printed the 3000 us penalty, where the same deck with Gear
integration gave 81.3 us. The startup bench now runs with Gear
integration. The ringing is numerical, because it never dies out, does not
appear with Gear and moves no node by more than a few microvolts.
