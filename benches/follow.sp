* follow.sp    DC follower error over the input range

.include spice/railbuffer.spice

vdd    vdd    0   {vdd}
rt4    trim4  0      10k
rt3    trim3  vdd    10k
rt2    trim2  vdd    10k
rt1    trim1  0      10k
rt0    trim0  vdd    10k
rten   test_en 0     10k
vitest itest  0   0.6

vsrc   src    0   0.6
rsrc   src    inp  1meg
xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer
cload  out    0   20p

.dc vsrc 0.05 {vdd-0.05} 0.01
.save v(out) v(inp) i(vdd)

.control
run

* A dead bias would still give a smooth sweep, so the supply current is checked first
let idd = -i(vdd) * 1e6
let idd_least = vecmin(idd)
let error = abs(v(out) - v(inp)) * 1e3
let error_mv = vecmax(error)
if idd_least < 1
  echo "bias not running, least supply current $&idd_least uA"
  let error_mv = 1000
end
echo "idd_least_ua = $&idd_least"
echo "error_mv = $&error_mv"
.endc

.end
