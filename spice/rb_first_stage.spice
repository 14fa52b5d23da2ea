* ----------------------------------------------------------------------------
* rb_first_stage.spice    folded-cascode first stage, pfet input pair
* ----------------------------------------------------------------------------

.subckt rb_first_stage vdd vss inp inn out bias_n bias_p

* Devices longer than the kit's 20 um model bins are stacks of separate
* instances in series.

* ============================================================================
* Nfet bias, self-cascoded diode on bias_n
* ============================================================================

xmbn1a nb1    bias_n nbn1   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xmbn1b nbn1   bias_n nbn2   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xmbn1c nbn2   bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xmbn2  bias_n bias_n nb1    vss    sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ folding nodes at 0.17 to 0.23 V, low enough for the pair at 70 C

* ============================================================================
* Pfet bias diode on bias_p
* ============================================================================

xmbp   bias_p bias_p vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=12   l=8    ad=3.48  as=3.48  pd=24.58  ps=24.58   $ gm/ID 17

* ============================================================================
* Tail, 200 nA
* ============================================================================

xmt1   tail   bias_p vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=12   l=8    ad=3.48  as=3.48  pd=24.58  ps=24.58   $ long, holds its current down to 0.11 V at ss
xmt2   tail   bias_p vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=12   l=8    ad=3.48  as=3.48  pd=24.58  ps=24.58

* ============================================================================
* Input pair
* ============================================================================

xm1    fold_a inp    tail   vdd    sky130_fd_pr__pfet_01v8_lvt  w=125  l=1.6  ad=36.25 as=36.25 pd=250.58 ps=250.58   $ lvt for headroom, sigma(Vt) 0.77 mV, gm/ID 24
xm2    fold_b inn    tail   vdd    sky130_fd_pr__pfet_01v8_lvt  w=125  l=1.6  ad=36.25 as=36.25 pd=250.58 ps=250.58

* ============================================================================
* Folding sinks, 200 nA each
* ============================================================================

xm3a1  fold_a bias_n n3a1   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ gm/ID 14 at 200 nA for matching
xm3a2  n3a1   bias_n n3a2   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm3a3  n3a2   bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm3b1  fold_a bias_n n3b1   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm3b2  n3b1   bias_n n3b2   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm3b3  n3b2   bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm4a1  fold_b bias_n n4a1   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm4a2  n4a1   bias_n n4a2   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm4a3  n4a2   bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm4b1  fold_b bias_n n4b1   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm4b2  n4b1   bias_n n4b2   vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58
xm4b3  n4b2   bias_n vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=16   ad=0.58  as=0.58  pd=4.58   ps=4.58

* ============================================================================
* Nfet cascodes
* ============================================================================

xm9    out    bias_n fold_a vss    sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
xm10   mirror bias_n fold_b vss    sky130_fd_pr__nfet_01v8      w=10   l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58

* ============================================================================
* Pfet mirror load
* ============================================================================

* The load is left uncascoded because the lvt pull-up of the output stage
* holds out within 0.26 V of vdd at ff and 70 C, which leaves no room for
* a cascode above it.
xm5a   mirror mirror n5     vdd    sky130_fd_pr__pfet_01v8_lvt  w=7    l=14   ad=2.03  as=2.03  pd=14.58  ps=14.58   $ gm/ID 12 for matching
xm5b   n5     mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=7    l=14   ad=2.03  as=2.03  pd=14.58  ps=14.58
xm6a   out    mirror n6     vdd    sky130_fd_pr__pfet_01v8_lvt  w=7    l=14   ad=2.03  as=2.03  pd=14.58  ps=14.58
xm6b   n6     mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=7    l=14   ad=2.03  as=2.03  pd=14.58  ps=14.58

* ============================================================================
* Wire loads
* ============================================================================

cw_nb1    nb1    vss 2f
cw_tail   tail   vss 6f
cw_fold_a fold_a vss 4f
cw_fold_b fold_b vss 4f
cw_mirror mirror vss 3f
cw_nbn1   nbn1   vss 1f
cw_nbn2   nbn2   vss 1f
cw_n3a1   n3a1   vss 1f
cw_n3a2   n3a2   vss 1f
cw_n3b1   n3b1   vss 1f
cw_n3b2   n3b2   vss 1f
cw_n4a1   n4a1   vss 1f
cw_n4a2   n4a2   vss 1f
cw_n4b1   n4b1   vss 1f
cw_n4b2   n4b2   vss 1f
cw_n5     n5     vss 1f
cw_n6     n6     vss 1f

.ends rb_first_stage
