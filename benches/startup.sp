reference and bias tree power-up
* ----------------------------------------------------------------------------
* startup.sp    reference and bias tree power-up times
* ----------------------------------------------------------------------------

.param started = 0

* Gear integration, because trapezoidal steps ring the nfet sink outputs by
* up to 8 percent from step to step at ss, 0 C, 1.4 V and code 31, which no
* node voltage shows and which never dies out.
.option method=gear

* Supply shape: f0 x vdd at t = 0, ramp to vdd by t1, hold to t2, down to vlow
* by t3, hold to t4, back to vdd by t5
.param f0   = 0
.param t1   = 10u
.param t2   = 10
.param t3   = 11
.param t4   = 12
.param t5   = 13
.param vlow = 0.4

* ============================================================================
* Supply and pins
* ============================================================================

* The kicked run ramps vdd in 1 us and injects 1 uA into the nfet gate node
* of the core (xref.gn, an internal net) for 5 us, so its end state cannot be
* the zero-current one. It starts from 0 V, because an operating point at
* full vdd can land on a false state of the res_xhigh_po string (nodes at
* -0.9 and +5.9 V at ff, 70 C, 1.4 V with high resistors) that the transient
* then keeps.
vsup   vdd    0      pwl(0 {f0*vdd} {t1} {vdd} {t2} {vdd} {t3} {vlow} {t4} {vlow} {t5} {vdd})
ikick  0      xref.gn pwl(0 0 0.5u {started*1u} 5u {started*1u} 5.5u 0)

.include benches/trim_code.inc
rten   test_en 0     10k

vtest  tester 0      0.6
rtest  tester itest  1k

* ============================================================================
* Reference and tree
* ============================================================================

xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref_out rb_reference
vam    iref_out iref_in 0
xtree  vdd 0 iref_in test_en itest cp_n cp_p cn_n cn_p fs_n fs_p os_n rb_mirror_tree

* ============================================================================
* Consumer diodes
* ============================================================================

vmcpn  cp_n   dcp_n  0
vmcnn  cn_n   dcn_n  0
vmfsn  fs_n   dfs_n  0
vmosn  os_n   dos_n  0
vmcpp  dcp_p  cp_p   0
vmcnp  dcn_p  cn_p   0
vmfsp  dfs_p  fs_p   0

xlcpn  dcp_n  dcp_n  0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcnn  dcn_n  dcn_n  0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfsn  dfs_n  dfs_n  0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlosn  dos_n  dos_n  0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcpp  dcp_p  dcp_p  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcnp  dcn_p  dcn_p  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfsp  dfs_p  dfs_p  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* ============================================================================
* Kicked run, then a brown-out
* ============================================================================

* The tree settles on the started reference by 280 us. The supply then drops
* to 0.4 V in 10 us, stays there 50 us and returns over 1 ms.
alterparam started=1
alterparam f0=0
alterparam t1=1u
alterparam t2=300u
alterparam t3=310u
alterparam t4=360u
alterparam t5=1360u
reset
save vdd i(vam) xref.nr i(vmcpn) i(vmcnn) i(vmfsn) i(vmosn) i(vmcpp) i(vmcnp) i(vmfsp)
tran 0.1u 1660u 0 0.2u
let iref = i(vam)
let ion = 1
meas tran ion avg iref from=80u to=100u

* A false operating point of res_xhigh_po shows as volts across the resistor.
let vr = 1
meas tran vr max xref.nr from=0 to=100u
let vr_mv = vr*1e3
echo "resistor_top_mv = $&vr_mv"

* Started tree outputs
set outputs = ( cpn cnn fsn osn cpp cnp fsp )
foreach out $outputs
  let on_$out = 1
  meas tran on_$out avg i(vm$out) from=280u to=300u
end

* Largest error of the seven outputs, point by point
let worst = 0
foreach out $outputs
  let error = abs(i(vm$out)/on_$out - 1)
  let worst = (worst + error + abs(worst - error))/2
end

* The slow scenarios count from the end of the supply ramp, and a bias ready
* before the ramp ends counts as 0 us.
let tbrownout = 3000u
meas tran tbrownout when worst=0.03 cross=last from=300u
let wfinal = 1
meas tran wfinal max worst from=1640u to=1660u
let brownout_us = (tbrownout - 1360u)*1e6
if brownout_us < 0
  let brownout_us = 0
end
let brownout_ramp_us = (tbrownout - 360u)*1e6
if wfinal > 0.03
  echo "brown-out run ends outside 3 % of the started tree outputs, bias_ready_brownout_us set to 10 x the 300 us settling window"
  let brownout_us = 3000
  let brownout_ramp_us = 3000
end

* ============================================================================
* 10 us ramp
* ============================================================================

alterparam started=0
alterparam f0=0
alterparam t1=10u
alterparam t2=10
alterparam t3=11
alterparam t4=12
alterparam t5=13
reset
save vdd i(vam) i(vmcpn) i(vmcnn) i(vmfsn) i(vmosn) i(vmcpp) i(vmcnp) i(vmfsp)
tran 0.1u 300u 0 0.2u
let iref = i(vam)
let error = abs(iref/tran1.ion - 1)
* Iref is timed over the first 150 us only, and the tree over the whole run.
let tsettle = 1500u
meas tran tsettle when error=0.03 cross=last to=150u
let ifinal = 0
meas tran ifinal avg iref from=130u to=150u

let final_error = abs(ifinal/tran1.ion - 1)
if final_error > 0.03
  echo "power-up run ends outside 3 % of the started state, startup_us set to 10 x the run"
  let tsettle = 1500u
end
let startup_us = tsettle*1e6
let iref_na = ifinal*1e9
let ion_na = tran1.ion*1e9
echo "started_na = $&ion_na"
echo "startup_us = $&startup_us"
echo "iref_na = $&iref_na"

let worst = 0
foreach out $outputs
  let error = abs(i(vm$out)/tran1.on_$out - 1)
  let worst = (worst + error + abs(worst - error))/2
end

let tfast = 3000u
meas tran tfast when worst=0.03 cross=last
let wfinal = 1
meas tran wfinal max worst from=280u to=300u
let fast_us = tfast*1e6
wrdata startup_wave.txt v(vdd) iref worst
if wfinal > 0.03
  echo "10 us ramp run ends outside 3 % of the started tree outputs, bias_ready_10us_us set to 10 x the run"
  let fast_us = 3000
end

* ============================================================================
* 1 ms ramp
* ============================================================================

alterparam t1=1000u
reset
save vdd i(vam) i(vmcpn) i(vmcnn) i(vmfsn) i(vmosn) i(vmcpp) i(vmcnp) i(vmfsp)
tran 0.1u 1300u 0 0.5u

let worst = 0
foreach out $outputs
  let error = abs(i(vm$out)/tran1.on_$out - 1)
  let worst = (worst + error + abs(worst - error))/2
end

let tslow = 3000u
meas tran tslow when worst=0.03 cross=last
let wfinal = 1
meas tran wfinal max worst from=1280u to=1300u
let slow_us = (tslow - 1000u)*1e6
if slow_us < 0
  let slow_us = 0
end
let slow_ramp_us = tslow*1e6
if wfinal > 0.03
  echo "1 ms ramp run ends outside 3 % of the started tree outputs, bias_ready_1ms_us set to 10 x the 300 us settling window"
  let slow_us = 3000
  let slow_ramp_us = 3000
end

* ============================================================================
* Bias ready
* ============================================================================

let fast_us = tran2.fast_us
let brownout_us = tran1.brownout_us
let ready_us = fast_us
if slow_us > ready_us
  let ready_us = slow_us
end
if brownout_us > ready_us
  let ready_us = brownout_us
end
echo "bias_ready_10us_us = $&fast_us"
echo "bias_ready_1ms_us = $&slow_us"
echo "bias_ready_brownout_us = $&brownout_us"
echo "bias_ready_us = $&ready_us"

* From the start of each slow ramp, for the datasheet
let brownout_ramp_us = tran1.brownout_ramp_us
echo "bias_ready_1ms_from_ramp_us = $&slow_ramp_us"
echo "bias_ready_brownout_from_ramp_us = $&brownout_ramp_us"
.endc

.end
