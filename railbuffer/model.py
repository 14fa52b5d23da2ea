# ----------------------------------------------------------------------------
# model.py    behavioural model of the follower and the trimmed reference
# ----------------------------------------------------------------------------

import numpy as np
from scipy import constants

SEED = 20
PARTS = 1000
TARGET_A = 100e-9
PASS_BAND = 0.03
READING_SIGMA = 1e-3

# Kit mismatch coefficients, sigma(Vt) = A / sqrt(W L) in V um, and the
# relative body sigma of res_xhigh_po times sqrt(W L) in um
A_NFET = 3.36e-3
A_PFET_LVT = 10.89e-3
A_RES_XHIGH = 0.046

# Reference geometry (um)
PAIR_UNIT = (24.0, 4.0)
PAIR_K = 4
MIRROR_UNIT = (10.0, 20.0)
RESISTOR_UNIT = (0.69, 2.02)
R0_UNITS = 55
SEGMENT_UNITS = (1, 2, 4, 8, 16)

# Test mirror of the tree's input unit and ten output units, each two 4/20
# nfets in series
TEST_DEVICE = (4.0, 20.0)
TEST_UNITS = 10

# Outcome of a part's trim
ACCEPTED = 0
REJECTED = 1
STOPPED = 2


# ============================================================================
# Follower
# ============================================================================

def check_finite(*arrays):
    """Raise on an empty array or one holding NaN."""
    for values in arrays:
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("empty or non-finite input")


def both_ways(grid, rising_x, rising_y, falling_x, falling_y):
    """Mean of a rising and a falling sweep at the grid, which cancels a ramp's lag."""
    grid = np.asarray(grid, float)
    check_finite(grid)
    branches = []
    for x, y in ((rising_x, rising_y), (falling_x, falling_y)):
        x, y = np.asarray(x, float), np.asarray(y, float)
        check_finite(x, y)
        if x.size != y.size or x.size < 2:
            raise ValueError("a sweep needs two points or more, each with a value")
        if x[0] > x[-1]:
            x, y = x[::-1], y[::-1]
        if np.any(np.diff(x) <= 0):
            raise ValueError("a sweep does not move one way")
        if grid.min() < x[0] or grid.max() > x[-1]:
            raise ValueError("the grid leaves a sweep's range")
        branches.append(np.interp(grid, x, y))
    return (branches[0] + branches[1]) / 2


def monotonic_table(volts, levels, low, high):
    """The part of a transfer between low and high, which must rise strictly."""
    volts, levels = np.asarray(volts, float), np.asarray(levels, float)
    check_finite(volts, levels)
    inside = (volts >= low) & (volts <= high)
    volts, levels = volts[inside], levels[inside]
    if volts.size < 2 or volts[0] > low + 0.01 or volts[-1] < high - 0.01:
        raise ValueError(f"the transfer does not span {low:.3f} to {high:.3f} V")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(levels) <= 0):
        raise ValueError("the transfer does not rise strictly")
    return volts, levels


def transfer(volts, table):
    """C(V) from a monotonic table."""
    inputs, levels = table
    check_finite(volts)
    if np.any(np.asarray(volts) < inputs[0]) or np.any(np.asarray(volts) > inputs[-1]):
        raise ValueError("input outside the compressor table")
    return np.interp(volts, inputs, levels)


def inverse_transfer(levels, table):
    """C^-1 of compressor levels from a monotonic table."""
    inputs, table_levels = table
    check_finite(levels)
    if np.any(np.asarray(levels) < table_levels[0]) or np.any(np.asarray(levels) > table_levels[-1]):
        raise ValueError("level outside the compressor table")
    return np.interp(levels, table_levels, inputs)


def follower_input(out, vd, table_inp, table_out):
    """Input that holds the follower at out: C_inp^-1(C_out(out) + Vd(out))."""
    check_finite(out, vd)
    return inverse_transfer(transfer(out, table_out) + vd, table_inp)


def worst(values):
    """Largest magnitude in an array."""
    check_finite(values)
    return float(np.max(np.abs(values)))


def follow_gap(inp, error, inp_model, error_model, low, high):
    """Largest |model error - transistor error| for inputs from low to high."""
    inp, error = np.asarray(inp, float), np.asarray(error, float)
    inp_model, error_model = np.asarray(inp_model, float), np.asarray(error_model, float)
    check_finite(inp, error, inp_model, error_model)
    if inp.shape != error.shape or inp_model.shape != error_model.shape:
        raise ValueError("inputs and errors differ in length")
    if np.any(np.diff(inp_model) <= 0):
        raise ValueError("the model's input does not rise with the output")
    inside = (inp >= low - 1e-9) & (inp <= high + 1e-9)
    if not np.any(inside):
        raise ValueError("no transistor point between the limits")
    if inp_model[0] > inp[inside].min() or inp_model[-1] < inp[inside].max():
        raise ValueError("the model does not cover the transistor sweep")
    predicted = np.interp(inp[inside], inp_model, error_model)
    return worst(predicted - error[inside])


# ============================================================================
# Reference
# ============================================================================

def thermal_voltage(celsius):
    """kT/q in volts."""
    return constants.k * (celsius + constants.zero_Celsius) / constants.e


def vt_sigma(coefficient, width, length):
    """sigma(Vt) = A / sqrt(W L)."""
    if width <= 0 or length <= 0:
        raise ValueError("device size must be positive")
    return coefficient / np.sqrt(width * length)


def fit_reciprocal(codes, amps):
    """Offset and slope of 1/I = offset + slope * code, least squares."""
    codes, amps = np.asarray(codes, float), np.asarray(amps, float)
    check_finite(codes, amps)
    if codes.size != amps.size or np.unique(codes).size < 2:
        raise ValueError("the fit needs currents at two codes or more")
    if np.any(amps <= 0):
        raise ValueError("currents must be positive")
    slope, offset = np.polyfit(codes, 1 / amps, 1)
    return offset, slope


def segment_sums(units):
    """Unit draws split into R0 and the trim segments, LSB first."""
    units = np.atleast_2d(units)
    bounds = np.cumsum((R0_UNITS,) + SEGMENT_UNITS)
    if units.shape[1] != bounds[-1]:
        raise ValueError(f"expected {bounds[-1]} resistor units, got {units.shape[1]}")
    return np.split(units, bounds[:-1], axis=1)


def code_resistance(code, offset, slope, units):
    """1/I times V_R of a part: offset scaled by the mean R0 draw, plus slope times the inserted units."""
    if not 0 <= code < 2 ** len(SEGMENT_UNITS):
        raise ValueError(f"code {code} is outside the trim range")
    r0, *segments = (block.sum(axis=1) for block in segment_sums(units))
    total = offset * r0 / R0_UNITS
    for bit, segment in enumerate(segments):
        if (code >> bit) & 1:
            total = total + slope * segment
    return total


def draw_parts(rng, count, gm_id_mirror, gm_id_test):
    """Mismatch draws of count reference parts, in a fixed order."""
    pair_sigma = vt_sigma(A_NFET, *PAIR_UNIT)
    mirror_sigma = vt_sigma(A_PFET_LVT, *MIRROR_UNIT)
    test_sigma = vt_sigma(A_NFET, *TEST_DEVICE)
    unit_sigma = A_RES_XHIGH / np.sqrt(RESISTOR_UNIT[0] * RESISTOR_UNIT[1])

    pair = pair_sigma * rng.standard_normal((count, 1 + PAIR_K))
    mirror = mirror_sigma * rng.standard_normal((count, 3))
    units = 1 + unit_sigma * rng.standard_normal((count, R0_UNITS + sum(SEGMENT_UNITS)))
    test = test_sigma * rng.standard_normal((count, 1 + TEST_UNITS, 2)).mean(axis=2)
    reading = READING_SIGMA * rng.standard_normal((count, 4))

    # pair against the K device, and the mirror's diode against its copies
    pair_shift = pair[:, 0] - pair[:, 1:].mean(axis=1)
    mirror_ratio = gm_id_mirror * (mirror[:, 1] - mirror[:, 0])
    copy_gain = np.exp(gm_id_mirror * (mirror[:, 1] - mirror[:, 2]))
    test_gain = np.exp(gm_id_test * (test[:, :1] - test[:, 1:])).mean(axis=1)
    return {"pair_shift": pair_shift, "mirror_ratio": mirror_ratio, "copy_gain": copy_gain,
            "units": units, "test_gain": test_gain, "reading": reading}


def part_current(parts, code, fit, celsius=27.0):
    """Iref of every part: (V_R + dVt + UT e) / R(code), times the output copy's gain."""
    offset, slope, volts = fit
    shift = parts["pair_shift"] + thermal_voltage(celsius) * parts["mirror_ratio"]
    return parts["copy_gain"] * (1 + shift / volts) / code_resistance(code, offset, slope, parts["units"])


def itest_ratio(code, ratio_table):
    """Simulated itest / Iref at a code, linear between the simulated codes."""
    codes, ratios = ratio_table
    check_finite(codes, ratios)
    return float(np.interp(code, codes, ratios))


def trim_population(parts, fits, ratio_table, procedure, stop, supplies):
    """Trim every part at the first supply and judge it at every supply."""
    count = parts["units"].shape[0]
    codes = np.full(count, -1)
    outcome = np.full(count, ACCEPTED)
    errors = np.full((count, len(supplies)), np.nan)

    for part in range(count):
        one = {name: values[part:part + 1] for name, values in parts.items()}
        taken = iter(range(parts["reading"].shape[1]))

        def read(code):
            iref = part_current(one, code, fits[supplies[0]])[0]
            gain = one["test_gain"][0] * itest_ratio(code, ratio_table)
            return float(gain * iref * (1 + one["reading"][0, next(taken)]))

        try:
            result = procedure(read)
        except stop:
            outcome[part] = STOPPED
            continue
        if not result.accepted:
            outcome[part] = REJECTED
            continue
        codes[part] = result.code
        for column, supply in enumerate(supplies):
            iref = part_current(one, result.code, fits[supply])[0]
            errors[part, column] = iref / TARGET_A - 1
    return summary(codes, outcome, errors)


def summary(codes, outcome, errors):
    """Yield, spread, worst error and code range of trimmed parts."""
    codes, outcome, errors = np.asarray(codes), np.asarray(outcome), np.asarray(errors, float)
    count = outcome.size
    accepted = outcome == ACCEPTED
    if count == 0 or not np.all(np.isfinite(errors[accepted])):
        raise ValueError("no parts, or an accepted part without a current")
    passed = accepted & np.all(np.abs(np.where(accepted[:, None], errors, 1.0)) <= PASS_BAND, axis=1)
    result = {"yield_pct": 100.0 * passed.sum() / count,
              "accepted": int(accepted.sum()),
              "rejected": int(np.sum(outcome == REJECTED)),
              "stopped": int(np.sum(outcome == STOPPED)),
              "parts": np.column_stack([codes, outcome, errors])}
    if accepted.any():
        result.update(sigma_pct=100 * float(np.std(errors[accepted, 0])),
                      worst_pct=100 * worst(errors[accepted]),
                      code_least=int(codes[accepted].min()),
                      code_most=int(codes[accepted].max()))
    return result
