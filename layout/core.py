#!/usr/bin/env python3
# ovf_core layout
import os
import sys
from collections import defaultdict

import gdstk

OUT = "build/gds/ovf_core.gds"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
        "met5": (72, 5)}
# same-layer spacing between different nets, for the short check at the end
SPACE = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3,
         "met5": 1.6}

shapes = []
labels = []
mirror_axis = None
used = defaultdict(list)  # x of every via onto a strap, by net, in the row being drawn
used_sd = defaultdict(list)  # the same, source/drain and tap vias only
used_g = defaultdict(list)  # the same, gate vias only
trunk_x = {}  # x of each net's met3 trunk in the block being drawn
pins = defaultdict(list)  # every strap via of the block being drawn, by net


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def box(layer, x0, y0, x1, y1, net=None):
    if mirror_axis is not None:
        x0, x1 = 2 * mirror_axis - x1, 2 * mirror_axis - x0
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shapes.append((layer, x0, y0, x1, y1, net))


def label(layer, x, y, text):
    if mirror_axis is not None:
        x = 2 * mirror_axis - x
    labels.append((layer, snap(x), snap(y), text))


def centred(lo, hi, size, pitch):
    """Positions of cuts of one size at one pitch, centred in lo..hi."""
    n = max(1, int((hi - lo - size) / pitch + 1e-9) + 1)
    start = lo + (hi - lo - (n - 1) * pitch - size) / 2
    return [start + i * pitch for i in range(n)]


# ---- vias
def via(x, y, net):
    """met1 to met2 via with its landing pads, centred at (x, y)."""
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)


def via2(x, y, net):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14, net)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via3(x, y, net):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)


def via4(x, y, net):
    box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box("met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6, net)
    box("met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8, net)


def stack13(x, y, net):
    """met1 up to met3 at one point."""
    via(x, y, net)
    box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    via2(x, y, net)


# ---- transistors
CW = 0.29  # source/drain region: licon and its two spacings
STRAP = 0.8  # strap pitch (met2 0.4 wide)
PACK_PITCH = 0.6  # packed rows: met2 0.28 wide
MARGIN_SD = 0.6  # packed rows: diffusion to the first strap below
MARGIN_G = 0.7  # packed rows: diffusion to the first strap above


def device_width(d):
    return d["nf"] * d["l"] + (d["nf"] + 1) * CW


def supply_up(d, net):
    """A device whose gate is contacted below takes its supply (and the nets in its "up"
    list) up to straps above the row, away from the signal straps below."""
    return bool(d.get("gate_below")) and (net in ("VDD", "VSS") or net in d.get("up", ()))


def mos(x, y, d, kind, sd_strap, gate_strap, ring_y=None):
    """One transistor of nf fingers with its diffusion's bottom-left corner at (x, y).

    Source/drain columns run down in met1 to their net's strap below the row, gates up in met1
    to their strap above it."""
    w, l, nf = d["w"], d["l"], d["nf"]
    width = device_width(d)
    box("diff", x, y, x + width, y + w)
    box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if d.get("vt", "lvt") == "lvt":
        box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)

    # source/drain columns
    cuts = centred(y + 0.06, y + w - 0.06, 0.17, 0.34)
    mcons = centred(cuts[0], cuts[-1] + 0.17, 0.17, 0.36)
    for i, net in enumerate(d["cols"]):
        xr = x + i * (CW + l)
        xc = xr + CW / 2
        for cy in cuts:
            box("licon", xr + 0.06, cy, xr + 0.23, cy + 0.17)
        box("li", xr + 0.06, cuts[0] - 0.08, xr + 0.23, cuts[-1] + 0.25, net)
        for my in mcons:
            box("mcon", xr + 0.06, my, xr + 0.23, my + 0.17)
        if net in d.get("to_ring", ()):
            # straight down across the straps into the guard ring
            box("met1", xc - 0.13, ring_y, xc + 0.13, mcons[-1] + 0.23, net)
            continue
        if supply_up(d, net):
            ys = gate_strap[net] + 0.2
            box("met1", xc - 0.13, mcons[0] - 0.06, xc + 0.13, ys + 0.16, net)
            via(xc, ys, net)
            used[net].append(xc)
            used_g[net].append(xc)
            continue
        ys = sd_strap[net] + 0.2
        box("met1", xc - 0.13, ys - 0.16, xc + 0.13, mcons[-1] + 0.23, net)
        via(xc, ys, net)
        used[net].append(xc)
        used_sd[net].append(xc)

    # gates
    head = y + w
    gates = d["g"] if isinstance(d["g"], list) else [d["g"]] * nf
    if d.get("gate_below"):
        # a single gate contacted below, in the gap beside the device, and strapped with the
        # source/drain nets: its net then needs no strap above the row
        net = gates[0]
        xg = x + CW
        cx, cy = (x - 0.5 if d["gate_below"] == "left" else x + width + 0.5), y - 0.385
        box("poly", xg, y - 0.55, xg + l, head + 0.13, net)
        box("poly", min(cx - 0.165, xg), y - 0.55, max(cx + 0.165, xg + l), y - 0.22, net)
        box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        box("li", cx - 0.165, cy - 0.135, cx + 0.165, cy + 0.135, net)
        ys = sd_strap[net] + 0.2
        box("met1", cx - 0.13, ys - 0.16, cx + 0.13, cy + 0.145, net)
        via(cx, ys, net)
        used[net].append(cx)
        used_sd[net].append(cx)
        return
    for i in range(nf):
        xg = x + CW + i * (CW + l)
        net = gates[i]
        box("poly", xg, y - 0.13, xg + l, head + 0.55, net)
        # widen a short gate's head to hold its contact
        if l < 0.27:
            box("poly", xg + l / 2 - 0.135, head + 0.22, xg + l / 2 + 0.135, head + 0.55, net)
        c = xg + l / 2 - 0.085
        box("licon", c, head + 0.30, c + 0.17, head + 0.47)
        box("mcon", c, head + 0.30, c + 0.17, head + 0.47)
        box("npc", c - 0.1, head + 0.20, c + 0.27, head + 0.57)
        box("li", c - 0.08, head + 0.25, c + 0.25, head + 0.52, net)
        xc = xg + l / 2
        ys = gate_strap[net] + 0.2
        box("met1", xc - 0.13, head + 0.24, xc + 0.13, ys + 0.16, net)
        via(xc, ys, net)
        used[net].append(xc)
        used_g[net].append(xc)


def tap_column(x, y, w, kind, net, y_strap, up=False):
    """A well or substrate tap 0.41 wide beside a device, tied down (or up) to its net's
    strap."""
    box("tap", x, y, x + 0.41, y + w)
    box("nsdm" if kind == "p" else "psdm", x - 0.125, y - 0.125, x + 0.535, y + w + 0.125)
    cuts = centred(y + 0.12, y + w - 0.12, 0.17, 0.34)
    for cy in cuts:
        box("licon", x + 0.12, cy, x + 0.29, cy + 0.17)
    box("li", x + 0.12, cuts[0] - 0.08, x + 0.29, cuts[-1] + 0.25, net)
    mcons = centred(cuts[0], cuts[-1] + 0.17, 0.17, 0.36)
    for my in mcons:
        box("mcon", x + 0.12, my, x + 0.29, my + 0.17)
    xc = x + 0.205
    if up:
        box("met1", xc - 0.13, mcons[0] - 0.06, xc + 0.13, y_strap + 0.36, net)
    else:
        box("met1", xc - 0.13, y_strap + 0.04, xc + 0.13, mcons[-1] + 0.23, net)
    via(xc, y_strap + 0.2, net)
    used[net].append(xc)
    (used_g if up else used_sd)[net].append(xc)


TAP_SPAN = 28.0  # latch-up: every diffusion within 15 um of a tap


def pack_levels(spans, first):
    """Lowest level for each net whose strap span clears the spans already on that level;
    the nets in first are placed first, so they get the levels next to the row."""
    order = [n for n in first if n in spans] + [n for n in spans if n not in first]
    taken = defaultdict(list)
    out = {}
    for n in order:
        lo, hi = spans[n]
        k = 0
        while any(lo < b + 0.5 and a < hi + 0.5 for a, b in taken[k]):
            k += 1
        taken[k].append((lo, hi))
        out[n] = k
    return out


def row(x0, y_floor, devs, kind, x_lo, x_hi, gap=1.0, levels=None, pack=None, flip=False):
    """Devices left to right from x0 above y_floor; x_lo..x_hi is the room between the taps.

    Source/drain straps lie below the diffusions, one level a net unless levels gives them
    (nets that share a level must not overlap), gate straps above. With pack (a list of nets
    to favour), each strap runs only between its own kind of via and its trunk, and nets whose
    straps do not overlap share a level. flip turns the row upside down (gate straps below).
    Returns the straps {net: [y of strap bottom, ...]} and the row's top y."""
    sd_nets, g_nets = [], []
    tap_net = "VDD" if kind == "p" else "VSS"
    for d in devs:
        below = [n for n in d["cols"] if not supply_up(d, n) and n not in d.get("to_ring", ())]
        above = [n for n in d["cols"] if supply_up(d, n) and n not in d.get("to_ring", ())]
        if d.get("gate_below"):
            below.append(d["g"])
        else:
            above += d["g"] if isinstance(d["g"], list) else [d["g"]]
        for n in below:
            if n not in sd_nets:
                sd_nets.append(n)
        for n in above:
            if n not in g_nets:
                g_nets.append(n)
    if pack is not None and tap_net not in g_nets:
        g_nets.append(tap_net)
    w_tap = min(d["w"] for d in devs)
    wmax = max(d["w"] for d in devs)

    def place(y0, sd_strap, gate_strap):
        # packed rows tie their taps up, with the supplies of the devices gated from below
        tap_strap = gate_strap if pack is not None else sd_strap
        for u in (used, used_sd, used_g):
            u.clear()
        last_tap = x_lo - 0.6
        x = x0
        for d in devs:
            wd = device_width(d)
            if "at" in d:
                x = d["at"] - wd / 2
            if x + wd - last_tap > TAP_SPAN:
                tap_column(x, y0, w_tap, kind, tap_net, tap_strap[tap_net], pack is not None)
                last_tap = x + 0.2
                x += 0.41 + gap
            mos(x, y0, d, kind, sd_strap, gate_strap, y_floor - 0.4)
            x += wd + gap
        if x_hi + 0.6 - last_tap > TAP_SPAN:
            tap_column(x, y0, w_tap, kind, tap_net, tap_strap[tap_net], pack is not None)

    def span(xs, n):
        xs = xs + ([trunk_x[n]] if n in trunk_x else [])
        return min(xs) - 0.3, max(xs) + 0.3

    g_levels = {n: k for k, n in enumerate(g_nets)}
    if pack is not None:
        # dry run for the via positions
        mark = len(shapes)
        place(y_floor, defaultdict(float), defaultdict(float))
        del shapes[mark:]
        levels = pack_levels({n: span(used_sd[n], n) for n in sd_nets}, pack)
        g_levels = pack_levels({n: span(used_g[n], n) for n in g_nets}, pack)
    levels = levels or {n: k for k, n in enumerate(sd_nets)}
    # packed rows: thin straps at a tighter pitch, closer to the diffusion
    pitch, m_sd, m_g = (STRAP, 1.0, 1.0) if pack is None else (PACK_PITCH, MARGIN_SD, MARGIN_G)
    y0 = y_floor + m_sd + max(levels.values()) * pitch
    sd_strap = {n: y0 - m_sd - levels[n] * pitch for n in sd_nets}
    gate_strap = {n: y0 + wmax + m_g + g_levels[n] * pitch for n in g_nets}
    mark = len(shapes)
    place(y0, sd_strap, gate_strap)

    # straps: from the net's first via to its last, and on to its trunk
    straps = defaultdict(list)
    for kind_of, strap_y in ((used_sd, sd_strap), (used_g, gate_strap)):
        for n, ys in strap_y.items():
            xs = used[n] if pack is None else kind_of[n]
            lo, hi = span(xs, n)
            if pack is None:
                box("met2", lo, ys, hi, ys + 0.4, n)
            else:
                # thin straps, just wide enough for their vias' landings
                box("met2", lo + 0.1, ys + 0.06, hi - 0.1, ys + 0.34, n)
            straps[n].append(ys)
    for n in used:
        pins[n].extend(used[n])
    top = max(gate_strap.values()) + 0.4
    if flip:
        mirror = y_floor + top
        shapes[mark:] = [(layer, x0_, snap(mirror - y1_), x1_, snap(mirror - y0_), net)
                         for (layer, x0_, y0_, x1_, y1_, net) in shapes[mark:]]
        straps = defaultdict(list, {n: [mirror - y - 0.4 for y in ys] for n, ys in straps.items()})
    return straps, top


def row_width(devs, gap=1.0, taps=0):
    return sum(device_width(d) for d in devs) + gap * (len(devs) - 1) + taps * (0.41 + gap)


def dev(w, l, nf, g, cols, vt="lvt"):
    return {"w": w, "l": l, "nf": nf, "g": g, "cols": cols, "vt": vt}


# ---- guard rings
def ring(x0, y0, x1, y1, kind, net):
    """Tap ring 0.41 wide, its outer edge on the rectangle; n-tap rings get their n-well."""
    t = 0.41
    imp = "nsdm" if kind == "n" else "psdm"
    sides = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
             (x0, y0 + t, x0 + t, y1 - t), (x1 - t, y0 + t, x1, y1 - t)]
    for (a, b, c, e) in sides:
        box("tap", a, b, c, e)
        box("li", a, b, c, e, net)
        box("met1", a, b, c, e, net)
    box(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + t + 0.125)
    box(imp, x0 - 0.125, y1 - t - 0.125, x1 + 0.125, y1 + 0.125)
    box(imp, x0 - 0.125, y0 + t + 0.125, x0 + t + 0.125, y1 - t - 0.125)
    box(imp, x1 - t - 0.125, y0 + t + 0.125, x1 + 0.125, y1 - t - 0.125)
    for cx in centred(x0 + 0.12, x1 - 0.12, 0.17, 0.5):
        for cy in (y0 + 0.12, y1 - 0.29):
            box("licon", cx, cy, cx + 0.17, cy + 0.17)
            box("mcon", cx, cy, cx + 0.17, cy + 0.17)
    for cy in centred(y0 + t + 0.2, y1 - t - 0.2, 0.17, 0.5):
        for cx in (x0 + 0.12, x1 - 0.29):
            box("licon", cx, cy, cx + 0.17, cy + 0.17)
            box("mcon", cx, cy, cx + 0.17, cy + 0.17)
    if kind == "n":
        box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def ring_tie(x, y0, y1, net):
    """Tie a ring's bottom and top sides to a met3 trunk at x."""
    for y in (y0 + 0.205, y1 - 0.205):
        stack13(x, y, net)


# ---- trunks: one met3 line a net, with a via2 on each of its straps
def trunk(net, x, straps, y_from=None, y_to=None, half=0.2):
    ys = [y + 0.2 for y in straps.get(net, [])]
    lo = min(ys + ([y_from] if y_from is not None else []))
    hi = max(ys + ([y_to] if y_to is not None else []))
    if hi - lo < 0.6:
        lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
    box("met3", x - half, lo - 0.2, x + half, hi + 0.2, net)
    for y in ys:
        via2(x, y, net)
    # fill the notch between landings that nearly touch on a thin trunk
    if half < 0.2:
        ys = sorted(set(ys))
        for a, b in zip(ys, ys[1:]):
            if b - a < 0.75:
                box("met3", x - 0.2, a, x + 0.2, b, net)


def merge(*strap_sets):
    out = defaultdict(list)
    for s in strap_sets:
        for n, ys in s.items():
            out[n].extend(ys)
    return out


# ---- high-resistance poly: the kit's 0.35 um res_high_po, straight, contacts 2 um long
def res(x, y, body, left_net, right_net):
    """Horizontal resistor; x, y is the left end of its body, centred in y."""
    h = 0.175
    box("poly", x - 2.08, y - h, x + body + 2.08, y + h)
    box("polyres", x, y - h, x + body, y + h)
    box("rpm", x - 2.28, y - 0.635, x + body + 2.28, y + 0.635)
    box("psdm", x - 2.19, y - 0.285, x + body + 2.19, y + 0.285)
    box("npc", x - 2.175, y - 0.27, x + body + 2.175, y + 0.27)
    for (a, net) in ((x - 2.0, left_net), (x + body, right_net)):
        box("licon", a, y - 0.095, a + 2.0, y + 0.095)
        box("li", max(a - 0.08, x - 2.08), y - h, min(a + 2.08, x + body + 2.08), y + h, net)
        for mx in centred(a + 0.09, a + 1.91, 0.17, 0.36):
            box("mcon", mx, y - 0.085, mx + 0.17, y + 0.085)
        box("met1", a + 0.05, y - 0.145, a + 1.95, y + 0.145, net)


# ---- MIM units
MIM = 11.25
MIM_PITCH = 12.75


def mim(xc, yc, net, tab=None, top_via=True):
    """One unit: capm over the met3 sheet, its top plate met4 through via3 cuts.

    tab: direction (dx, dy) of a met4 tab that ties a dummy's top plate to the sheet."""
    h = MIM / 2
    box("capm", xc - h, yc - h, xc + h, yc + h, net)
    box("met4", xc - h + 0.195, yc - h + 0.195, xc + h - 0.195, yc + h - 0.195, net)
    if top_via:
        for vx in centred(xc - h + 0.325, xc + h - 0.325, 0.2, 0.4):
            for vy in centred(yc - h + 0.325, yc + h - 0.325, 0.2, 0.4):
                box("via3", vx, vy, vx + 0.2, vy + 0.2)
    if tab:
        dx, dy = tab
        xe, ye = xc + dx * (h + 1.1), yc + dy * (h + 1.1)
        box("met4", min(xc, xe) - 0.3, min(yc, ye) - 0.3, max(xc, xe) + 0.3, max(yc, ye) + 0.3,
            net)
        via3(xe, ye, net)


def mim_array(y_bottom):
    """Common-centroid ramp capacitors (A B B A / B A A B) in a ring of dummies; returns the
    exit points of RAMPA and RAMPB below the array."""
    cols, rows = 6, 4
    x_of = [(-2.5 + c) * MIM_PITCH for c in range(cols)]
    y_of = [y_bottom + 3.0 + MIM / 2 + r * MIM_PITCH for r in range(rows)]
    sheet = (x_of[0] - MIM / 2 - 2.5, y_bottom, x_of[-1] + MIM / 2 + 2.5,
             y_of[-1] + MIM / 2 + 3.0)
    box("met3", *sheet, "VSS")
    pattern = {1: "ABBA", 2: "BAAB"}
    for r in range(rows):
        for c in range(cols):
            inner = r in pattern and 1 <= c <= 4
            if inner:
                side = pattern[r][c - 1]
                mim(x_of[c], y_of[r], "RAMP" + side)
                via4(x_of[c], y_of[r] + (2.4 if side == "A" else -2.4), "RAMP" + side)
            else:
                tab = (0, -1) if r == 0 else (0, 1) if r == rows - 1 else \
                      (-1, 0) if c == 0 else (1, 0)
                mim(x_of[c], y_of[r], "VSS", tab)
    # top-plate wiring on met5: one strip a side in each active row, joined at the array's sides
    # by columns of equal length, so the two ramps see the same wiring
    y_exit = y_bottom - 2.5
    for r in (1, 2):
        box("met5", x_of[0] - 0.8, y_of[r] + 1.6, x_of[4] + 0.8, y_of[r] + 3.2, "RAMPA")
        box("met5", x_of[1] - 0.8, y_of[r] - 3.2, x_of[5] + 0.8, y_of[r] - 1.6, "RAMPB")
    box("met5", x_of[0] - 0.8, y_exit - 0.8, x_of[0] + 0.8, y_of[2] + 3.2, "RAMPA")
    box("met5", x_of[5] - 0.8, y_exit - 0.8, x_of[5] + 0.8, y_of[2] + 3.2, "RAMPB")
    for x, net in ((x_of[0], "RAMPA"), (x_of[5], "RAMPB")):
        via4(x, y_exit, net)
        via3(x, y_exit, net)
    return x_of[0], x_of[5], y_exit, sheet


# ---- comparator
COMP_W = 70.0
SLOW = ("X1", "X2", "YA", "O", "Y", "Z")  # the comparator's slow inner nets


def comp(x0, y0, side):
    """One comparator (side A at x0..x0+COMP_W; side B is drawn mirrored about x = 0).

    Rows from the bottom: bias sinks and input pair, the two load resistors, the cascodes with
    the OTA pair and the inverters' pull-downs (upside down), then in the n-well the PMOS right
    above their NMOS partners, so that the slow nets only cross the gap between the two rows.
    Returns the trunk x of each net, the straps and the comparator's top y."""
    ports = {"INP": "RAMP" + side, "INM": "VR" + side, "OUT": "C" + side, "IB": "IB" + side,
             "VDD": "VDD", "VSS": "VSS"}

    def n(k):
        return ports.get(k, side + "." + k)

    def d(w, l, nf, g, cols, vt="lvt"):
        return dev(w, l, nf, n(g), [n(c) for c in cols], vt)

    # bias sinks, input pair with its bleeds next to the ramp
    n1 = [d(1.6, 4, 1, "IB", ["PX", "VSS"]), d(4, 4, 2, "IB", ["VSS", "IB", "VSS"]),
          d(6.4, 4, 2, "IB", ["VSS", "T2", "VSS"]),
          d(5.2, 4, 4, "IB", ["VSS", "TS", "VSS", "TS", "VSS"]),
          d(0.48, 4, 1, "IB", ["VSS", "D2"]), d(6, 1, 2, "INM", ["D2", "TS", "D2"]),
          d(6, 1, 2, "INP", ["D1", "TS", "D1"]), d(0.48, 4, 1, "IB", ["D1", "VSS"])]
    # against the signal: inverter pull-downs, Y sink, OTA pair, cascodes over the resistors'
    # X ends, VCN stack; each slow net's pins sit side by side
    n2 = [dict(d(1, 0.15, 1, "Z", ["OUT", "VSS"], "std"), gate_below="right"),
          dict(d(1, 0.15, 1, "Y", ["Z", "VSS"]), gate_below="right"),
          dict(d(0.96, 4, 1, "IB", ["Y", "VSS"]), to_ring=("VSS",)),
          d(1, 0.5, 1, "X2", ["O", "T2"]), d(1, 0.5, 1, "X1", ["T2", "YA"]),
          dict(d(2, 0.15, 1, "VCN", ["X1", "D1"]), gate_below="right", up=(n("D1"), n("X1"))),
          dict(d(2, 0.15, 1, "VCN", ["X2", "D2"]), gate_below="left", up=(n("D2"), n("X2"))),
          dict(d(0.42, 1, 1, "VCN", ["VCN", "VY"]), gate_below="left"),
          dict(d(0.42, 1, 1, "VY", ["VY", "VSS"]), gate_below="left", to_ring=("VSS",))]
    # PMOS: VCN mirror, then each device right above its NMOS partner
    p1 = [d(1, 4, 1, "PX", ["PX", "VDD"]),
          dict(d(1, 4, 1, "PX", ["VCN", "VDD"]), gate_below="left", up=(n("VCN"),)),
          dict(d(2, 0.15, 1, "Z", ["OUT", "VDD"], "std"), gate_below="right"),
          dict(d(0.42, 0.15, 1, "Y", ["Z", "VDD"], "std"), gate_below="right"),
          dict(d(1, 0.5, 1, "O", ["Y", "VDD"]), gate_below="right"),
          dict(d(1, 0.5, 1, "YA", ["O", "VDD"]), gate_below="right"),
          dict(d(1, 0.5, 1, "YA", ["YA", "VDD"]), gate_below="left")]
    x_lo, x_hi = x0 + 0.6, x0 + COMP_W - 0.6
    x_n2 = x_hi - 1.0 - row_width(n2, taps=1)
    left = [x_n2 + 1.41 + row_width(n2[:k]) + (1.0 if k else 0.0) for k in range(len(n2))]
    # the OTA load right above its pair, the rest packed to its left
    p1[6]["at"] = left[4] + device_width(p1[6]) / 2
    p1[5]["at"] = left[3] + device_width(p1[5]) / 2
    for k in (4, 3, 2):
        p1[k]["at"] = p1[k + 1]["at"] - (device_width(p1[k + 1]) + device_width(p1[k])) / 2 - 1.0
    x_p1 = p1[2]["at"] - device_width(p1[2]) / 2 - 1.0 - row_width(p1[:2], taps=1)

    # X trunks on the cascodes' drain columns (each resistor's X end right under its trunk),
    # the OTA tail's between the pair's tail columns, VCN's beside the VCN stack
    fixed = {"VSS": 1.0, "VDD": 3.0, "X1": left[5] + CW / 2 - x0, "X2": left[6] + CW / 2 - x0,
             "T2": left[4] - 0.5 - x0, "VCN": left[7] - 0.5 - x0, "OUT": left[0] - 0.4 - x0,
             "INP": COMP_W - 1.5}
    slow = [n(k) for k in SLOW]

    def draw():
        straps = defaultdict(list)
        s1, top1 = row(x_hi - 1.0 - row_width(n1, taps=3), y0 + 1.0, n1, "n", x_lo, x_hi,
                       pack=[n("D1"), n("D2"), n("TS")])

        # resistor loads, VDD on the left
        y_r = (top1 + 1.0, top1 + 2.2)
        for (net, y) in (("X1", y_r[0]), ("X2", y_r[1])):
            r_x = x0 + fixed[net] - 56.0
            res(r_x, y, 55.0, n("VDD"), n(net))
            stack13(x0 + fixed[net], y, n(net))
            straps[n(net)].append(y - 0.2)
            # the VDD end reaches the VDD trunk on met2
            via(r_x - 1.0, y, n("VDD"))
            box("met2", x0 + 2.8, y - 0.2, r_x - 0.8, y + 0.2, n("VDD"))
            straps[n("VDD")].append(y - 0.2)

        # upside down: the X gates face the resistors, the slow drains face the PMOS
        s2, top2 = row(x_n2, y_r[1] + 0.6, n2, "n", x_lo, x_hi, pack=slow, flip=True)
        ring(x0, y0, x0 + COMP_W, top2 + 0.6, "p", "VSS")
        ring_tie(x0 + 1.0, y0, top2 + 0.6, "VSS")
        straps["VSS"].extend([y0 + 0.005, top2 + 0.6 - 0.405])

        yp = top2 + 0.95
        s3, top3 = row(x_p1, yp + 0.6, p1, "p", x_lo, x_hi, pack=slow)
        ring(x0, yp, x0 + COMP_W, top3 + 1.5, "n", "VDD")
        ring_tie(x0 + 3.0, yp, top3 + 1.5, "VDD")
        straps["VDD"].extend([yp + 0.005, top3 + 1.5 - 0.405])
        return merge(straps, s1, s2, s3), top3 + 1.5

    # first pass: where each net's vias fall; then each free trunk goes next to its vias,
    # the slow nets first
    mark, lmark = len(shapes), len(labels)
    trunk_x.clear()
    trunk_x.update({n(k): x0 + v for k, v in fixed.items()})
    pins.clear()
    draw()
    del shapes[mark:], labels[lmark:]
    taken = list(trunk_x.values())
    nets = [k for k in ("IB", "TS", "D1", "D2", "PX", "Y", "VY", "YA", "O", "Z", "INM")
            if pins[n(k)]]
    for k in sorted(nets, key=lambda k: (k not in SLOW, -len(pins[n(k)]))):
        target = sum(pins[n(k)]) / len(pins[n(k)])
        free = [x0 + 1.0 + 0.05 * i for i in range(int((COMP_W - 2.0) / 0.05) + 1)]
        free = [x for x in free if all(abs(x - t) >= 0.8 for t in taken)]
        x = min(free, key=lambda x: abs(x - target))
        trunk_x[n(k)] = x
        taken.append(x)
    allstraps, top = draw()
    xs = {k: trunk_x[n(k)] for k in list(fixed) + nets}
    for k, x in xs.items():
        y_from = y0 if k in ("IB", "INM", "OUT") else None
        trunk(n(k), x, allstraps, y_from=y_from, half=0.15)
    for k in ("IB", "INM", "OUT"):
        label("met3", xs[k], y0, n(k))
    trunk_x.clear()
    return xs, allstraps, top


# ---- ramp pair
RAMP_X = {"RAMPA": -31.875, "SA": -26.0, "SA0": -12.0, "DP": -8.0, "IBC": -2.5, "VCP": 0.0,
          "RST": 2.5, "RAMPB": 31.875, "SB": 26.0, "SB0": 12.0, "DN": 8.0}


def ramp(y0, half):
    """Cascode mirrors, bias and reset switches, centred on x = 0, x from -half to half.

    Rows from the bottom: bias diodes, mirror units, diodes, cascodes, reset switches."""
    # 30 um fingers: a unit is 2 x 30/10, a diode 4 single 30/20 devices (a tap every 28 um)
    def u(g, cols):
        return dev(30, 10, 2, g, cols)

    dum_u = u("VDD", ["VDD", "VDD", "VDD"])
    dum_d = dev(30, 20, 1, "VDD", ["VDD", "VDD"])
    a_u = u("DP", ["VDD", "SA", "VDD"])
    b_u = u("DN", ["VDD", "SB", "VDD"])
    a_d = dev(30, 20, 1, "DP", ["VDD", "SA0"])
    b_d = dev(30, 20, 1, "DN", ["SB0", "VDD"])
    # A and B interleaved, common centroid over two rows, dummies at the row ends
    m1 = [dum_u, a_u, b_u, a_u, b_u, dum_u]
    m2 = [dum_u, b_u, a_u, b_u, a_u, dum_u]
    d1 = [dum_d, a_d, a_d, b_d, b_d, dum_d]
    d2 = [dum_d, b_d, b_d, a_d, a_d, dum_d]
    casc = [dict(dev(20, 0.5, 4, "VCP", ["SA", "RAMPA", "SA", "RAMPA", "SA"]), at=-31.875),
            dict(dev(20, 0.5, 1, "VCP", ["SA0", "DP"]), at=-12.0),
            dict(dev(2, 2, 1, "VCP", ["VDD", "VCP"]), at=0.0),
            dict(dev(20, 0.5, 1, "VCP", ["DN", "SB0"]), at=12.0),
            dict(dev(20, 0.5, 4, "VCP", ["SB", "RAMPB", "SB", "RAMPB", "SB"]), at=31.875)]
    bias = [dev(4, 2, 1, "IBC", ["VSS", "IBC"]), dev(4, 2, 1, "IBC", ["VSS", "VCP"])]
    reset = [dict(dev(2, 0.15, 1, "RST", ["RAMPA", "VSS"], "std"), at=-29.0),
             dict(dev(2, 0.15, 1, "RST", ["VSS", "RAMPB"], "std"), at=29.0)]
    x_lo, x_hi = -half + 1.0, half - 1.0
    trunk_x.clear()
    trunk_x.update(RAMP_X)
    trunk_x.update({"VDD": -40.0, "VSS": -36.0})
    straps = defaultdict(list)

    sn, topn = row(-row_width(bias, 3.0) / 2, y0 + 1.0, bias, "n", x_lo, x_hi, gap=3.0)
    ring(-half, y0, half, topn + 1.5, "p", "VSS")
    for x in (-36.0, 36.0):
        ring_tie(x, y0, topn + 1.5, "VSS")
        straps["VSS"].extend([y0 + 0.005, topn + 1.5 - 0.405])

    yp = topn + 4.0
    top = yp + 1.5
    rows = [sn]
    # the cascodes' straps pair each A net with its B image
    casc_levels = {"VDD": 0, "VCP": 1, "SA": 2, "SB": 2, "RAMPA": 3, "RAMPB": 3, "SA0": 4,
                   "SB0": 4, "DP": 5, "DN": 5}
    for devs, taps in ((m2, 7), (m1, 7), (d2, 7), (d1, 7), (casc, 0)):
        s, top = row(-row_width(devs, taps=taps) / 2, top + 1.0, devs, "p", x_lo, x_hi,
                     levels=casc_levels if devs is casc else None)
        rows.append(s)
    y_casc = rows[-1]["RAMPA"][0]
    ring(-half, yp, half, top + 1.5, "n", "VDD")
    for x in (-40.0, 40.0):
        ring_tie(x, yp, top + 1.5, "VDD")
        straps["VDD"].extend([yp + 0.005, top + 1.5 - 0.405])

    yr = top + 4.0
    s, topr = row(0.0, yr + 1.0, reset, "n", x_lo, x_hi)
    rows.append(s)
    ring(-half, yr, half, topr + 1.5, "p", "VSS")
    for x in (-36.0, 36.0):
        ring_tie(x, yr, topr + 1.5, "VSS")
        straps["VSS"].extend([yr + 0.005, topr + 1.5 - 0.405])
    trunk_x.clear()
    return merge(straps, *rows), topr + 1.5, y_casc


# ---- checks
def check_shorts():
    """Report metal of two nets that touch or come closer than the layer's spacing."""
    grid = defaultdict(list)
    bad = 0
    for i, (layer, x0, y0, x1, y1, net) in enumerate(shapes):
        if layer not in SPACE or net is None:
            continue
        sp = SPACE[layer]
        keys = {(layer, gx, gy) for gx in range(int((x0 - sp) // 5), int((x1 + sp) // 5) + 1)
                for gy in range(int((y0 - sp) // 5), int((y1 + sp) // 5) + 1)}
        seen = set()
        for k in keys:
            for j in grid[k]:
                if j in seen:
                    continue
                seen.add(j)
                _, a0, b0, a1, b1, other = shapes[j]
                if other == net:
                    continue
                dx = max(a0 - x1, x0 - a1, 0)
                dy = max(b0 - y1, y0 - b1, 0)
                if dx * dx + dy * dy < (sp - 1e-6) ** 2:
                    bad += 1
                    if bad <= 30:
                        print(f"  {layer}: {net} {x0, y0, x1, y1} against {other} {a0, b0, a1, b1}")
        for k in keys:
            grid[k].append(i)
    return bad


def main():
    global mirror_axis

    # floor plan: the ramp pair in the middle, the MIM array above it, a comparator each side
    # with its input level with the cascodes' drains
    half = 74.0
    straps, top, y_casc = ramp(0.0, half)
    x_comp = -half - 4.0 - COMP_W
    mark, lmark = len(shapes), len(labels)
    _, cstraps, _ = comp(x_comp, 0.0, "A")
    del shapes[mark:], labels[lmark:]
    y_comp = y_casc - cstraps["RAMPA"][0]
    xs_a, cstraps, ctop = comp(x_comp, y_comp, "A")
    mirror_axis = 0.0
    comp(x_comp, y_comp, "B")
    mirror_axis = None

    x_a, x_b, y_exit, sheet = mim_array(top + 5.0)

    # ramp pair trunks
    y_link = cstraps["RAMPA"][0] + 0.2
    y_vdd = cstraps["VDD"][0] + 0.2
    y_vss = cstraps["VSS"][0] + 0.2
    for net, x in RAMP_X.items():
        y_to = y_exit if net.startswith("RAMP") else None
        y_from = 0.0 if net in ("DP", "DN", "IBC") else None
        trunk(net, x, straps, y_from=y_from, y_to=y_to)
    for net in ("DP", "DN", "IBC"):
        label("met3", RAMP_X[net], 0.0, net)
    label("met3", RAMP_X["RST"], straps["RST"][0] + 0.2, "RST")
    for x in (-40.0, 40.0):
        trunk("VDD", x, straps, y_from=y_vdd, y_to=y_vdd)
    for x in (-36.0, 36.0):
        trunk("VSS", x, straps, y_from=y_vss, y_to=sheet[1] + 1.0)
    label("met3", -40.0, y_vdd, "VDD")
    label("met3", -36.0, y_vss, "VSS")

    # links between the blocks on met4, mirror-symmetric
    xa_inp = xs_a["INP"]
    box("met4", xa_inp - 0.2, y_link - 0.3, x_a + 0.2, y_link + 0.3, "RAMPA")
    box("met4", x_b - 0.2, y_link - 0.3, -xa_inp + 0.2, y_link + 0.3, "RAMPB")
    for x, net in ((xa_inp, "RAMPA"), (x_a, "RAMPA"), (-xa_inp, "RAMPB"), (x_b, "RAMPB")):
        via3(x, y_link, net)
    for y, net, xs_in in ((y_vdd, "VDD", (-40.0, 40.0)), (y_vss, "VSS", (-36.0, 36.0))):
        xc = xs_a[net]
        box("met4", xc - 0.2, y - 0.3, -xc + 0.2, y + 0.3, net)
        for x in (xc, -xc) + xs_in:
            via3(x, y, net)

    bad = check_shorts()
    print(f"core.py: {len(shapes)} shapes, {bad} spacing faults between nets")

    lib = gdstk.Library("ovf_core", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("ovf_core")
    for layer, x0, y0, x1, y1, _ in shapes:
        lay, dt = LAYER[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    for layer, x, y, text in labels:
        lay, tt = TEXT[layer]
        cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=tt))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"core.py: wrote {OUT}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
