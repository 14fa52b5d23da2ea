* compress.sp    compressor transfer and the input pair's window

.include spice/railbuffer.spice

vdd    vdd    0   {vdd}
rt4    trim4  0      10k
rt3    trim3  vdd    10k
rt2    trim2  vdd    10k
rt1    trim1  0      10k
rt0    trim0  vdd    10k
rten   test_en 0     10k
vitest itest  0   0.6

* ============================================================================
* Transfer: both compressors on one swept input, loaded by the pair
* ============================================================================

vin    vin    0   0.6
xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref                       rb_reference
xtree  vdd 0 iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p
+      bias_fs_n bias_fs_p bias_os_n                                   rb_mirror_tree
xcp    vdd 0 vin vcp bias_cp_n bias_cp_p                               rb_compressor
xcn    vdd 0 vin vcn bias_cn_n bias_cn_p                               rb_compressor
xfs    vdd 0 vcp vcn out1 bias_fs_n bias_fs_p                          rb_first_stage
xos    vdd 0 out1 out bias_os_n                                        rb_output_stage
cload  out    0   20p

* ============================================================================
* Window: a second macro's pair driven straight from a common-mode source
* ============================================================================

* The pair's gates may sit below ground, which no compressor can reach, so
* the window is swept on a copy of the bias chain and the amplifier.
vcm    cm     0   0.3
xref2  vdd 0 trim4 trim3 trim2 trim1 trim0 iref2                      rb_reference
xtree2 vdd 0 iref2 test_en itest2 cp2n cp2p cn2n cn2p fs2n fs2p os2n   rb_mirror_tree
xcp2   vdd 0 vin vcp2 cp2n cp2p                                        rb_compressor
xcn2   vdd 0 vin vcn2 cn2n cn2p                                        rb_compressor
xfs2   vdd 0 cm cm out2 fs2n fs2p                                      rb_first_stage
xos2   vdd 0 out2 outw os2n                                            rb_output_stage
vitest2 itest2 0  0.6
cload2 outw   0   20p

.save v(vdd) v(vcp) v(vcn) v(vin) v(cm) v(xfs2.tail) v(xfs2.fold_a) v(xfs2.fold_b) i(vdd)

* The sweep ends come from the supply, read at an operating point
.control
op
let vtop = v(vdd)
let upper = vtop - 0.05
let middle = vtop / 2
set vtop = $&vtop
set upper = $&upper
set middle = $&middle
dc vin 0 $vtop 0.005
let idd = -i(vdd) * 1e6
let idd_least = vecmin(idd)
set bias_ok = 1
if idd_least < 1
  echo "bias not running, least supply current $&idd_least uA"
  set bias_ok = 0
end
let slope = deriv(v(vcp))
meas dc out_min_v min v(vcp)
meas dc out_max_v max v(vcp)
meas dc slope_min min slope from=0.05 to=$upper
meas dc slope_max max slope from=0.05 to=$upper
meas dc slope_mid find slope at=$middle
let pair_mismatch_mv = vecmax(abs(v(vcp) - v(vcn))) * 1e3
echo "pair_mismatch_mv = $&pair_mismatch_mv"

* Window edges from node voltages (device currents are not reachable once
* the netlist is renumbered): top where the tail's source-drain voltage
* falls to 0.1 V, bottom where a pair device's falls to 0.1 V.
dc vcm -0.4 $vtop 0.005
let tail_vsd = v(vdd) - v(xfs2.tail)
let pair_vsd = v(xfs2.tail) - v(xfs2.fold_a)
meas dc window_high_v when tail_vsd=0.1 fall=1
meas dc window_low_v when pair_vsd=0.1 rise=1
.endc

.end
