* ----------------------------------------------------------------------------
* rb_mirror_tree.spice    cascoded 100 nA bias tree and 1:10 test mirror
* ----------------------------------------------------------------------------

.subckt rb_mirror_tree vdd vss iref test_en itest bias_cp_n bias_cp_p bias_cn_n
+ bias_cn_p bias_fs_n bias_fs_p bias_os_n

* ============================================================================
* Input diode
* ============================================================================

* Every nfet unit is two 4/20 devices in series (gm/ID 16, sigma(I) 0.4 %).
xn0_1    n0_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0_2    n0         iref     n0_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0c     iref       vcn      n0       vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Cascode bias
* ============================================================================

* The lvt cascodes sit 0.14 V below these diodes, which sets the Vds of the units.
xnb_1    nb_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_2    vcp        iref     nb_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb      vcp        vcp      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=4    ad=0.174 as=0.174 pd=1.78 ps=1.78   $ main pfet Vsd 0.22 V

* The vcn branch is fed from the vcp diode, so neither bias waits on pg.
xpv      vcn        vcp      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.6  l=4    ad=0.174 as=0.174 pd=1.78 ps=1.78
xnv      vcn        vcn      vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Pfet master
* ============================================================================

xnm_1    nm_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm_2    nm         iref     nm_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmc     pg         vcn      nm       vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* Every pfet unit is three 8/20 devices in series (gm/ID 9.5, sigma(I) 0.5 %).
xpm_1    pm_m1      pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm_2    pm_m2      pg       pm_m1    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm_3    pm         pg       pm_m2    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmc     pg         vcp      pm       vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ============================================================================
* Pfet sources
* ============================================================================

xpcp_1   pcp_m1     pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcp_2   pcp_m2     pg       pcp_m1   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcp_3   pcp        pg       pcp_m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcpc    bias_cp_n  vcp      pcp      vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

xpcn_1   pcn_m1     pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcn_2   pcn_m2     pg       pcn_m1   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcn_3   pcn        pg       pcn_m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcnc    bias_cn_n  vcp      pcn      vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

xpfs_1   pfs_m1     pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfs_2   pfs_m2     pg       pfs_m1   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfs_3   pfs        pg       pfs_m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfsc    bias_fs_n  vcp      pfs      vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

xpos_1   pos_m1     pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpos_2   pos_m2     pg       pos_m1   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xpos_3   pos        pg       pos_m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32 as=2.32 pd=16.58 ps=16.58
xposc    bias_os_n  vcp      pos      vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ============================================================================
* Nfet sinks
* ============================================================================

xncp_1   ncp_m      iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp_2   ncp        iref     ncp_m    vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xncpc    bias_cp_p  vcn      ncp      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

xncn_1   ncn_m      iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn_2   ncn        iref     ncn_m    vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xncnc    bias_cn_p  vcn      ncn      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

xnfs_1   nfs_m      iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfs_2   nfs        iref     nfs_m    vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfsc    bias_fs_p  vcn      nfs      vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Test mirror, 1:10
* ============================================================================

* Ten units beside the input unit; the switch opens the path while test_en is low.
* rows typed out by tools/netlist_rows.py: test_mirror_units
xt0_1    t0_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0_2    nt         iref     t0_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1_1    t1_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1_2    nt         iref     t1_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2_1    t2_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2_2    nt         iref     t2_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3_1    t3_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3_2    nt         iref     t3_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4_1    t4_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4_2    nt         iref     t4_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5_1    t5_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt5_2    nt         iref     t5_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6_1    t6_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6_2    nt         iref     t6_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7_1    t7_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7_2    nt         iref     t7_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8_1    t8_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt8_2    nt         iref     t8_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt9_1    t9_m       iref     vss      vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
xt9_2    nt         iref     t9_m     vss  sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58
* end of typed rows
xtc      ntx        vcn      nt       vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58
xtsw     itest      test_en  ntx      vss  sky130_fd_pr__nfet_01v8     w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Start-up
* ============================================================================

* The capacitor holds sd low through the supply ramp. While sd is low, xsi
* lifts the input gate and xspg with xsn pulls pg down by a large copy of the
* input current. Once the master conducts, xsp lifts sd to vdd and all three
* are off. The leaker only replaces junction leakage, so after start the
* branch carries picoamps.
xsi      iref       sd       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp      sd         pg       vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspg     sg         sd       pg       vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn      sg         iref     vss      vss  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl      sd         vss      vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsd     sd         vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends rb_mirror_tree
