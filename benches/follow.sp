* follow.sp    DC follower error over the input range

.include spice/railbuffer.spice

vdd    vdd    0   {vdd}
.include benches/trim_code.inc
rten   test_en 0     10k
vitest itest  0   0.6

vsrc   src    0   0.6
rsrc   src    inp  1meg
xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer
cload  out    0   20p

* One iterate of the sweep overflowed a res_xhigh_po body expression at
* sf_000C_1v20, which voids the run. A 1e15 Ohm shunt on every node (1 fA at
* 1 V) keeps the iterates bounded. 1e12 Ohm moved the error there to 220 mV.
.option rshunt=1e15
.dc vsrc 0.05 {vdd-0.05} 0.01
.save v(out) v(inp) i(vdd) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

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
* trim code as the pins see it
let half = 0.5 * v(vdd)[0]
let code_read = 16*(v(trim4)[0] gt half) + 8*(v(trim3)[0] gt half) + 4*(v(trim2)[0] gt half) + 2*(v(trim1)[0] gt half) + (v(trim0)[0] gt half)
echo "trim_code_pins = $&code_read"
echo "idd_least_ua = $&idd_least"
echo "error_mv = $&error_mv"
.endc

.end
