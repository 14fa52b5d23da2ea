=====================================
Compressor slope and window fit
=====================================

Failure
=======

The compressor does not meet its transfer budget (architecture, section
4.2) at every corner. The compress bench (schematic, runs of the form
``signoff sim signoff/railbuffer.toml compress --corner CORNER``) gives the
figures below for inputs from 0.05 V to vdd - 0.05 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
   * - least slope
     - at least 0.28
     - 0.297
     - 0.108
     - 0.430
   * - slope at mid-rail
     - at least 0.35
     - 0.395
     - 0.271
     - 0.474
   * - largest slope
     - at most 0.45 at ff
     - 0.639
     - 0.583
     - 0.698
   * - output at 0.05 V and vdd - 0.05 V (V)
     -
     - 0.207, 0.701
     - 0.298, 0.714
     - 0.148, 0.824
   * - window top (V)
     -
     - 0.641
     - 0.527
     - 0.951
   * - spare at the top (V)
     - at least 0.04
     - -0.060
     - -0.187
     - 0.127
   * - spare at the floor (V)
     - at least 0.04
     - 0.137
     - 0.228
     - 0.078

The rows compressor_slope, compressor_slope_mid, compressor_slope_ff and
compressor_top_spare of the project's configuration judge these figures,
and the unmet ones stand on the pending list. At the top of the input range
both compressors drive the pair above its window, where the tail leaves
saturation. The pair still works there with a lower tail current, so the
follower, offset, loop and system rows are met at all three corners.

The compressor also lacks the inverting common-source branch that the
specification names. It is built from a low chain (pfet, nfet and pfet
followers) and a high chain (an nfet follower and a pfet follower with its
well on its source), whose nfet output followers share one 100 nA sink, so
the higher chain sets the output.

Cause
=====

A weak-inversion follower with its body on a rail has a gain of about
1/n. Trial sweeps of single followers at 100 nA gave 0.75 to 0.83 for
nfet_01v8 across the input range at tt_027C_1v20 and ss_000C_1v20. A slope
near 0.30 therefore needs five follower stages from the input to the output
in each chain, and the budget allows six branches of 100 nA for both
chains and the output. The four-stage low chain gives 0.40 to 0.45 and the
high chain about 0.6, and the span grows with them.

At ss_000C_1v20 the low chain's first pfet follower reaches vdd at an
input near 0.7 V, before the high chain has risen to the same level, so the
slope dips to 0.11 there.

Attempts
========

1. The first follower was enlarged to 32/12 to cut the compressors'
   mismatch. The offset sigma at ss_000C_1v20 moved from 6.85 to 6.53 mV
   (offset bench), and the transfer did not change.
2. The inverting branch of the reference design (Low-Voltage Rail-to-Rail
   CMOS Operational Amplifier Design, section 3.2) was tried with its
   pfet pair on the input. A pfet source of 100 nA feeds two pfet followers,
   one into ground and one into an nfet diode whose gate sets the output
   sink. Once the source saturates at high input, the sink current falls
   with the input and the output rises. In three sizings the least sink
   current was 1 to 6 pA at ss_000C_1v20 and 1.4 to 3.9 nA at
   ff_070C_1v40, and the largest slope rose to 0.73. The sink sets the pole of the compressor in
   the loop on the pair's gate, so the branch cannot run there. These were
   trial sweeps of the compressor alone on ideal 100 nA bias currents, a
   deck not kept in the project.
3. The same branch driven from the low chain's nfet follower never reached
   its inverting range, and the slope fell to zero above 0.8 V.
4. The high chain's pfet follower with its well on vdd, for a lower slope,
   raised that chain above the low chain at low input, and the least slope
   fell to 0.09 at tt_027C_1v20.

Status
======

The design of record is the two-chain compressor of the figures above. A
compressor that meets the budget needs more follower stages at lower
current in each chain (the intermediate nodes carry only small gate
capacitances) or a slope element that does not depend on the body factor.
Either is a new design of the block, and its offset must stay inside the
offset row because every follower's threshold error reaches the output.
