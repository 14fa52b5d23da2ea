* loop.sp    follower loop gain, broken at the gate of xcn

vdd    vdd    0   {vdd}
.include benches/trim_code.inc
rten   test_en 0     10k
vitest itest  0   0.6

* Common mode 0.1 V + cm_frac (vdd - 0.2 V)
vsrc   src    0   {0.1 + cm_frac*(vdd - 0.2)}
rsrc   src    inp  1meg

* ============================================================================
* Macro, with the feedback path opened at xcn's input
* ============================================================================

xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref                       rb_reference
xtree  vdd 0 iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p
+      bias_fs_n bias_fs_p bias_os_n                                   rb_mirror_tree
xcp    vdd 0 inp vcp bias_cp_n bias_cp_p                               rb_compressor
xcn    vdd 0 fb  vcn bias_cn_n bias_cn_p                               rb_compressor
xfs    vdd 0 vcp vcn out1 bias_fs_n bias_fs_p                          rb_first_stage
xos    vdd 0 out1 out bias_os_n                                        rb_output_stage
cload  out    0   20p

* DC closes through the inductor, AC enters through the capacitor
lbreak out    fb  1e9
cinj   fb     inj 1
vinj   inj    0   dc 0 ac 1

.ac dec 20 0.1 100meg
.save v(out) v(fb) v(inp) v(vcp) v(vcn) i(vdd)

.control
op
let idd_ua = -i(vdd) * 1e6
let out_dc_v = v(out)
echo "idd_ua = $&idd_ua"
echo "out_dc_v = $&out_dc_v"
set bias_ok = 1
if idd_ua < 1
  echo "bias not running, supply current $&idd_ua uA"
  set bias_ok = 0
end
run

let loopgain = -v(out) / v(fb)
let mag = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac gain_db find mag at=1
meas ac ugb when mag=0 fall=1
meas ac phase_ugb find phase when mag=0 fall=1
meas ac phase_start_deg find phase at=0.1
let ugb_khz = ugb / 1e3
let pm_deg = 180 + phase_ugb
echo "phase_start_deg = $&phase_start_deg"

* A reversed feedback sign starts the loop gain near 180 degrees and would
* print a large margin, so the figures are voided unless it starts near 0.
* The sign is read at 0.1 Hz, because with 85 dB of gain the dominant pole
* lies near 7 Hz and already turns the phase by 12 degrees at 1 Hz.
if abs(phase_start_deg) > 10
  echo "loop gain phase at 0.1 Hz is $&phase_start_deg deg, not within 10 deg of 0: feedback sign reversed, figures voided"
  set bias_ok = 0
end
if $bias_ok = 0
  let ugb_khz = 0
  let pm_deg = 0
  let gain_db = 0
end
echo "ugb_khz = $&ugb_khz"
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"

* loop gain for the datasheet plots
wrdata bode.txt mag phase
.endc

.end
