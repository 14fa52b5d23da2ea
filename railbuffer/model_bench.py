# ----------------------------------------------------------------------------
# model_bench.py    model bench: block runs, model, printed figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from railbuffer import model, offset_noise
from railbuffer.spice import RESISTOR_TOP_MAX, Corner, SimulationError, printed, read_table, simulate
from railbuffer.trim import TrimError, trim_part

TRIM_CODE_PINS = Path("benches/trim_code.inc").resolve()
BIAS_LEAST_UA = 1.0
EDGE = 0.05

# Input ramp of the follower run, RAMP_EDGE to vdd - RAMP_EDGE and back
RAMP_START = 200e-6
RAMP_TIME = 32e-3
RAMP_HOLD = 200e-6
RAMP_STEP = 64e-6
RAMP_EDGE = 0.02
TABLE_STEP = 0.002
SAVED = ("vin", "vcp", "vcn", "drive", "vcnb", "outb", "inpa", "outa")

# Reference runs
TRIM_TEMP = 27.0
TRIM_SUPPLIES = (1.2, 1.4)
TRIM_CODES = (0, 8, 13, 24, 31)
SETTLED = 1e-3

# The tree's outputs feed diodes like their consumers' in the reference run.
TREE_LOADS = """
xln1   cp_n   cp_n   lcp    0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln2   lcp    cp_n   0      0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln3   cn_n   cn_n   lcn    0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln4   lcn    cn_n   0      0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln5   fs_n   fs_n   lfs    0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln6   lfs    fs_n   0      0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln7   os_n   os_n   los    0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln8   los    os_n   0      0    sky130_fd_pr__nfet_01v8     w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp1   lpcp   cp_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2   cp_p   cp_p   lpcp   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp3   lpcn   cn_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp4   cn_p   cn_p   lpcn   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp5   lpfs   fs_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp6   fs_p   fs_p   lpfs   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def check_resistor_top(log, name):
    """Fail a run whose reference resistor top left the tens of mV."""
    top = printed(log, name)
    if top > RESISTOR_TOP_MAX:
        raise SimulationError(f"{name} = {top:.3g} V, a false state of the resistor string")


def check_bias(log, name):
    """Fail a run whose bias never started."""
    current = printed(log, name)
    if current < BIAS_LEAST_UA:
        raise SimulationError(f"{name} = {current:.3g} uA, the bias is not running")


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.4g}")


# ============================================================================
# Follower blocks on one input ramp
# ============================================================================

def follower_run(corner):
    """Compressors, amplifier and transistor follower on a ramp up and down."""
    low, high = RAMP_EDGE, corner.vdd - RAMP_EDGE
    top = RAMP_START + RAMP_TIME
    turn = top + RAMP_HOLD
    end = turn + RAMP_TIME
    body = f"""
vdd    vdd    0      pwl(0 0 10u {{vdd}})
vddb   vddb   0      pwl(0 0 10u {{vdd}})
vdda   vdda   0      pwl(0 0 10u {{vdd}})
.include {TRIM_CODE_PINS}
rten   test_en 0     10k
vitest itest  0      0.6
vitestb itestb 0     0.6
vitesta itesta 0     0.6
vin    vin    0      pwl(0 {low} {RAMP_START} {low} {top} {high} {turn} {high} {end} {low})

* Both compressors on the input, loaded by the pair
xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref                       rb_reference
xtree  vdd 0 iref test_en itest bias_cp_n bias_cp_p bias_cn_n bias_cn_p
+      bias_fs_n bias_fs_p bias_os_n                                   rb_mirror_tree
xcp    vdd 0 vin vcp bias_cp_n bias_cp_p                               rb_compressor
xcn    vdd 0 vin vcn bias_cn_n bias_cn_p                               rb_compressor
xfs    vdd 0 vcp vcn out1 bias_fs_n bias_fs_p                          rb_first_stage
xos    vdd 0 out1 out bias_os_n                                        rb_output_stage
cload  out    0      20p

* Amplifier with xcn in its feedback and its inp driven by vcp above, so
* drive - vcnb is the input that it needs to hold outb while vcnb = C(outb).
* xcpb only loads the tree as in the macro.
edrive drive  0      vcp 0 1
xrefb  vddb 0 trim4 trim3 trim2 trim1 trim0 irefb                     rb_reference
xtreeb vddb 0 irefb test_en itestb cpn cpp cnn cnp fsn fsp osn         rb_mirror_tree
xcpb   vddb 0 vin vcpb cpn cpp                                         rb_compressor
xcnb   vddb 0 outb vcnb cnn cnp                                        rb_compressor
xfsb   vddb 0 drive vcnb out1b fsn fsp                                 rb_first_stage
xosb   vddb 0 out1b outb osn                                           rb_output_stage
cloadb outb   0      20p

* Transistor follower through 1 MOhm into 20 pF, as the follow bench
rsrc   vin    inpa   1meg
xdut   vdda 0 inpa outa trim4 trim3 trim2 trim1 trim0 test_en itesta railbuffer
cloada outa   0      20p

* Gear integration, because trapezoidal steps ring from point to point on
* the outputs and on itest.
.option method=gear

.control
save v(vin) v(vcp) v(vcn) v(drive) v(vcnb) v(outb) v(inpa) v(outa)
+    v(xref.nr) v(xrefb.nr) v(xdut.xref.nr) i(vdd) i(vddb) i(vdda)
tran 0.5u {end} 0 {RAMP_STEP}
let top = max(max(vecmax(v(xref.nr)), vecmax(v(xrefb.nr))), vecmax(v(xdut.xref.nr)))
echo "resistor_top_v = $&top"
meas tran idd_drawn max i(vdd) from={RAMP_START} to={end}
meas tran iddb_drawn max i(vddb) from={RAMP_START} to={end}
meas tran idda_drawn max i(vdda) from={RAMP_START} to={end}
let idd_least_ua = -1e6 * max(max(idd_drawn, iddb_drawn), idda_drawn)
echo "idd_least_ua = $&idd_least_ua"
wrdata follower.txt {" ".join(f"v({name})" for name in SAVED)}
.endc
"""
    log = simulate(corner, "follower", body, include_top=True)
    check_resistor_top(log, "resistor_top_v")
    check_bias(log, "idd_least_ua")

    table = read_table(corner.dir / "follower.txt")
    time = table[:, 0]
    halves = []
    for half in (table[(time >= RAMP_START) & (time <= top)], table[time >= turn]):
        run = dict(zip(SAVED, half[:, 1::2].T))
        run["vd"] = run["drive"] - run["vcnb"]
        run["error"] = run["inpa"] - run["outa"]
        halves.append(run)
    return halves


def follower_figures(corner):
    """Follower error of the model and of the transistors, and their gap."""
    rising, falling = follower_run(corner)

    def mean(grid, x, y):
        return model.both_ways(grid, rising[x], rising[y], falling[x], falling[y])

    # Compressor transfers against vin
    fine = np.arange(RAMP_EDGE + 0.005, corner.vdd - RAMP_EDGE - 0.005, TABLE_STEP)
    compressor_inp = model.monotonic_table(fine, mean(fine, "vin", "vcp"), fine[0], fine[-1])
    compressor_out = model.monotonic_table(fine, mean(fine, "vin", "vcn"), fine[0], fine[-1])

    # Amplifier input against its output
    reached = (fine > max(rising["outb"].min(), falling["outb"].min())) & \
              (fine < min(rising["outb"].max(), falling["outb"].max()))
    out = fine[reached]
    vd = mean(out, "outb", "vd")

    # Transistors at the follow bench's inputs
    inp = np.arange(EDGE, corner.vdd - EDGE + 0.005, 0.01)
    error = mean(inp, "inpa", "error")

    # Model, where C_out(out) + Vd lies inside the input compressor's table
    levels = model.transfer(out, compressor_out) + vd
    held = (levels > compressor_inp[1][0]) & (levels < compressor_inp[1][-1])
    inp_model = model.follower_input(out[held], vd[held], compressor_inp, compressor_out)
    error_model = inp_model - out[held]
    gap = model.follow_gap(inp, error, inp_model, error_model, EDGE, corner.vdd - EDGE)

    np.savetxt(corner.dir / "follower_model.txt", np.column_stack([inp_model, error_model]))
    np.savetxt(corner.dir / "follower_transistors.txt", np.column_stack([inp, error]))
    figure("follow_gap_mv", gap * 1e3)
    figure("follow_error_mv", model.worst(error) * 1e3)
    figure("follow_error_model_mv", model.worst(np.interp(inp, inp_model, error_model)) * 1e3)
    figure("amplifier_vd_mid_mv", np.interp(corner.vdd / 2, out, vd) * 1e3)
    figure("amplifier_vd_worst_mv", model.worst(vd[held]) * 1e3)


# ============================================================================
# Reference against code and supply, test mirror
# ============================================================================

def reference_run(corner):
    """Iref, the resistor voltage and itest at each code and supply, 27 C."""
    codes = " ".join(str(code) for code in TRIM_CODES)
    supplies = " ".join(str(supply) for supply in TRIM_SUPPLIES)
    body = f"""
.temp {TRIM_TEMP}
.param vsup = {TRIM_SUPPLIES[0]}
vdd    vdd    0      pwl(0 0 10u {{vsup}})
.include {TRIM_CODE_PINS}
rten   test_en vdd   10k
vitest itest  0      0.6

xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref_out                   rb_reference
vam    iref_out iref 0
xtree  vdd 0 iref test_en itest cp_n cp_p cn_n cn_p fs_n fs_p os_n    rb_mirror_tree
{TREE_LOADS}
.option method=gear

.control
save i(vam) i(vitest) v(xref.nr)
foreach supply {supplies}
  alterparam vsup = $supply
  foreach code {codes}
    alterparam trim_code = $code
    reset
    tran 0.5u 300u 0 2u
    meas tran iref avg i(vam) from=250u to=300u
    meas tran iref_before avg i(vam) from=200u to=250u
    meas tran itest_drawn avg i(vitest) from=250u to=300u
    meas tran itest_before avg i(vitest) from=200u to=250u
    meas tran top max v(xref.nr) from=0 to=300u
    meas tran vr avg v(xref.nr) from=250u to=300u
    let itest = -itest_drawn
    let drift = max(abs(iref_before / iref - 1), abs(itest_before / itest_drawn - 1))
    echo "iref_{{$code}}_{{$supply}} = $&iref"
    echo "itest_{{$code}}_{{$supply}} = $&itest"
    echo "vr_{{$code}}_{{$supply}} = $&vr"
    echo "top_{{$code}}_{{$supply}} = $&top"
    echo "drift_{{$code}}_{{$supply}} = $&drift"
  end
end
.endc
"""
    log = simulate(corner, "reference", body)
    runs = {}
    for supply in TRIM_SUPPLIES:
        for code in TRIM_CODES:
            tag = f"{code}_{supply}"
            check_resistor_top(log, f"top_{tag}")
            drift = printed(log, f"drift_{tag}")
            if drift > SETTLED:
                raise SimulationError(f"Iref or itest still moves by {drift:.2e} at code {code}, {supply} V")
            runs[code, supply] = tuple(printed(log, f"{name}_{tag}") for name in ("iref", "itest", "vr"))
    return runs


def gm_id_run(corner):
    """gm/ID at 100 nA of a reference mirror device and of a test-mirror unit."""
    body = f"""
.temp {TRIM_TEMP}
vdd    vdd    0      1.2

* Mirror device of the reference, 10/20
xp1    p1     p1     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
ip1    p1     0      100n
xp2    p2     p2     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
ip2    p2     0      101n

* Test-mirror unit, two 4/20 in series
xn1a   n1m    n1     0      0    sky130_fd_pr__nfet_01v8     w=4  l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1b   n1     n1     n1m    0    sky130_fd_pr__nfet_01v8     w=4  l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
in1    vdd    n1     100n
xn2a   n2m    n2     0      0    sky130_fd_pr__nfet_01v8     w=4  l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b   n2     n2     n2m    0    sky130_fd_pr__nfet_01v8     w=4  l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
in2    vdd    n2     101n

.control
op
let gm_id_mirror = ln(1.01) / (v(p1) - v(p2))
let gm_id_test = ln(1.01) / (v(n2) - v(n1))
echo "gm_id_mirror = $&gm_id_mirror"
echo "gm_id_test = $&gm_id_test"
.endc
"""
    log = simulate(corner, "gm_id", body)
    return printed(log, "gm_id_mirror"), printed(log, "gm_id_test")


def trim_figures(corner):
    """Trimmed reference over the model's parts."""
    runs = reference_run(corner)
    gm_id_mirror, gm_id_test = gm_id_run(corner)

    fits = {}
    for supply in TRIM_SUPPLIES:
        amps = [runs[code, supply][0] for code in TRIM_CODES]
        volts = np.mean([runs[code, supply][2] for code in TRIM_CODES])
        fits[supply] = model.fit_reciprocal(TRIM_CODES, amps) + (volts,)
    low, high = TRIM_SUPPLIES
    ratios = np.array([runs[code, low][1] / runs[code, low][0] for code in TRIM_CODES])

    def nominal(code, supply):
        offset, slope, _ = fits[supply]
        return 1 / (offset + code * slope)

    parts = model.draw_parts(np.random.default_rng(model.SEED), model.PARTS, gm_id_mirror, gm_id_test)
    result = model.trim_population(parts, fits, (np.array(TRIM_CODES, float), ratios),
                                   trim_part, TrimError, TRIM_SUPPLIES)

    np.savetxt(corner.dir / "trim_parts.txt", result["parts"],
               header="code, outcome (0 accepted, 1 rejected, 2 stopped), error at each supply")
    figure("trim_yield_pct", result["yield_pct"])
    figure("trim_rejected", result["rejected"])
    figure("trim_stopped", result["stopped"])
    if result["accepted"]:
        figure("trim_sigma_pct", result["sigma_pct"])
        figure("trim_worst_pct", result["worst_pct"])
        figure("trim_code_least", result["code_least"])
        figure("trim_code_most", result["code_most"])
    else:
        print("no part was accepted, so the trimmed spread is not printed", file=sys.stderr)

    figure("iref_code13_na", nominal(13, low) * 1e9)
    figure("iref_supply_pct", 100 * (nominal(13, high) / nominal(13, low) - 1))
    figure("r0_units", fits[low][0] / fits[low][1])
    figure("resistor_mv", fits[low][2] * 1e3)
    figure("test_ratio", np.mean(ratios))
    figure("gm_id_mirror", gm_id_mirror)
    figure("gm_id_test", gm_id_test)


# ============================================================================
# Offset sigma and input noise
# ============================================================================

def offset_noise_figures(corner):
    """Offset sigma from each device's sensitivity, and the noise estimate from .noise."""
    devices = offset_noise.offset_sensitivities(corner)
    offset_noise.write_devices(devices, corner.dir / "offset_devices.txt")
    offset_noise.write_contributors(devices, corner.dir / "offset_contributors.txt", 15)
    figure("offset_sigma_model_mv", offset_noise.offset_sigma_mv(devices))
    for block, sigma in offset_noise.block_sigmas_mv(devices).items():
        figure(f"offset_sigma_{block}_mv", sigma)

    noise = offset_noise.input_noise(corner)
    figure("noise_1k_nv", noise["density_1k_nv"])
    figure("noise_10k_nv", noise["density_10k_nv"])
    figure("noise_rms_uv", noise["rms_uv"])
    figure("noise_resistor_body_rms_uv", noise["body_rms_uv"])


def main():
    corner = Corner.from_env()
    follower_figures(corner)
    trim_figures(corner)
    offset_noise_figures(corner)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
