* ----------------------------------------------------------------------------
* good.spice    passes every netlist rule
* ----------------------------------------------------------------------------

.subckt rb_output_stage vdd vss in out bias_n

* ============================================================================
* Bias diode and sink
* ============================================================================

xm1   bias_n bias_n vss  vss   sky130_fd_pr__nfet_01v8      w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gm/ID 20
XM2   OUT    BIAS_N VSS  VSS   SKY130_FD_PR__NFET_01V8      W=2    L=4    AD=0.58 AS=0.58 PD=4.58 PS=4.58
xm3   out    bias_n vss  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; edge of the lvt bin

* ============================================================================
* Source follower
* ============================================================================

xm4   vdd    in     out  out   sky130_fd_pr__pfet_01v8
+     w = 4  l = 0.35
* junctions on their own line
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5   vss    in     out  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* Compensation
* ============================================================================

xr1   out    nz     vss        sky130_fd_pr__res_xhigh_po   w=0.35 l=10
xc1   nz     in                sky130_fd_pr__cap_mim_m3_1   w=5    l=5

cw_nz nz     vss    2f
cw_in in     vss    1.5fF

.ends rb_output_stage
