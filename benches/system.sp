* system.sp    whole macro from power-up into the switched sampling capacitor

.include spice/railbuffer.spice

* ============================================================================
* Timing
* ============================================================================

* The power-up plateau holds inp at vdd/2 for 250 us, longer than the
* 200 us that the bias may take to come up, and ready_us is timed on it.
* Plateaus 1 to 3 follow at 0.05 V, vdd/2 and vdd - 0.05 V.
.param tramp  = 10u
.param tedge  = 1u
.param tplat  = 100u
.param tconn  = 40u
.param topen  = 98u
.param t1     = 250u
.param t2     = {t1 + tplat}
.param t3     = {t2 + tplat}
.param tend   = {t3 + tplat}

* ============================================================================
* Supply and static pins
* ============================================================================

vdd    vdd    0   pwl(0 0 {tramp} {vdd})
vlogic logic  0   pwl(0 0 {tramp} {vdd})

* Trim code 13 (01101) and test mirror off, through the register's drive resistance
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

vsrc   src    0   pwl(0 0 {tramp} {0.5*vdd}
+                     {t1}         {0.5*vdd}   {t1+tedge}   0.05
+                     {t2}         0.05        {t2+tedge}   {0.5*vdd}
+                     {t3}         {0.5*vdd}   {t3+tedge}   {vdd-0.05})
rsrc   src    inp  1meg

xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer
cwire  out    0   0.5p

* ============================================================================
* ADC side: switch drive, precharge and sampling
* ============================================================================

* The ADC's switches and drivers run from their own rails, which ramp with
* vdd, so that i(vdd) is the macro's current alone. The nfet gate of the
* sampling switch is boosted to 1.8 V, the kit's device rating.
vdrv   drv    0   pwl(0 0 {tramp} {vdd})
vboost boost  0   pwl(0 0 {tramp} 1.8)

* Far rail per plateau (vdd, vdd, 0). It ramps with the supply, because a
* far rail that is live first drives the unpowered vdd through the
* switches' junctions. The sink pulls down alone, so the mid-rail plateau
* also starts from vdd.
vfar   far    0   pwl(0 0 {tramp} {vdd} {t3} {vdd} {t3+tedge} 0)

* Precharge until 2 us before each connection; sample from tconn to topen
vpre   pre_cmd  0 pwl(0 0 {tramp} {vdd}
+                     {t1+tconn-2u}  {vdd}  {t1+tconn-2u+tedge}  0
+                     {t1+topen+1u}  0      {t1+topen+2u}        {vdd}
+                     {t2+tconn-2u}  {vdd}  {t2+tconn-2u+tedge}  0
+                     {t2+topen+1u}  0      {t2+topen+2u}        {vdd}
+                     {t3+tconn-2u}  {vdd}  {t3+tconn-2u+tedge}  0)
vsam   sam_cmd  0 pwl(0 0
+                     {t1+tconn}  0      {t1+tconn+tedge}  {vdd}
+                     {t1+topen}  {vdd}  {t1+topen+tedge}  0
+                     {t2+tconn}  0      {t2+tconn+tedge}  {vdd}
+                     {t2+topen}  {vdd}  {t2+topen+tedge}  0
+                     {t3+tconn}  0      {t3+tconn+tedge}  {vdd}
+                     {t3+topen}  {vdd}  {t3+topen+tedge}  0)

xipre  pre_cmd 0 0 drv   drv   pre_b  sky130_fd_sc_hd__inv_1
xipre2 pre_b   0 0 drv   drv   pre    sky130_fd_sc_hd__inv_1
xisam  sam_cmd 0 0 drv   drv   sam_b  sky130_fd_sc_hd__inv_1
xisam2 sam_b   0 0 boost boost sam    sky130_fd_sc_hd__inv_1

* Precharge always goes to a rail, where one side of the gate conducts well
xnpre  far  pre    cs  0    sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xppre  far  pre_b  cs  drv  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

* Sampling gate with a boosted nfet. Unboosted, a regular-Vt gate of
* 2/0.15 and 4/0.15 reaches 4.9 MOhm near mid-rail at ss_000C_1v20. An lvt
* gate of 10/0.15 and 20/0.35 conducts there, but when open at fs_070C_1v20
* it leaks 2 uA into out, more than the output stage sinks.
xnsam  out  sam    cs  0    sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpsam  out  sam_b  cs  drv  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
csamp  cs   0   20p

* Replicas of the sampling gate at the three input levels, each carrying
* 1 uA, give its on-resistance while the gate is driven
vrl    rl_a   0   pwl(0 0 {tramp} 0.05)
vrm    rm_a   0   pwl(0 0 {tramp} {0.5*vdd})
vrh    rh_a   0   pwl(0 0 {tramp} {vdd-0.05})
xnrl   rl_a  sam    rl_b  0    sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xprl   rl_a  sam_b  rl_b  drv  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xnrm   rm_a  sam    rm_b  0    sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xprm   rm_a  sam_b  rm_b  drv  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xnrh   rh_a  sam    rh_b  0    sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xprh   rh_a  sam_b  rh_b  drv  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
irl    rl_b   0   1u
irm    rm_b   0   1u
irh    rh_b   0   1u

.tran 0.2u {tend} 0 0.5u
.save v(vdd) v(inp) v(out) v(cs) v(sam) i(vdd)
+     v(rl_a) v(rl_b) v(rm_a) v(rm_b) v(rh_a) v(rh_b)

.control
run

* Times below repeat the .param timing, which .control cannot read, so a
* change of timing must be made in both places.

* ============================================================================
* Bias
* ============================================================================

* Mean macro current over the last 20 us of the power-up plateau, with the
* sampling capacitor still disconnected
let idd_mean = 0
meas tran idd_mean avg i(vdd) from=230u to=250u
let idd_ua = -idd_mean * 1e6
set bias_ok = 1
if idd_ua < 1
  echo "bias not running: supply current $&idd_ua uA at the end of power-up"
  set bias_ok = 0
end
echo "idd_ua = $&idd_ua"

* ============================================================================
* Sampling switch on-resistance, while the mid-rail sample is taken
* ============================================================================

* An unmeasured drop stays at 1 V, which reads as 1 MOhm
let rl_at = 1
let rm_at = 1
let rh_at = 1
let rl_drop = v(rl_a) - v(rl_b)
let rm_drop = v(rm_a) - v(rm_b)
let rh_drop = v(rh_a) - v(rh_b)
meas tran rl_at find rl_drop at=440u
meas tran rm_at find rm_drop at=440u
meas tran rh_at find rh_drop at=440u
let ron_low_kohm  = rl_at * 1e3
let ron_mid_kohm  = rm_at * 1e3
let ron_high_kohm = rh_at * 1e3
echo "ron_low_kohm = $&ron_low_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_high_kohm = $&ron_high_kohm"

* ============================================================================
* Ready time on the power-up plateau
* ============================================================================

let follow_err = abs(v(out) - v(inp))
let ready_us = 1000
let t_out_band = -1
let err_end = 1
meas tran err_end find follow_err at=249u
meas tran t_out_band when follow_err=0.02 cross=last from=0 to=249u
if err_end > 0.02
  echo "out is $&err_end V from inp at the end of power-up, never ready: ready_us set to 1000"
else
  if t_out_band < 0
    echo "no 20 mV crossing found during power-up: ready_us set to 1000"
  else
    let ready_us = t_out_band * 1e6
  end
end
echo "ready_us = $&ready_us"

* ============================================================================
* Sampling capacitor at each plateau
* ============================================================================

* Error against inp and settling both use the value just before the
* switch opens. A crossing that is not found leaves settle at its penalty.
let error_at = vector(3)
let settle_at = vector(3)
let plateau_start = vector(3)
let plateau_start[0] = 250e-6
let plateau_start[1] = 350e-6
let plateau_start[2] = 450e-6
let index = 0
while index < 3
  let t_conn = plateau_start[index] + 40e-6
  let t_open = plateau_start[index] + 98e-6
  let cs_final = -10
  let inp_final = -10
  meas tran cs_final find v(cs) at=$&t_open
  meas tran inp_final find v(inp) at=$&t_open
  let error_at[index] = abs(cs_final - inp_final) * 1e3
  if cs_final < -1
    echo "capacitor value at $&t_open s not found: error set to 1000 mV"
    let error_at[index] = 1000
  end
  if inp_final < -1
    echo "inp value at $&t_open s not found: error set to 1000 mV"
    let error_at[index] = 1000
  end
  let settle_dev = abs(v(cs) - cs_final)
  let t_last = -1
  meas tran t_last when settle_dev=1m cross=last from=$&t_conn to=$&t_open
  if t_last < 0
    let connection = index + 1
    echo "capacitor never 1 mV away from its final value after connection $&connection: settle set to 1000 us"
    let settle_at[index] = 1000
  else
    let settle_at[index] = (t_last - t_conn) * 1e6
  end
  let index = index + 1
end

if $bias_ok = 0
  echo "bias not running: capacitor errors and settling times voided"
  let error_at = 1000 * unitvec(3)
  let settle_at = 1000 * unitvec(3)
end
let error_mv = vecmax(error_at)
let settle_us = vecmax(settle_at)
let error_low_mv  = error_at[0]
let error_mid_mv  = error_at[1]
let error_high_mv = error_at[2]
let settle_low_us  = settle_at[0]
let settle_mid_us  = settle_at[1]
let settle_high_us = settle_at[2]
echo "error_low_mv = $&error_low_mv"
echo "error_mid_mv = $&error_mid_mv"
echo "error_high_mv = $&error_high_mv"
echo "settle_low_us = $&settle_low_us"
echo "settle_mid_us = $&settle_mid_us"
echo "settle_high_us = $&settle_high_us"
echo "settle_us = $&settle_us"
echo "error_mv = $&error_mv"

* waveforms for the plots
wrdata system_wave.txt v(vdd) v(inp) v(out) v(cs) v(sam)
.endc

.end
