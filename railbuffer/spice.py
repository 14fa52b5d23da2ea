# ----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TOP_LEVEL = Path("spice/railbuffer.spice")

# The reference's resistor top sits near 45 mV. Far above it, the run has
# landed on a false operating point of the res_xhigh_po string.
RESISTOR_TOP_MAX = 0.2

# Lines of an ngspice log that void a run. Warnings are left alone.
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small|"
                           r"simulation\(s\) aborted|no such vector", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """A run that failed or left a missing or unreadable result."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    seed: int
    dir: Path
    header: Path
    netlist: Path

    @classmethod
    def from_env(cls, env=None):
        """The corner that signoff passes to a command bench."""
        env = os.environ if env is None else env
        try:
            seed_text = env.get("SIGNOFF_SEED", "") or "0"
            return cls(name=env["SIGNOFF_CORNER"],
                       process=env["SIGNOFF_PROCESS"],
                       vdd=float(env["SIGNOFF_VDD"]),
                       temp=float(env["SIGNOFF_TEMP"]),
                       res=env.get("SIGNOFF_RES", "typ"),
                       cap=env.get("SIGNOFF_CAP", "typ"),
                       seed=int(seed_text),
                       dir=Path(env["SIGNOFF_DIR"]),
                       header=Path(env["SIGNOFF_HEADER"]),
                       netlist=Path(env["SIGNOFF_NETLIST"]))
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing.args[0]} is not set") from None
        except ValueError as garbled:
            raise SimulationError(f"unreadable signoff variable: {garbled}") from None


# ============================================================================
# One ngspice run
# ============================================================================

def simulate(corner, name, body, include_top=False):
    """Write corner.dir/NAME.sp around BODY, run it, and return the log text."""
    lines = [f"* {name}",
             f".include {corner.header.resolve()}",
             f".include {corner.netlist.resolve()}"]
    if include_top:
        lines.append(f".include {TOP_LEVEL.resolve()}")
    text = "\n".join(lines) + "\n" + body.strip() + "\n"

    # One thread a run, set ahead of everything else in the control block
    if ".control" not in text:
        raise SimulationError(f"{name}: the deck has no .control block")
    text = text.replace(".control", ".control\nset num_threads=1", 1)
    if not text.rstrip().endswith(".end"):
        text += ".end\n"

    deck = corner.dir / f"{name}.sp"
    log_path = corner.dir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    found = ERROR_PATTERN.search(log)
    if found:
        raise SimulationError(f"{name}: '{found.group(0).strip()}' in {log_path}")
    return log


# ============================================================================
# Results
# ============================================================================

def read_table(path):
    """All columns of a wrdata file, raising on a missing, empty or NaN file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"{path} is not a table of numbers: {garbled}") from None
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds NaN or infinite values")
    return data


def printed(log, name):
    """The last value printed as NAME = number in a log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE)
    found = pattern.findall(log)
    if not found:
        raise SimulationError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {found[-1]}")
    return value
