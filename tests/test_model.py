# ----------------------------------------------------------------------------
# test_model.py    behavioural model against typed cases
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from railbuffer import model
from railbuffer.trim import TrimError, trim_part

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# 1/I = OFFSET + SLOPE code gives 100 nA at code 13
OFFSET = 7.92e6
SLOPE = 1.6e5
RESISTOR_VOLTS = 0.043


def case(name):
    """A typed table; a garbled field reads as NaN."""
    return np.genfromtxt(CASES / name)


def compressor(name="model_compressor.txt"):
    data = case(name)
    return model.monotonic_table(data[:, 0], data[:, 1], 0.0, 1.2)


def nominal_parts(count):
    return {"pair_shift": np.zeros(count), "mirror_ratio": np.zeros(count),
            "copy_gain": np.ones(count), "units": np.ones((count, 86)),
            "test_gain": np.ones(count), "reading": np.zeros((count, 4))}


# ============================================================================
# Follower
# ============================================================================

def test_linear_compressor_inverts():
    table = compressor()
    assert model.transfer(0.45, table) == pytest.approx(0.28, abs=1e-12)
    assert model.inverse_transfer(0.28, table) == pytest.approx(0.45, abs=1e-12)


def test_follower_error_is_vd_over_slope():
    table = compressor()
    inp = model.follower_input(np.array([0.3]), np.array([0.002]), table, table)
    assert inp[0] - 0.3 == pytest.approx(0.005, abs=1e-9)


def test_follower_input_tells_the_compressors_apart():
    table = compressor()
    shifted = (table[0], table[1] + 0.003)
    out, vd = np.array([0.3]), np.array([0.002])
    assert model.follower_input(out, vd, table, shifted)[0] == pytest.approx(0.3125, abs=1e-9)
    assert model.follower_input(out, vd, shifted, table)[0] == pytest.approx(0.2975, abs=1e-9)


def test_flat_compressor_fails():
    data = case("model_compressor_flat.txt")
    with pytest.raises(ValueError):
        model.monotonic_table(data[:, 0], data[:, 1], 0.0, 1.2)


def test_level_outside_compressor_fails():
    with pytest.raises(ValueError):
        model.follower_input(np.array([1.1]), np.array([0.1]), compressor(), compressor())


def test_missing_vd_fails():
    with pytest.raises(ValueError):
        model.follower_input(np.array([0.3]), np.array([np.nan]), compressor(), compressor())


def test_follow_gap_picks_largest_inside_limits():
    inp, transistors, predicted = case("model_follow_gap.txt").T
    assert model.follow_gap(inp, transistors, inp, predicted, 0.05, 1.15) == pytest.approx(4e-4, abs=1e-12)


def test_follow_gap_either_order():
    inp, transistors, predicted = case("model_follow_gap.txt").T
    swapped = model.follow_gap(inp, predicted, inp, transistors, 0.05, 1.15)
    reversed_rows = model.follow_gap(inp[::-1], transistors[::-1], inp, predicted, 0.05, 1.15)
    assert swapped == pytest.approx(4e-4, abs=1e-12)
    assert reversed_rows == pytest.approx(4e-4, abs=1e-12)


def test_follow_gap_short_model_fails():
    inp, transistors, predicted = case("model_follow_gap.txt").T
    with pytest.raises(ValueError):
        model.follow_gap(inp, transistors, inp[:-3], predicted[:-3], 0.05, 1.15)


def test_follow_gap_garbled_fails():
    inp, transistors, predicted = case("model_follow_gap.txt").T
    transistors[3] = np.nan
    with pytest.raises(ValueError):
        model.follow_gap(inp, transistors, inp, predicted, 0.05, 1.15)


def test_worst_either_order():
    assert model.worst([0.001, -0.003]) == 0.003
    assert model.worst([-0.003, 0.001]) == 0.003
    assert model.worst([0.003, -0.001]) == 0.003


def test_both_ways_cancels_lag():
    sweep, rising, falling = case("model_ramp.txt").T
    grid = np.array([0.15, 0.25, 0.45])
    mean = model.both_ways(grid, sweep, rising, sweep[::-1], falling[::-1])
    assert mean == pytest.approx(2 * grid, abs=1e-12)


def test_both_ways_in_time_order():
    sweep, rising, falling = case("model_ramp.txt").T
    grid = np.array([0.15, 0.25, 0.45])
    assert model.both_ways(grid, sweep, rising, sweep, falling) == pytest.approx(2 * grid, abs=1e-12)


def test_both_ways_turning_sweep_fails():
    sweep, rising, falling = case("model_ramp.txt").T
    sweep[2], sweep[3] = sweep[3], sweep[2]
    with pytest.raises(ValueError):
        model.both_ways(np.array([0.15, 0.25]), sweep, rising, sweep[::-1], falling[::-1])


def test_both_ways_outside_sweep_fails():
    sweep, rising, falling = case("model_ramp.txt").T
    with pytest.raises(ValueError):
        model.both_ways(np.array([0.05, 0.2]), sweep, rising, sweep, falling)


# ============================================================================
# Reference and trim
# ============================================================================

def test_kit_sigma_of_pair_unit():
    assert model.vt_sigma(model.A_NFET, 24, 4) == pytest.approx(0.34293e-3, rel=1e-4)


def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_fit_recovers_line():
    codes, amps = case("model_readings.txt").T
    offset, slope = model.fit_reciprocal(codes, amps)
    assert offset == pytest.approx(OFFSET, rel=1e-5)
    assert slope == pytest.approx(SLOPE, rel=1e-5)


def test_fit_either_order():
    codes, amps = case("model_readings.txt").T
    assert model.fit_reciprocal(codes[::-1], amps[::-1]) == pytest.approx((OFFSET, SLOPE), rel=1e-5)


def test_fit_garbled_reading_fails():
    codes, amps = case("model_readings_garbled.txt").T
    with pytest.raises(ValueError):
        model.fit_reciprocal(codes, amps)


def test_fit_single_code_fails():
    codes, amps = case("model_readings_single.txt").T
    with pytest.raises(ValueError):
        model.fit_reciprocal(codes, amps)


def test_part_current_nominal_and_reference_shifts():
    fit = (OFFSET, SLOPE, RESISTOR_VOLTS)
    parts = nominal_parts(3)
    parts["pair_shift"][1] = 1e-3
    parts["mirror_ratio"][2] = 0.01
    amps = model.part_current(parts, 13, fit)
    assert amps[0] == pytest.approx(100e-9, rel=1e-9)
    assert amps[1] == pytest.approx(100e-9 * (1 + 1e-3 / RESISTOR_VOLTS), rel=1e-9)
    assert amps[2] == pytest.approx(100e-9 * (1 + 0.01 * model.thermal_voltage(27.0) / RESISTOR_VOLTS), rel=1e-9)


def test_segments_follow_the_code_bits():
    fit = (OFFSET, SLOPE, RESISTOR_VOLTS)
    parts = nominal_parts(2)
    parts["units"][0, -16:] = 2.0
    parts["units"][1, 55] = 2.0
    assert model.part_current(parts, 16, fit)[0] == pytest.approx(1 / (OFFSET + 32 * SLOPE), rel=1e-9)
    assert model.part_current(parts, 15, fit)[0] == pytest.approx(1 / (OFFSET + 15 * SLOPE), rel=1e-9)
    assert model.part_current(parts, 1, fit)[1] == pytest.approx(1 / (OFFSET + 2 * SLOPE), rel=1e-9)
    assert model.part_current(parts, 2, fit)[1] == pytest.approx(1 / (OFFSET + 2 * SLOPE), rel=1e-9)


def test_code_outside_trim_range_fails():
    with pytest.raises(ValueError):
        model.part_current(nominal_parts(1), 32, (OFFSET, SLOPE, RESISTOR_VOLTS))


def test_r0_units_scale_offset():
    parts = nominal_parts(1)
    parts["units"][0, :55] = 1.02
    amps = model.part_current(parts, 13, (OFFSET, SLOPE, RESISTOR_VOLTS))
    assert amps[0] == pytest.approx(1 / (1.02 * OFFSET + 13 * SLOPE), rel=1e-9)


def test_draws_match_kit_sigmas():
    parts = model.draw_parts(np.random.default_rng(1), 20000, 14.0, 16.0)
    pair = 3.36e-3 / np.sqrt(96) * np.sqrt(1 + 1 / 4)
    mirror = 14.0 * 10.89e-3 / np.sqrt(200) * np.sqrt(2)
    test = 16.0 * 3.36e-3 / np.sqrt(80) / np.sqrt(2) * np.sqrt(1 + 1 / 10)
    assert np.std(parts["pair_shift"]) == pytest.approx(pair, rel=0.03)
    assert np.std(parts["mirror_ratio"]) == pytest.approx(mirror, rel=0.03)
    assert np.std(parts["units"]) == pytest.approx(0.046 / np.sqrt(0.69 * 2.02), rel=0.03)
    assert np.std(parts["test_gain"]) == pytest.approx(test, rel=0.05)


def ratio_table(ratio):
    codes = np.array([0.0, 8.0, 13.0, 24.0, 31.0])
    return codes, np.full(codes.size, ratio)


def test_nominal_parts_trim_to_code_13():
    fits = {1.2: (OFFSET, SLOPE, RESISTOR_VOLTS), 1.4: (OFFSET, SLOPE, RESISTOR_VOLTS)}
    result = model.trim_population(nominal_parts(3), fits, ratio_table(10.0), trim_part, TrimError, (1.2, 1.4))
    assert result["yield_pct"] == 100.0
    assert (result["code_least"], result["code_most"]) == (13, 13)
    assert result["worst_pct"] == pytest.approx(0.0, abs=1e-9)


def test_nine_to_one_test_mirror_fails_every_part():
    fits = {1.2: (OFFSET, SLOPE, RESISTOR_VOLTS), 1.4: (OFFSET, SLOPE, RESISTOR_VOLTS)}
    result = model.trim_population(nominal_parts(3), fits, ratio_table(9.0), trim_part, TrimError, (1.2, 1.4))
    assert result["yield_pct"] == 0.0
    assert result["worst_pct"] > 10.0


def test_summary_counts_and_worst():
    outcome, codes, low, high = case("model_trim_errors.txt").T
    result = model.summary(codes.astype(int), outcome.astype(int), np.column_stack([low, high]))
    assert result["yield_pct"] == pytest.approx(40.0)
    assert result["rejected"] == 1
    assert result["worst_pct"] == pytest.approx(3.5)
    assert (result["code_least"], result["code_most"]) == (11, 14)


def test_summary_either_order():
    outcome, codes, low, high = case("model_trim_errors.txt")[::-1].T
    result = model.summary(codes.astype(int), outcome.astype(int), np.column_stack([low, high]))
    assert result["yield_pct"] == pytest.approx(40.0)
    assert result["worst_pct"] == pytest.approx(3.5)


def test_summary_accepted_part_without_current_fails():
    outcome, codes, low, high = case("model_trim_errors.txt").T
    low[0] = np.nan
    with pytest.raises(ValueError):
        model.summary(codes.astype(int), outcome.astype(int), np.column_stack([low, high]))
