* Two MOSFETs, a resistor and a capacitor: 2 x 8 + 1 x 4 + 0.35 x 100 + 10 x 10 = 155 um2
.subckt area_devices a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ w=99 in a comment
xm2 b b vss vss sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=100
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends area_devices
