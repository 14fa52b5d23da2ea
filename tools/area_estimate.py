#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area_estimate.py    area of the schematic blocks from device area
# ----------------------------------------------------------------------------
"""Estimate each schematic block's area from its devices' drawn area.

The drawn cells' areas over their own device area give a packing factor,
and each schematic block's device area times that factor is its estimate.
Usage: area_estimate.py DRAWN_CELL=AREA_UM2 ... (the sign-off run's areas).
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ["rb_compressor", "rb_first_stage", "rb_output_stage"]
COMPRESSORS = 2

SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


def device_area(text):
    """Summed W x L of every MOSFET, resistor and MiM capacitor line, in um2."""
    total = 0.0
    for line in text.splitlines():
        line = line.split("$", 1)[0]
        if not line.lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        sizes = dict(SIZE.findall(line))
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"device without w and l: {line.strip()}")
        total += float(sizes["w"]) * float(sizes["l"])
    return total


def packing_factor(drawn):
    """Drawn area over device area, averaged over the drawn cells."""
    if not drawn:
        raise ValueError("no drawn cell given")
    ratios = [area / device_area((ROOT / "spice" / f"{cell}.spice").read_text())
              for cell, area in drawn.items()]
    return sum(ratios) / len(ratios)


def main(argv):
    drawn = {}
    for argument in argv:
        cell, _, area = argument.partition("=")
        drawn[cell] = float(area)
    factor = packing_factor(drawn)
    print(f"packing_factor = {factor:.2f}")
    total = sum(drawn.values())
    for cell in SCHEMATIC:
        estimate = factor * device_area((ROOT / "spice" / f"{cell}.spice").read_text())
        count = COMPRESSORS if cell == "rb_compressor" else 1
        total += count * estimate
        print(f"{cell}_area_um2 = {estimate:.0f}  (estimate, {count} in the macro)")
    print(f"macro_area_um2 = {total:.0f}  (drawn cells plus estimates)")


if __name__ == "__main__":
    main(sys.argv[1:])
