# ----------------------------------------------------------------------------
# test_trim.py    production trim procedure and its command line
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from railbuffer import trim

CASES = Path(__file__).parent / "cases"
TRIM_CASES = sorted(CASES.glob("trim_*.txt"))


def expectation(path):
    for line in path.read_text().splitlines():
        if line.startswith("# expect:"):
            status, _, message = line.removeprefix("# expect:").strip().partition(" ")
            return int(status), message
    raise AssertionError(f"{path.name} has no expect line")


def part(resistor_volts, unit_ohms, ratio=10.0):
    """itest of a part whose reference follows Iref = V_R / ((47 + code) R_unit)."""
    return lambda code: ratio * resistor_volts / ((47 + code) * unit_ohms)


# ============================================================================
# Command line, one case file each
# ============================================================================

def test_case_files_present():
    assert len(TRIM_CASES) >= 14


@pytest.mark.parametrize("path", TRIM_CASES, ids=lambda path: path.stem)
def test_command_line(path, capsys):
    status, message = expectation(path)
    assert trim.main([str(path)]) == status
    captured = capsys.readouterr()
    if message == "error":
        assert captured.out == ""
        assert captured.err.startswith("error: ")
    else:
        assert captured.err == ""
        assert captured.out.strip().startswith(message)
        if not message.startswith("reject"):
            assert captured.out.strip() == message


def test_missing_file(capsys):
    assert trim.main([str(CASES / "no_such_readings.txt")]) == trim.INPUT_ERROR
    assert capsys.readouterr().err.startswith("error: ")


# ============================================================================
# Procedure, with a part's own law as the tester
# ============================================================================

def test_known_spread():
    result = trim.trim_part(part(44.496e-3, 8280))
    assert (result.code, result.accepted) == (7, True)
    assert [step for step, _, _ in result.readings] == ["fit", "fit", "verify"]


def test_fit_code_either_order():
    readings = [(8, 0.977075e-6), (24, 0.756889e-6)]
    assert trim.fit_code(readings) == 7
    assert trim.fit_code(readings[::-1]) == 7


def test_fit_codes_swapped_fail():
    with pytest.raises(trim.TrimError):
        trim.fit_code([(8, 0.756889e-6), (24, 0.977075e-6)])


def test_fit_code_reading_fresh():
    codes = []

    def read(code):
        codes.append(code)
        return part(55 * 7850 * 1e-7, 7850)(code)

    result = trim.trim_part(read)
    assert (result.code, result.accepted) == (8, True)
    assert codes == [8, 24, 8]


def test_code_33_fails():
    with pytest.raises(trim.TrimError, match="outside"):
        trim.trim_part(part(49.08e-3, 6120))


def test_retry_toward_target():
    readings = {8: 1.090909e-6, 24: 0.845070e-6, 13: 1.015e-6, 14: 0.996e-6}
    result = trim.trim_part(readings.__getitem__)
    assert (result.code, result.accepted) == (14, True)

    readings.update({13: 0.985e-6, 12: 1.005e-6})
    del readings[14]
    result = trim.trim_part(readings.__getitem__)
    assert (result.code, result.accepted) == (12, True)


def test_double_miss_rejected():
    readings = {8: 1.090909e-6, 24: 0.845070e-6, 13: 1.015e-6, 14: 1.012e-6}
    result = trim.trim_part(readings.__getitem__)
    assert (result.code, result.accepted) == (None, False)
    assert [code for _, code, _ in result.readings] == [8, 24, 13, 14]


def test_verification_band():
    assert trim.verify(1.0099e-6)
    assert trim.verify(0.9901e-6)
    assert not trim.verify(1.0101e-6)
    assert not trim.verify(0.9899e-6)


@pytest.mark.parametrize("reading", [None, "1e-6", float("nan"), 0.0, -1e-6])
def test_bad_reading_fails(reading):
    with pytest.raises(trim.TrimError):
        trim.trim_part(lambda code: reading)


def test_retry_code_at_the_end_fails():
    with pytest.raises(trim.TrimError):
        trim.retry_code(31, 1.02e-6)
    with pytest.raises(trim.TrimError):
        trim.retry_code(0, 0.98e-6)
