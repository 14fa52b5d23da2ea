* ----------------------------------------------------------------------------
* rb_compressor.spice    rail-to-rail input signal compressor
* ----------------------------------------------------------------------------

.subckt rb_compressor vdd vss in out bias_n bias_p

* ============================================================================
* Bias diodes
* ============================================================================

* A follower moves by its current source's whole Vt error, so the pfet
* sources are two 20 um devices in series (the model bins stop at 20 um).
xdn   bias_n bias_n vss  vss   sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58
xdpa  xdp_s  bias_p vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  
xdpb  bias_p bias_p xdp_s vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  

* ============================================================================
* Low chain: pfet, nfet and pfet followers
* ============================================================================

xfl1  vss   in    low1  vdd    sky130_fd_pr__pfet_01v8_lvt w=64   l=6    ad=18.56 as=18.56 pd=128.58 ps=128.58  $ W/L 10.7 holds low1 below vdd into the handover at ss, area for 0.56 mV sigma(Vt)
xsl1a xsl1_s bias_p vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  
xsl1b low1   bias_p xsl1_s vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  
xfl2  vdd   low1  low2  vss    sky130_fd_pr__nfet_01v8_lvt w=40   l=4    ad=11.6  as=11.6  pd=80.58  ps=80.58 
xsl2  low2  bias_n vss  vss    sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58
xfl3  vss   low2  low3  vdd    sky130_fd_pr__pfet_01v8_lvt w=200  l=2    ad=58    as=58    pd=400.58 ps=400.58  $ in series with the output, 0.5 mV sigma(Vt)
xsl3a xsl3_s bias_p vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  
xsl3b low3   bias_p xsl3_s vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  

* ============================================================================
* High chain: nfet follower and well-tied pfet follower
* ============================================================================

xfh1  vdd   in    high1 vss    sky130_fd_pr__nfet_01v8_lvt w=20   l=2    ad=5.8   as=5.8   pd=40.58  ps=40.58
xsh1  high1 bias_n vss  vss    sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58
xfh2  vss   high1 high2 high2  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58    $ well on source: unity gain, lifts high2 to the low chain
xsh2a xsh2_s bias_p vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  
xsh2b high2  bias_p xsh2_s vdd    sky130_fd_pr__pfet_01v8_lvt w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58  

* ============================================================================
* Output: the higher chain wins
* ============================================================================

xol   vdd   low3  out   vss    sky130_fd_pr__nfet_01v8     w=40   l=2    ad=11.6  as=11.6  pd=80.58  ps=80.58   $ 80 um2, 0.4 mV sigma(Vt)
xoh   vdd   high2 out   vss    sky130_fd_pr__nfet_01v8_lvt w=40   l=2    ad=11.6  as=11.6  pd=80.58  ps=80.58
xso   out   bias_n vss  vss    sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ============================================================================
* Wire estimates
* ============================================================================

cw_low1  low1  vss 3f
cw_low2  low2  vss 3f
cw_low3  low3  vss 5f
cw_high1 high1 vss 3f
cw_high2 high2 vss 3f
cw_out   out   vss 5f
cw_bn    bias_n vss 5f
cw_bp    bias_p vss 5f

.ends rb_compressor
