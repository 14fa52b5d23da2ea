reference power-up and start-up time
* ----------------------------------------------------------------------------
* startup.sp    reference power-up and start-up time
* ----------------------------------------------------------------------------

.param started=0

* ============================================================================
* Supply and pins
* ============================================================================

* The first run ramps vdd from 0 V in 10 us. The second holds vdd at full value
* from t = 0 and injects 1 uA into the nfet gate node of the core (xref.gn, an
* internal net) for 5 us, so its end state cannot be the zero-current one.
vsup   vdd    0      pwl(0 {started*vdd} 10u {vdd})
ikick  0      xref.gn pwl(0 0 0.5u {started*1u} 5u {started*1u} 5.5u 0)

* Code 13
rtrim4 trim4  0      10k
rtrim3 trim3  vdd    10k
rtrim2 trim2  vdd    10k
rtrim1 trim1  0      10k
rtrim0 trim0  vdd    10k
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

xlcpn  cp_n   cp_n   0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcnn  cn_n   cn_n   0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfsn  fs_n   fs_n   0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlosn  os_n   os_n   0      0      sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcpp  cp_p   cp_p   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcnp  cn_p   cn_p   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlfsp  fs_p   fs_p   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
* Started state
alterparam started=1
reset
save i(vam) xref.nr
tran 0.1u 100u 0 0.2u
let iref = i(vam)
let ion = 1
meas tran ion avg iref from=80u to=100u

* A false operating point of res_xhigh_po shows as volts across the resistor.
let vr = 1
meas tran vr max xref.nr from=0 to=100u
let vr_mv = vr*1e3
echo "resistor_top_mv = $&vr_mv"

* Power-up
alterparam started=0
reset
save i(vam) @m.xref.xsu1.msky130_fd_pr__nfet_01v8[id] @m.xref.xsu2.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 150u 0 0.2u
let iref = i(vam)
let error = abs(iref/tran1.ion - 1)
let tsettle = 1500u
meas tran tsettle when error=0.03 cross=last
let ifinal = 0
meas tran ifinal avg iref from=130u to=150u
let idrain1 = @m.xref.xsu1.msky130_fd_pr__nfet_01v8[id]
let idrain2 = @m.xref.xsu2.msky130_fd_pr__nfet_01v8[id]
let isu1 = 1
let isu2 = 1
meas tran isu1 avg idrain1 from=130u to=150u
meas tran isu2 avg idrain2 from=130u to=150u

let final_error = abs(ifinal/tran1.ion - 1)
if final_error > 0.03
  echo "power-up run ends outside 3 % of the started state, startup_us set to 10 x the run"
  let tsettle = 1500u
end
let startup_us = tsettle*1e6
let iref_na = ifinal*1e9
let istart_na = (abs(isu1) + abs(isu2))*1e9
let ion_na = tran1.ion*1e9
echo "started_na = $&ion_na"
echo "startup_us = $&startup_us"
echo "iref_na = $&iref_na"
echo "istart_na = $&istart_na"
.endc

.end
