* compress.sp    compressor transfer and the input pair's window

* Both sweeps are slow ramps in one transient. A DC sweep of the open-loop
* macro fell back to gmin stepping at every point and took eight minutes;
* the ramps are slow enough that every node tracks (the pair gate, about
* 1.3 pF on 100 nA, lags by well under 1 mV).

.include spice/railbuffer.spice

vdd    vdd    0   {vdd}
vdd2   vdd2   0   {vdd}
.include benches/trim_code.inc
rten   test_en 0     10k
vitest itest  0   0.6

* ============================================================================
* Transfer: both compressors on one input ramp, loaded by the pair
* ============================================================================

* 0 to vdd from 10 us to 610 us
vin    vin    0   pwl(0 0 10u 0 610u {vdd})
xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref                       rb_reference
xtree  vdd 0 iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p
+      bias_fs_n bias_fs_p bias_os_n                                   rb_mirror_tree
xcp    vdd 0 vin vcp bias_cp_n bias_cp_p                               rb_compressor
xcn    vdd 0 vin vcn bias_cn_n bias_cn_p                               rb_compressor
xfs    vdd 0 vcp vcn out1 bias_fs_n bias_fs_p                          rb_first_stage
xos    vdd 0 out1 out bias_os_n                                        rb_output_stage
cload  out    0   20p

* ============================================================================
* Window: a second macro's pair driven straight from a common-mode ramp
* ============================================================================

* The pair's gates may sit below ground, which no compressor can reach, so
* the window is swept on a copy of the bias chain and the amplifier, on its
* own supply source. -0.4 V to vdd from 10 us to 610 us.
vcm    cm     0   pwl(0 -0.4 10u -0.4 610u {vdd})
xref2  vdd2 0 trim4 trim3 trim2 trim1 trim0 iref2                     rb_reference
xtree2 vdd2 0 iref2 test_en itest2 cp2n cp2p cn2n cn2p fs2n fs2p os2n  rb_mirror_tree
xcp2   vdd2 0 vin vcp2 cp2n cp2p                                       rb_compressor
xcn2   vdd2 0 vin vcn2 cn2n cn2p                                       rb_compressor
xfs2   vdd2 0 cm cm out2 fs2n fs2p                                     rb_first_stage
xos2   vdd2 0 out2 outw os2n                                           rb_output_stage
vitest2 itest2 0  0.6
cload2 outw   0   20p

.save v(vdd) v(vcp) v(vcn) v(vin) v(cm) v(xfs2.tail) v(xfs2.fold_a) i(vdd) i(vdd2)
+      @m.xfs2.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfs2.xmt2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
op
let vtop = v(vdd)
* input ramp rate (V/s) and the times at which vin crosses 0.05 V, vdd/2 and vdd - 0.05 V
let rate = vtop / 600e-6
let t_low = 10e-6 + 0.05 / rate
let t_mid = 10e-6 + 0.5 * vtop / rate
let t_high = 10e-6 + (vtop - 0.05) / rate
set rate = $&rate
set t_low = $&t_low
set t_mid = $&t_mid
set t_high = $&t_high
* the time at which the common-mode ramp crosses 0 V
let cm_rate = (vtop + 0.4) / 600e-6
let t_cm0 = 10e-6 + 0.4 / cm_rate
set t_cm0 = $&t_cm0
tran 0.5u 610u 0 1u

* A dead bias would still give a smooth transfer, so the supply currents are checked first
let idd = -i(vdd) * 1e6
let idd2 = -i(vdd2) * 1e6
let idd_least = vecmin(idd)
let idd2_least = vecmin(idd2)
echo "idd_least_ua = $&idd_least"
echo "idd2_least_ua = $&idd2_least"
if idd_least < 1
  echo "bias not running in the transfer macro"
end
if idd2_least < 1
  echo "bias not running in the window macro"
end

let slope = deriv(v(vcp)) / $rate
meas tran out_min_v min v(vcp) from=10u to=610u
meas tran out_max_v max v(vcp) from=10u to=610u
meas tran slope_min min slope from=$t_low to=$t_high
meas tran slope_max max slope from=$t_low to=$t_high
meas tran slope_mid find slope at=$t_mid
let pair_mismatch_mv = vecmax(abs(v(vcp) - v(vcn))) * 1e3
echo "pair_mismatch_mv = $&pair_mismatch_mv"

* Window top where the tail current has fallen by 5 percent from its value at
* cm = 0 V; bottom where a pair device's source-drain voltage falls to 0.1 V,
* about four thermal voltages, where it leaves saturation.
let itail = abs(@m.xfs2.xmt1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfs2.xmt2.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran itail_cm0 find itail at=$t_cm0
let tail_ratio = itail / itail_cm0
let itail_na = itail_cm0 * 1e9
echo "itail_na = $&itail_na"
let pair_vsd = v(xfs2.tail) - v(xfs2.fold_a)
meas tran window_high_v find v(cm) when tail_ratio=0.95 fall=1
meas tran window_low_v find v(cm) when pair_vsd=0.1 rise=1

* Spare at each end of the window for inputs from 0.05 V to vdd - 0.05 V.
* The floor is the larger of the window bottom and 0.07 V, where the
* compressor's own output sink leaves saturation.
meas tran out_low_v find v(vcp) at=$t_low
meas tran out_high_v find v(vcp) at=$t_high
let floor_v = max(window_low_v, 0.07)
let top_spare_v = window_high_v - out_high_v
let bottom_spare_v = out_low_v - floor_v
echo "top_spare_v = $&top_spare_v"
echo "bottom_spare_v = $&bottom_spare_v"

* transfer and tail current for the datasheet plots
wrdata transfer.txt v(vin) v(vcp) v(cm) itail
.endc

.end
