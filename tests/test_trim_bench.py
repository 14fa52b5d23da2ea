# ----------------------------------------------------------------------------
# test_trim_bench.py    measurements of the trim bench
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from railbuffer import trim_bench
from railbuffer.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def exponential(start, final, initial_error, tau, end, step=0.01e-6):
    """A settling waveform whose error from FINAL decays with TAU after START."""
    time = np.arange(0, end, step)
    error = np.where(time < start, initial_error, initial_error * np.exp(-(time - start) / tau))
    return time, final * (1 + error)


# ============================================================================
# wrdata files
# ============================================================================

def test_waves_reads_three_vectors():
    time, columns = trim_bench.waves(CASES / "trim_bench_core.dat", trim_bench.CORE_VECTORS)
    assert time[-1] == pytest.approx(200e-6)
    assert columns["itest"][-1] == pytest.approx(-1e-6)
    assert columns["iref"][-1] == pytest.approx(100e-9)
    assert columns["top"][1] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["trim_bench_garbled.dat", "trim_bench_nan.dat",
                                  "trim_bench_two_vectors.dat", "trim_bench_absent.dat"])
def test_waves_refuses_bad_files(name):
    with pytest.raises(SimulationError):
        trim_bench.waves(CASES / name, trim_bench.CORE_VECTORS)


def test_waves_refuses_unshared_time(tmp_path):
    rows = ["0 1 0 2", "1e-6 1 2e-6 2", "2e-6 1 3e-6 2"]
    path = tmp_path / "skewed.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError):
        trim_bench.waves(path, ("a", "b"))


# ============================================================================
# Window means
# ============================================================================

def test_mean_over_is_time_weighted():
    time = np.array([0.0, 0.1, 0.2, 1.0])
    values = time.copy()
    assert trim_bench.mean_over(time, values, 0.0, 1.0) == pytest.approx(0.5)


def test_mean_over_needs_samples():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(SimulationError):
        trim_bench.mean_over(time, time, 0.5, 1.5)


def test_settled_mean_of_a_settled_reading():
    time, values = exponential(10e-6, 1e-6, -0.5, 5e-6, 200e-6)
    assert trim_bench.settled_mean(time, values, 150e-6, 200e-6, 1e-4, "itest") == pytest.approx(1e-6)


def test_settled_mean_refuses_a_slow_reading():
    time, values = exponential(10e-6, 1e-6, -0.5, 100e-6, 200e-6)
    with pytest.raises(SimulationError, match="not settled"):
        trim_bench.settled_mean(time, values, 150e-6, 200e-6, 1e-4, "itest")


# ============================================================================
# Worst error and drift
# ============================================================================

@pytest.mark.parametrize("values", [[99e-9, 102e-9, 100.5e-9], [100.5e-9, 102e-9, 99e-9]])
def test_worst_error_in_both_orders(values):
    assert trim_bench.worst_error_pct(values, 100e-9) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[97.5e-9, 101e-9], [101e-9, 97.5e-9]])
def test_worst_error_takes_the_low_side(values):
    assert trim_bench.worst_error_pct(values, 100e-9) == pytest.approx(2.5)


def test_drift_against_the_27_C_current():
    # 0 C and 70 C against 27 C, as in the typical corner with the body restored
    assert trim_bench.worst_error_pct([87.75e-9, 120.94e-9], 99.97e-9) == pytest.approx(20.976, abs=1e-3)


def test_worst_error_needs_values():
    with pytest.raises(SimulationError):
        trim_bench.worst_error_pct([], 100e-9)


# ============================================================================
# Settling after a code step
# ============================================================================

@pytest.mark.parametrize("initial_error", [-0.1, 0.1])
def test_settle_time_of_an_exponential(initial_error):
    # The crossing falls between samples 0.5 us apart
    time, values = exponential(200e-6, 1e-6, initial_error, 5.2e-6, 400e-6, step=0.5e-6)
    settle = trim_bench.settle_time(time, values, 200e-6, 1e-6, 0.01)
    assert settle == pytest.approx(5.2e-6 * np.log(10), abs=0.05e-6)


def test_settle_time_to_the_tester_band():
    # A tenth of the band costs ln(10) time constants more
    time, values = exponential(200e-6, 1e-6, -0.1, 5.2e-6, 400e-6, step=0.5e-6)
    settle = trim_bench.settle_time(time, values, 200e-6, 1e-6, trim_bench.READING_SIGMA)
    assert settle == pytest.approx(5.2e-6 * np.log(100), abs=0.05e-6)


def test_settle_time_without_a_step():
    time, values = exponential(200e-6, 1e-6, 0.005, 5e-6, 400e-6)
    assert trim_bench.settle_time(time, values, 200e-6, 1e-6, 0.01) == 0.0


def test_settle_time_refuses_an_unsettled_run():
    time, values = exponential(200e-6, 1e-6, 0.5, 100e-6, 400e-6)
    with pytest.raises(SimulationError, match="still outside"):
        trim_bench.settle_time(time, values, 200e-6, 1e-6, 0.01)


# ============================================================================
# Resistor coefficient and run checks
# ============================================================================

def test_body_factor_at_the_card_corners():
    assert trim_bench.body_factor(70, "typ") == pytest.approx(1 - 1.47e-3 * 45 + 2.7e-6 * 45 ** 2)
    assert trim_bench.body_tc1("high") == pytest.approx(-1.62e-3)
    assert trim_bench.body_tc1("low") == pytest.approx(-1.32e-3)
    assert trim_bench.restored_leff(25, "high") == pytest.approx(1.9608)


def test_restored_drift_of_a_ptat_reference():
    # PTAT current over the restored body, 27 C to 70 C: 1.143 / 0.942
    ptat = (70 + 273.15) / (27 + 273.15)
    body = trim_bench.body_factor(70, "typ") / trim_bench.body_factor(27, "typ")
    assert ptat / body == pytest.approx(1.214, abs=2e-3)


def test_unknown_resistor_corner():
    with pytest.raises(SimulationError):
        trim_bench.body_tc1("nominal")


def test_resistor_top_of_a_false_operating_point():
    time = np.array([0.0, 1e-6, 2e-6])
    assert trim_bench.check_resistor_top(time, np.array([0.0, 0.11, 0.043]), "run") == 0.11
    with pytest.raises(SimulationError, match="false operating point"):
        trim_bench.check_resistor_top(time, np.array([0.0, 312.0, 0.043]), "run")


def test_temperatures_of_the_analyses():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" \
          "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
    trim_bench.check_temperatures(log, [27, 0], "drift")
    with pytest.raises(SimulationError):
        trim_bench.check_temperatures(log, [27, 70], "drift")
    with pytest.raises(SimulationError):
        trim_bench.check_temperatures(log, [27, 0, 70], "drift")


# ============================================================================
# Trim pins
# ============================================================================

def test_bits_msb_first():
    assert trim_bench.bits(13) == [0, 1, 1, 0, 1]
    assert trim_bench.bits(24) == [1, 1, 0, 0, 0]


def test_logic_follows_the_supply_and_steps():
    supply = [(0.0, 0.0), (10e-6, 1.2)]
    points = trim_bench.logic_points(supply, [(0.0, 1), (200e-6, 0)])
    assert points == [(0.0, 0.0), (10e-6, 1.2), (200e-6, 1.2), (201e-6, 0.0)]


# ============================================================================
# Command
# ============================================================================

def test_missing_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_rejected_part_fails(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_CORNER", "tt_027C_1v20"), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_RES", "typ"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, value)
    readings = {8: 1.2e-6, 24: 0.8e-6}
    monkeypatch.setattr(trim_bench.Bench, "read", lambda self, code: readings.get(code, 0.9e-6))
    assert trim_bench.main(["core"]) == 1
    captured = capsys.readouterr()
    assert "rejected" in captured.err
    assert "itest_retry_ua = 0.9" in captured.out
    assert "code =" not in captured.out.replace("_code =", "")
