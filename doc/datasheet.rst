=====================================================
norbias-railbuffer micropower rail-to-rail buffer
=====================================================

1. Description
==============

norbias-railbuffer is a unity-gain buffer hard macro for a battery-management
PMIC on SKY130. It copies a divided cell-voltage tap, anywhere from ground to
the rail, onto the 20 pF sampling capacitor of a monitor ADC. It runs from a
1.2 to 1.4 V rail at 0 to 70 C, draws under 6 uA, and carries its own 100 nA
bias reference, trimmed in production through a 1:10 test mirror.

Rail-to-rail input comes from input signal compression (Low-Voltage
Rail-to-Rail CMOS Operational Amplifier Design, section 3). Both amplifier
inputs pass through identical source-follower compressors that map 0 to vdd
into the common-mode window of one pfet folded-cascode pair. The loop holds
C(inp) = C(out), so the compressor's nonlinearity cancels, and the remaining
errors are divided by the compressor slope C'.

Every figure below names its source. Extracted means the bias core
(rb_reference and rb_mirror_tree) simulated from its drawn layout, with the
other blocks as schematic, unless the row says otherwise. Schematic means
every block as a transistor schematic. Model means the behavioural model in
railbuffer/model.py, with parameters from block simulations at the same
corner in the same run. Unless stated, figures come from the sign-off run
``signoff run signoff/railbuffer.toml`` at this revision, in which the bias
core is extracted.

2. Block diagram
================

The signal and bias paths are shown below.

::

            trim4..0                    test_en      itest
               |                           |           ^
        +--------------+   iref    +----------------+  |
        | rb_reference |---------->| rb_mirror_tree |--+
        +--------------+           +----------------+
                                    | | | | | | |   100 nA bias currents
                 +------------------+ | | | | | +---------------+
                 v                    v | | v v                 v
 inp --->[ rb_compressor xcp ]-- vcp -->+-----------------+      +-----------------+
                                        | rb_first_stage  |-out1->| rb_output_stage |---+--> out
    +--->[ rb_compressor xcn ]-- vcn -->+-----------------+      +-----------------+   |
    |                                                              (Cc, Rz inside)      |
    +---------------------------------------------------------------------------------+

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 50 14

   * - Block
     - Content
     - View
   * - rb_reference
     - weak-inversion beta multiplier on res_xhigh_po, start-up branch,
       5-bit binary trim of the resistor
     - drawn
   * - rb_mirror_tree
     - cascoded 100 nA bias outputs, 1:10 test mirror with enable, start-up
       branch
     - drawn
   * - rb_compressor (two)
     - low and high source-follower chains on one output sink
     - schematic
   * - rb_first_stage
     - pfet-input folded cascode
     - schematic
   * - rb_output_stage
     - class-A common-source stage, Miller Cc 1.5 pF with zero resistor Rz
     - schematic

3. Pins
=======

The top cell railbuffer has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.2 to 1.4 V
   * - vss
     - supply
     - ground
   * - inp
     - input
     - buffer input, 0 V to vdd, source impedance up to 1 MOhm
   * - out
     - output
     - buffer output into the 20 pF sampling capacitor, no resistive load
   * - trim4 .. trim0
     - input
     - reference trim code, trim4 the MSB; a larger code inserts more
       resistance and lowers Iref
   * - test_en
     - input
     - high connects the test mirror to itest
   * - itest
     - output
     - sinks 10 x Iref while test_en is high; held at 0.6 V by the tester,
       compliance 0.3 V to vdd

The trim and enable pins are static CMOS levels from the PMIC's trim
register. The macro holds no clocked logic.

4. Electrical characteristics
=============================

The table below gives each figure over the five locked corners
(tt_027C_1v20, ss_000C_1v20 with high resistors and capacitors,
ff_070C_1v40 with low ones, sf_000C_1v20 and fs_070C_1v20). Min and Max are
the extremes over the corners and Typ is the tt_027C_1v20 value. Unless the
conditions say otherwise, the trim code is 13, the test mirror is off and
the output drives 20 pF. All figures come from the sign-off run of revision
768f64e (``signoff run signoff/railbuffer.toml``), except the supply
rejection (section 7), and a figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 8 8 12 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Supply current, uA
     - code 13, worst of inp at 0 to vdd
     -
     - 4.67
     -
     - at most 6, tt
     - extracted
   * - Supply current at the trimmed code, uA
     - code from the trim procedure, corner's own vdd and temperature
     - 4.20
     - 4.67
     - 5.52
     - at most 6
     - extracted
   * - Follower error, mV
     - inp 0.05 V to vdd - 0.05 V, DC, no mismatch
     - 0.26
     - 0.35
     - 10.93
     - at most 20
     - extracted
   * - Settled error on the sampling capacitor, mV
     - whole macro from power-up, 0.05 V, vdd/2, vdd - 0.05 V
     - 0.26
     - 0.35
     - 11.01
     - at most 20
     - extracted
   * - Offset sigma, mV
     - mid-rail, 50 fixed-seed mismatch samples, tt only
     -
     - 3.61
     -
     - at most 6
     - schematic
   * - Offset sigma, predicted, mV
     - mid-rail, kit mismatch coefficients and each device's sensitivity
     - 3.42
     - 3.67
     - 4.95
     -
     - model
   * - Loop unity-gain frequency, kHz
     - common mode 0.1 V, vdd/2, vdd - 0.1 V, least of the three
     - **20.2**
     - 85.3
     - 109.6
     - at least 30
     - extracted
   * - Phase margin, deg
     - same points, least
     - 59.3
     - 65.6
     - 69.0
     - at least 50
     - extracted
   * - Open-loop gain, dB
     - same points, least
     - **44.0**
     - 66.4
     - 66.7
     - at least 60, stretch
     - extracted
   * - Trimmed Iref error, percent
     - code found at 27 C and 1.2 V, worst of 1.2, 1.3 and 1.4 V
     - 0.29
     - 0.40
     - 0.56
     - at most 3
     - extracted
   * - Trimmed Iref drift, percent
     - 0 and 70 C with the 27 C code, card coefficient restored
     - **20.2**
     - **21.0**
     - **21.7**
     - at most 20, stretch
     - extracted
   * - Trimmed Iref drift as simulated, percent
     - as above, without the resistor's coefficient
     - 13.9
     - 14.0
     - 14.1
     -
     - extracted
   * - Trim yield, percent of 1000 parts
     - within 3 percent after the trim procedure
     - 99.5
     - 99.8
     - 100
     - at least 99
     - model
   * - Model against transistors, mV
     - largest gap of the follower error over the input sweep
     - 0.0007
     - 0.0007
     - 0.022
     - at most 3
     - model
   * - Reference start-up, us
     - 10 us supply ramp, Iref within 3 percent
     - 19.5
     - 21.7
     - 23.0
     - at most 200
     - extracted
   * - Bias ready, us
     - worst of a 10 us ramp, a 1 ms ramp and a brown-out to 0.4 V
     - 59.4
     - 83.5
     - 89.8
     - at most 200
     - extracted
   * - Settling after the capacitor connects, us
     - to within 1 mV of the capacitor's value when the switch opens
       58 us after it closes, capacitor precharged to vdd (to ground
       before vdd - 0.05 V), worst of the three plateaus
     - 20.3
     - 34.4
     - 52.9
     -
     - extracted
   * - Ready after power-up, us
     - supply ramp to out within 20 mV
     - 47.7
     - 70.9
     - 87.5
     -
     - extracted

The loop's bandwidth and gain are missed at the skewed corners, where the
compressor's output leaves the input pair's window: 20.2 kHz at
sf_000C_1v20 and 21.1 kHz at fs_070C_1v20, and 44.0 dB (stretch) at
fs_070C_1v20. The follower error stays within its limit there because the
loop still has gain at DC. The rows are listed in the project's open items
with their reasons (README, section 5). The untrimmed supply current is
judged at tt_027C_1v20 only, as the specification states it, and the
current at the trimmed code stays below 6 uA at every corner.

The settling row is not an acquisition time. At sf_000C_1v20 the
capacitor is still 6.6 mV from the input when the switch opens 58 us after
connection.

The figures per corner are given in the README's results table.

5. Trim procedure
=================

The reference's resistor is R = R0 + code x Ru, with R0 of 55 units and
binary segments of 16, 8, 4, 2 and 1 units of res_xhigh_po (0.69 um by
2.02 um, about 6.4 kOhm). A high trim bit inserts its segment, so a larger
code lowers Iref. Code 13 is nominal at tt_027C_1v20.

Production trims the part at 27 C and 1.2 V through the test mirror, with
test_en high and itest held at 0.6 V by the tester. The procedure
(``python -m railbuffer.trim``) takes the following steps, each with its
own readings.

1. Fit. itest is read at codes 8 and 24, and 1/I is fitted linearly in
   code, which is linear in resistance. The code for 1.000 uA (ten times
   100 nA) is rounded from the fit.
2. Verification. The code is programmed and itest is read again. A reading
   within 1 percent of 1.000 uA accepts the code.
3. Retry. Otherwise the next code toward the target is read once. A reading
   within 1 percent accepts it, and otherwise the part is rejected.

Readings are given as lines of code and current in amperes. A missing
reading, two readings for one code within one step, a non-numeric or
non-positive reading and a computed or retry code outside 0 to 31 stop the
procedure with an error and no code. The command prints the accepted code,
the next step for the tester, or the rejection.

The table below gives the procedure on the extracted bias core at each
corner (trim bench, ``signoff sim signoff/railbuffer.toml trim --corner
CORNER`` at revision c64067a). The code settling time is measured after a
step from code 24 to the found code, which is the change that the tester
makes after the fit. It ends when itest stays within 0.1 percent of its
settled value, the tester's reading error that the trim yield assumes.
After programming the found code the tester must wait at least 60 us
before the verification reading, because itest takes 59.7 us to settle at
ss_000C_1v20, the slowest of the five corners. The step at ff_070C_1v40
is a single code, so it settles soonest.

.. list-table::
   :header-rows: 1

   * - Corner
     - itest at 8 / 24, uA
     - Code
     - Verification, uA
     - Code settling to 0.1 percent, us
   * - tt_027C_1v20
     - 1.082 / 0.858
     - 13
     - 1.0014
     - 52.9
   * - ss_000C_1v20
     - 0.936 / 0.742
     - 4
     - 1.0017
     - 59.7
   * - ff_070C_1v40
     - 1.280 / 1.014
     - 25
     - 1.0019
     - 28.8
   * - sf_000C_1v20
     - 1.081 / 0.857
     - 13
     - 1.0003
     - 52.6
   * - fs_070C_1v20
     - 1.084 / 0.859
     - 13
     - 1.0030
     - 53.4

Over 1000 model parts a corner (process of the corner, mismatch of the
beta multiplier's pair and mirror, of every resistor unit and of the test
mirror, the tester's 0.1 percent, and the procedure itself), the trimmed
spread is 0.60 to 0.68 percent sigma and the worst accepted part lies
2.81 percent from 100 nA. At ss_000C_1v20 five parts are rejected, because
one code step there is about 1.9 percent of Iref and a part near the
middle of a step can miss the 1 percent band at both neighbours. The
histogram is in doc/trim_histogram.png.

Note that ngspice drops the temperature coefficient of res_xhigh_po's body,
so the simulated drift (about +14 and -9 percent) is pure PTAT. With the
model card's coefficient restored the drift reaches about +21 percent at
70 C, which misses the stretch row of 20 percent. First-order compensation
of the resistor's coefficient is not in this design.

6. Start-up
===========

The reference leaves its zero-current state through a capacitor that lifts
its start-up node during the supply ramp, and a start-up branch in the
mirror tree drives the long gates of the tree until they carry current.
The bias is ready when every tree output stays within 3 percent of its
started value. The slow ramp and the brown-out are timed from the end of
their ramp, because the tree cannot run before the supply reaches about
0.86 V. The figures are in section 4, and the power-up waveform at the five
corners in doc/startup.png (startup bench, extracted bias core).

7. Supply rejection
===================

The supply rejection of the closed loop is given below as the least over
common modes of 0.1 V, vdd/2 and vdd - 0.1 V. It comes from single runs of
``signoff sim signoff/railbuffer.toml psrr --corner CORNER`` at revision
768f64e (extracted bias core), because no row judges it.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
     - sf_000C_1v20
     - fs_070C_1v20
   * - 1 kHz, dB
     - 35.7
     - 33.0
     - 38.1
     - 25.2
     - 24.1
   * - 10 kHz, dB
     - 15.7
     - 13.1
     - 18.1
     - 6.6
     - 6.9
   * - 100 kHz, dB
     - -1.6
     - -1.9
     - -1.1
     - -1.9
     - -0.2

Above the loop's crossing the pfet output stage and the Miller capacitor
carry vdd to the output, so the rejection is slightly negative near
100 kHz. Ripple near 100 kHz must be filtered at the supply.

8. Noise
========

The input-referred noise below is an estimate from .noise at the operating
point of the mid-rail follower (model bench, sign-off run of 768f64e). The
1 MOhm source is taken as noiseless. ngspice leaves out the thermal noise
of the res_xhigh_po bodies, so 4kTR is added for each unit through its
transfer to the output (3.4 to 4.3 uV rms). Junction shot noise and
gate-current noise are not included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v20
     - ss_000C_1v20
     - ff_070C_1v40
     - sf_000C_1v20
     - fs_070C_1v20
   * - density at 1 kHz, nV/rtHz
     - 876
     - 1029
     - 726
     - 1135
     - 726
   * - density at 10 kHz, nV/rtHz
     - 740
     - 872
     - 615
     - 948
     - 625
   * - rms over 1 Hz to 100 kHz, uV
     - 233
     - 277
     - 193
     - 305
     - 198

9. Area
=======

The drawn cells' areas come from the sign-off runs of their own
configurations (``signoff run signoff/rb_reference.toml`` and
``signoff run signoff/rb_mirror_tree.toml``, revision 768f64e). The schematic
blocks are not drawn, so their areas are estimates by tools/area_estimate.py:
each block's summed device area (W x L of every transistor, resistor and
capacitor) times the drawn cells' mean ratio of cell area to device area,
4.42. The Miller capacitor is counted like a device, although it could sit
over other devices, so the estimate is on the high side.

.. list-table::
   :header-rows: 1

   * - Block
     - Area, um2
     - Source
   * - rb_reference
     - 9350
     - drawn
   * - rb_mirror_tree
     - 15084
     - drawn
   * - rb_compressor, each of two
     - 8716
     - estimate
   * - rb_first_stage
     - 7028
     - estimate
   * - rb_output_stage
     - 6611
     - estimate
   * - macro
     - 55506
     - drawn plus estimates

10. Layout
==========

layout/bias_core.py draws rb_reference and rb_mirror_tree with gdstk into
build/gds. The beta multiplier's 1:4 pair, the tree's input diode with its
outputs and the ten test-mirror units are common-centroid rows of unit
devices with dummies at both ends. The trim array is one row of 86 identical
res_xhigh_po units, the segments interleaved with R0's units. Both cells
are clean in Magic and KLayout DRC, match their schematics in netgen LVS,
and end SIGNOFF PASS in their own configurations. Their extracted netlists
(capacitance only) are what every bench of the sign-off runs simulates.
The cells are shown in doc/rb_reference_layout.png and
doc/rb_mirror_tree_layout.png. The compressors, the first stage and the
output stage are not drawn.

11. Plots
=========

``make datasheet`` (outside CI) reruns the benches at the five corners in
build/datasheet and draws the following plots with doc/plots.py and
doc/layout_plots.py.

.. list-table::
   :header-rows: 1

   * - File
     - Content
     - Source
   * - doc/compressor_transfer.png
     - compressor transfer with the window top, five corners
     - extracted
   * - doc/loop_gain.png
     - loop gain and phase at tt_027C_1v20, three common modes
     - extracted
   * - doc/follower_error.png
     - follower error against input, model and transistors, five corners
     - model, extracted
   * - doc/trim_histogram.png
     - trimmed Iref over 1000 parts a corner
     - model
   * - doc/startup.png
     - supply and Iref after a 10 us ramp, five corners
     - extracted
   * - doc/rb_reference_layout.png, doc/rb_mirror_tree_layout.png
     - the drawn cells
     - layout
