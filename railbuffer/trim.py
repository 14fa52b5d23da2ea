# ----------------------------------------------------------------------------
# trim.py    production trim of the 100 nA reference
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field

TARGET_A = 1.000e-6        # itest at 0.6 V, ten times 100 nA
FIT_CODES = (8, 24)
TOLERANCE = 0.01           # verification band, relative
CODE_MIN = 0
CODE_MAX = 31

NEXT_STEP = 0
ACCEPTED = 0
REJECTED = 1
INPUT_ERROR = 2


class TrimError(ValueError):
    """A reading or a code that stops the procedure with no code."""


@dataclass
class TrimResult:
    code: int | None
    accepted: bool
    readings: list = field(default_factory=list)


# ============================================================================
# Steps
# ============================================================================

def check_code(code, what="code"):
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"{what} {code} is outside {CODE_MIN} to {CODE_MAX}")
    return code


def check_reading(code, amps):
    if isinstance(amps, bool) or not isinstance(amps, (int, float)):
        raise TrimError(f"reading at code {code} is not a number: {amps!r}")
    if not math.isfinite(amps) or amps <= 0:
        raise TrimError(f"reading at code {code} must be a positive current, got {amps!r}")
    return float(amps)


def fit_code(readings):
    """Code for TARGET_A from one reading at each fit code, with 1/I linear in code."""
    currents = {}
    for code, amps in readings:
        if code not in FIT_CODES:
            raise TrimError(f"the fit reads codes {FIT_CODES[0]} and {FIT_CODES[1]}, not {code}")
        if code in currents:
            raise TrimError(f"two readings at code {code} in the fit")
        currents[code] = check_reading(code, amps)
    for code in FIT_CODES:
        if code not in currents:
            raise TrimError(f"missing reading at code {code} in the fit")

    low, high = FIT_CODES
    slope = (1 / currents[high] - 1 / currents[low]) / (high - low)
    if slope <= 0:
        raise TrimError(f"itest does not fall from code {low} to code {high}; "
                        f"read {currents[low]:.4g} A and {currents[high]:.4g} A")
    exact = low + (1 / TARGET_A - 1 / currents[low]) / slope
    return check_code(int(math.floor(exact + 0.5)), "computed code")


def verify(amps):
    """True when a reading lies within TOLERANCE of TARGET_A."""
    return abs(amps / TARGET_A - 1) <= TOLERANCE


def retry_code(code, amps):
    """The next code toward TARGET_A. More resistance gives less current."""
    step = 1 if amps > TARGET_A else -1
    return check_code(code + step, "retry code")


def trim_part(read):
    """Run fit, verification and one retry, with READ(code) giving itest in amperes."""
    result = TrimResult(code=None, accepted=False)

    fit = []
    for code in FIT_CODES:
        amps = check_reading(code, read(code))
        fit.append((code, amps))
        result.readings.append(("fit", code, amps))
    code = fit_code(fit)

    amps = check_reading(code, read(code))
    result.readings.append(("verify", code, amps))
    if verify(amps):
        result.code, result.accepted = code, True
        return result

    code = retry_code(code, amps)
    amps = check_reading(code, read(code))
    result.readings.append(("retry", code, amps))
    if verify(amps):
        result.code, result.accepted = code, True
    return result


# ============================================================================
# Tester's command line
# ============================================================================

def parse_line(text, number):
    fields = text.split()
    if len(fields) == 1:
        raise TrimError(f"line {number}: missing reading for code {fields[0]}")
    if len(fields) != 2:
        raise TrimError(f"line {number}: expected a code and a current, got '{text}'")
    try:
        code = int(fields[0])
    except ValueError:
        raise TrimError(f"line {number}: code '{fields[0]}' is not a whole number") from None
    check_code(code, f"line {number}: code")
    try:
        amps = float(fields[1])
    except ValueError:
        raise TrimError(f"line {number}: reading '{fields[1]}' is not a number") from None
    return code, check_reading(code, amps)


def next_step(readings):
    """The tester's next instruction and exit status for the readings taken so far."""
    if len(readings) < len(FIT_CODES):
        taken = {code for code, _ in readings}
        if len(taken) < len(readings) or not taken <= set(FIT_CODES):
            fit_code(readings)
        wanted = " and ".join(str(code) for code in FIT_CODES if code not in taken)
        return f"next: read itest at code {wanted}", NEXT_STEP

    code = fit_code(readings[:2])
    if len(readings) == 2:
        return f"next: program code {code} and read itest", NEXT_STEP

    taken, amps = readings[2]
    if taken != code:
        raise TrimError(f"missing reading at code {code} for the verification (got code {taken})")
    if verify(amps):
        if len(readings) > 3:
            raise TrimError(f"code {code} was accepted, and further readings follow")
        return f"code {code}", ACCEPTED

    code = retry_code(code, amps)
    if len(readings) == 3:
        return f"next: program code {code} and read itest", NEXT_STEP
    taken, amps = readings[3]
    if taken != code:
        raise TrimError(f"missing reading at code {code} for the retry (got code {taken})")
    if len(readings) > 4:
        raise TrimError("more than four readings")
    if verify(amps):
        return f"code {code}", ACCEPTED
    return f"reject: {amps:.4g} A at code {code} after the retry", REJECTED


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) > 1:
            raise TrimError("usage: python -m railbuffer.trim [READINGS_FILE]")
        if argv:
            with open(argv[0]) as handle:
                text = handle.read()
        else:
            text = sys.stdin.read()

        readings = []
        for number, line in enumerate(text.splitlines(), start=1):
            line = line.split("#", 1)[0].strip()
            if line:
                readings.append(parse_line(line, number))
        message, status = next_step(readings)
    except (TrimError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return INPUT_ERROR
    print(message)
    return status


if __name__ == "__main__":
    sys.exit(main())
