=====================================
Compressor slope and window fit
=====================================

1. Design
=========

The compressor is built from two source-follower chains whose nfet output
followers share one 100 nA sink, so the higher chain sets the output. The
low chain (pfet, nfet and pfet followers) carries inputs from 0 V up to
where its first follower runs into its current source. The high chain (an
nfet follower and a pfet follower) carries the rest of the range up to vdd.

The well of the high chain's pfet follower xfh2 is tied to low1, the
source of the low chain's first follower. While the low chain tracks the
input, that well moves with the input and xfh2 has a gain close to one, so
the high chain rises faster than the low chain and overtakes it before the
low chain stalls. Once low1 reaches vdd the body effect returns and the
slope near vdd falls. The well stays at least 21 mV above high2 over the
whole input range at every corner (trial sweeps), so the junction is never
forward biased.

The compressor uses six branches besides its two bias diodes, as listed
below. The currents are those at tt_027C_1v20 with 101 nA on each bias
input.

.. list-table::
   :header-rows: 1

   * - Branch
     - Follower
     - Current source
     - Current (nA)
   * - low1
     - xfl1, pfet_01v8_lvt 120/4
     - xsl1a, xsl1b, 3/20 in series
     - 75
   * - low2
     - xfl2, nfet_01v8 200/1
     - xsl2, 4/20
     - 100
   * - low3
     - xfl3, pfet_01v8_lvt 100/2
     - xsl3a, xsl3b, 3/20 in series
     - 75
   * - high1
     - xfh1, nfet_01v8_lvt 8/5
     - xsh1, 4/20
     - 100
   * - high2
     - xfh2, pfet_01v8_lvt 6/2, well on low1
     - xsh2a, xsh2b, 4/20 in series
     - 100
   * - out
     - xol, nfet_01v8 80/1, and xoh, nfet_01v8_lvt 80/1
     - xso, 4/20
     - 100

The six branches draw at most 0.55 uA at tt_027C_1v20 over the whole
input range, against 0.60 uA for the previous sizing. The regular-Vt xfl2
lowers the low chain so that the high chain takes over in time, and the
wide xfl1 holds low1 below vdd up to the handover at ss_000C_1v20.

2. Transfer
===========

The compress bench (schematic, ``signoff sim signoff/railbuffer.toml
compress --corner CORNER``) gives the figures below for inputs from 0.05 V
to vdd - 0.05 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
   * - least slope
     - at least 0.28
     - 0.326
     - 0.333
     - 0.327
   * - slope at mid-rail
     - at least 0.35
     - 0.466
     - 0.409
     - 0.536
   * - largest slope
     - at most 0.45 at ff
     - 0.593
     - 0.509
     - 0.685
   * - output at 0.05 V (V)
     -
     - 0.171
     - 0.250
     - 0.120
   * - output at vdd - 0.05 V (V)
     -
     - 0.697
     - 0.711
     - 0.827
   * - spare at the top (V)
     - at least 0.04
     - 0.099
     - -0.041
     - 0.308
   * - spare at the floor (V)
     - at least 0.04
     - 0.101
     - 0.180
     - 0.050

The rows compressor_slope, compressor_slope_mid and
compressor_bottom_spare are met at all three corners. The rows
compressor_top_spare (at ss_000C_1v20) and compressor_slope_ff are still
missed. At ss_000C_1v20 the least slope lies near 0.78 V, where the chains
hand over, and has risen from 0.202 with the previous sizing to 0.333. At
the other two corners it lies at 0.05 V.

3. Rows still missed
====================

3.1 Spare at the top at ss_000C_1v20
------------------------------------

At the top of the input range at ss_000C_1v20 both compressors drive the
pair 41 mV above its window top, where the tail current has fallen by more
than 5 percent. The pair still works there with a lower tail current, so
the follower, offset, loop and system rows are met.

The level spread between corners prevents a fix with four follower stages.
Trial operating points of single followers at 50 nA (20/2, source near
mid-rail) give the source-gate voltages below.

.. list-table::
   :header-rows: 1

   * - Device
     - tt_027C_1v20 (V)
     - ss_000C_1v20 (V)
     - ff_070C_1v40 (V)
   * - pfet_01v8_lvt, well on vdd
     - 0.434
     - 0.549
     - 0.325
   * - pfet_01v8, well on vdd
     - 0.867
     - 0.922
     - 0.828
   * - nfet_01v8_lvt
     - 0.387
     - 0.427
     - 0.332
   * - nfet_01v8
     - 0.490
     - 0.529
     - 0.434

Each pfet_01v8_lvt level shift moves by about 0.22 V from ss to ff and each
nfet shift by about 0.10 V, so the output at 0.05 V lies 0.13 V higher at
ss than at ff (0.250 and 0.120 V). Trial sweeps of the previous sizing at
27 C put 0.13 V of its 0.15 V spread on the process corner and the rest on
temperature. The floor row at
ff_070C_1v40 needs at least 0.11 V there, which puts the output at 0.05 V
at about 0.24 V or more at ss_000C_1v20. A chain of four body-effect
stages has a slope of 0.41 to 0.46 over the lower half of the input at ss.
With at least 0.28 over the upper half, the output at vdd - 0.05 V is at
least about 0.24 + 0.55 x 0.43 + 0.55 x 0.28 = 0.63 V, which is the limit
itself (0.671 - 0.04 V) and leaves nothing for the handover. A fifth stage
needs another pfet and nfet level shift, which adds about 0.1 V of spread.
A regular-Vt pfet matches the nfet spread, but its source-gate voltage of
0.83 to 0.92 V does not fit a 1.2 V supply (attempt 11).

3.2 Largest slope at ff_070C_1v40
---------------------------------

At ff_070C_1v40 and a common mode of 1.3 V the loop gain is 60.1 dB
against at least 60 dB (stretch row), limited by the output stage near the
rail, and it scales with the compressor slope there. That slope is 0.644
(trial sweep), and the largest slope, 0.685, lies a little lower in the
input range. A slope
of 0.45 at that input would give about 57 dB, so compressor_slope_ff
cannot be met while the loop gain row holds, unless the amplifier gains
about 3 dB near the top of the range.

3.3 Inverting branch
--------------------

The specification names an inverting common-source branch, which the
compressor does not contain. The form of the reference design starved the
compressor's output sink at high input (attempts 2 and 3).

4. Other rows
=============

The rows below are met with the present compressor (schematic,
single-bench runs of ``signoff sim signoff/railbuffer.toml BENCH --corner
CORNER``).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
   * - offset sigma, 50 samples (offset)
     - at most 6 mV, judged at tt
     - 3.40 mV
     - 4.12 mV
     - 3.00 mV
   * - least loop UGB (loop)
     - at least 30 kHz
     - 84.9 kHz
     - 70.1 kHz
     - 109.0 kHz
   * - least phase margin (loop)
     - at least 50 deg
     - 65.6 deg
     - 69.0 deg
     - 59.2 deg
   * - least loop gain (loop)
     - at least 60 dB, stretch
     - 66.4 dB
     - 66.7 dB
     - 60.1 dB
   * - follower error (follow)
     - at most 20 mV
     - 0.35 mV
     - 0.26 mV
     - 0.71 mV
   * - system error (system)
     - at most 20 mV
     - 0.35 mV
     - 0.20 mV
     - 0.68 mV
   * - supply current (supply)
     - at most 6 uA, judged at tt
     - 4.64 uA
     - 3.64 uA
     - 6.48 uA

The loop bench gives the unity-gain frequency, phase margin and DC gain at
cm_frac 0, 0.5 and 1 listed in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - ugb_khz
     - pm_deg
     - gain_db
   * - tt_027C_1v20
     - 84.9, 119.2, 109.5
     - 66.7, 65.6, 82.5
     - 75.5, 84.8, 66.4
   * - ss_000C_1v20
     - 76.4, 81.0, 70.1
     - 69.0, 72.4, 88.1
     - 77.6, 83.5, 66.7
   * - ff_070C_1v40
     - 109.0, 176.9, 153.7
     - 59.2, 61.4, 77.3
     - 65.9, 80.0, 60.1

The higher slope near vdd at ss_000C_1v20 (0.43 against 0.38 before)
raises the least bandwidth there from 58.6 to 70.1 kHz. The offset falls
from 4.22 to 3.40 mV at tt_027C_1v20 because the slope at mid-rail is
higher and xfl1 has a larger gate area.

5. Attempts
===========

1. The first follower was enlarged to 32/12 to cut the compressors'
   mismatch. The offset sigma at ss_000C_1v20 moved from 6.85 to 6.53 mV
   (offset bench), and the transfer did not change.
2. The inverting branch of the reference design (Low-Voltage Rail-to-Rail
   CMOS Operational Amplifier Design, section 3.2) was tried with its
   pfet pair on the input. A pfet source of 100 nA feeds two pfet
   followers, one into ground and one into an nfet diode whose gate sets
   the output sink. Once the source saturates at high input, the sink
   current falls with the input and the output rises. In three sizings the
   least sink current was 1 to 6 pA at ss_000C_1v20 and 1.4 to 3.9 nA at
   ff_070C_1v40, and the largest slope rose to 0.73. The sink sets the pole
   of the compressor in the loop on the pair's gate, so the branch cannot
   run there.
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
   fell from 0.38 to 0.30.
7. The high chain's output follower at 80/1 took over earlier. The least
   slope at ss_000C_1v20 rose to 0.244, but the slope at 0.05 V fell to
   0.28 at tt_027C_1v20 and the top spare there to -0.086 V.
8. All pfet current sources and the bias_p diode at 12/40 instead of 4/40,
   for more headroom under the first follower, lowered the least slope at
   ss_000C_1v20 to 0.171.
9. The two chains were merged at an internal node (two nfet followers on
   one sink) followed by a shared pfet and nfet follower, in six branches.
   Both paths then had four body-effect stages, and the largest slope at
   ff_070C_1v40 fell to 0.446. The high path's constant at low input lay
   level with the low path, so the slope at 0.05 V fell to 0.11 at
   ss_000C_1v20, and the shared pfet follower ran into its source near vdd
   at ss. The least slope at ss was 0.08 and the floor spare at ff
   -0.004 V.
10. A seventh branch gated the high path. An nfet on the input feeds a pfet
    diode, copied four times into the drain of the high path's output
    follower, which starves that follower below about 0.4 V of input. This
    removed the high path's constant at low input (slope at 0.05 V back to
    0.40 at tt_027C_1v20 and 0.43 at ss_000C_1v20) and allowed the well of
    xfh2 on vdd. Random searches of
    200 to 300 sizings each, on the merged and on the present topology,
    found no sizing that met the top spare at ss_000C_1v20, the floor spare
    at ff_070C_1v40 and the least slope together. Where the high chain
    starts below the low chain the gate does not change the transfer
    (trial sweeps with and without it), so the present design has none.
    Note that a single 8/2 copy against a 2/2 diode gave about half the
    intended current at ss, because the two widths fall in different model
    bins.
11. xfl3 as a regular-Vt pfet (200/1) in the previous sizing cut the
    spread of the output at 0.05 V between ss_000C_1v20 and ff_070C_1v40
    from 0.151 to 0.046 V, but raised the floor spare to 0.46 V at ss and
    0.42 V at ff.
12. The first two low-chain followers at 50 nA (xfl1 at 80/4) gave a phase
    margin of 47.9 deg at ff_070C_1v40 and cm_frac 0 and 53.6 deg at
    tt_027C_1v20 (loop bench). The gates of xfl2 and xfl3 load those
    nodes, so they were kept at 75 to 100 nA.
13. With xfl1 at 80/4 and the currents of the present design, the slope
    near vdd at ff_070C_1v40 was 0.636 and the loop gain at cm_frac 1
    59.97 dB (loop bench). At 120/4 it is 0.644 and 60.09 dB.

Attempts 5 to 11 were trial sweeps of the compressor alone on ideal bias
currents of 101, 79 and 140 nA (the tree's outputs at code 13 at the three
corners), which reproduce the compress bench within 1 mV. Attempts 2 and 3
used ideal 100 nA bias currents. These decks are not kept in the project.

6. Level across process skew
============================

The two skewed corners sf_000C_1v20 and fs_070C_1v20 are locked corners
now. Each pfet_01v8_lvt follower's source-gate voltage at 0.05 V of input
runs from 0.262 V at fs_070C_1v20 to 0.606 V at sf_000C_1v20, about +0.16
and -0.19 V against tt_027C_1v20, while the regular nfet followers move by
only about 0.05 V. The output carries two pfet shifts, so it moves by
about 0.3 V each way, and the pair's window top moves the other way with
the pair's own pfet_01v8_lvt (vdd less the top is 0.19 V at fs and 0.59 V
at sf). The compress bench gives the figures below (schematic, ``signoff
sim signoff/railbuffer.toml compress --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at 0.05 V (V)
     - Output at vdd - 0.05 V (V)
     - Window (V)
     - Least slope
     - Slope at mid-rail
   * - sf_000C_1v20
     - 0.365
     - 0.785
     - 0.07 to 0.614
     - 0.192
     - 0.336
   * - fs_070C_1v20
     - 0.023
     - 0.559
     - 0.090 to 1.011
     - 0.080
     - 0.560

At sf_000C_1v20 the output runs above the window top and the loop's
unity-gain frequency at cm_frac 1 falls to 20.1 kHz. At fs_070C_1v20 the
low chain's nfet sinks run out of headroom (low2 at 33 mV for 0.05 V of
input, against 138 mV at tt_027C_1v20), the chain's slope collapses, and
the unity-gain frequency at cm_frac 0 falls to 21.0 kHz (loop bench).

6.1 Level knob
--------------

Trial sweeps of one compressor on the real reference and tree added a
level knob to both chains: a res_xhigh_po resistor of about 5.5 MOhm
between low1 and the gate of xfl2 (cut to nfet_01v8_lvt 16/1) and another
between high1 and the gate of xfh2, each carrying a current pushed in or
pulled out through mirrors. The knob currents were set by hand at each
corner, as a perfect servo would set them, so these sweeps bound what any
servo on these knobs can do. The records are listed below.

14. Static changes alone (xfl2 as nfet_01v8_lvt 16/1, no knob current)
    left low2 at 0.032 V at fs_070C_1v20 and the least slope at 0.18 at
    sf_000C_1v20.
15. Ideal knob currents of 60 nA (low) and 30 nA (high) met every
    compressor row at fs_070C_1v20, but only because the ideal source drove
    the knob node to 1.5 V, above vdd. A real injector saturates near
    vdd - 0.1 V.
16. At sf_000C_1v20 with ideal sinks of 45 and 20 nA the output spanned
    0.256 to 0.741 V, still 0.17 V above the window top, because xfl3 and
    xol add another pfet and nfet shift.
17. With xol and xoh at 20/4 and xfl3 at 200/1 the span at sf_000C_1v20
    was 0.49 V, against the 0.46 V that the window leaves inside its two
    40 mV spares.
18. Real mirrored knob currents with the sizes of record 17 gave a least
    slope of 0.154 at fs_070C_1v20 and 0.170 at sf_000C_1v20, because the
    high knob lifts the high chain's floor at low input and the low
    injector saturates above 0.9 V of input.
19. xoh as a regular nfet 20/4 met the slope at mid-rail at sf_000C_1v20
    (0.359) but left a least slope of 0.045 at 0.85 V of input, where the
    low chain has stopped and the high chain has not yet caught up.
20. xfl1 at 1000/1, xoh at 40/2 and a 25 nA sink gave the best point at
    sf_000C_1v20: output 0.169 to 0.593 V, least slope 0.265 and top spare
    0.021 V. The same sizes with 90 nA injected at fs_070C_1v20 gave a
    least slope of 0.176.

At sf_000C_1v20 the first follower xfl1 needs 0.60 V of source-gate
voltage, so the low chain stops near 0.7 V of input whatever follows it,
and the high chain must then rise from the low chain's last level to at
most 0.574 V over the remaining input. A shift placed after xfl1 moves both
ends together and cannot change this. At fs_070C_1v20 the low knob must
lift low2 by about 0.25 V, and a real injector then saturates from about
0.5 V of input. A servo that only sets these knobs therefore cannot meet
the compressor rows at both skewed corners, and none was built. The rows
are on signoff/pending with the figures above.

6.2 Cancelled pfet level shifts
-------------------------------

A second series of trial sweeps cancelled the pfet spread inside the chain
instead of setting a knob. Single devices at 100 nA (ideal bench sources)
showed that nfet shifts hold within 0.05 V over the five corners, while a
pfet_01v8_lvt follower moves by 0.35 V and a regular pfet_01v8 follower
needs 0.85 to 1.03 V, which leaves no headroom at 0.05 V of input. The
records are listed below.

21. A wider or shorter pair, or the pair's wells on its tail, lifted the
    window top at sf_000C_1v20 by 0.02 to 0.26 V, but the window bottom
    rose as much at fs_070C_1v20 and ff_070C_1v40 (a 500/0.5 pair gave a
    bottom of 0.276 V at fs). The window slides with the pair's
    source-gate voltage, so the first stage was left unchanged.
22. Each pfet_01v8_lvt follower followed by a pfet_01v8_lvt diode with
    its well on its own source, which takes back the follower's
    source-gate voltage and leaves the body-effect shift, brought the
    spread of the output at 0.05 V of input from 0.34 to 0.06 V over sf,
    fs and tt. With three compressing stages the low chain's slope was
    0.51 to 0.56, so at sf_000C_1v20 it reached the top before it stalled
    and the least slope was 0.017. The loop's phase margin at
    ff_070C_1v40 and cm_frac 0 fell to 39.4 degrees.
23. Four compressing stages in the low chain, sized by two seeded random
    searches of 30 and 24 points, met both spares at sf, fs and tt. The
    best point gave least slopes of 0.236 (sf), 0.313 (fs), 0.230 (tt),
    0.157 (ss) and 0.266 (ff), a phase margin of 21.8 degrees at
    ff_070C_1v40 and cm_frac 0, and 4.79 uA at tt_027C_1v20. The wide
    followers load diode nodes that carry 25 to 50 nA, which puts slow
    poles inside the loop.

At sf_000C_1v20 the first pfet follower runs into its current source near
0.8 V of input in every form tried, and the high chain's two nfet shifts
take over too late at ss_000C_1v20, while sf leaves no top spare to raise
it. A level servo sets the level but not the slope or the handover, so
none was built on either form. The mend of finding 8 stays open, with the
rows listed on signoff/pending.
