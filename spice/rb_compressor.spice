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

xfl1  vss    in     low1   vdd    sky130_fd_pr__pfet_01v8_lvt  w=120  l=4    ad=34.8  as=34.8  pd=240.58 ps=240.58  $ W/L 30 holds low1 below vdd into the handover at ss, 0.5 mV sigma(Vt)
xsl1a xsl1_s bias_p vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=3    l=20   ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 75 nA
xsl1b low1   bias_p xsl1_s vdd    sky130_fd_pr__pfet_01v8_lvt  w=3    l=20   ad=0.87  as=0.87  pd=6.58   ps=6.58
xfl2  vdd    low1   low2   vss    sky130_fd_pr__nfet_01v8      w=200  l=1    ad=58    as=58    pd=400.58 ps=400.58  $ regular Vt lowers the low chain so the high chain takes over in time
xsl2  low2   bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58
xfl3  vss    low2   low3   vdd    sky130_fd_pr__pfet_01v8_lvt  w=100  l=2    ad=29    as=29    pd=200.58 ps=200.58  $ in series with the output, 0.5 mV sigma(Vt)
xsl3a xsl3_s bias_p vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=3    l=20   ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 75 nA
xsl3b low3   bias_p xsl3_s vdd    sky130_fd_pr__pfet_01v8_lvt  w=3    l=20   ad=0.87  as=0.87  pd=6.58   ps=6.58

* ============================================================================
* High chain: nfet follower and pfet follower with its well on low1
* ============================================================================

* While the low chain tracks, the well of xfh2 follows the input and the
* follower's gain is close to one, so the high chain catches up with the low
* chain before the handover. Once low1 reaches vdd the body effect returns
* and cuts the slope near vdd. The well never falls below high2.
xfh1  vdd    in     high1  vss    sky130_fd_pr__nfet_01v8_lvt  w=8    l=5    ad=2.32  as=2.32  pd=16.58  ps=16.58
xsh1  high1  bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58
xfh2  vss    high1  high2  low1   sky130_fd_pr__pfet_01v8_lvt  w=6    l=2    ad=1.74  as=1.74  pd=12.58  ps=12.58
xsh2a xsh2_s bias_p vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58
xsh2b high2  bias_p xsh2_s vdd    sky130_fd_pr__pfet_01v8_lvt  w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ============================================================================
* Output: the higher chain wins
* ============================================================================

xol   vdd    low3   out    vss    sky130_fd_pr__nfet_01v8      w=80   l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58  $ 80 um2, 0.4 mV sigma(Vt)
xoh   vdd    high2  out    vss    sky130_fd_pr__nfet_01v8_lvt  w=80   l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xso   out    bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=4    l=20   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ============================================================================
* Wire estimates
* ============================================================================

cw_low1  low1  vss 15f   $ with the n-well of xfh2
cw_low2  low2  vss 3f
cw_low3  low3  vss 5f
cw_high1 high1 vss 3f
cw_high2 high2 vss 3f
cw_out   out   vss 5f
cw_bn    bias_n vss 5f
cw_bp    bias_p vss 5f

.ends rb_compressor
