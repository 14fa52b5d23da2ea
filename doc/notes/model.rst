===========================================
Behavioural model of the follower and trim
===========================================

1. Follower error
=================

Both amplifier inputs pass through a compressor, so the loop settles where
the compressor on inp and the compressor on out differ by the differential
input that the amplifier needs at that output. With C_p the transfer of
xcp, C_n that of xcn and V_d(out) the input vcp - vcn that the first stage
and output stage need to hold out at a given level while xcn feeds it back,
the loop holds C_p(inp) = C_n(out) + V_d(out). The model inverts the input
compressor::

    inp - out = C_p^-1(C_n(out) + V_d(out)) - out

which is close to V_d/C'. V_d carries the amplifier's finite gain and its
systematic offset at each common mode. C_p and C_n are kept apart, so a
difference between the two compressors enters the model.

The model bench takes all three curves at each corner from one transient,
in which three copies of the bias core and the blocks share the input
ramp. Each copy is listed below.

.. list-table::
   :header-rows: 1

   * - Copy
     - Circuit
     - Curve
   * - compressors
     - xcp and xcn both on the input, loaded by the first stage, the output
       stage and 20 pF, as in the compress bench
     - C_p and C_n against the input
   * - amplifier
     - first stage and output stage with 20 pF, xcn in the feedback, the
       first stage's inp driven by a copy of the first copy's vcp
     - V_d against out
   * - follower
     - the whole macro through 1 MOhm into 20 pF, as in the follow bench
     - the transistors' error

The input ramps from 20 mV to vdd - 20 mV in 32 ms, holds for 200 us and
returns in 32 ms. Every curve is the mean of the rising and the falling
half at the same abscissa, which removes the ramp's first-order lag.
follow_gap_mv is the largest difference between the model's and the
transistors' error for inputs from 50 mV to vdd - 50 mV on 10 mV steps.

2. Trimmed reference
====================

The reference current of a model part is

::

    Iref(code, vdd) = g_copy (V_R + dVt_pair + UT e_mirror) / (V_R (a_vdd s_0/55 + b_vdd S(code)))

in which 1/I = a_vdd + b_vdd code is the least-squares fit of the simulated
Iref at codes 0, 8, 13, 24 and 31, V_R is the simulated voltage at the top
of the resistor string, s_0 is the sum of the 55 R0 unit draws and S(code)
the sum of the unit draws of the inserted segments. The fits are made at
1.2 and 1.4 V, at 27 C and the corner's process and resistor corner, with
the reference feeding the tree and the tree's outputs feeding diodes like
their consumers'.

The tester reads itest = r(code) g_test Iref(code, 1.2 V) (1 + e_read),
where r(code) is the simulated itest/Iref at itest = 0.6 V, so a schematic
with a 1:9 test mirror gives a ratio near 9. Each of the 1000 parts (numpy
default_rng, seed 20) goes through the production procedure. A part passes
when it is accepted and its Iref at the accepted code lies within 3 percent
of 100 nA at 1.2 V and at 1.4 V. A part that the procedure stops or rejects
fails.

Each part draws the mismatch below from the kit's coefficients, with
sigma(Vt) = A/sqrt(W L).

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - Effect
   * - beta-multiplier pair
     - one 24/4 nfet_01v8 unit against the mean of four (A = 3.36 mV um)
     - dVt_pair adds to V_R one for one
   * - pfet mirror
     - three 10/20 pfet_01v8_lvt devices, the diode, its copy into the
       pair and the output copy (A = 10.89 mV um)
     - the pair's current ratio error e_mirror adds UT e_mirror to V_R, and
       the output copy scales Iref by g_copy
   * - resistor units
     - 86 res_xhigh_po units of 0.69 by 2.02 um, each its own draw
       (4.6 percent um)
     - s_0 and S(code)
   * - test mirror
     - the tree's input unit and ten output units, each two 4/20 nfet_01v8
       in series taken as the mean of their two draws (A = 3.36 mV um)
     - g_test, the mean of the ten units' exp(gm/ID (dVt_in - dVt_unit))
   * - tester
     - each reading its own draw
     - e_read, sigma 0.1 percent

The gm/ID of the mirror device and of the test-mirror unit comes from an
operating point of one such device at 100 and 101 nA at the corner. The
output copy is drawn too, because its error reaches Iref directly, although
the trim removes it.

3. Offset sigma
===============

The offset prediction covers every MOSFET of the macro, 218 devices in the
five cells, with the reference and the tree as extracted. The sensitivity S
of a device is the follower's output offset at mid-rail per volt of the
kit's threshold shift (delvto, which is signed for both types, so a positive
shift weakens an nfet and strengthens a pfet). The follower runs closed loop
through 1 MOhm into 20 pF, so S is also the offset referred to inp. The
predicted sigma is the root sum of squares of S A / sqrt(W L), with the
kit's coefficients A of 3.36 mV um (nfet_01v8), 5.46 (nfet_01v8_lvt), 5.86
(pfet_01v8) and 10.89 (pfet_01v8_lvt).

The sensitivities come from three ngspice runs on a copy of the netlist.

1. Every gate is fed through a 1 Ohm probe. The probe's thermal noise is a
   gate voltage of known density, so one .noise run at 0.01 Hz gives the
   transfer from every gate to out. A second .noise run reads the probes at
   a node that carries out plus each probe's own voltage, which fixes the
   sign.
2. Each device is simulated alone at its operating point, and a 0.1 mV
   threshold step is compared with the opposite gate step. The ratio is
   0.99 to 1.31 for nfet_01v8, 1.00 for nfet_01v8_lvt and 0.61 to 0.95 for
   pfet_01v8_lvt, because delvto also enters the BSIM4 mobility term. The
   gate transfer is scaled by this ratio.
3. The three largest contributors each get a 1 mV delvto step in the whole
   circuit, and the run fails when a step and its sensitivity differ by more
   than 5 percent.

Every run first checks its operating point: the supply current must exceed
1 uA, xref.nr must stay below 0.2 V and out must sit within 30 mV of inp.

The predicted sigma at each corner is given below, with the share of each
top-level instance (the model bench, ``signoff sim signoff/railbuffer.toml model --corner CORNER``, at each corner, schematic with
the bias core extracted, model).

============  ============  =====  =====  =====  =====  ===========
Corner        Sigma (mV)    xfs    xcp    xcn    xtree  xref, xos
============  ============  =====  =====  =====  =====  ===========
tt_027C_1v20  3.67          2.53   1.78   1.78   0.85   0.01
ss_000C_1v20  4.30          2.99   2.06   2.06   1.02   0.01
ff_070C_1v40  3.42          2.13   1.83   1.84   0.68   0.01
sf_000C_1v20  4.95          3.68   2.22   2.22   1.06   0.01
fs_070C_1v20  3.76          2.05   2.18   2.19   0.65   0.03
============  ============  =====  =====  =====  =====  ===========

The largest contributors at tt_027C_1v20 are listed below. Each row stands
for the device in xcp and its twin in xcn, or for both devices of the pair.

==================  ==================  ============  =====  ==========  =================
Devices             Model               W / L (um)    S      Sigma (mV)  Share, both (%)
==================  ==================  ============  =====  ==========  =================
xfs.xm1, xm2        pfet_01v8_lvt       125 / 1.6     2.01   1.55        35.7
xcp, xcn.xfl3       pfet_01v8_lvt       100 / 2       1.14   0.88        11.5
xcp, xcn.xdn        nfet_01v8           4 / 20        2.07   0.78        8.9
xfs.xm6a, xm5a      pfet_01v8_lvt       7 / 14        0.57   0.63        5.9
xcp, xcn.xfh2       pfet_01v8_lvt       6 / 2         0.19   0.59        5.2
xcp, xcn.xol        nfet_01v8           80 / 1        1.51   0.57        4.8
xcp, xcn.xdpb       pfet_01v8_lvt       4 / 20        0.45   0.55        4.5
==================  ==================  ============  =====  ==========  =================

The 50-sample offset row gives 3.50 mV at tt_027C_1v20 (offset bench,
schematic), 5 percent below the predicted 3.67 mV. The 50 samples were
rerun as operating points with the same seeds, and each sample's offset
agreed with its transient figure within 0.1 uV. The delvto that the kit
drew for each device in each sample was read from the same runs. Summed
through the sensitivities, these draws give a sigma of 3.52 mV, and the
linear sum differs from each simulated sample by 0.07 mV rms and 0.17 mV at
worst. The difference is therefore the sampling of 50 draws, whose spread
happens to be 4 percent below what the coefficients imply, plus 0.5
percent of nonlinearity. At a true sigma of 3.67 mV, a 50-sample estimate
falls between 2.95 and 4.40 mV for 95 percent of seed sets.

These samples were drawn with the first resistor string of 78 units. With
the present string of 86 units the same row gives 3.61 mV (``signoff sim
signoff/railbuffer.toml offset --corner tt_027C_1v20``, schematic with the
bias core extracted). The reference's own devices contribute 0.0005 mV, so the
change is a different draw of the 50 samples, not a change of the circuit.

In the kit's continuous models the mismatch of these four devices varies
the threshold alone, because the oxide thickness terms are commented out.
The nfet_01v8 draw is also scaled by a geometry factor that the coefficient
leaves out, and with it the prediction at tt_027C_1v20 would be 3.70 mV.
Resistor and capacitor mismatch do not move the offset, because the
reference's current reaches both compressors alike (the devices of xref
together contribute 0.0005 mV).

4. Input noise
==============

The input noise is an estimate from .noise at the operating point of the
mid-rail follower. The 1 MOhm source resistor is made noiseless, and the
output density is referred to inp by the follower's own gain out/inp, taken
from an AC run over the same frequencies. ngspice makes no thermal noise in
the body of res_xhigh_po, because the body is an expression resistor, so
it is added by hand. A 1 GOhm probe across each unit gives the
transimpedance Z from a current across the unit to out, and the body then
adds Z (Rb / Rt) sqrt(4kT / Rb), where Rb is the body (6.19 kOhm at
typical) and Rt the whole unit with its two heads (6.37 kOhm). The heads of
res_xhigh_po and both parts of res_high_po are ordinary resistors, and
ngspice includes their noise.

The estimate leaves out what ngspice does not model here: shot noise of the
junction leakage, gate current noise (the kit's models carry no gate
tunnelling current), and any noise of the MiM capacitors and wire loads,
which are ideal capacitors. A small-signal run at one operating point shows
no large-signal effect. The bench's 10 kOhm trim pull resistors are
included and add less than 0.1 uV.

The figures at each corner are listed below, with the densities and the
rms over 1 Hz to 100 kHz referred to inp (offset_noise functions at each
corner, schematic with the bias core extracted, estimate from .noise).

============  =========  ==========  ==========  ===========  ===============
Corner        1 kHz      10 kHz      Input rms   Output rms   res_xhigh_po
              (nV/rtHz)  (nV/rtHz)   (uV)        (uV)         bodies (uV)
============  =========  ==========  ==========  ===========  ===============
tt_027C_1v20  876        740         233         226          3.6
ss_000C_1v20  1029       872         277         254          3.7
ff_070C_1v40  726        615         193         193          3.4
sf_000C_1v20  1135       948         305         278          4.3
fs_070C_1v20  726        625         198         195          3.5
============  =========  ==========  ==========  ===========  ===============

The input rms exceeds the output rms at ss_000C_1v20 and sf_000C_1v20
because the follower's gain there falls by 2 dB at 100 kHz.

5. Results
==========

The figures below come from single runs of the model bench at each corner
through ``signoff sim``, with rb_reference and rb_mirror_tree extracted and
the other blocks schematic. follow_gap_mv and trim_yield_pct are model
figures, and the follower error is the transistors' error from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
     - sf_000C_1v20
     - fs_070C_1v20
   * - follow_gap_mv (model)
     - 0.0007
     - 0.0013
     - 0.0016
     - 0.022
     - 0.0072
   * - follower error, transistors (mV)
     - 0.350
     - 0.264
     - 0.713
     - 1.813
     - 10.92
   * - trim_yield_pct (model)
     - 99.8
     - 99.5
     - 100
     - 100
     - 99.9
   * - rejected parts
     - 2
     - 5
     - 0
     - 0
     - 1
   * - trimmed sigma, worst (percent)
     - 0.66, 2.45
     - 0.68, 2.81
     - 0.60, 2.45
     - 0.64, 2.60
     - 0.66, 2.07
   * - accepted codes
     - 8 to 18
     - 0 to 8
     - 20 to 30
     - 8 to 18
     - 9 to 18

The follow bench's DC sweep gives 0.350, 0.264, 0.713, 1.766 and 10.93 mV
at the same corners, so the ramp's transistors stay within 0.05 mV of it.
With the 1:9 test mirror of the planted fault in a schematic copy of the
tree, trim_yield_pct is 0 at tt_027C_1v20, ss_000C_1v20 and ff_070C_1v40,
with a simulated test ratio of 9.01 to 9.02.

6. Failures
===========

6.1 DC sweeps
-------------

The first bench swept the follower and the amplifier at DC like the follow
bench. ngspice fell back to gmin stepping at every point, even when a
source that touches nothing was swept across the reference and tree alone,
so 111 points took 82 s for one macro at tt_027C_1v20, and a deck with
two macros was stopped after more than three minutes. The sweep also logs a singular-matrix
warning at one point of the extracted resistor string, which the command
benches treat as a failed run. All curves now come from one transient, and
a corner takes about 55 s.

6.2 Ramp lag
------------

A ramp alone leaves the loop behind by its rate times the loop's time
constant, several mV at 1 ms. The mean of the rising and falling halves
cancels that first-order lag, but the second-order part, which grows where
the loop slows near the ends of the range, stayed. With 8 ms ramps the
transistors' error at 1.15 V was 0.93 mV more than the follow bench's at
sf_000C_1v20, where the compressor leaves the pair's window. The ramp now
takes 32 ms each way with a 200 us hold at the top and a 64 us step limit,
at the same run time, and that difference is 0.044 mV.

6.3 Trapezoidal ringing
-----------------------

With trapezoidal integration itest alternated from point to point by
1.1 percent at 1.4 V, and the follower outputs by a few uV. Both transient
decks run with Gear integration, and the alternation is gone.

6.4 Trim rejections at ss_000C_1v20
-----------------------------------

The model gives 96.8 percent at ss_000C_1v20 against the specification's
99 percent. The resistor corner is high there, so the parts trim to codes
1 to 8, where one code step is 2.0 to 2.4 percent of Iref. Both codes
next to the target can then read just outside the procedure's 1 percent
verification band, and the part is rejected after its one retry. The
accepted parts all lie within 2.5 percent. With the reading error, the test
mirror and the resistor units left out, 11 parts are still rejected, so the
step size and the band cause it, not the spread. A shorter unit and an R0
of 55 units now give 99.5 percent there (design note Trim step of the
reference).

6.5 Follower error beyond the tables
------------------------------------

The compressor tables span 25 mV to vdd - 25 mV, which holds the follower's
own error at every corner. With the crossed_bias fault in a schematic copy
of the tree, the transistors' error at tt_027C_1v20 is -46 to -88 mV and
the output sits at 1.197 V for inputs near the top, so the model does not
cover the sweep and the bench stops with an error. The follower_error row
catches that fault, and the model is not extended to saturated outputs.

6.6 Offset sensitivities
------------------------

ngspice's DC sensitivity analysis (.sens) was tried first. It perturbs every
model parameter as well, prints BSIM4 "Fatal error" lines for some of them
and leaves the circuit unusable for a later operating point, so no run
through the project's simulation helper can pass. The gate probes and
.noise replaced it.

Gate-step sensitivities alone gave 3.94 mV at tt_027C_1v20, 7 percent above
the 3.67 mV that the kit's own draws support. The kit's delvto also enters
the mobility term, and a 1 mV delvto step in xfs.xm1 moved out by 2.02 mV
against 2.15 mV for a 1 mV gate step. Each device's gate transfer is now
scaled by its own threshold-to-gate ratio.

The first isolated copies of the pfets drew milliamperes, because BSIM4
reports a pfet's vgs, vds and vbs multiplied by its type. The copies now
take the opposite sign, and each copy's current must match the circuit's
within 10 percent (the trim switches, at about 20 uV across, differ by 5
percent).

At sf_000C_1v20 the first iteration of every operating point was singular
at a node of the reference's resistor string. ngspice recovered by gmin
stepping, but the warning fails a run. The 1 GOhm probes across every
res_xhigh_po give each node of the string a DC path and remove the warning,
at 7 ppm of a unit's resistance, so the sensitivity runs carry them too.
