* ----------------------------------------------------------------------------
* offset_noise_cells_garbled.spice    a MOSFET with a garbled length
* ----------------------------------------------------------------------------

* A follower cell with a continued line, and a resistor cell in the form
* that Magic extracts.
.subckt pair_cell vdd vss in out bias
xm1   vdd  in   out  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=5  ad=2.32 as=2.32
+                                                        pd=16.58 ps=16.58
xm2   out  bias vss  vss  sky130_fd_pr__nfet_01v8      w=4  l=2o ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sink
cw_out out vss 5f
.ends pair_cell

.subckt string_cell vdd vss top
X0 top mid vss sky130_fd_pr__res_xhigh_po_0p69 l=2.3
X1 mid vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.3
X2 vdd top top vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
.ends string_cell
