* ----------------------------------------------------------------------------
* suffixed_sizes.spice    sizes with unit suffixes, still legal
* ----------------------------------------------------------------------------

.subckt rb_output_stage vdd vss in out bias_n

xm1   bias_n bias_n vss  vss   sky130_fd_pr__nfet_01v8      w=2u   l=0.35u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm2   out    bias_n vss  vss   sky130_fd_pr__nfet_01v8      w=2000n l=350n ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3   vdd    in     out  out   sky130_fd_pr__pfet_01v8      w=4.0  l=3.5e-1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rb_output_stage
