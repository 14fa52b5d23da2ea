#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet plots from single-bench runs
# ----------------------------------------------------------------------------
"""Draw the datasheet's PNG plots from the runs that `make datasheet` makes.

Each run is `signoff sim signoff/railbuffer.toml BENCH --corner CORNER --out
build/datasheet/BENCH-CORNER`. The plots are generated files.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet"
CORNERS = ["tt_027C_1v20", "ss_000C_1v20", "ff_070C_1v40", "sf_000C_1v20", "fs_070C_1v20"]
TYPICAL = "tt_027C_1v20"


# ============================================================================
# Run files
# ============================================================================

def run_folder(bench, corner, point=""):
    folder = RUNS / f"{bench}-{corner}" / "spec" / bench / f"{corner}{point}"
    if not folder.is_dir():
        sys.exit(f"plots: missing run folder {folder}")
    return folder


def read_columns(path, count, pairs=True):
    """Value columns of a wrdata file of COUNT vectors (x, y pairs) or a plain table."""
    if not path.is_file():
        sys.exit(f"plots: missing run file {path}")
    data = np.loadtxt(path, ndmin=2)
    width = 2 * count if pairs else count
    if data.shape[1] != width or data.shape[0] < 10:
        sys.exit(f"plots: {path} holds {data.shape} values, expected {width} columns")
    if not pairs:
        return [data[:, index] for index in range(count)]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_figure(log, name):
    """A figure printed as 'name = value' in a bench log."""
    for line in log.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    sys.exit(f"plots: {name} is not in {log}")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


# ============================================================================
# Compressor transfer at the five corners
# ============================================================================

def plot_transfer():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index, corner in enumerate(CORNERS):
        folder = run_folder("compress", corner)
        time, (vin, vcp, _cm, _itail) = read_columns(folder / "transfer.txt", 4)
        ramp = (time >= 10e-6) & (time <= 610e-6)
        colour = f"C{index}"
        axes.plot(vin[ramp], vcp[ramp], colour, label=corner)
        top = read_figure(folder / "run.log", "window_high_v")
        axes.axhline(top, color=colour, linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("compressor output (V)")
    axes.set_title("Compressor transfer, window top dashed (bias core extracted)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "compressor_transfer.png")


# ============================================================================
# Loop gain and phase at typical
# ============================================================================

def plot_loop():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for cm_frac in ["0.0", "0.5", "1.0"]:
        folder = run_folder("loop", TYPICAL, f"_cm_frac_{cm_frac}")
        frequency, (mag, phase_deg) = read_columns(folder / "bode.txt", 2)
        magnitude.semilogx(frequency, mag, label=f"cm_frac {cm_frac}")
        phase.semilogx(frequency, phase_deg)
    magnitude.axhline(0, color="k", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"Loop gain at {TYPICAL}, 20 pF (bias core extracted)")
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain.png")


# ============================================================================
# Follower error, model against transistors
# ============================================================================

def plot_follow():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index, corner in enumerate(CORNERS):
        folder = run_folder("model", corner)
        vin, transistors = read_columns(folder / "follower_transistors.txt", 2, pairs=False)
        vin_model, model = read_columns(folder / "follower_model.txt", 2, pairs=False)
        colour = f"C{index}"
        axes.plot(vin, transistors * 1e3, colour, label=corner)
        axes.plot(vin_model, model * 1e3, colour, linestyle="--", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("follower error (mV)")
    axes.set_title("Follower error, transistors solid, model dashed")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "follower_error.png")


# ============================================================================
# Trimmed reference over 1000 model parts
# ============================================================================

def plot_trim():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    bins = np.linspace(-4, 4, 81)
    for index, corner in enumerate(CORNERS):
        folder = run_folder("model", corner)
        _code, outcome, error_low, error_high = read_columns(folder / "trim_parts.txt", 4, pairs=False)
        accepted = outcome == 0
        worst = 100 * np.where(np.abs(error_low) > np.abs(error_high), error_low, error_high)[accepted]
        axes.hist(np.clip(worst, -4, 4), bins=bins, histtype="step", color=f"C{index}", label=corner)
    for limit in (-3, 3):
        axes.axvline(limit, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trimmed Iref error, worse of 1.2 and 1.4 V (%)")
    axes.set_ylabel("parts of 1000")
    axes.set_title("Trimmed reference, 1000 parts a corner (model)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "trim_histogram.png")


# ============================================================================
# Start-up after a 10 us ramp
# ============================================================================

def plot_startup():
    figure, (supply, current) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for index, corner in enumerate(CORNERS):
        folder = run_folder("startup", corner)
        time, (vdd, iref, _worst) = read_columns(folder / "startup_wave.txt", 3)
        colour = f"C{index}"
        supply.plot(time * 1e6, vdd, colour, label=corner)
        current.plot(time * 1e6, iref * 1e9, colour)
    supply.set_ylabel("vdd (V)")
    supply.set_title("Start-up after a 10 us ramp, code 13 (bias core extracted)")
    supply.legend(fontsize=8)
    current.set_ylabel("Iref (nA)")
    current.set_xlabel("time (us)")
    current.set_ylim(0, 180)
    for axes in (supply, current):
        axes.grid(True, linewidth=0.3)
    save(figure, "startup.png")


def main():
    plot_transfer()
    plot_loop()
    plot_follow()
    plot_trim()
    plot_startup()


if __name__ == "__main__":
    main()
