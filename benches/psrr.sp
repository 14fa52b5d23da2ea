* psrr.sp    closed-loop supply rejection at three common modes

.include spice/railbuffer.spice

* ============================================================================
* Three followers, one per common mode
* ============================================================================

* Each copy has its own supply carrying the AC, so one run gives all three
* common modes. The trim and enable pull-ups sit on that supply, because
* the trim register is powered from the same rail and its high outputs
* move with it.
.param cm_low  = 0.1
.param cm_mid  = {0.1 + 0.5*(vdd - 0.2)}
.param cm_high = {vdd - 0.1}

vdd0   vdd0   0   dc {vdd} ac 1
rt40   trim40 0      10k
rt30   trim30 vdd0   10k
rt20   trim20 vdd0   10k
rt10   trim10 0      10k
rt00   trim00 vdd0   10k
rten0  ten0   0      10k
vsrc0  src0   0   {cm_low}
rsrc0  src0   inp0   1meg
xdut0  vdd0 0 inp0 out0 trim40 trim30 trim20 trim10 trim00 ten0 itest railbuffer
cload0 out0   0   20p

vdd1   vdd1   0   dc {vdd} ac 1
rt41   trim41 0      10k
rt31   trim31 vdd1   10k
rt21   trim21 vdd1   10k
rt11   trim11 0      10k
rt01   trim01 vdd1   10k
rten1  ten1   0      10k
vsrc1  src1   0   {cm_mid}
rsrc1  src1   inp1   1meg
xdut1  vdd1 0 inp1 out1 trim41 trim31 trim21 trim11 trim01 ten1 itest railbuffer
cload1 out1   0   20p

vdd2   vdd2   0   dc {vdd} ac 1
rt42   trim42 0      10k
rt32   trim32 vdd2   10k
rt22   trim22 vdd2   10k
rt12   trim12 0      10k
rt02   trim02 vdd2   10k
rten2  ten2   0      10k
vsrc2  src2   0   {cm_high}
rsrc2  src2   inp2   1meg
xdut2  vdd2 0 inp2 out2 trim42 trim32 trim22 trim12 trim02 ten2 itest railbuffer
cload2 out2   0   20p

* Tester pin, mirror disabled
vitest itest  0   0.6

.ac dec 20 1 10meg
.save v(out0) v(out1) v(out2) v(inp0) v(inp1) v(inp2)
+     v(vdd0) v(vdd1) v(vdd2) i(vdd0) i(vdd1) i(vdd2)

.control

* ============================================================================
* Operating point
* ============================================================================

* Every copy must draw its bias and follow its input, or the rejection
* figures describe a dead circuit
op
set bias_ok = 1
set suffixes = ( cm0 cm50 cm100 )
let copy = 0
foreach suffix $suffixes
  let idd_ua = -i(vdd$&copy) * 1e6
  let follow_mv = (v(out$&copy) - v(inp$&copy)) * 1e3
  echo "idd_ua_$suffix = $&idd_ua"
  echo "follow_mv_$suffix = $&follow_mv"
  if idd_ua < 1
    echo "bias not running at $suffix: supply current $&idd_ua uA"
    set bias_ok = 0
  end
  if abs(follow_mv) > 50
    echo "out is $&follow_mv mV from inp at $suffix: not following"
    set bias_ok = 0
  end
  let copy = copy + 1
end

* ============================================================================
* Rejection
* ============================================================================

run

let rejection0 = -db(v(out0) / v(vdd0))
let rejection1 = -db(v(out1) / v(vdd1))
let rejection2 = -db(v(out2) / v(vdd2))

* Unmeasured points stay at -999 dB, so they can only read as failures
foreach frequency 1k 10k 100k
  let worst = 999
  let copy = 0
  foreach suffix $suffixes
    let point = -999
    meas ac point find rejection$&copy at=$frequency
    if $bias_ok = 0
      let point = -999
    end
    echo "psrr_{$frequency}_db_$suffix = $&point"
    if point < worst
      let worst = point
    end
    let copy = copy + 1
  end
  if $bias_ok = 0
    echo "operating point not valid: psrr_{$frequency}_db voided"
  end
  echo "psrr_{$frequency}_db = $&worst"
end

* rejection curves for the datasheet plots
wrdata psrr_curve.txt rejection0 rejection1 rejection2
.endc

.end
