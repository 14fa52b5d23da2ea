* offset.sp    mid-rail follower offset, one mismatch sample

.include spice/railbuffer.spice

vdd    vdd    0   pwl(0 0 10u {vdd})
vlogic logic  0   pwl(0 0 10u {vdd})
rt4    trim4  0      10k
rt3    trim3  logic  10k
rt2    trim2  logic  10k
rt1    trim1  0      10k
rt0    trim0  logic  10k
rten   test_en 0     10k
vitest itest  0   0.6

vsrc   src    0   pwl(0 0 10u {0.5*vdd})
rsrc   src    inp  1meg
xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer
cload  out    0   20p

* Gear integration, because with trapezoidal steps one mismatch sample at
* ff_070C_1v40 overshot the resistor string to 119 V at the end of the
* supply ramp, where the resistor model runs away.
.option method=gear
.tran 0.5u 200u 0 1u
.save v(out) v(inp) i(vdd)

.control
run
meas tran out_end avg v(out) from=190u to=200u
meas tran inp_end avg v(inp) from=190u to=200u
meas tran idd_end avg i(vdd) from=190u to=200u
let offset_mv = (out_end - inp_end) * 1e3
let idd_ua = -idd_end * 1e6
if idd_ua < 1
  echo "bias not running, supply current $&idd_ua uA"
  let offset_mv = 1000
end
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
.endc

.end
