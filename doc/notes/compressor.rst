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
     - 0.359
     - 0.202
     - 0.364
   * - slope at mid-rail
     - at least 0.35
     - 0.441
     - 0.357
     - 0.505
   * - largest slope
     - at most 0.45 at ff
     - 0.643
     - 0.584
     - 0.708
   * - output at 0.05 V and vdd - 0.05 V (V)
     -
     - 0.177, 0.701
     - 0.267, 0.714
     - 0.116, 0.824
   * - window top (V)
     -
     - 0.795
     - 0.671
     - 1.135
   * - spare at the top (V)
     - at least 0.04
     - 0.094
     - -0.043
     - 0.311
   * - spare at the floor (V)
     - at least 0.04
     - 0.107
     - 0.197
     - 0.046

The window tops are those of the resized first stage (see the window top
note). The rows compressor_slope, compressor_slope_ff and
compressor_top_spare of the project's configuration are still missed at
the corners shown, and compressor_slope_mid is met at all three. At the
top of the input range at ss_000C_1v20 both compressors drive the pair
43 mV above its window, where the tail current has fallen by more than
5 percent. The pair still works there with a lower tail current, so the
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

At ss_000C_1v20 the low chain's first pfet follower runs into its current
source near vdd at an input of about 0.6 V, before the high chain has risen
to the same level, so the slope dips to 0.20 near 0.77 V. The first
follower is drawn 64/6, wide enough to hold that node off vdd for another
50 mV of input. A wider one lowers the whole low chain, and the spare at
the floor at ff_070C_1v40 (0.046 V) is what stops it.

Two of the missed rows are held by other rows. The level spread is the
first. The pfet_01v8_lvt source-gate voltage at 100 nA rises by about
0.13 V from tt_027C_1v20 to ss_000C_1v20 and falls by 0.15 V at
ff_070C_1v40, against about 0.04 V for either nfet. The window top moves
with the pair's pfet, so it lies 0.12 V lower at ss than at tt. The low
chain holds two pfet level shifts, so its output at 0.05 V lies 0.09 V
higher at ss than at tt and 0.06 V lower at ff. A floor of 0.11 V at ff
therefore puts the output at 0.05 V at 0.26 V or more at ss. A span of
0.31 V would then end near 0.57 V, inside the 0.63 V that the window top
at ss allows, but the high chain's slope of about 0.58 at ss takes the
output to 0.71 V. With the high chain's output follower a regular-threshold
nfet, the output at vdd - 0.05 V at ss fell to 0.61 V, but the high chain
then took over only after the low chain had stopped, and the least slope
at ss fell to 0.04 (trial sweep of the compressor alone).

The loop gain is the second. At ff_070C_1v40 and a common mode of 1.3 V
the loop gain is 60.5 dB against at least 60 dB, limited by the output
stage near the rail, and it scales with the compressor slope there
(0.68). A slope of 0.45 at that input would give about 56.9 dB, so
compressor_slope_ff cannot be met while the loop gain row holds, unless
the amplifier gains about 4 dB near the top of the range.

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
5. The first follower at 128/3 lowered the low chain by 0.05 V. The floor
   spare at ff_070C_1v40 fell to 0.024 V and the slope at 0.05 V to 0.25.
   At 80/5 the floor spare was 0.038 V, and at 72/5.5 it was 0.042 V for
   a least slope of 0.217 at ss_000C_1v20.
6. The high chain's pfet follower at 1/8, to raise that chain by about
   0.08 V, lifted its floor above the low chain at low input. The slope at
   0.05 V fell to 0.03. At 2/3 the slope at vdd - 0.1 V at ss_000C_1v20
   fell from 0.38 to 0.30, which would cut the loop bandwidth at the top of
   the range below its limit.
7. The high chain's output follower at 80/1 took over earlier. The least
   slope at ss_000C_1v20 rose to 0.244, but the slope at 0.05 V fell to
   0.28 at tt_027C_1v20 and the top spare there to -0.086 V.
8. All pfet current sources and the bias_p diode at 12/40 instead of 4/40,
   for more headroom under the first follower, lowered the least slope at
   ss_000C_1v20 to 0.171.

Attempts 5 to 8 were trial sweeps of the compressor alone on ideal bias
currents of 101, 79 and 140 nA (the tree's outputs at code 13 at the three
corners), which reproduce the compress bench within 1 mV.

Status
======

The design of record is the two-chain compressor of the figures above,
with the first follower at 64/6. Against the previous 32/12 it raises the
least slope at ss_000C_1v20 from 0.108 to 0.202 and the slope at mid-rail
there from 0.271 to 0.357. With the resized first stage and output stage,
the rows below are met (schematic, single-bench runs of
``signoff sim signoff/railbuffer.toml BENCH --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
   * - offset sigma, 50 samples (offset)
     - at most 6 mV, judged at tt
     - 4.22 mV
     - 5.17 mV
     - 3.77 mV
   * - least loop UGB (loop)
     - at least 30 kHz
     - 97.1 kHz
     - 58.6 kHz
     - 122.4 kHz
   * - least phase margin (loop)
     - at least 50 deg
     - 65.4 deg
     - 68.7 deg
     - 59.1 deg
   * - least loop gain (loop)
     - at least 60 dB
     - 66.9 dB
     - 65.5 dB
     - 60.5 dB
   * - system error (system)
     - at most 20 mV
     - 0.32 mV
     - 0.22 mV
     - 0.57 mV

A compressor that meets the budget needs more follower stages at lower
current in each chain (the intermediate nodes carry only small gate
capacitances) or a slope element that does not depend on the body factor.
Either is a new design of the block, and its offset must stay inside the
offset row because every follower's threshold error reaches the output.
