* system.sp    whole macro from power-up into the switched sampling capacitor

.include spice/railbuffer.spice

* ============================================================================
* Timing
* ============================================================================

* Power-up settles for 100 us at mid-rail, then three 100 us plateaus
* (0.05 V, vdd/2, vdd - 0.05 V). The sampling capacitor is connected
* 40 us into each plateau, precharged to the far rail.
.param tplat = 100u
.param tconn = 40u
.param tedge = 1u
.param t1 = 100u
.param t2 = 200u
.param t3 = 300u
.param tend = 400u

* ============================================================================
* Supply and static pins
* ============================================================================

vdd    vdd    0   pwl(0 0 10u {vdd})
vlogic logic  0   pwl(0 0 10u {vdd})
rt4    trim4  0      10k
rt3    trim3  logic  10k
rt2    trim2  logic  10k
rt1    trim1  0      10k
rt0    trim0  logic  10k
rten   test_en 0     10k
vitest itest  0   0.6

* ============================================================================
* Input through the 1 MOhm tap
* ============================================================================

vsrc   src    0   pwl(0 0 10u {0.5*vdd}
+                     {t1}         {0.5*vdd}   {t1+tedge}   0.05
+                     {t2}         0.05        {t2+tedge}   {0.5*vdd}
+                     {t3}         {0.5*vdd}   {t3+tedge}   {vdd-0.05})
rsrc   src    inp  1meg

xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer
cwire  out    0   0.5p

* ============================================================================
* Sampling capacitor and its switches
* ============================================================================

* Far rail per plateau: vdd, vdd, 0. The sink pulls down alone, so the
* mid-rail plateau also starts from vdd.
vfar   far    0   pwl(0 {vdd} {t3+tconn-10u} {vdd} {t3+tconn-9u} 0)

* Switch commands: precharge until tconn, then sample to the plateau's end
vpre   pre_cmd  0 pwl(0 {vdd}
+                     {t1+tconn} {vdd} {t1+tconn+tedge} 0 {t2} 0 {t2+tedge} {vdd}
+                     {t2+tconn} {vdd} {t2+tconn+tedge} 0 {t3} 0 {t3+tedge} {vdd}
+                     {t3+tconn} {vdd} {t3+tconn+tedge} 0)
vsam   sam_cmd  0 pwl(0 0
+                     {t1+tconn+2u} 0 {t1+tconn+2u+tedge} {vdd} {t2-2u} {vdd} {t2-2u+tedge} 0
+                     {t2+tconn+2u} 0 {t2+tconn+2u+tedge} {vdd} {t3-2u} {vdd} {t3-2u+tedge} 0
+                     {t3+tconn+2u} 0 {t3+tconn+2u+tedge} {vdd})

xipre  pre_cmd 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_1
xipre2 pre_b   0 0 vdd vdd pre   sky130_fd_sc_hd__inv_1
xisam  sam_cmd 0 0 vdd vdd sam_b sky130_fd_sc_hd__inv_1
xisam2 sam_b   0 0 vdd vdd sam   sky130_fd_sc_hd__inv_1

xnpre  far   pre   cs  0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppre  far   pre_b cs  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsam  out   sam   cs  0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsam  out   sam_b cs  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
csamp  cs    0   20p

.tran 0.2u {tend} 0 0.5u
.save v(out) v(inp) v(cs) i(vdd)

.control
run

* Settled error at the end of each plateau, where the ADC would sample
meas tran out1 find v(out) at=197u
meas tran inp1 find v(inp) at=197u
meas tran out2 find v(out) at=297u
meas tran inp2 find v(inp) at=297u
meas tran out3 find v(out) at=399u
meas tran inp3 find v(inp) at=399u
meas tran idd_end avg i(vdd) from=390u to=400u
let plateau_mv = vector(3)
let plateau_mv[0] = abs(out1 - inp1) * 1e3
let plateau_mv[1] = abs(out2 - inp2) * 1e3
let plateau_mv[2] = abs(out3 - inp3) * 1e3
let error_mv = vecmax(plateau_mv)
let idd_ua = -idd_end * 1e6
if idd_ua < 1
  echo "bias not running, supply current $&idd_ua uA"
  let error_mv = 1000
end
echo "plateau_error_mv = $&plateau_mv"
echo "idd_ua = $&idd_ua"
echo "error_mv = $&error_mv"
.endc

.end
