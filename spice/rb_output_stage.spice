* ----------------------------------------------------------------------------
* rb_output_stage.spice    class-A common-source output, Miller compensated
* ----------------------------------------------------------------------------

.subckt rb_output_stage vdd vss in out bias_n

* ============================================================================
* Pull-up
* ============================================================================

xmp   out    in     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=15   l=1    ad=4.35  as=4.35  pd=30.58  ps=30.58   $ W/L 15 keeps in below the first stage's ceiling at ff

* ============================================================================
* Sink load, 1:18 on bias_n
* ============================================================================

xmd   bias_n bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
* rows typed out by tools/netlist_rows.py: sink_units
xms1  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms2  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms3  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms4  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms5  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms6  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms7  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms8  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms9  out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms10 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms11 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms12 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms13 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms14 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms15 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms16 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms17 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
xms18 out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58
* end of typed rows

* ============================================================================
* Compensation
* ============================================================================

xrz   in     comp   vss    sky130_fd_pr__res_high_po    w=0.35 l=1000    $ about 1.0 MOhm, zero near the loop crossing
xcc   comp   out           sky130_fd_pr__cap_mim_m3_1   w=27.4 l=27.4    $ 1.5 pF typical

cw_comp   comp   vss 2f

.ends rb_output_stage
