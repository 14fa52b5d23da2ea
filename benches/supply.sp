* supply.sp    quiescent supply current over the input range

.include spice/railbuffer.spice

* ============================================================================
* Supply and static pins
* ============================================================================

.param tramp = 10u
.param tstart = 150u
.param tstep = 60u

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
* Input steps, 0 to vdd, through the 1 MOhm tap
* ============================================================================

vsrc   src    0   pwl(0 0
+                     {tstart}              0
+                     {tstart+1u}           {0.25*vdd}
+                     {tstart+tstep}        {0.25*vdd}
+                     {tstart+tstep+1u}     {0.5*vdd}
+                     {tstart+2*tstep}      {0.5*vdd}
+                     {tstart+2*tstep+1u}   {0.75*vdd}
+                     {tstart+3*tstep}      {0.75*vdd}
+                     {tstart+3*tstep+1u}   {vdd}
+                     {tstart+4*tstep}      {vdd})
rsrc   src    inp  1meg

xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer
cload  out    0   20p

.tran 0.2u {tstart+4*tstep} 0 0.5u
.save i(vdd) v(out) v(inp)

.control
run

* Mean current over the last 20 us of each plateau
let idd = -i(vdd)
meas tran i0 avg idd from=130u to=150u
meas tran i1 avg idd from=190u to=210u
meas tran i2 avg idd from=250u to=270u
meas tran i3 avg idd from=310u to=330u
meas tran i4 avg idd from=370u to=390u
let idd_in = vector(5)
let idd_in[0] = i0 * 1e6
let idd_in[1] = i1 * 1e6
let idd_in[2] = i2 * 1e6
let idd_in[3] = i3 * 1e6
let idd_in[4] = i4 * 1e6
let worst = vecmax(idd_in)
echo "idd_at_input_ua = $&idd_in"
echo "idd_ua = $&worst"
.endc

.end
