* ----------------------------------------------------------------------------
* rb_reference.spice    trimmed beta-multiplier reference, 100 nA
* ----------------------------------------------------------------------------

.subckt rb_reference vdd vss trim4 trim3 trim2 trim1 trim0 iref

* ============================================================================
* Pfet mirror
* ============================================================================

* The cascodes share the mirror gate. Their lower threshold and larger W/L leave
* about 0.2 V across each mirror device, so no cascode bias branch is needed.
xm3     pa     gp     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=10    l=20    ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gm/ID 14, sigma(Vt) 0.8 mV
xm3c    gn     gp     pa     vdd   sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4     pb     gp     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=10    l=20    ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4c    gp     gp     pb     vdd   sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* Nfet pair, 1:4
* ============================================================================

xm1     na     gn     vss    vss   sky130_fd_pr__nfet_01v8     w=24    l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58   $ gm/ID 24, weak inversion
xm1c    gn     gn     na     vss   sky130_fd_pr__nfet_01v8_lvt w=40    l=2     ad=11.6 as=11.6 pd=80.58 ps=80.58   $ Vds of xm1 0.11 V

* Four units of xm1, bodies at vss so that Iref = UT ln(4)/R
xm2_1   nb     gn     nr     vss   sky130_fd_pr__nfet_01v8     w=24    l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pair sigma(dVt) 0.38 mV
xm2_2   nb     gn     nr     vss   sky130_fd_pr__nfet_01v8     w=24    l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2_3   nb     gn     nr     vss   sky130_fd_pr__nfet_01v8     w=24    l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2_4   nb     gn     nr     vss   sky130_fd_pr__nfet_01v8     w=24    l=4     ad=6.96 as=6.96 pd=48.58 ps=48.58
* Three units of xm1c, so that xm2 sits I R higher and keeps the Vds of xm1
xm2c_1  gp     gn     nb     vss   sky130_fd_pr__nfet_01v8_lvt w=40    l=2     ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2c_2  gp     gn     nb     vss   sky130_fd_pr__nfet_01v8_lvt w=40    l=2     ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2c_3  gp     gn     nb     vss   sky130_fd_pr__nfet_01v8_lvt w=40    l=2     ad=11.6 as=11.6 pd=80.58 ps=80.58

* ============================================================================
* Output copy
* ============================================================================

xm5     pc     gp     vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=10    l=20    ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5c    iref   gp     pc     vdd   sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58

* ============================================================================
* Start-up
* ============================================================================

* The capacitor lifts ns during the supply ramp and the leaker holds it high in
* the zero-current state. Once gn rises, xsu2 pulls ns low and xsu1 is off.
xsu1    gp     ns     vss    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2    ns     gn     vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=1     ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3    ns     vdd    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ off-state leakage
xcsu    ns     vdd    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ============================================================================
* Trimmed resistor, unit 6.4 kOhm
* ============================================================================

* rows typed out by tools/netlist_rows.py: resistor_string
* R0, 55 units
xr0_01 nr       r0_01    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_02 r0_01    r0_02    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_03 r0_02    r0_03    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_04 r0_03    r0_04    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_05 r0_04    r0_05    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_06 r0_05    r0_06    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_07 r0_06    r0_07    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_08 r0_07    r0_08    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_09 r0_08    r0_09    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_10 r0_09    r0_10    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_11 r0_10    r0_11    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_12 r0_11    r0_12    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_13 r0_12    r0_13    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_14 r0_13    r0_14    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_15 r0_14    r0_15    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_16 r0_15    r0_16    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_17 r0_16    r0_17    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_18 r0_17    r0_18    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_19 r0_18    r0_19    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_20 r0_19    r0_20    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_21 r0_20    r0_21    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_22 r0_21    r0_22    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_23 r0_22    r0_23    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_24 r0_23    r0_24    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_25 r0_24    r0_25    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_26 r0_25    r0_26    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_27 r0_26    r0_27    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_28 r0_27    r0_28    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_29 r0_28    r0_29    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_30 r0_29    r0_30    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_31 r0_30    r0_31    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_32 r0_31    r0_32    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_33 r0_32    r0_33    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_34 r0_33    r0_34    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_35 r0_34    r0_35    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_36 r0_35    r0_36    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_37 r0_36    r0_37    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_38 r0_37    r0_38    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_39 r0_38    r0_39    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_40 r0_39    r0_40    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_41 r0_40    r0_41    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_42 r0_41    r0_42    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_43 r0_42    r0_43    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_44 r0_43    r0_44    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_45 r0_44    r0_45    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_46 r0_45    r0_46    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_47 r0_46    r0_47    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_48 r0_47    r0_48    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_49 r0_48    r0_49    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_50 r0_49    r0_50    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_51 r0_50    r0_51    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_52 r0_51    r0_52    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_53 r0_52    r0_53    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_54 r0_53    r0_54    vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xr0_55 r0_54    nt4      vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02

* Segment 4, 16 units
xseg4_01 nt4      seg4_01  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_02 seg4_01  seg4_02  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_03 seg4_02  seg4_03  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_04 seg4_03  seg4_04  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_05 seg4_04  seg4_05  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_06 seg4_05  seg4_06  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_07 seg4_06  seg4_07  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_08 seg4_07  seg4_08  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_09 seg4_08  seg4_09  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_10 seg4_09  seg4_10  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_11 seg4_10  seg4_11  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_12 seg4_11  seg4_12  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_13 seg4_12  seg4_13  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_14 seg4_13  seg4_14  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_15 seg4_14  seg4_15  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg4_16 seg4_15  nt3      vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02

* Segment 3, 8 units
xseg3_01 nt3      seg3_01  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_02 seg3_01  seg3_02  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_03 seg3_02  seg3_03  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_04 seg3_03  seg3_04  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_05 seg3_04  seg3_05  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_06 seg3_05  seg3_06  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_07 seg3_06  seg3_07  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg3_08 seg3_07  nt2      vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02

* Segment 2, 4 units
xseg2_01 nt2      seg2_01  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg2_02 seg2_01  seg2_02  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg2_03 seg2_02  seg2_03  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg2_04 seg2_03  nt1      vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02

* Segment 1, 2 units
xseg1_01 nt1      seg1_01  vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
xseg1_02 seg1_01  nt0      vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02

* Segment 0, 1 unit
xseg0_01 nt0      vss      vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.02
* end of typed rows

* ============================================================================
* Trim switches and inverters
* ============================================================================

* A high trim bit turns its switch off and inserts the segment.
xsw4    nt4    g4     nt3    vss   sky130_fd_pr__nfet_01v8     w=10    l=0.35  ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3    nt3    g3     nt2    vss   sky130_fd_pr__nfet_01v8     w=10    l=0.35  ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2    nt2    g2     nt1    vss   sky130_fd_pr__nfet_01v8     w=10    l=0.35  ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1    nt1    g1     nt0    vss   sky130_fd_pr__nfet_01v8     w=10    l=0.35  ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0    nt0    g0     vss    vss   sky130_fd_pr__nfet_01v8     w=10    l=0.35  ad=2.9 as=2.9 pd=20.58 ps=20.58   $ Ron 3.3 % of a unit at ss 0 C

xip4    g4     trim4  vdd    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4    g4     trim4  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3    g3     trim3  vdd    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3    g3     trim3  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2    g2     trim2  vdd    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2    g2     trim2  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1    g1     trim1  vdd    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1    g1     trim1  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip0    g0     trim0  vdd    vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.35  ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0    g0     trim0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rb_reference
