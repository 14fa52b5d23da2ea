* ----------------------------------------------------------------------------
* narrow_lvt.spice    breaks rule 1, lvt nfet below 0.42 um
* ----------------------------------------------------------------------------

.subckt rb_output_stage vdd vss in out bias_n

xm1   bias_n bias_n vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.36 l=1    ad=0.1044 as=0.1044 pd=1.3 ps=1.3

.ends rb_output_stage
