#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_rows.py    types out the repeated rows of three netlists
# ----------------------------------------------------------------------------
"""Rewrites the marked row groups of rb_reference, rb_mirror_tree and rb_output_stage.

Each group sits between a line '* rows typed out by tools/netlist_rows.py: NAME'
and a line '* end of typed rows'. Everything else in the files is hand-written.
Run with --check to compare without writing.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "* rows typed out by tools/netlist_rows.py: "
END = "* end of typed rows"

# ============================================================================
# Trimmed resistor of rb_reference
# ============================================================================

UNIT = "sky130_fd_pr__res_xhigh_po w=0.69 l=2.02"
FIXED_UNITS = 55
SEGMENTS = [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]


def resistor_string():
    """R0 from nr to nt4, then segment k from ntk to nt(k-1), the last to vss."""
    lines = [f"* R0, {FIXED_UNITS} units"]
    nodes = ["nr"] + [f"r0_{i:02d}" for i in range(1, FIXED_UNITS)] + ["nt4"]
    for i in range(FIXED_UNITS):
        lines.append(f"xr0_{i + 1:02d} {nodes[i]:<8} {nodes[i + 1]:<8} vss {UNIT}")
    for bit, units in SEGMENTS:
        end = f"nt{bit - 1}" if bit > 0 else "vss"
        nodes = [f"nt{bit}"] + [f"seg{bit}_{i:02d}" for i in range(1, units)] + [end]
        lines.append("")
        lines.append(f"* Segment {bit}, {units} unit{'s' if units > 1 else ''}")
        for i in range(units):
            lines.append(f"xseg{bit}_{i + 1:02d} {nodes[i]:<8} {nodes[i + 1]:<8} vss {UNIT}")
    return lines


# ============================================================================
# Test mirror of rb_mirror_tree
# ============================================================================

TEST_UNITS = 10
NFET_UNIT = "sky130_fd_pr__nfet_01v8     w=4    l=20   ad=1.16 as=1.16 pd=8.58 ps=8.58"


def test_mirror_units():
    """Ten two-device units in parallel on nt, each like the input unit."""
    lines = []
    for i in range(TEST_UNITS):
        lines.append(f"xt{i}_1    {f't{i}_m':<10} iref     vss      vss  {NFET_UNIT}")
        lines.append(f"xt{i}_2    {'nt':<10} iref     {f't{i}_m':<8} vss  {NFET_UNIT}")
    return lines


# ============================================================================
# Sink load of rb_output_stage
# ============================================================================

SINK_UNITS = 18
SINK_UNIT = "sky130_fd_pr__nfet_01v8      w=10   l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58"


def sink_units():
    """Eighteen copies of the bias diode xmd in parallel on out."""
    return [f"{f'xms{i + 1}':<6}out    bias_n vss    vss    {SINK_UNIT}" for i in range(SINK_UNITS)]


GROUPS = {
    "resistor_string": ("spice/rb_reference.spice", resistor_string),
    "test_mirror_units": ("spice/rb_mirror_tree.spice", test_mirror_units),
    "sink_units": ("spice/rb_output_stage.spice", sink_units),
}

# ============================================================================
# Rewrite
# ============================================================================


def rewrite(text, name, rows):
    lines = text.split("\n")
    try:
        start = lines.index(BEGIN + name)
    except ValueError:
        raise SystemExit(f"marker for {name} not found")
    stop = lines.index(END, start)
    return "\n".join(lines[: start + 1] + rows + lines[stop:])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="report stale files, write nothing")
    args = parser.parse_args()

    texts = {}
    for name, (path, make) in GROUPS.items():
        text = texts.get(path) or (ROOT / path).read_text()
        texts[path] = rewrite(text, name, make())

    stale = [path for path, text in texts.items() if (ROOT / path).read_text() != text]
    if args.check:
        for path in stale:
            print(f"{path}: typed rows differ from tools/netlist_rows.py")
        return 1 if stale else 0
    for path in stale:
        (ROOT / path).write_text(texts[path])
        print(f"rewrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
