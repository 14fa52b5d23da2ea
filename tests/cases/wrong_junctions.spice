* ----------------------------------------------------------------------------
* wrong_junctions.spice    breaks rule 2, zero drain area
* ----------------------------------------------------------------------------

.subckt rb_output_stage vdd vss in out bias_n

xm1   bias_n bias_n vss  vss   sky130_fd_pr__nfet_01v8      w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2   out    bias_n vss  vss   sky130_fd_pr__nfet_01v8      w=2    l=4    ad=0    as=0.58 pd=4.58 ps=4.58

.ends rb_output_stage
