#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_core.py    layout of rb_reference and rb_mirror_tree
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

# ============================================================================
# Layers and rules
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "urpm": (79, 20),
    "polyres": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}

GRID  = 0.005
SD    = 0.29   # source or drain strip, one licon row
SPACE = 0.8    # between diffusions of one row
WIRE  = 0.32   # tracks, stubs and verticals
STEP  = 0.6    # track pitch
PAD   = 0.33   # diffusion edge to the centre of a gate contact
CLEAR = 0.7    # diffusion to the inner edge of a tap

# res_xhigh_po unit; the poly runs HEAD beyond the body at each end
RES_W, RES_L, RES_PITCH, HEAD = 0.69, 2.02, 1.0, 2.16


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    return (x0, y0, x1, y1)


def text(cell, layer, name, x, y):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=kind))


def cuts(cell, layer, x0, y0, x1, y1):
    size, space = CUTS[layer]
    nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
    left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def strap(cell, x0, y0, x1, y1):
    """mcons and met1 over an li box; returns the met1 box."""
    if x1 - x0 > y1 - y0:
        cuts(cell, "mcon", x0 + 0.06, y0, x1 - 0.06, y1)
        return box(cell, "met1", x0, y0 - 0.045, x1, y1 + 0.045)
    cuts(cell, "mcon", x0, y0 + 0.06, x1, y1 - 0.06)
    return box(cell, "met1", x0 - 0.045, y0, x1 + 0.045, y1)


def via(cell, x0, y0, x1, y1):
    """via1 with its met1 and met2 pads over a box at least 0.32 by 0.26."""
    if x1 - x0 >= y1 - y0:
        cuts(cell, "via", x0 + 0.085, y0 + 0.055, x1 - 0.085, y1 - 0.055)
    else:
        cuts(cell, "via", x0 + 0.055, y0 + 0.085, x1 - 0.055, y1 - 0.085)
    box(cell, "met1", x0, y0, x1, y1)
    box(cell, "met2", x0, y0, x1, y1)


# ============================================================================
# Devices
# ============================================================================

def row(cell, lefts, widths, y, l, lvt=False, pads=("left",), contacts=None):
    """Diffusions under horizontal gates; l is one length or a list, bottom gate first.

    Returns the met1 strips of every diffusion (bottom to top, None where a strip has no
    contacts), the met1 strap of each gate pad, and the top edge. contacts lists which
    source or drain regions get licons.
    """
    lengths = l if isinstance(l, list) else [l]
    top = y + SD * (len(lengths) + 1) + sum(lengths)
    contacts = contacts or [True] * (len(lengths) + 1)
    strips = []
    for left, w in zip(lefts, widths):
        box(cell, "diff", left, y, left + w, top)
        column = []
        for k, contacted in enumerate(contacts):
            cy = y + k * SD + sum(lengths[:k]) + SD / 2
            if not contacted:
                column.append(None)
                continue
            n = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
            span = n * 0.34 - 0.17
            x0 = snap(left + (w - span) / 2)
            cuts(cell, "licon", x0, cy - 0.085, x0 + span, cy + 0.085)
            box(cell, "li", x0 - 0.08, cy - 0.085, x0 + span + 0.08, cy + 0.085)
            column.append(strap(cell, x0 - 0.08, cy - 0.085, x0 + span + 0.08, cy + 0.085))
        strips.append(tuple(column))
    first, last = lefts[0], lefts[-1] + widths[-1]
    reach_left = PAD + 0.165 if "left" in pads else 0.13
    reach_right = PAD + 0.165 if "right" in pads else 0.13
    gate_pads = []
    for k, length in enumerate(lengths):
        g0 = y + (k + 1) * SD + sum(lengths[:k])
        g1 = g0 + length
        box(cell, "poly", first - reach_left, g0, last + reach_right, g1)
        straps = {}
        for side in pads:
            px = first - PAD if side == "left" else last + PAD
            box(cell, "poly", px - 0.165, g0, px + 0.165, g1)
            cuts(cell, "licon", px - 0.085, g0 + 0.08, px + 0.085, g1 - 0.08)
            box(cell, "li", px - 0.085, g0, px + 0.085, g1)
            straps[side] = strap(cell, px - 0.085, g0, px + 0.085, g1)
        gate_pads.append(straps)
    # one NPC over the pads of every gate, since pads of stacked gates sit closer than its spacing
    for side in pads:
        px = first - PAD if side == "left" else last + PAD
        box(cell, "npc", px - 0.185, y + SD - 0.02, px + 0.185, top - SD + 0.02)
    if lvt:
        box(cell, "lvtn", first - reach_left - 0.18, y - 0.18, last + reach_right + 0.18, top + 0.18)
    return {"strips": strips, "pads": gate_pads[0], "gate_pads": gate_pads, "top": top}


def chain(cell, x, y, w, l, nets, last=0.6):
    """Switches in series on one diffusion, vertical gates with their pads below.

    nets name the source and drain columns from left to right. Returns the met1 strip of each
    column and the met1 strap of each gate pad.
    """
    widths = [SD] * (len(nets) - 1) + [last]
    right = x + sum(widths) + l * (len(nets) - 1)
    box(cell, "diff", x, y, right, y + w)
    columns, pads = [], []
    left = x
    for k, net in enumerate(nets):
        cx = left + widths[k] - SD / 2 if k == len(nets) - 1 else left + SD / 2
        cuts(cell, "licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        box(cell, "li", cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
        columns.append(strap(cell, cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02))
        left += widths[k]
        if k < len(nets) - 1:
            box(cell, "poly", left, y - PAD - 0.165, left + l, y + w + 0.13)
            box(cell, "licon", left + l / 2 - 0.085, y - PAD - 0.085, left + l / 2 + 0.085, y - PAD + 0.085)
            box(cell, "li", left, y - PAD - 0.085, left + l, y - PAD + 0.085)
            pads.append(strap(cell, left, y - PAD - 0.085, left + l, y - PAD + 0.085))
            left += l
    box(cell, "npc", x + SD + l / 2 - 0.185, y - PAD - 0.185, right - widths[-1] - l / 2 + 0.185, y - PAD + 0.185)
    return columns, pads


def lefts_of(x, widths, space=SPACE):
    out = []
    for w in widths:
        out.append(x)
        x += w + space
    return out


def ring(cell, x0, y0, x1, y1, kind, metal=("bottom", "top", "right")):
    """Tap ring 0.34 wide round the box, li all round, met1 on the sides named."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = {
        "bottom": (x0 - 0.34, y0 - 0.34, x1 + 0.34, y0),
        "top": (x0 - 0.34, y1, x1 + 0.34, y1 + 0.34),
        "left": (x0 - 0.34, y0, x0, y1),
        "right": (x1, y0, x1 + 0.34, y1),
    }
    for name, (sx0, sy0, sx1, sy1) in sides.items():
        box(cell, "tap", sx0, sy0, sx1, sy1)
        box(cell, "li", sx0, sy0, sx1, sy1)
        box(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        if name in ("bottom", "top"):
            cuts(cell, "licon", sx0 + 0.12, sy0 + 0.085, sx1 - 0.12, sy1 - 0.085)
        else:
            cuts(cell, "licon", sx0 + 0.085, sy0 + 0.3, sx1 - 0.085, sy1 - 0.3)
        if name in metal:
            box(cell, "met1", sx0, sy0, sx1, sy1)
            if name in ("bottom", "top"):
                cuts(cell, "mcon", sx0 + 0.12, sy0 + 0.085, sx1 - 0.12, sy1 - 0.085)
            else:
                cuts(cell, "mcon", sx0 + 0.085, sy0 + 0.3, sx1 - 0.085, sy1 - 0.3)


def tap_strip(cell, x0, x1, y, kind, metal=False):
    """Tap across a ring's inside at y (0.34 tall), joined to the ring on li."""
    box(cell, "tap", x0, y, x1, y + 0.34)
    box(cell, "li", x0, y, x1, y + 0.34)
    cuts(cell, "licon", x0 + 0.2, y + 0.085, x1 - 0.2, y + 0.255)
    if metal:
        cuts(cell, "mcon", x0 + 0.2, y + 0.085, x1 - 0.2, y + 0.255)
        box(cell, "met1", x0, y, x1, y + 0.34)
    box(cell, "psdm" if kind == "p" else "nsdm", x0, y - 0.125, x1, y + 0.465)


def implant_fill(cell, layer, x0, y0, x1, y1, taps):
    """Implant over a ring's inside, in slabs between the tap strips at the given y."""
    bottom = y0 + 0.125
    for y in sorted(taps) + [None]:
        top = y1 - 0.125 if y is None else y - 0.125
        box(cell, layer, x0 + 0.125, bottom, x1 - 0.125, top)
        if y is not None:
            bottom = y + 0.465


def mim(cell, x, y, side=5.0):
    """cap_mim_m3_1 of side x side; returns the met2 pads of the top plate and of the bottom plate."""
    box(cell, "capm", x, y, x + side, y + side)
    box(cell, "met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 1.2)
    cuts(cell, "via3", x + 0.34, y + 0.34, x + side - 0.34, y + side - 0.34)
    box(cell, "met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    box(cell, "met4", x + side - 1.0, y + 0.2, x + side + 2.5, y + 1.2)
    cuts(cell, "via3", x + side + 1.75, y + 0.45, x + side + 2.35, y + 0.95)
    box(cell, "met3", x + side + 1.6, y + 0.2, x + side + 2.5, y + 1.2)
    top = (x + side + 1.6, y + 0.2, x + side + 2.5, y + 1.2)
    cuts(cell, "via2", top[0] + 0.15, top[1] + 0.15, top[2] - 0.15, top[3] - 0.15)
    box(cell, "met2", *top)
    bottom = (x + 0.3, y + side + 0.3, x + side - 0.3, y + side + 1.1)
    cuts(cell, "via2", bottom[0] + 0.2, bottom[1] + 0.2, bottom[2] - 0.2, bottom[3] - 0.2)
    box(cell, "met2", *bottom)
    return top, bottom


# ============================================================================
# Wiring
# ============================================================================

class Channel:
    """Horizontal met1 tracks between two rows; met2 stubs reach them from strips."""

    def __init__(self, cell, y, nets):
        self.cell = cell
        self.y = {net: snap(y + 0.45 + STEP * k) for k, net in enumerate(nets)}
        self.span = {}
        self.stubs = []
        self.top = y + 0.45 + STEP * len(nets) + 0.13

    def reach(self, net, x):
        lo, hi = self.span.get(net, (x, x + WIRE))
        self.span[net] = (min(lo, x), max(hi, x + WIRE))

    def free_x(self, strip, y0, y1):
        """A stub position on the strip clear of the stubs already placed."""
        x = strip[0] + 0.3 if strip[2] - strip[0] > 1.0 else strip[0]
        while x + WIRE <= strip[2] + 1e-9:
            if all(x + WIRE + 0.3 <= s[0] or s[2] + 0.3 <= x or y1 + 0.3 <= s[1] or s[3] + 0.3 <= y0
                   for s in self.stubs):
                return snap(x)
            x += 0.1
        raise RuntimeError(f"no room for a stub on the strip at {strip}")

    def stub(self, strip, net):
        """Joins a horizontal met1 strip to the net's track."""
        ty = self.y[net]
        y0, y1 = min(strip[1], ty), max(strip[3], ty + WIRE)
        x = self.free_x(strip, y0, y1)
        self.stubs.append((x, y0, x + WIRE, y1))
        via(self.cell, x, strip[1], x + WIRE, strip[3])
        via(self.cell, x, ty, x + WIRE, ty + WIRE)
        box(self.cell, "met2", x, y0, x + WIRE, y1)
        self.reach(net, x)

    def pad(self, pad, net):
        """Joins a vertical met1 pad strap to the net's track on met2."""
        cx, cy = centre(pad)
        ty = self.y[net]
        x = snap(cx - WIRE / 2)
        y0, y1 = min(cy - 0.16, ty), max(cy + 0.16, ty + WIRE)
        self.stubs.append((x, y0, x + WIRE, y1))
        via(self.cell, cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)
        via(self.cell, x, ty, x + WIRE, ty + WIRE)
        box(self.cell, "met2", x, y0, x + WIRE, y1)
        self.reach(net, x)

    def draw(self):
        for net, (lo, hi) in self.span.items():
            box(self.cell, "met1", lo, self.y[net], hi, self.y[net] + WIRE)


class Verticals:
    """met2 lines left of the blocks, one a net, reached by met1 at any height."""

    def __init__(self, cell, x, nets):
        self.cell = cell
        self.x = {net: snap(x - 0.7 * k - WIRE) for k, net in enumerate(nets)}
        self.span = {}

    def join(self, net, y, x_to):
        """met1 from the line at height y to x_to, with a via on the line."""
        x = self.x[net]
        box(self.cell, "met1", x, y, x_to, y + WIRE)
        via(self.cell, x, y, x + WIRE, y + WIRE)
        lo, hi = self.span.get(net, (y, y + WIRE))
        self.span[net] = (min(lo, y), max(hi, y + WIRE))

    def join_track(self, channel, net):
        lo, _ = channel.span[net]
        self.join(net, channel.y[net], lo)

    def draw(self):
        for net, (lo, hi) in self.span.items():
            box(self.cell, "met2", self.x[net], lo, self.x[net] + WIRE, hi)


def centre(strip):
    return ((strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2)


# ============================================================================
# rb_mirror_tree
# ============================================================================

# Units of two 4/20 nfets on iref. The first halves fill the lower row and the
# second halves the upper row in mirrored columns, so the input diode, every
# output and the ten test units share the array's centre.
TREE_UNITS = ["t0", "t1", "t2", "t3", "t4", "nb", "n0", "nm", "ncp", "ncn", "nfs", "t5", "t6", "t7", "t8", "t9"]
TREE_OUT   = {"n0": "n0", "nb": "vcp", "nm": "nm", "ncp": "ncp", "ncn": "ncn", "nfs": "nfs"}

# nfet cascodes on vcn: source, drain; xtc is four fingers of 10
CASCODES_N = [("n0", "iref"), ("nm", "pg"), ("ncp", "bias_cp_p"), ("ncn", "bias_cn_p"), ("nfs", "bias_fs_p")]

# pfet units of three 8/20 devices on pg, cascodes of two 8/1 fingers on vcp
PFET_UNITS = [("pm", "pg"), ("pcp", "bias_cp_n"), ("pcn", "bias_cn_n"), ("pfs", "bias_fs_n"), ("pos", "bias_os_n")]
PFET_PITCH = 17.6


def mirror_tree():
    cell = gdstk.Cell("rb_mirror_tree")
    columns = len(TREE_UNITS) + 2
    lefts = lefts_of(0.0, [4] * columns)
    right = lefts[-1] + 4
    inner_left = -PAD - 0.165 - CLEAR
    inner_right = right + PAD + 0.165 + CLEAR
    lines = Verticals(cell, inner_left - 0.34 - 0.18 - 0.5, ["iref", "pg", "vcp", "vcn", "sd", "sg"])

    # ------------------------------------------------------------------------
    # iref array
    # ------------------------------------------------------------------------

    lower = row(cell, lefts, [4] * columns, CLEAR, 20, pads=("left", "right"))
    mids = [f"{unit}_m" for unit in TREE_UNITS]
    channel_a = Channel(cell, lower["top"], mids)
    upper_y = channel_a.top + 0.45
    upper = row(cell, lefts, [4] * columns, upper_y, 20, pads=("left", "right"))
    outs = ["n0", "vcp", "nm", "ncp", "ncn", "nfs", "nt"]
    channel_b = Channel(cell, upper["top"], outs)
    taps = [snap((lower["top"] + upper_y) / 2 - 0.17)]

    for c, unit in enumerate(TREE_UNITS, start=1):
        mirror = columns - 1 - c
        channel_a.stub(lower["strips"][c][1], f"{unit}_m")
        channel_a.stub(upper["strips"][mirror][0], f"{unit}_m")
        channel_b.stub(upper["strips"][mirror][1], TREE_OUT.get(unit, "nt"))

    # sources of the first halves on a bus down to the ring
    first, last = lower["strips"][1][0], lower["strips"][-2][0]
    box(cell, "met1", first[0], first[1], last[2], first[3])
    for c in range(1, columns - 1):
        strip = lower["strips"][c][0]
        box(cell, "met1", strip[0] + 1, 0, strip[2] - 1, strip[3])

    # dummies: drain, gate and source all on iref through the end pads
    for c, side in ((0, "left"), (columns - 1, "right")):
        pads = [lower["pads"][side], upper["pads"][side]]
        ends = [lower["strips"][c][0], upper["strips"][c][1]]
        box(cell, "met1", pads[0][0], ends[0][1], pads[0][2], ends[1][3])
        for strip in lower["strips"][c] + upper["strips"][c]:
            box(cell, "met1", min(strip[0], pads[0][0]), strip[1], max(strip[2], pads[0][2]), strip[3])
    pad = lower["pads"]["left"]
    lines.join("iref", snap(centre(pad)[1] - WIRE / 2), pad[2])

    # ------------------------------------------------------------------------
    # nfet cascodes on vcn
    # ------------------------------------------------------------------------

    cascode_y = channel_b.top + 0.45
    taps.append(snap((upper["top"] + cascode_y) / 2 - 0.17))
    widths = [4] * len(CASCODES_N) + [10] * 4
    cascodes = row(cell, lefts_of(0.0, widths), widths, cascode_y, 1, lvt=True)
    channel_c = Channel(cell, cascodes["top"], ["iref", "pg", "ntx", "vcn", "sg", "sd"])
    for k, (source, drain) in enumerate(CASCODES_N):
        lo, hi = cascodes["strips"][k]
        channel_b.stub(lo, source)
        if drain in ("iref", "pg"):
            channel_c.stub(hi, drain)
        else:
            text(cell, "met1", drain, *centre(hi))
    fingers = cascodes["strips"][len(CASCODES_N):]
    for end, net in ((0, "nt"), (1, "ntx")):
        bar = box(cell, "met1", fingers[0][end][0], fingers[0][end][1], fingers[-1][end][2], fingers[0][end][3])
        (channel_b if net == "nt" else channel_c).stub(bar, net)
    pad = cascodes["pads"]["left"]
    lines.join("vcn", snap(centre(pad)[1] - WIRE / 2), pad[2])

    # ------------------------------------------------------------------------
    # test switch, vcn diode and start-up nfets
    # ------------------------------------------------------------------------

    misc_y = channel_c.top + 0.45
    misc = {}
    x = 0.0
    for name, w, l in (("xnv", 2, 4), ("xsn", 2, 2), ("xsl", 0.42, 1), ("xtsw", 4, 0.35)):
        misc[name] = row(cell, [x], [w], misc_y, l)
        x += w + 2 * (PAD + 0.165) + 2.0
    p_top = misc_y + SD + 4 + SD + CLEAR
    for name in ("xnv", "xsn", "xsl"):
        strip = misc[name]["strips"][0][1]
        box(cell, "met1", strip[0], strip[1], strip[2], p_top)
    pad = misc["xsl"]["pads"]["left"]
    box(cell, "met1", pad[0], pad[1], pad[2], p_top)
    channel_c.stub(misc["xnv"]["strips"][0][0], "vcn")
    channel_c.pad(misc["xnv"]["pads"]["left"], "vcn")
    channel_c.stub(misc["xsn"]["strips"][0][0], "sg")
    channel_c.pad(misc["xsn"]["pads"]["left"], "iref")
    channel_c.stub(misc["xsl"]["strips"][0][0], "sd")
    channel_c.stub(misc["xtsw"]["strips"][0][0], "ntx")
    text(cell, "met1", "itest", *centre(misc["xtsw"]["strips"][0][1]))
    text(cell, "met1", "test_en", *centre(misc["xtsw"]["pads"]["left"]))
    for net in ("iref", "pg", "vcn", "sg", "sd"):
        lines.join_track(channel_c, net)
    lines.join_track(channel_b, "vcp")
    for channel in (channel_a, channel_b, channel_c):
        channel.draw()

    ring(cell, inner_left, 0, inner_right, p_top, "p")
    for y in taps:
        tap_strip(cell, inner_left, inner_right, y, "p")
    implant_fill(cell, "nsdm", inner_left, 0, inner_right, p_top, taps)
    text(cell, "met1", "vss", inner_right + 0.17, p_top / 2)

    # ------------------------------------------------------------------------
    # pfet units and cascodes
    # ------------------------------------------------------------------------

    n_bottom = p_top + 0.34 + 0.13 + 0.3 + 0.18 + 0.34
    channel_d = Channel(cell, n_bottom, ["pg"])
    pc_y = channel_d.top + 0.45
    pc = row(cell, lefts_of(0.0, [8] * 10), [8] * 10, pc_y, 1, lvt=True)
    pad = pc["pads"]["left"]
    lines.join("vcp", snap(centre(pad)[1] - WIRE / 2), pad[2])
    unit_lefts = [PFET_PITCH * u + 4.4 for u in range(len(PFET_UNITS))]
    bars = []
    for u, (unit, drain) in enumerate(PFET_UNITS):
        a, b = pc["strips"][2 * u], pc["strips"][2 * u + 1]
        lo = box(cell, "met1", a[0][0], a[0][1], b[0][2], a[0][3])
        hi = box(cell, "met1", a[1][0], a[1][1], b[1][2], a[1][3])
        bars.append(hi)
        if drain == "pg":
            channel_d.stub(lo, "pg")
        else:
            text(cell, "met1", drain, *centre(lo))
    lines.join_track(channel_d, "pg")
    channel_d.draw()

    taps_n = []
    y = pc["top"]
    ranks = []
    for rank in range(3):
        taps_n.append(snap(y + CLEAR))
        y = y + 2 * CLEAR + 0.34
        ranks.append(row(cell, unit_lefts, [8] * len(PFET_UNITS), y, 20, lvt=True))
        y = ranks[-1]["top"]

    # ranks in series, straight up each unit's column
    for u in range(len(PFET_UNITS)):
        cx = unit_lefts[u] + 4
        below = bars[u]
        for rank in ranks:
            above = rank["strips"][u][0]
            box(cell, "met1", cx - 0.5, below[1], cx + 0.5, above[3])
            below = rank["strips"][u][1]
    pads = [rank["pads"]["left"] for rank in ranks]
    box(cell, "met1", pads[0][0], pads[0][1], pads[0][2], pads[-1][3])
    lines.join("pg", snap(centre(pads[0])[1] - WIRE / 2), pads[0][2])

    # vdd bus on the sources of the first rank
    top_strips = [rank_strip[1] for rank_strip in ranks[-1]["strips"]]
    n_right = max(inner_right, 10 * 8 + 9 * SPACE + 0.13 + CLEAR)
    box(cell, "met1", top_strips[0][0], top_strips[0][1], n_right, top_strips[0][3])

    # start-up and cascode-bias pfets
    channel_h = Channel(cell, ranks[-1]["top"], ["vcp", "vcn", "iref", "sd", "pg", "sg"])
    pm_y = channel_h.top + 0.45
    pfets = {}
    x = 0.0
    for name, widths, l, lvt in (("xpbv", [0.6, 0.6], 4, True), ("xsi", [1], 2, False),
                                 ("xsp", [0.42], 4, True), ("xspg", [1], 0.35, True)):
        pfets[name] = row(cell, lefts_of(x, widths), widths, pm_y, l, lvt=lvt)
        x += sum(widths) + SPACE * (len(widths) - 1) + 2 * (PAD + 0.165) + 2.4
    n_top = pm_y + SD + 4 + SD + CLEAR
    for name in ("xpbv", "xsi", "xsp"):
        for strip in pfets[name]["strips"]:
            box(cell, "met1", strip[1][0], strip[1][1], strip[1][2], n_top)
    channel_h.stub(pfets["xpbv"]["strips"][0][0], "vcp")
    channel_h.stub(pfets["xpbv"]["strips"][1][0], "vcn")
    channel_h.pad(pfets["xpbv"]["pads"]["left"], "vcp")
    channel_h.stub(pfets["xsi"]["strips"][0][0], "iref")
    channel_h.pad(pfets["xsi"]["pads"]["left"], "sd")
    channel_h.stub(pfets["xsp"]["strips"][0][0], "sd")
    channel_h.pad(pfets["xsp"]["pads"]["left"], "pg")
    channel_h.stub(pfets["xspg"]["strips"][0][0], "sg")
    channel_h.pad(pfets["xspg"]["pads"]["left"], "sd")
    hi = pfets["xspg"]["strips"][0][1]
    jog = box(cell, "met1", hi[0], hi[1], hi[2] + 1.4, hi[3])
    channel_h.stub((jog[2] - 1.0, jog[1], jog[2], jog[3]), "pg")
    for net in ("vcp", "vcn", "iref", "sd", "pg", "sg"):
        lines.join_track(channel_h, net)
    channel_h.draw()

    ring(cell, inner_left, n_bottom, n_right, n_top, "n")
    for y in taps_n:
        tap_strip(cell, inner_left, n_right, y, "n")
    implant_fill(cell, "psdm", inner_left, n_bottom, n_right, n_top, taps_n)
    box(cell, "nwell", inner_left - 0.52, n_bottom - 0.52, n_right + 0.52, n_top + 0.52)
    text(cell, "met1", "vdd", n_right + 0.17, (n_bottom + n_top) / 2)

    # ------------------------------------------------------------------------
    # start-up capacitor under the array, sd on top
    # ------------------------------------------------------------------------

    cap_x, cap_y = 10.0, -0.34 - 1.5 - 6.4
    top, bottom = mim(cell, cap_x, cap_y)
    via(cell, bottom[0], bottom[1], bottom[2], bottom[3])
    box(cell, "met1", bottom[0], bottom[1], bottom[2], -0.34)
    via(cell, top[0], top[1] + 0.3, top[0] + WIRE, top[1] + 0.3 + WIRE)
    lines.join("sd", top[1] + 0.3, top[0] + WIRE)
    lines.draw()
    text(cell, "met2", "iref", lines.x["iref"] + WIRE / 2, upper_y)
    return cell


# ============================================================================
# rb_reference
# ============================================================================

FIXED_UNITS = 55
SEGMENT_UNITS = 31
RES_UNITS = FIXED_UNITS + SEGMENT_UNITS
PAIR = ["D", "B", "B", "A", "B", "B", "D"]   # upper row; the lower row is its mirror
CASCODES = ["A", "A", "B", "B", "B", "B", "B", "B"]
SWITCH_NODES = ["nt4", "nt3", "nt2", "nt1", "nt0", "vss"]


def resistor_slots():
    """Slots of the trim segments, spread evenly through the row; R0 takes the rest."""
    segments = [round((i + 0.5) * RES_UNITS / SEGMENT_UNITS - 0.5) for i in range(SEGMENT_UNITS)]
    fixed = [k for k in range(RES_UNITS) if k not in segments]
    return fixed, segments


def resistor_nets():
    """Net of each unit end, as {slot: (bottom net, top net)}.

    R0 enters at the top of its first unit and ends at the bottom, so nt4 and
    every segment tap lie on the bottom side, next to the switches, and nr and
    the vss end lie on the top side.
    """
    fixed, segments = resistor_slots()

    # R0 turns at every unit, so an even count would leave nt4 on the top
    # side, away from the switches and its segment's tap.
    if len(fixed) % 2 == 0:
        raise SystemExit(f"R0 of {len(fixed)} units: the row needs an odd count")
    ends = {}
    nodes = ["nr"] + [f"r0_{i:02d}" for i in range(1, len(fixed))] + ["nt4"]
    for k, slot in enumerate(fixed):
        enter, leave = nodes[k], nodes[k + 1]
        ends[slot] = (leave, enter) if k % 2 == 0 else (enter, leave)
    nodes = ["nt4"]
    for bit, units in ((4, 16), (3, 8), (2, 4), (1, 2), (0, 1)):
        nodes += [f"seg{bit}_{i:02d}" for i in range(1, units)] + [f"nt{bit - 1}" if bit else "vss"]
    for k, slot in enumerate(segments):
        enter, leave = nodes[k], nodes[k + 1]
        ends[slot] = (enter, leave) if k % 2 == 0 else (leave, enter)
    return ends


def first_fit(spans):
    """Track index of each (net, lo, hi), first fit in order of lo."""
    tracks, index = [], {}
    for net, lo, hi in sorted(spans, key=lambda span: span[1]):
        for k, end in enumerate(tracks):
            if end + 0.9 < lo:
                tracks[k] = hi
                break
        else:
            k = len(tracks)
            tracks.append(hi)
        index[net] = k
    return index, len(tracks)


def reference():
    cell = gdstk.Cell("rb_reference")
    lines = Verticals(cell, -PAD - 0.165 - CLEAR - 0.34 - 0.5, ["nr", "na", "nb", "gn", "gp", "ns", "vdd"])
    inner_left = -PAD - 0.165 - CLEAR
    ends = resistor_nets()

    # ------------------------------------------------------------------------
    # trim inverters, an n-well island over their pfets
    # ------------------------------------------------------------------------

    switch_x = (RES_UNITS - 1) * RES_PITCH + RES_W + 1.0
    inv_x = [switch_x - 1.5 - 0.52 - CLEAR - 1.0 - 3.0 * (4 - k) for k in range(5)]
    inverters_n = [row(cell, [x], [0.42], CLEAR, 0.35) for x in inv_x]
    n_top = inverters_n[0]["top"]
    heights = [snap(n_top + 0.45 + STEP * k) for k in range(5)]
    well_bottom = heights[-1] + WIRE + 0.6
    ring_bottom = well_bottom + 0.18 + 0.34
    p_y = ring_bottom + CLEAR
    inverters_p = [row(cell, [x], [1.0], p_y, 0.35) for x in inv_x]
    island = (inv_x[0] - PAD - 0.165 - CLEAR, ring_bottom, inv_x[-1] + 1.0 + CLEAR, inverters_p[0]["top"] + CLEAR)
    ring(cell, *island, "n", metal=("top",))
    implant_fill(cell, "psdm", *island, [])
    well = (island[0] - 0.52, island[1] - 0.52, island[2] + 0.52, island[3] + 0.52)
    box(cell, "nwell", *well)
    for k, (n, p) in enumerate(zip(inverters_n, inverters_p)):
        low, high = n["strips"][0]
        box(cell, "met1", low[0], 0, low[2], low[3])
        box(cell, "met1", high[0], high[1], high[2], p["strips"][0][0][3])
        top = p["strips"][0][1]
        box(cell, "met1", top[0], top[1], top[2], island[3])
        gate_n, gate_p = n["pads"]["left"], p["pads"]["left"]
        box(cell, "met1", gate_n[0], gate_n[1], gate_n[2], gate_p[3])
        text(cell, "met1", f"trim{k}", (gate_n[0] + gate_n[2]) / 2, (gate_n[3] + gate_p[1]) / 2)

    # ------------------------------------------------------------------------
    # trim switches, gates from the inverters on met2
    # ------------------------------------------------------------------------

    switch_y = heights[-1] + WIRE + 0.6 + PAD + 0.165 + 0.3
    columns, pads = chain(cell, switch_x, switch_y, 10, 0.35, SWITCH_NODES)
    for k in range(5):
        link = inverters_n[k]["strips"][0][1]
        pad = pads[4 - k]
        h = heights[k]
        x = snap((link[0] + link[2]) / 2 - 0.13)
        via(cell, x, h, x + 0.26, h + WIRE)
        px = snap((pad[0] + pad[2]) / 2 - 0.16)
        box(cell, "met2", x, h, px + WIRE, h + WIRE)
        box(cell, "met2", px, h, px + WIRE, pad[3])
        via(cell, px, pad[1], px + WIRE, pad[3])
    box(cell, "met1", columns[-1][0], 0, columns[-1][2], columns[-1][3])

    # ------------------------------------------------------------------------
    # resistor row, links on met2 tracks above and below
    # ------------------------------------------------------------------------

    below = max(switch_y + 10, island[3] + 0.34 + 0.52) + 0.6
    bottom_points, top_points = {}, {}
    for slot, (low, high) in ends.items():
        cx = slot * RES_PITCH + RES_W / 2
        bottom_points.setdefault(low, []).append(cx)
        top_points.setdefault(high, []).append(cx)
    for k, net in enumerate(SWITCH_NODES[:5]):
        bottom_points[net].append((columns[k][0] + columns[k][2]) / 2)
    spans = [(net, min(xs), max(xs)) for net, xs in bottom_points.items() if len(xs) > 1]
    index_low, count_low = first_fit(spans)
    body_y = below + 0.6 * count_low + 0.4 + HEAD
    spans = [(net, min(xs), max(xs)) for net, xs in top_points.items() if net not in ("vss", "nr")]
    index_high, count_high = first_fit(spans + [("nr", inner_left - 8, max(top_points["nr"]))])
    res_top = body_y + RES_L + HEAD
    y_low = {net: snap(body_y - HEAD - 0.4 - 0.6 * (k + 1)) for net, k in index_low.items()}
    y_high = {net: snap(res_top + 0.4 + 0.6 * k) for net, k in index_high.items()}
    p_top_r = res_top + 0.4 + 0.6 * count_high + CLEAR

    for slot in range(RES_UNITS):
        x = slot * RES_PITCH
        box(cell, "poly", x, body_y - HEAD, x + RES_W, body_y + RES_L + HEAD)
        box(cell, "polyres", x, body_y, x + RES_W, body_y + RES_L)
        cx = x + RES_W / 2
        for side, c0 in enumerate((body_y - HEAD + 0.08, body_y + RES_L + 0.08)):
            box(cell, "licon", cx - 0.095, c0, cx + 0.095, c0 + 2.0)
            box(cell, "li", cx - 0.095, c0 - 0.08, cx + 0.095, c0 + 2.08)
            head = strap(cell, cx - 0.095, c0 - 0.08, cx + 0.095, c0 + 2.08)
            net = ends[slot][side]
            if side == 0:
                ty = y_low[net]
                box(cell, "met1", cx - 0.13, ty, cx + 0.13, head[3])
            elif net == "vss":
                box(cell, "met1", cx - 0.13, head[1], cx + 0.13, p_top_r)
                continue
            else:
                ty = y_high[net]
                box(cell, "met1", cx - 0.13, head[1], cx + 0.13, ty + WIRE)
            via(cell, cx - 0.13, ty, cx + 0.13, ty + WIRE)
    width = (RES_UNITS - 1) * RES_PITCH + RES_W
    for layer in ("urpm", "psdm"):
        box(cell, layer, -0.2, body_y - HEAD - 0.2, width + 0.2, res_top + 0.2)
    box(cell, "npc", -0.095, body_y - HEAD - 0.095, width + 0.095, res_top + 0.095)
    for net, xs in bottom_points.items():
        if len(xs) > 1:
            box(cell, "met2", min(xs) - 0.16, y_low[net], max(xs) + 0.16, y_low[net] + WIRE)
    for k, net in enumerate(SWITCH_NODES[:5]):
        column = columns[k]
        box(cell, "met1", column[0], column[1], column[2], y_low[net] + WIRE)
        via(cell, column[0], y_low[net], column[2], y_low[net] + WIRE)
    for net, xs in top_points.items():
        if net != "vss":
            box(cell, "met2", min(xs) - 0.16, y_high[net], max(xs) + 0.16, y_high[net] + WIRE)
    box(cell, "met2", lines.x["nr"], y_high["nr"], 0.2, y_high["nr"] + WIRE)
    lines.span["nr"] = (y_high["nr"], y_high["nr"] + WIRE)

    # ------------------------------------------------------------------------
    # 1:4 pair and its cascodes, gates on gn
    # ------------------------------------------------------------------------

    right = max(width, columns[-1][2], 7 * 12 + 6 * SPACE + PAD + 0.165) + CLEAR
    tap_y = snap(p_top_r)
    tap_strip(cell, inner_left, right, tap_y, "p", metal=True)
    for slot, (low, high) in ends.items():
        if high == "vss":
            cx = slot * RES_PITCH + RES_W / 2
            box(cell, "met1", cx - 0.13, res_top, cx + 0.13, tap_y + 0.34)

    pair_lefts = lefts_of(0.0, [12] * 7)
    channel_0 = Channel(cell, tap_y + 0.34, ["vss", "nr"])
    lower = row(cell, pair_lefts, [12] * 7, channel_0.top + 0.45, 4, pads=("left", "right"))
    channel_1 = Channel(cell, lower["top"], ["na", "nb"])
    upper = row(cell, pair_lefts, [12] * 7, channel_1.top + 0.45, 4, pads=("left", "right"))
    channel_2 = Channel(cell, upper["top"], ["vss", "nr", "na", "nb"])
    nets = {"A": ("na", "vss"), "B": ("nb", "nr")}
    for pair in (lower, upper):
        drain_end = 1 if pair is lower else 0
        for c, unit in enumerate(PAIR):
            strips = pair["strips"][c]
            if unit == "D":
                side = "left" if c == 0 else "right"
                pad = pair["pads"][side]
                box(cell, "met1", pad[0], strips[0][1], pad[2], strips[1][3])
                for strip in strips:
                    box(cell, "met1", min(strip[0], pad[0]), strip[1], max(strip[2], pad[2]), strip[3])
                continue
            drain, source = nets[unit]
            channel_1.stub(strips[drain_end], drain)
            (channel_0 if pair is lower else channel_2).stub(strips[1 - drain_end], source)
        pad = pair["pads"]["left"]
        lines.join("gn", snap(centre(pad)[1] - WIRE / 2), pad[0])

    cascode_lefts = lefts_of(0.0, [10] * 8)
    low_c = row(cell, cascode_lefts, [10] * 8, channel_2.top + 0.45, 2, lvt=True)
    channel_3 = Channel(cell, low_c["top"], ["gn", "gp"])
    high_c = row(cell, cascode_lefts, [10] * 8, channel_3.top + 0.45, 2, lvt=True)
    channel_4 = Channel(cell, high_c["top"], ["na", "nb", "gp", "ns", "gn"])
    nets = {"A": ("gn", "na"), "B": ("gp", "nb")}
    for cascode, order, below_channel, above_channel in ((low_c, CASCODES, channel_2, channel_3),
                                                          (high_c, CASCODES[::-1], channel_3, channel_4)):
        for c, unit in enumerate(order):
            drain, source = nets[unit]
            low_strip, high_strip = cascode["strips"][c]
            if cascode is low_c:
                below_channel.stub(low_strip, source)
                above_channel.stub(high_strip, drain)
            else:
                below_channel.stub(low_strip, drain)
                above_channel.stub(high_strip, source)
        pad = cascode["pads"]["left"]
        lines.join("gn", snap(centre(pad)[1] - WIRE / 2), pad[0])

    # start-up nfets
    band_y = channel_4.top + 0.45
    su1 = row(cell, [10.19], [0.42], band_y, 1)
    su2 = row(cell, [20.9], [1.0], band_y, 1)
    p_top = su2["top"] + CLEAR
    for device in (su1, su2):
        strip = device["strips"][0][1]
        box(cell, "met1", strip[0], strip[1], strip[2], p_top)
    channel_4.stub(su1["strips"][0][0], "gp")
    channel_4.pad(su1["pads"]["left"], "ns")
    channel_4.stub(su2["strips"][0][0], "ns")
    channel_4.pad(su2["pads"]["left"], "gn")

    for channel, nets in ((channel_0, ["nr"]), (channel_1, ["na", "nb"]), (channel_2, ["nr", "na", "nb"]),
                          (channel_3, ["gn", "gp"]), (channel_4, ["na", "nb", "gp", "ns", "gn"])):
        for net in nets:
            lines.join_track(channel, net)
    for channel in (channel_0, channel_2):
        lo, hi = channel.span["vss"]
        channel.span["vss"] = (lo, right)
    box(cell, "met1", channel_0.span["vss"][0], tap_y, channel_0.span["vss"][0] + WIRE, channel_0.y["vss"])
    for channel in (channel_0, channel_1, channel_2, channel_3, channel_4):
        channel.draw()

    ring(cell, inner_left, 0, right, p_top, "p")
    text(cell, "met1", "vss", right + 0.17, p_top / 2)
    outline = gdstk.rectangle((inner_left + 0.125, 0.125), (right - 0.125, p_top - 0.125))
    holes = [gdstk.rectangle((inner_left, tap_y - 0.125), (right, tap_y + 0.465)),
             gdstk.rectangle((-0.2, body_y - HEAD - 0.2), (width + 0.2, res_top + 0.2)),
             gdstk.rectangle((well[0] + 0.2, well[1] + 0.2), (well[2] - 0.2, well[3] - 0.2))]
    for polygon in gdstk.boolean(outline, holes, "not", layer=LAYERS["nsdm"][0], datatype=LAYERS["nsdm"][1]):
        cell.add(polygon)
    lines.join("vdd", island[3], island[0])

    # ------------------------------------------------------------------------
    # pfet mirror with its cascodes on gp, start-up pfet
    # ------------------------------------------------------------------------

    n_bottom = p_top + 0.34 + 0.13 + 0.3 + 0.18 + 0.34
    channel_5 = Channel(cell, n_bottom, ["gn", "gp", "ns"])
    mirror_y = channel_5.top + 0.45
    mirror = row(cell, lefts_of(0.0, [10] * 3), [10] * 3, mirror_y, [0.5, 20], lvt=True, contacts=[True, False, True])
    n_top = mirror["top"] + CLEAR
    for c, drain in enumerate(("gn", "gp", "iref")):
        low, _, high = mirror["strips"][c]
        box(cell, "met1", high[0], high[1], high[2], n_top)
        if drain == "iref":
            text(cell, "met1", "iref", *centre(low))
        else:
            channel_5.stub(low, drain)
    for straps in mirror["gate_pads"]:
        pad = straps["left"]
        lines.join("gp", snap(centre(pad)[1] - WIRE / 2), pad[0])
    su3 = row(cell, [40.0], [0.42], mirror_y, 2, lvt=True)
    channel_5.stub(su3["strips"][0][0], "ns")
    strip = su3["strips"][0][1]
    box(cell, "met1", strip[0], strip[1], strip[2], n_top)
    pad = su3["pads"]["left"]
    box(cell, "met1", pad[0], pad[1], pad[2], n_top)
    for net in ("gn", "gp", "ns"):
        lines.join_track(channel_5, net)
    channel_5.draw()
    n_right = max(3 * 10 + 2 * SPACE, 40.42) + CLEAR
    ring(cell, inner_left, n_bottom, n_right, n_top, "n")
    implant_fill(cell, "psdm", inner_left, n_bottom, n_right, n_top, [])
    box(cell, "nwell", inner_left - 0.52, n_bottom - 0.52, n_right + 0.52, n_top + 0.52)
    text(cell, "met1", "vdd", n_right + 0.17, (n_bottom + n_top) / 2)
    lines.join("vdd", n_top, inner_left)

    # start-up capacitor above the n-well, vdd below
    cap_x, cap_y = 10.0, n_top + 0.34 + 1.5
    top, bottom = mim(cell, cap_x, cap_y)
    via(cell, bottom[0], bottom[1], bottom[2], bottom[3])
    lines.join("vdd", bottom[1] + 0.2, bottom[0])
    via(cell, top[0], top[1] + 0.3, top[0] + WIRE, top[1] + 0.3 + WIRE)
    lines.join("ns", top[1] + 0.3, top[0] + WIRE)
    lines.draw()

    # The start-up benches kick gn and watch nr, which a patched copy can
    # probe only where the top cell labels them.
    for net in ("gn", "nr"):
        lo, hi = lines.span[net]
        text(cell, "met2", net, lines.x[net] + WIRE / 2, (lo + hi) / 2)
    return cell


# ============================================================================
# Main
# ============================================================================

def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bias_core.py OUTPUT_FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for make in (reference, mirror_tree):
        cell = make()
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
