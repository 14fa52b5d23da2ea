# ----------------------------------------------------------------------------
# trim_bench.py    production trim of the bias core, one corner
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from railbuffer.model import READING_SIGMA
from railbuffer.spice import RESISTOR_TOP_MAX, Corner, SimulationError, read_table, simulate
from railbuffer.trim import TrimError, trim_part

# ============================================================================
# Conditions
# ============================================================================

TRIM_TEMP         = 27.0
TRIM_VDD          = 1.2
SUPPLIES          = (1.2, 1.3, 1.4)
DRIFT_TEMPS       = (0.0, 70.0)
IREF_TARGET       = 100e-9
TESTER_VOLTS      = 0.6
PIN_OHMS          = 10e3
SETTLE_BAND       = 0.01

RAMP              = 10e-6
EDGE              = 1e-6
READ_END          = 200e-6
WINDOW            = 50e-6
SUPPLY_HOLD       = 150e-6
STEP_TIME         = 200e-6
STEP_END          = 400e-6
READ_SETTLED      = 1e-4

# Whole macro, as in the supply bench
IDD_START         = 150e-6
IDD_PLATEAU       = 60e-6
IDD_WINDOW        = 20e-6
IDD_LOAD          = 20e-12
IDD_SOURCE_OHMS   = 1e6
IDD_SETTLED       = 1e-2

# ============================================================================
# Body coefficient of res_xhigh_po
# ============================================================================

# Model card values, in which tc1 moves with the resistor corner through
# var_mult. The combined models' card writes the sheet resistance in place
# of var_mult x 2000, which the project does not follow.
CARD_TC1          = -1.47e-3
CARD_TC1_SHEET    = -5e-7
CARD_TC2          = 2.7e-6
CARD_TNOM         = 25.0
VAR_MULT          = {"typ": 0.0, "high": 0.15, "low": -0.15}

UNIT_LENGTH       = 2.02
UNIT_LEFF         = UNIT_LENGTH - 0.0592
UNIT_AMPS         = 100e-9

TRIM_PINS         = ("trim4", "trim3", "trim2", "trim1", "trim0")


class RejectedPart(RuntimeError):
    """The procedure found no code within the verification band."""


def body_tc1(res):
    if res not in VAR_MULT:
        raise SimulationError(f"unknown resistor corner '{res}'")
    return CARD_TC1 + CARD_TC1_SHEET * VAR_MULT[res] * 2000


def body_factor(temp, res):
    """Body resistance at TEMP relative to the card's tnom."""
    rise = temp - CARD_TNOM
    return 1 + body_tc1(res) * rise + CARD_TC2 * rise ** 2


def restored_leff(temp, res):
    """Body length of one unit that gives the body its card resistance at TEMP."""
    return UNIT_LEFF * body_factor(temp, res)


# ============================================================================
# Measurements
# ============================================================================

def waves(path, names):
    """Time and the named columns of a wrdata file of len(NAMES) vectors."""
    data = read_table(path)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                              f"expected {2 * len(names)} columns for {', '.join(names)}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not rise")
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], time):
            raise SimulationError(f"{path}: the vectors do not share one time axis")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def mean_over(time, values, start, stop):
    """Time-weighted mean over start..stop, from samples inside the window."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3 or stop - start <= 0:
        raise SimulationError(f"fewer than three samples from {start * 1e6:g} to {stop * 1e6:g} us")
    span_time = time[inside]
    return np.trapezoid(values[inside], span_time) / (span_time[-1] - span_time[0])


def settled_mean(time, values, start, stop, tolerance, what):
    """Mean over start..stop, when its two halves agree within TOLERANCE."""
    middle = (start + stop) / 2
    first = mean_over(time, values, start, middle)
    second = mean_over(time, values, middle, stop)
    if second == 0 or abs(first / second - 1) > tolerance:
        raise SimulationError(f"{what} has not settled: {first:.6g} then {second:.6g} "
                              f"from {start * 1e6:g} to {stop * 1e6:g} us")
    return mean_over(time, values, start, stop)


def worst_error_pct(values, target):
    """Largest |value / target - 1|, in percent."""
    if len(values) == 0 or target <= 0:
        raise SimulationError("no values to judge")
    return max(abs(value / target - 1) for value in values) * 100


def settle_time(time, values, start, final, band):
    """Time from START until VALUES stay within BAND (relative) of FINAL."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise SimulationError(f"no samples after {start * 1e6:g} us")
    span_time = time[after]
    error = np.abs(values[after] / final - 1)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise SimulationError(f"still outside {band * 100:g} % of {final:.6g} at the end of the run")

    # Crossing into the band between the last sample outside and the next one
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = span_time[last] + fraction * (span_time[last + 1] - span_time[last])
    return max(crossing, start) - start


def check_resistor_top(time, top, what):
    highest = float(np.max(top))
    if highest > RESISTOR_TOP_MAX:
        at = time[int(np.argmax(top))]
        raise SimulationError(f"{what}: xref.nr reaches {highest:.4g} V at {at * 1e6:.1f} us, "
                              f"a false operating point of the resistor string")
    return highest


def check_temperatures(log, expected, what):
    """The analyses of LOG ran at the EXPECTED temperatures, in order."""
    found = []
    for line in log.splitlines():
        if line.startswith("Doing analysis at TEMP"):
            found.append(float(line.split("=")[1].split()[0]))
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise SimulationError(f"{what}: analyses ran at {found} C, expected {list(expected)} C")


# ============================================================================
# Deck pieces
# ============================================================================

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def logic_points(supply, schedule):
    """A register output that follows SUPPLY, with bit changes of 1 us edges."""
    edges = []
    for (when, bit), (_, before) in zip(schedule[1:], schedule[:-1]):
        if bit != before:
            edges += [(when, before), (when + EDGE, bit)]
    times = sorted({time for time, _ in supply} | {time for time, _ in edges})
    points = []
    for time in times:
        bit = schedule[0][1]
        for when, level in edges:
            if time >= when:
                bit = level
        points.append((time, bit * level_at(supply, time)))
    return points


def bits(code):
    return [(code >> (4 - index)) & 1 for index in range(5)]


def pin_drives(supply, codes, test_enable):
    """Trim pins and test_en through the register's 10 kOhm, itest held by the tester."""
    lines = []
    for index, pin in enumerate(TRIM_PINS):
        schedule = [(when, bits(code)[index]) for when, code in codes]
        lines.append(f"v{pin}  {pin}_in  0  {pwl(logic_points(supply, schedule))}")
        lines.append(f"r{pin}  {pin}_in  {pin}  {PIN_OHMS:g}")
    lines.append(f"vtest_en  test_en_in  0  {pwl(logic_points(supply, [(0, int(test_enable))]))}")
    lines.append(f"rtest_en  test_en_in  test_en  {PIN_OHMS:g}")
    lines.append(f"vtest  itest  0  {TESTER_VOLTS}")
    return "\n".join(lines)


BIAS_CORE = """
xref   vdd 0 trim4 trim3 trim2 trim1 trim0 iref_out rb_reference
viref  iref_out iref 0
xtree  vdd 0 iref test_en itest cp_n cp_p cn_n cn_p fs_n fs_p os_n rb_mirror_tree

* Consumers' diodes on the seven tree outputs
xdcpn  cp_n cp_n 0 0  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcnn  cn_n cn_n 0 0  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfsn  fs_n fs_n 0 0  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdosn  os_n os_n 0 0  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcpa  cp_s cp_p vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcpb  cp_p cp_p cp_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcna  cn_s cn_p vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcnb  cn_p cn_p cn_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfsa  fs_s fs_p vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfsb  fs_p fs_p fs_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""

# Gear integration on every transient, because one trapezoidal step on the
# supply ramp threw the resistor string above 100 V in the offset bench.
INTEGRATION = ".option method=gear"

CORE_VECTORS = ("itest", "iref", "top")
CORE_SAVE = "save i(vtest) i(viref) xref.nr"
CORE_WRITE = "wrdata {file} i(vtest) i(viref) xref.nr"


def transient(end):
    return f"tran 0.2u {end * 1e6:g}u 0 0.5u"


def core_deck(supply, codes, test_enable, runs):
    """Bias core with its pins, and a control block of RUNS (lines each)."""
    control = [CORE_SAVE] + [line for run in runs for line in run]
    return (f"{INTEGRATION}\n"
            f"vsup  vdd  0  {pwl(supply)}\n"
            f"{pin_drives(supply, codes, test_enable)}\n"
            f"{BIAS_CORE}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


def ramp_to(volts):
    return [(0.0, 0.0), (RAMP, volts)]


def core_run(name, temp, end, leff=None):
    """Control lines of one transient at TEMP, with the body length LEFF if given."""
    lines = []
    if leff is not None:
        lines += [f"alterparam sky130_fd_pr__res_xhigh_po leff = {leff:.6g}", "reset"]
    lines += [f"option temp={temp:g}", transient(end), CORE_WRITE.format(file=f"{name}.txt")]
    return lines


# ============================================================================
# Steps of the bench
# ============================================================================

class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.resistor_top = 0.0
        self.count = 0

    def core_waves(self, name, what):
        time, columns = waves(self.corner.dir / f"{name}.txt", CORE_VECTORS)
        columns["itest"] = -columns["itest"]
        top = check_resistor_top(time, columns["top"], what)
        self.resistor_top = max(self.resistor_top, top)
        return time, columns

    # Production readings at 27 C and 1.2 V
    def read(self, code):
        self.count += 1
        name = f"reading{self.count}_code{code:02d}"
        deck = core_deck(ramp_to(TRIM_VDD), [(0.0, code)], True,
                         [core_run(name, TRIM_TEMP, READ_END)])
        log = simulate(self.corner, name, deck)
        check_temperatures(log, [TRIM_TEMP], name)
        time, columns = self.core_waves(name, name)
        return settled_mean(time, columns["itest"], READ_END - WINDOW, READ_END,
                            READ_SETTLED, f"itest at code {code}")

    # Iref over supply at 27 C
    def iref_supply(self, code):
        supply = [(0.0, 0.0)]
        ends = []
        start = 0.0
        for volts in SUPPLIES:
            supply += [(start + RAMP, volts), (start + RAMP + SUPPLY_HOLD, volts)]
            ends.append(start + RAMP + SUPPLY_HOLD)
            start = ends[-1]

        # The supply steps up after power-up, so the run still starts at 0 V
        deck = core_deck(supply, [(0.0, code)], False,
                         [core_run("iref_supply", TRIM_TEMP, ends[-1])])
        log = simulate(self.corner, "iref_supply", deck)
        check_temperatures(log, [TRIM_TEMP], "iref_supply")
        time, columns = self.core_waves("iref_supply", "Iref over supply")

        figures = {}
        currents = []
        for volts, end in zip(SUPPLIES, ends):
            amps = settled_mean(time, columns["iref"], end - WINDOW, end, READ_SETTLED,
                                f"Iref at {volts:g} V")
            currents.append(amps)
            figures[f"iref_{volts:.2f}".replace(".", "v") + "_na"] = amps * 1e9
        figures["iref_error_pct"] = worst_error_pct(currents, IREF_TARGET)
        return figures

    # Iref at 1.2 V over temperature, as simulated and with the body restored
    def iref_drift(self, code, iref_trimmed):
        plain = {TRIM_TEMP: iref_trimmed}
        restored = {}
        runs = []
        temps = []
        for temp in DRIFT_TEMPS:
            runs.append(core_run(f"drift_{temp:03.0f}C", temp, READ_END))
            temps.append(temp)
        for temp in (DRIFT_TEMPS[0], TRIM_TEMP, DRIFT_TEMPS[1]):
            leff = restored_leff(temp, self.corner.res)
            runs.append(core_run(f"drift_{temp:03.0f}C_restored", temp, READ_END, leff))
            temps.append(temp)
        log = simulate(self.corner, "drift", core_deck(ramp_to(TRIM_VDD), [(0.0, code)], False, runs))
        check_temperatures(log, temps, "drift")

        for temp in DRIFT_TEMPS:
            plain[temp] = self.iref_at(f"drift_{temp:03.0f}C", temp)
        for temp in (DRIFT_TEMPS[0], TRIM_TEMP, DRIFT_TEMPS[1]):
            restored[temp] = self.iref_at(f"drift_{temp:03.0f}C_restored", temp)

        figures = {}
        for temp in DRIFT_TEMPS:
            figures[f"iref_{temp:03.0f}c_na"] = plain[temp] * 1e9
        for temp in (DRIFT_TEMPS[0], TRIM_TEMP, DRIFT_TEMPS[1]):
            figures[f"iref_{temp:03.0f}c_restored_na"] = restored[temp] * 1e9
        figures["iref_drift_sim_pct"] = worst_error_pct(
            [plain[temp] for temp in DRIFT_TEMPS], plain[TRIM_TEMP])
        figures["iref_drift_pct"] = worst_error_pct(
            [restored[temp] for temp in DRIFT_TEMPS], restored[TRIM_TEMP])
        return figures

    def iref_at(self, name, temp):
        time, columns = self.core_waves(name, name)
        return settled_mean(time, columns["iref"], READ_END - WINDOW, READ_END, READ_SETTLED,
                            f"Iref at {temp:g} C")

    # One unit at 27 and 70 C, as simulated and with the body length restored
    def unit(self):
        hot = DRIFT_TEMPS[1]
        lines = [f"iunit  0  unit  {UNIT_AMPS:g}",
                 f"xunit  unit  0  0  sky130_fd_pr__res_xhigh_po_0p69 l={UNIT_LENGTH:g}",
                 ".control",
                 "save v(unit)"]
        for temp, leff in ((TRIM_TEMP, None), (hot, None),
                           (TRIM_TEMP, restored_leff(TRIM_TEMP, self.corner.res)),
                           (hot, restored_leff(hot, self.corner.res))):
            if leff is not None:
                lines += [f"alterparam sky130_fd_pr__res_xhigh_po leff = {leff:.6g}", "reset"]
            lines += [f"option temp={temp:g}", "op",
                      "let unit_ohms = v(unit) / " + f"{UNIT_AMPS:g}",
                      'echo "unit_ohms = $&unit_ohms"']
        lines.append(".endc")
        log = simulate(self.corner, "unit", "\n".join(lines))
        check_temperatures(log, [TRIM_TEMP, hot, TRIM_TEMP, hot], "unit")
        ohms = unit_values(log)
        if len(ohms) != 4:
            raise SimulationError(f"unit: {len(ohms)} resistances printed, expected 4")
        plain = (ohms[1] / ohms[0] - 1) * 100
        restored = (ohms[3] / ohms[2] - 1) * 100
        expected = (body_factor(hot, self.corner.res) / body_factor(TRIM_TEMP, self.corner.res) - 1) * 100

        # Lost coefficient shown, so that restoring it adds it once
        if abs(plain) > abs(expected) / 4:
            raise SimulationError(f"unit: {plain:.3g} % from 27 to 70 C as simulated; the body's "
                                  f"coefficient is already applied, so restoring it would add it twice")
        if abs(restored - expected) > abs(expected) / 4:
            raise SimulationError(f"unit: {restored:.3g} % with the body length restored, "
                                  f"against {expected:.3g} % by the card")
        return {"unit_kohm": ohms[0] / 1e3,
                "unit_resistance_change_pct": plain,
                "unit_restored_change_pct": restored}

    # Code step from the last fit code to the accepted one
    def settle(self, code):
        first = 24 if code != 24 else 8
        deck = core_deck(ramp_to(TRIM_VDD), [(0.0, first), (STEP_TIME, code)], True,
                         [core_run("settle", TRIM_TEMP, STEP_END)])
        log = simulate(self.corner, "settle", deck)
        check_temperatures(log, [TRIM_TEMP], "settle")
        time, columns = self.core_waves("settle", "code step")
        settled_mean(time, columns["itest"], STEP_TIME - WINDOW, STEP_TIME, READ_SETTLED,
                     f"itest at code {first} before the step")
        final = settled_mean(time, columns["itest"], STEP_END - WINDOW, STEP_END, READ_SETTLED,
                             f"itest at code {code} after the step")
        return {"settle_from_code": first,
                "code_settle_us": settle_time(time, columns["itest"], STEP_TIME, final,
                                              SETTLE_BAND) * 1e6,
                "code_settle_0p1pct_us": settle_time(time, columns["itest"], STEP_TIME, final,
                                                     READING_SIGMA) * 1e6}

    # Whole macro at the corner's own supply and temperature
    def supply_current(self, code):
        corner = self.corner
        levels = [0.0, 0.25, 0.5, 0.75, 1.0]
        source = [(0.0, 0.0), (IDD_START, 0.0)]
        for index, level in enumerate(levels[1:]):
            begin = IDD_START + index * IDD_PLATEAU
            source += [(begin + EDGE, level * corner.vdd), (begin + IDD_PLATEAU, level * corner.vdd)]
        end = IDD_START + (len(levels) - 1) * IDD_PLATEAU
        supply = ramp_to(corner.vdd)

        lines = [INTEGRATION,
                 f"vsup  vdd  0  {pwl(supply)}",
                 pin_drives(supply, [(0.0, code)], False),
                 f"vsrc  src  0  {pwl(source)}",
                 f"rsrc  src  inp  {IDD_SOURCE_OHMS:g}",
                 "xdut  vdd 0 inp out trim4 trim3 trim2 trim1 trim0 test_en itest railbuffer",
                 f"cload  out  0  {IDD_LOAD:g}",
                 ".control",
                 "save i(vsup) xdut.xref.nr",
                 transient(end),
                 "wrdata idd.txt i(vsup) xdut.xref.nr",
                 ".endc"]
        log = simulate(corner, "idd", "\n".join(lines), include_top=True)
        check_temperatures(log, [corner.temp], "idd")
        time, columns = waves(corner.dir / "idd.txt", ("isup", "top"))
        self.resistor_top = max(self.resistor_top, check_resistor_top(time, columns["top"], "whole macro"))

        plateaus = []
        for index in range(len(levels)):
            stop = IDD_START + index * IDD_PLATEAU
            plateaus.append(settled_mean(time, -columns["isup"], stop - IDD_WINDOW, stop,
                                         IDD_SETTLED, f"supply current at {levels[index]:g} vdd"))
        return {"idd_trimmed_ua": max(plateaus) * 1e6}


def unit_values(log):
    values = []
    for line in log.splitlines():
        if line.startswith("unit_ohms ="):
            text = line.split("=", 1)[1].strip()
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"unit: resistance '{text}' is not a number") from None
            if not np.isfinite(value) or value <= 0:
                raise SimulationError(f"unit: resistance {text}")
            values.append(value)
    return values


# ============================================================================
# Command
# ============================================================================

def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} = {value}")
        print(f"{name} = {value:.6g}", flush=True)


def run(corner, part="all"):
    bench = Bench(corner)

    result = trim_part(bench.read)
    for step, code, amps in result.readings:
        if step == "fit":
            report({f"itest_fit{code}_ua": amps * 1e6})
        else:
            report({f"{step}_code": code, f"itest_{step}_ua": amps * 1e6})
    if not result.accepted:
        step, code, amps = result.readings[-1]
        raise RejectedPart(f"part rejected: {amps * 1e6:.4f} uA at code {code} after the retry")
    report({"code": result.code})

    if part in ("all", "core"):
        supply = bench.iref_supply(result.code)
        report(supply)
        report(bench.iref_drift(result.code, supply["iref_1v20_na"] * 1e-9))
        report(bench.unit())
        report(bench.settle(result.code))
    if part in ("all", "idd"):
        report(bench.supply_current(result.code))
    report({"resistor_top_mv": bench.resistor_top * 1e3})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m railbuffer.trim_bench")
    parser.add_argument("part", nargs="?", default="all", choices=("all", "core", "idd"),
                        help="core: trim, Iref, drift and code step; idd: trim and supply current")
    arguments = parser.parse_args(argv)
    try:
        run(Corner.from_env(), arguments.part)
    except (SimulationError, TrimError, RejectedPart, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
