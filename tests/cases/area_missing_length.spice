* A MOSFET line without its length, which must fail
.subckt area_missing_length a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends area_missing_length
