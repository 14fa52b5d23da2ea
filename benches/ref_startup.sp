reference alone, power-up and start-up time
* ----------------------------------------------------------------------------
* ref_startup.sp    reference alone, start-up time
* ----------------------------------------------------------------------------

.param started=0

* ============================================================================
* Supply and pins
* ============================================================================

* The first run ramps vdd from 0 V in 10 us. The second ramps it in 1 us and
* injects 1 uA into the nfet gate node of the core (xref.gn, an internal net)
* for 5 us, so its end state cannot be the zero-current one. Both start from
* 0 V, because an operating point at full vdd can land on a false state of
* the res_xhigh_po string.
vsup   vdd    0      pwl(0 0 {10u - started*9u} {vdd})
ikick  0      xref.gn pwl(0 0 0.5u {started*1u} 5u {started*1u} 5.5u 0)

.include benches/trim_code.inc

* ============================================================================
* Reference into the tree's input diode
* ============================================================================

* The load is a diode of two 4/20 nfets in series, like the tree's input.
xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref_out rb_reference
vam    iref_out iref_in 0
xd1    dm     iref_in 0      0      sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2    iref_in iref_in dm     0      sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
save i(vam)
tran 0.1u 150u 0 0.2u
let iref = i(vam)
let error = abs(iref/tran1.ion - 1)
let tsettle = 1500u
meas tran tsettle when error=0.03 cross=last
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
.endc

.end
