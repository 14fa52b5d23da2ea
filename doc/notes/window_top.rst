==========================================
Pair window top and slow-corner bandwidth
==========================================

Failure
=======

At ss_000C_1v20 the pair's common-mode window ended at 0.527 V, so the
compressor output at high input ran 0.187 V above it, and the loop
unity-gain frequency was 30.6 kHz at cm_frac 1 against the 30 kHz limit.
The bandwidth scales with the compressor slope, so a slope near 0.30 in
place of 0.36 would have missed the limit.

Cause
=====

The window top was set by the tail's output conductance, not by its
saturation voltage. The two 3/4 tail devices lost 5 percent of their
current while their source-drain voltage fell from 0.62 V to 0.20 V, and
the pair at gm/ID 22 needed another 0.48 V of source-gate voltage above the
gates. The loop bandwidth was gm1 C'/(2 pi Cc) with Cc at 2 pF, and the
Miller zero of a 350 kOhm Rz sat well above the crossing, which left the
phase margin at ff_070C_1v40 too small to trade for a smaller Cc.

Fix
===

The first stage and the output stage were resized as listed below. The
supply current is unchanged, because the tail stays at two 100 nA copies.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
     - Reason
   * - xmbp, xmt1, xmt2
     - 3/4
     - 12/8
     - the tail holds its current down to 0.11 V at ss_000C_1v20
   * - xm1, xm2
     - 80/2.5
     - 125/1.6
     - gm/ID 24 at tt, 37 mV less source-gate voltage at the window top,
       same gate area and sigma(Vt)
   * - xmbn2, xm9, xm10
     - 20/0.5
     - 10/1
     - folding nodes 20 to 30 mV lower, which keeps the window bottom at
       70 C and 1.2 V for 0.2 dB of gain
   * - xcc
     - 2.0 pF
     - 1.5 pF
     - bandwidth
   * - xrz
     - 375 um, about 350 kOhm
     - 1000 um, about 1.0 MOhm
     - Miller zero near the loop crossing, phase margin at ff_070C_1v40

The window from ``signoff sim signoff/railbuffer.toml compress --corner
CORNER`` (schematic) is given in the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - window_low_v (V)
     - window_high_v (V)
   * - tt_027C_1v20
     - -0.175
     - 0.795
   * - ss_000C_1v20
     - -0.333
     - 0.671
   * - ff_070C_1v40
     - -0.008
     - 1.135

The loop bench (``signoff sim signoff/railbuffer.toml loop --corner
CORNER``, schematic) gives the figures below, as unity-gain frequency,
phase margin and DC gain at cm_frac 0, 0.5 and 1. They were taken with the
compressor's first follower at 32/12, and the figures with the present
compressor are in the compressor note.

.. list-table::
   :header-rows: 1

   * - Corner
     - ugb_khz
     - pm_deg
     - gain_db
   * - tt_027C_1v20
     - 105.2, 98.9, 115.9
     - 63.3, 69.0, 79.6
     - 77.3, 83.4, 66.9
   * - ss_000C_1v20
     - 86.3, 49.2, 58.6
     - 68.0, 79.0, 87.2
     - 78.5, 79.8, 65.5
   * - ff_070C_1v40
     - 133.4, 157.6, 166.2
     - 57.7, 61.1, 76.3
     - 67.7, 78.9, 60.5

The least bandwidth at ss_000C_1v20 is 49.2 kHz, so a compressor slope of
0.30 in place of 0.36 still leaves about 41 kHz. Above the zero the loop
gain falls with gm1 Rz gm2 rather than with 1/Cc, so Rz now sets part of
the bandwidth and follows the resistor corner. The offset sigma at
tt_027C_1v20 stays at 4.67 mV, because the pair keeps its area.

Narrower cascodes lower the folding nodes further, but the folding sinks
then lose output resistance and the DC gain at ff_070C_1v40 and cm_frac 1
falls below 60 dB (59.5 dB with 5/0.5 cascodes). A 160/1.25 pair raises
the top at ss_000C_1v20 to 0.70 V but puts the bottom at ff_070C_1v40 at
0.058 V, too close to the 0.07 V floor. At fs with 70 C and 1.2 V the
bottom is 0.090 V, above that floor, as it was before (0.081 V).
