* ----------------------------------------------------------------------------
* foreign_model.spice    breaks rule 1, high-Vt pfet
* ----------------------------------------------------------------------------

.subckt rb_output_stage vdd vss in out bias_n

xm1   bias_n bias_n vss  vss   sky130_fd_pr__nfet_01v8      w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2   vdd    in     out  out   sky130_fd_pr__pfet_01v8_hvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rb_output_stage
