# ----------------------------------------------------------------------------
# offset_noise.py    offset sigma and input noise of the follower
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from railbuffer.spice import RESISTOR_TOP_MAX, TOP_LEVEL, SimulationError, printed, read_table, simulate

# Kit mismatch coefficients, sigma(Vt) = A / sqrt(W L) with W and L in um
MISMATCH_MV_UM = {
    "sky130_fd_pr__nfet_01v8":     3.36,
    "sky130_fd_pr__nfet_01v8_lvt": 5.46,
    "sky130_fd_pr__pfet_01v8":     5.86,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}
HIGH_RESISTOR = "sky130_fd_pr__res_xhigh_po"
PFET          = "sky130_fd_pr__pfet"

# res_xhigh_po card: sheet resistance by resistor corner, head factor, and
# the length and width that the body loses
SHEET_OHMS        = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_FACTOR       = {"typ": 1.0, "high": 1.125, "low": 0.875}
HEAD_OHM_UM       = 188.2
HEAD_WIDTH_UM     = 1.41
LENGTH_LOSS_UM    = 0.0592
WIDTH_LOSS_UM     = 0.056
CROWDING_WIDTH_UM = 0.69
CROWDING_LOSS     = 0.0672

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Probes and their checks
GATE_PROBE_OHMS = 1.0
BODY_PROBE_OHMS = 1e9
SENSITIVITY_HZ  = 0.01
STEP_V          = 1e-3
CHECKED_DEVICES = 3
CHECK_TOLERANCE = 0.05
SIGN_TOLERANCE  = 0.01
SIGN_FLOOR      = 1e-3
RATIO_STEP_V    = 1e-4
RATIO_MIN       = 0.25
RATIO_MAX       = 4.0
STILL_AMPS      = 1e-15
BIAS_TOLERANCE  = 0.1
LEAKAGE_AMPS    = 1e-11

# Noise band
NOISE_LOW_HZ            = 1.0
NOISE_HIGH_HZ           = 1e5
NOISE_POINTS_PER_DECADE = 20

# Operating point limits of the follower at mid-rail
FOLLOW_MAX_V       = 0.03
SUPPLY_MIN_UA      = 1.0

PROBED    = "_probed"
GATE_SUM  = "gate_sum"
TRIM_PINS = Path("benches/trim_code.inc")


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    w: float
    l: float
    sensitivity: float = 0.0
    nets: str = ""
    card: str = ""


@dataclass(frozen=True)
class Resistor:
    path: str
    w: float
    l: float


# ============================================================================
# Mismatch arithmetic
# ============================================================================

def device_sigma_mv(device):
    """Output offset sigma in mV from one device's threshold mismatch."""
    if device.model not in MISMATCH_MV_UM:
        raise ValueError(f"{device.path}: no mismatch coefficient for {device.model}")
    if not (math.isfinite(device.w) and math.isfinite(device.l)) or device.w <= 0 or device.l <= 0:
        raise ValueError(f"{device.path}: W and L must be positive, got {device.w} and {device.l}")
    if not math.isfinite(device.sensitivity):
        raise ValueError(f"{device.path}: sensitivity is {device.sensitivity}")
    return abs(device.sensitivity) * MISMATCH_MV_UM[device.model] / math.sqrt(device.w * device.l)


def offset_sigma_mv(devices):
    """Root sum of squares of every device's offset contribution, in mV."""
    devices = list(devices)
    if not devices:
        raise ValueError("no devices to sum")
    return math.sqrt(sum(device_sigma_mv(device) ** 2 for device in devices))


def largest_contributors(devices, count=10):
    """The COUNT largest contributions as (device, sigma in mV, share of the variance)."""
    devices = list(devices)
    total = offset_sigma_mv(devices)
    ranked = sorted(((device, device_sigma_mv(device)) for device in devices),
                    key=lambda pair: pair[1], reverse=True)
    return [(device, sigma, (sigma / total) ** 2 if total > 0 else 0.0)
            for device, sigma in ranked[:count]]


def block_sigmas_mv(devices):
    """Offset sigma in mV of each top-level instance, by the first part of the path."""
    groups = {}
    for device in devices:
        groups.setdefault(device.path.split(".")[0], []).append(device)
    return {block: offset_sigma_mv(members) for block, members in groups.items()}


def gate_transfer(plain, summed, temp, ohms=GATE_PROBE_OHMS):
    """Transfer from a gate probe to out, signed, from its two noise densities.

    PLAIN is the probe's noise density at out and SUMMED at gate_sum, where
    the probe's own voltage is added to out, both in V/rtHz. With e the
    probe's density and H the transfer, PLAIN = |H| e and SUMMED = |H + 1| e,
    so H = (SUMMED^2 - PLAIN^2 - e^2) / (2 e^2).
    """
    for density in (plain, summed):
        if not math.isfinite(density) or density < 0:
            raise ValueError(f"gate probe density is {density}")
    probe = 4 * BOLTZMANN * (temp + KELVIN) * ohms
    transfer = (summed ** 2 - plain ** 2 - probe) / (2 * probe)
    magnitude = plain / math.sqrt(probe)
    if abs(abs(transfer) - magnitude) > SIGN_TOLERANCE * max(magnitude, SIGN_FLOOR):
        raise ValueError(f"probe densities {plain:.4g} and {summed:.4g} V/rtHz give a "
                         f"transfer of {transfer:.4g} against a magnitude of {magnitude:.4g}")
    return transfer


def threshold_ratio(base, lowered_gate, raised_threshold):
    """Drain current change for a threshold step over that for the opposite gate step.

    The kit's delvto also enters the mobility, so a threshold step is not
    exactly a gate step. A device whose current moves by less than
    STILL_AMPS for the gate step is off, and its ratio is taken as 1.
    """
    for amps in (base, lowered_gate, raised_threshold):
        if not math.isfinite(amps):
            raise ValueError(f"drain current is {amps}")
    gate_step = lowered_gate - base
    threshold_step = raised_threshold - base
    if abs(gate_step) < STILL_AMPS:
        return 1.0
    ratio = threshold_step / gate_step
    if not RATIO_MIN < ratio < RATIO_MAX:
        raise ValueError(f"threshold step over gate step is {ratio:.4g}")
    return ratio


# ============================================================================
# Device tables
# ============================================================================

def write_devices(devices, path):
    """Write the devices as a table, one a row."""
    lines = [f"# {'path':<22} {'model':<28} {'w_um':>9} {'l_um':>8} {'sensitivity':>12}  nets"]
    for device in devices:
        lines.append(f"{device.path:<24} {device.model:<28} {device.w:>9.4g} {device.l:>8.4g} "
                     f"{device.sensitivity:>12.5e}  {device.nets}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_contributors(devices, path, count=10):
    """Write the COUNT largest contributions as a table."""
    lines = [f"# {'path':<14} {'model':<28} {'w_um':>7} {'l_um':>6} {'sensitivity':>11} "
             f"{'sigma_mv':>8} {'share_%':>7}  nets"]
    for device, sigma, share in largest_contributors(devices, count):
        lines.append(f"{device.path:<16} {device.model:<28} {device.w:>7.4g} {device.l:>6.4g} "
                     f"{device.sensitivity:>11.4f} {sigma:>8.4f} {100 * share:>7.2f}  {device.nets}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_devices(path):
    """Devices from a table written by write_devices; a short or garbled row raises."""
    devices = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) < 5:
            raise ValueError(f"{path} line {number}: expected path, model, w, l and sensitivity")
        try:
            w, l, sensitivity = (float(value) for value in fields[2:5])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in '{text}'") from None
        device = Device(fields[0], fields[1], w, l, sensitivity, " ".join(fields[5:]))
        device_sigma_mv(device)
        devices.append(device)
    if not devices:
        raise ValueError(f"{path} holds no devices")
    return devices


# ============================================================================
# Netlist probes
# ============================================================================

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parameters(tokens):
    """KEY=VALUE parameters of an instance line as floats."""
    values = {}
    for token in tokens:
        if "=" not in token:
            continue
        key, _, value = token.partition("=")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"unreadable parameter '{token}'") from None
    return values


def top_instances(top_text, cells):
    """(instance, cell) pairs of the top subcircuit that use the listed cells."""
    instances = []
    for line in logical_lines(top_text):
        tokens = line.split()
        if tokens[0][0] in "xX" and tokens[-1] in cells:
            instances.append((tokens[0].lower(), tokens[-1]))
    return instances


def probe_netlist(cells_text, top_text, gates=False, resistors=False):
    """Copy of the cells and the top level with probes, and the probed devices.

    Every subcircuit gets the suffix PROBED. With GATES, each MOSFET gate is
    fed through GATE_PROBE_OHMS and a 0 V source (vgp_NAME), and a VCCS adds
    the gate's shift into the global node GATE_SUM. With RESISTORS,
    BODY_PROBE_OHMS is placed across every res_xhigh_po. Returns the text,
    the devices and the resistors, with paths from the top instance down.
    """
    lines = logical_lines(cells_text)
    cells = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if not cells:
        raise ValueError("the netlist holds no subcircuit")

    local_devices, local_resistors = {}, {}
    copy, cell = [], None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            cell = tokens[1]
            local_devices[cell], local_resistors[cell] = [], []
            copy.append(" ".join([tokens[0], cell + PROBED] + tokens[2:]))
            continue
        if keyword == ".ends":
            copy.append(f".ends {cell}{PROBED}")
            cell = None
            continue
        if cell is None or keyword[0] != "x" or len(tokens) < 5:
            copy.append(line)
            continue

        name = tokens[0].lower()
        model = tokens[5] if len(tokens) > 5 else ""
        if model in MISMATCH_MV_UM:
            values = parameters(tokens[6:])
            if "w" not in values or "l" not in values:
                raise ValueError(f"{cell} {tokens[0]}: MOSFET without w and l")
            if values.get("m", 1) != 1 or values.get("mult", 1) != 1:
                raise ValueError(f"{cell} {tokens[0]}: a multiplier is not supported")
            local_devices[cell].append(Device(name, model, values["w"], values["l"],
                                              nets=" ".join(tokens[1:5]),
                                              card=" ".join(tokens[6:])))
            if gates:
                gate = tokens[2]
                tokens[2] = f"ngi_{name}"
                copy.append(" ".join(tokens))
                copy.append(f"rgp_{name} {gate} ngm_{name} {GATE_PROBE_OHMS}")
                copy.append(f"vgp_{name} ngi_{name} ngm_{name} dc 0")
                copy.append(f"ggp_{name} 0 {GATE_SUM} ngi_{name} {gate} 1")
                continue
        elif tokens[4].startswith(HIGH_RESISTOR):
            values = parameters(tokens[5:])
            width = values.get("w")
            suffix = re.fullmatch(re.escape(HIGH_RESISTOR) + r"_(\d+)p(\d+)", tokens[4])
            if width is None and suffix:
                width = float(f"{suffix.group(1)}.{suffix.group(2)}")
            if width is None or "l" not in values:
                raise ValueError(f"{cell} {tokens[0]}: res_xhigh_po without w and l")
            if values.get("mult", 1) != 1 or values.get("m", 1) != 1:
                raise ValueError(f"{cell} {tokens[0]}: a multiplier is not supported")
            local_resistors[cell].append(Resistor(name, width, values["l"]))
            if resistors:
                copy.append(line)
                copy.append(f"rbp_{name} {tokens[1]} {tokens[2]} {BODY_PROBE_OHMS:g}")
                continue
        copy.append(line)

    # Top level, renamed to use the probed cells
    instances = top_instances(top_text, cells)
    if not instances:
        raise ValueError("the top level uses none of the cells")
    top = []
    for line in logical_lines(top_text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword in (".subckt", ".ends"):
            tokens[1] += PROBED
        elif keyword[0] == "x" and tokens[-1] in cells:
            tokens[-1] += PROBED
        top.append(" ".join(tokens))

    devices, resistor_list = [], []
    for instance, cell in instances:
        devices += [replace(device, path=f"{instance}.{device.path}") for device in local_devices[cell]]
        resistor_list += [replace(resistor, path=f"{instance}.{resistor.path}")
                          for resistor in local_resistors[cell]]
    header = [f".global {GATE_SUM}"] if gates else []
    return "\n".join(header + copy + [""] + top) + "\n", devices, resistor_list


# ============================================================================
# Follower at mid-rail
# ============================================================================

def follower(cells_path, summing=False):
    """Elements of the mid-rail follower on the probed netlist."""
    text = f"""
.include {Path(cells_path).resolve()}
.options sparse

vdd    vdd    0   {{vdd}}
.include {TRIM_PINS.resolve()}
rten   test_en 0  10k
vitest itest  0   0.6
vsrc   src    0   dc {{0.5*vdd}} ac 1
rsrc   src    inp 1meg noisy=0
xdut   vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer{PROBED}
cload  out    0   20p
"""
    if summing:
        text += f"""
gout   0      {GATE_SUM} out 0 1
rsum   {GATE_SUM} 0   1 noisy=0
"""
    return text


OPERATING_POINT = """
op
let op_out_v  = v(out)
let op_inp_v  = v(inp)
let op_nr_v   = v(xdut.xref.nr)
let op_idd_ua = -i(vdd) * 1e6
print op_out_v op_inp_v op_nr_v op_idd_ua
"""


def check_operating_point(log, name):
    """Raise unless the bias runs, the resistor top is low and out follows inp."""
    out, inp = printed(log, "op_out_v"), printed(log, "op_inp_v")
    top, idd = printed(log, "op_nr_v"), printed(log, "op_idd_ua")
    if idd < SUPPLY_MIN_UA:
        raise SimulationError(f"{name}: bias not running, supply current {idd:.3g} uA")
    if not 0 < top < RESISTOR_TOP_MAX:
        raise SimulationError(f"{name}: false operating point, xref.nr at {top:.4g} V")
    if abs(out - inp) > FOLLOW_MAX_V:
        raise SimulationError(f"{name}: out at {out:.4g} V does not follow inp at {inp:.4g} V")


def probe_files(corner, name, gates=False, resistors=False):
    """Write the probed netlist of the corner and return it with its devices."""
    try:
        text, devices, resistor_list = probe_netlist(Path(corner.netlist).read_text(),
                                                     TOP_LEVEL.read_text(), gates, resistors)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {error}") from None
    path = Path(corner.dir) / f"{name}_cells.spice"
    path.write_text(text)
    return path, devices, resistor_list


# ============================================================================
# Offset sensitivities
# ============================================================================

def mosfet(device):
    """ngspice name of the kit's MOSFET inside a device of the top instance."""
    return f"m.xdut.{device.path}.m{device.model}"


def offset_sensitivities(corner):
    """Every MOSFET with its output offset per volt of threshold shift at mid-rail.

    The shift is the kit's delvto, signed for both types, so a positive
    shift weakens an nfet and strengthens a pfet.

    Two .noise runs at SENSITIVITY_HZ give every gate probe's transfer to out
    and to out plus the probe, which fixes the sign. Each device is then
    copied alone at its bias to scale a gate step into a step of the kit's
    delvto, and the CHECKED_DEVICES largest contributors are checked against
    a STEP_V delvto step each in the whole circuit.
    """
    name = "offset_sensitivity"

    # The resistor probes also give every node of the reference's string a DC
    # path, without which the first iteration was singular at sf_000C_1v20.
    cells_path, devices, _ = probe_files(corner, name, gates=True, resistors=True)
    vectors = " ".join(f"onoise_r.xdut.{device.path.replace('.', '.rgp_', 1)}" for device in devices)
    biases = "\n".join(f"print @{mosfet(device)}[{terminal}]"
                        for device in devices for terminal in ("vgs", "vds", "vbs", "id"))
    body = follower(cells_path, summing=True) + f"""
.control
set wr_singlescale
set numdgt=10
{OPERATING_POINT}
{biases}
noise v(out) vsrc dec 1 {SENSITIVITY_HZ} 1 1
setplot noise1
wrdata {name}_plain.txt {vectors}
noise v({GATE_SUM}) vsrc dec 1 {SENSITIVITY_HZ} 1 1
setplot noise3
wrdata {name}_summed.txt {vectors}
.endc
"""
    log = simulate(corner, name, body)
    check_operating_point(log, name)
    bias = []
    for device in devices:
        # BSIM4 reports a pfet's terminal voltages multiplied by its type, -1
        polarity = -1.0 if device.model.startswith(PFET) else 1.0
        voltages = {terminal: polarity * printed(log, f"@{mosfet(device)}[{terminal}]")
                    for terminal in ("vgs", "vds", "vbs")}
        voltages["id"] = printed(log, f"@{mosfet(device)}[id]")
        bias.append(voltages)

    tables = [read_table(Path(corner.dir) / f"{name}_{kind}.txt") for kind in ("plain", "summed")]
    for table in tables:
        if table.shape[1] != len(devices) + 1 or table[0, 0] != tables[0][0, 0]:
            raise SimulationError(f"{name}: {table.shape[1] - 1} probe columns for {len(devices)} devices")
    ratios = threshold_ratios(corner, devices, bias)
    try:
        devices = [replace(device, sensitivity=-ratio * gate_transfer(plain, summed, corner.temp))
                   for device, plain, summed, ratio
                   in zip(devices, tables[0][0, 1:], tables[1][0, 1:], ratios)]
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
    check_sensitivities(corner, cells_path, devices)
    return devices


def threshold_ratios(corner, devices, bias):
    """Each device alone at its bias: threshold step against the opposite gate step."""
    name = "offset_threshold"
    lines, lowered, raised, restore = [], [], [], []
    for index, (device, voltages) in enumerate(zip(devices, bias)):
        gate = f"vg{index}"
        lines += [f"vd{index} d{index} 0 {voltages['vds']:.10g}",
                  f"{gate} g{index} 0 {voltages['vgs']:.10g}",
                  f"vb{index} b{index} 0 {voltages['vbs']:.10g}",
                  f"x{index} d{index} g{index} 0 b{index} {device.model} {device.card}"]
        lowered.append(f"alter {gate} dc = {voltages['vgs'] - RATIO_STEP_V:.10g}")
        restore.append(f"alter {gate} dc = {voltages['vgs']:.10g}")
        raised.append(f"alter @m.x{index}.m{device.model}[delvto] = "
                      f"@m.x{index}.m{device.model}[delvto] + {RATIO_STEP_V}")
    currents = " ".join(f"i(vd{index})" for index in range(len(devices)))
    body = "\n".join(lines) + f"""
.options sparse
.control
set wr_singlescale
op
wrdata {name}_base.txt {currents}
{chr(10).join(lowered)}
op
wrdata {name}_gate.txt {currents}
{chr(10).join(restore)}
{chr(10).join(raised)}
op
wrdata {name}_threshold.txt {currents}
.endc
"""
    simulate(corner, name, body)
    tables = [read_table(Path(corner.dir) / f"{name}_{kind}.txt")
              for kind in ("base", "gate", "threshold")]
    for table in tables:
        if table.shape != (1, len(devices) + 1):
            raise SimulationError(f"{name}: {table.shape[1] - 1} currents for {len(devices)} devices")
    for device, voltages, amps in zip(devices, bias, tables[0][0, 1:]):
        if abs(abs(amps) - abs(voltages["id"])) > BIAS_TOLERANCE * abs(voltages["id"]) + LEAKAGE_AMPS:
            raise SimulationError(f"{name}: {device.path} alone draws {abs(amps):.4g} A against "
                                  f"{abs(voltages['id']):.4g} A in the circuit")
    try:
        return [threshold_ratio(*values) for values in zip(*(table[0, 1:] for table in tables))]
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def check_sensitivities(corner, cells_path, devices):
    """Step the threshold of the largest contributors and compare with their sensitivity."""
    name = "offset_check"
    checked = [device for device, _, _ in largest_contributors(devices, CHECKED_DEVICES)]
    steps = []
    for index, device in enumerate(checked, 1):
        threshold = f"@{mosfet(device)}[delvto]"
        steps.append(f"alter {threshold} = {threshold} + {STEP_V}\n"
                     f"op\nlet step_{index}_v = v(out)\nprint step_{index}_v\n"
                     f"alter {threshold} = {threshold} - {STEP_V}")
    body = follower(cells_path, summing=True) + f"""
.control
set numdgt=12
{OPERATING_POINT}
let step_0_v = v(out)
print step_0_v
{chr(10).join(steps)}
.endc
"""
    log = simulate(corner, name, body)
    check_operating_point(log, name)
    base = printed(log, "step_0_v")
    for index, device in enumerate(checked, 1):
        stepped = (printed(log, f"step_{index}_v") - base) / STEP_V
        if abs(stepped - device.sensitivity) > CHECK_TOLERANCE * abs(device.sensitivity):
            raise SimulationError(f"{name}: a threshold step of {device.path} gives {stepped:.4g} V/V "
                                  f"against {device.sensitivity:.4g} from .noise")


# ============================================================================
# Input noise
# ============================================================================

def body_ohms(width, length, res="typ"):
    """Body resistance of a res_xhigh_po unit, W and L in um."""
    if res not in SHEET_OHMS:
        raise ValueError(f"unknown resistor corner {res!r}")
    if width <= WIDTH_LOSS_UM or length <= LENGTH_LOSS_UM:
        raise ValueError(f"res_xhigh_po of {width} x {length} um has no body")
    narrow = CROWDING_LOSS * max(CROWDING_WIDTH_UM - width, 0.0)
    return SHEET_OHMS[res] * (length - LENGTH_LOSS_UM) / (width - WIDTH_LOSS_UM - narrow)


def head_ohms(width, res="typ"):
    """Resistance of one res_xhigh_po head, W in um."""
    if res not in HEAD_FACTOR:
        raise ValueError(f"unknown resistor corner {res!r}")
    narrow = CROWDING_LOSS * max(CROWDING_WIDTH_UM - width, 0.0)
    return HEAD_FACTOR[res] * HEAD_OHM_UM / (width - WIDTH_LOSS_UM - narrow + HEAD_WIDTH_UM)


def body_density(probe_density, body, total, probe_ohms=BODY_PROBE_OHMS):
    """Output noise density of a body from that of a probe resistor across the unit.

    The probe's current noise 4kT/Rp sees the unit's transimpedance Z, and the
    body's 4kT/Rb sees Z Rb/Rt, so the body's density is the probe's times
    sqrt(Rp Rb) / Rt.
    """
    probe_density = np.asarray(probe_density, dtype=float)
    if np.any(~np.isfinite(probe_density)) or np.any(probe_density < 0):
        raise ValueError("probe density must be finite and not negative")
    if body <= 0 or total < body or probe_ohms <= 0:
        raise ValueError(f"body {body} and total {total} Ohm do not describe a unit")
    return probe_density * math.sqrt(probe_ohms * body) / total


def density_at(frequency, density, target):
    """Density at TARGET, interpolated in log-log."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target} Hz is outside {frequency[0]} to {frequency[-1]} Hz")
    if np.any(density <= 0) or np.any(~np.isfinite(density)):
        raise ValueError("densities must be positive")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high):
    """RMS of a density over LOW to HIGH, integrated in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size != density.size:
        raise ValueError("frequency and density differ in length")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("densities must be finite and not negative")
    tolerance = 1e-6 * high
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high - tolerance:
        raise ValueError(f"the spectrum does not cover {low} to {high} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high + tolerance)
    power = density[inside] ** 2 * frequency[inside]
    return float(math.sqrt(np.trapezoid(power, np.log(frequency[inside]))))


def input_noise(corner):
    """Input-referred noise of the mid-rail follower from .noise, with res_xhigh_po added.

    The source's 1 MOhm is noiseless. Densities are referred to inp by the
    follower's own gain out/inp, and the body noise of every res_xhigh_po,
    which ngspice leaves out, is added through a probe resistor across it.
    """
    name = "input_noise"
    cells_path, _, resistors = probe_files(corner, name, resistors=True)
    if not resistors:
        raise SimulationError(f"{name}: no res_xhigh_po in the netlist")
    vectors = [f"onoise_r.xdut.{resistor.path.replace('.', '.rbp_', 1)}" for resistor in resistors]
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_LOW_HZ} {NOISE_HIGH_HZ:g}"
    body = follower(cells_path) + f"""
.control
set wr_singlescale
{OPERATING_POINT}
noise v(out) vsrc {sweep} 1
setplot noise1
wrdata {name}_spectra.txt onoise_spectrum {' '.join(vectors)}
ac {sweep}
let gain = mag(v(out) / v(inp))
wrdata {name}_gain.txt gain
.endc
"""
    log = simulate(corner, name, body)
    check_operating_point(log, name)
    spectra = read_table(Path(corner.dir) / f"{name}_spectra.txt")
    gain_table = read_table(Path(corner.dir) / f"{name}_gain.txt")
    if spectra.shape[1] != len(resistors) + 2:
        raise SimulationError(f"{name}: {spectra.shape[1] - 2} probe columns for {len(resistors)} resistors")
    frequency = spectra[:, 0]
    if gain_table.shape[0] != frequency.size or not np.allclose(gain_table[:, 0], frequency):
        raise SimulationError(f"{name}: the gain and noise sweeps differ")
    gain = gain_table[:, 1]
    if np.any(gain <= 0):
        raise SimulationError(f"{name}: follower gain not positive")

    # ngspice's own output noise, less the probes, plus the bodies
    simulated = spectra[:, 1] ** 2 - np.sum(spectra[:, 2:] ** 2, axis=1)
    bodies = np.zeros_like(frequency)
    for resistor, column in zip(resistors, spectra[:, 2:].T):
        body = body_ohms(resistor.w, resistor.l, corner.res)
        total = body + 2 * head_ohms(resistor.w, corner.res)
        bodies += body_density(column, body, total) ** 2
    output = np.sqrt(simulated + bodies)
    referred = output / gain
    referred_bodies = np.sqrt(bodies) / gain

    np.savetxt(Path(corner.dir) / f"{name}.txt",
               np.column_stack([frequency, referred, output, referred_bodies]),
               header="frequency_hz input_v_rthz output_v_rthz input_body_v_rthz")
    try:
        return {
            "density_1k_nv":  density_at(frequency, referred, 1e3) * 1e9,
            "density_10k_nv": density_at(frequency, referred, 1e4) * 1e9,
            "rms_uv":         band_rms(frequency, referred, NOISE_LOW_HZ, NOISE_HIGH_HZ) * 1e6,
            "output_rms_uv":  band_rms(frequency, output, NOISE_LOW_HZ, NOISE_HIGH_HZ) * 1e6,
            "body_rms_uv":    band_rms(frequency, referred_bodies, NOISE_LOW_HZ, NOISE_HIGH_HZ) * 1e6,
        }
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None
