#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet plots from the compress and loop benches
# ----------------------------------------------------------------------------
"""Draw the datasheet's PNG plots from the single-bench runs of `make plots`.

The runs are `signoff sim signoff/railbuffer.toml compress --corner C` at the
three corners, each copied to build/compress-C because every run empties its
folder, and `signoff sim signoff/railbuffer.toml loop --corner tt_027C_1v20`,
all on the schematic. Each plot is a generated file.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
CORNERS = ["tt_027C_1v20", "ss_000C_1v20", "ff_070C_1v40"]


# ============================================================================
# Run files
# ============================================================================

def read_columns(path, count):
    """Return the value columns of an ngspice wrdata file of count vectors."""
    if not path.is_file():
        sys.exit(f"plots: missing run file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        sys.exit(f"plots: {path} holds {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_figure(log, name):
    """Return a figure printed as 'name = value' in a bench log."""
    for line in log.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    sys.exit(f"plots: {name} is not in {log}")


# ============================================================================
# Compressor transfer
# ============================================================================

def plot_transfer(out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        folder = ROOT / "build" / f"compress-{corner}"
        time, (vin, vcp, _cm, _itail) = read_columns(folder / "transfer.txt", 4)
        ramp = (time >= 10e-6) & (time <= 610e-6)
        axes.plot(vin[ramp], vcp[ramp], colour, label=corner)
        top = read_figure(folder / "run.log", "window_high_v")
        axes.axhline(top, color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("compressor output (V)")
    axes.set_title("Compressor transfer, window top dashed (schematic)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ============================================================================
# Loop gain
# ============================================================================

def plot_loop(out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for cm_frac in ["0.0", "0.5", "1.0"]:
        folder = RUNS / "railbuffer.sim.loop" / "spec" / "loop" / f"tt_027C_1v20_cm_frac_{cm_frac}"
        frequency, (mag, phase_deg) = read_columns(folder / "bode.txt", 2)
        magnitude.semilogx(frequency, mag, label=f"cm_frac {cm_frac}")
        phase.semilogx(frequency, phase_deg)
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gain at tt_027C_1v20, 20 pF (schematic)")
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    plot_transfer(ROOT / "doc" / "compressor_transfer.png")
    plot_loop(ROOT / "doc" / "loop_gain.png")


if __name__ == "__main__":
    main()
