#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fesga_core.py
# Layout of the oscillator core
# ----------------------------------------------------------------------------

import os
import statistics

import klayout.db as db

# ---------------------------------------------------------------- comparator sizes
# Devices of ip/fesga_comp.spice as total w, l, finger w and lvt flavour.
# The chopper switches are drawn in comparator() as single fingers.
# Every w must give an even number of fingers, because fingers are drawn in
# pairs on one drain.
COMP = {
    "xmt":  (40.0, 1.0, 10.0, True),
    "xmp":  (40.0, 0.5, 10.0, True),
    "xmn":  (8.0,  0.5, 2.0, True),
    "xmcs": (9.6,  0.5, 4.8, True),
    "xml":  (24.0, 1.0, 12.0, True),
}

# ---------------------------------------------------------------- layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "met3_label": (70, 5),
}

# ---------------------------------------------------------------- rules, um
SD          = 0.46    # diffusion of one contact column
CONT        = 0.17
CONT_PITCH  = 0.36
POLY_EXT    = 0.13
PAD         = 0.33
PAD_DROP    = 0.55    # gate pad centre below the diffusion
M1          = 0.26    # stubs carry a via1 with 0.055 each side
SEG_GAP     = 0.5
VT_GAP      = 1.0     # between lvt and standard strips
RING_GAP    = 0.6
RING        = 0.5
TRACK       = 0.3
POWER       = 1.2
TRACK_GAP   = 0.45
SPINE       = 0.4
POWER_SPINE = 2.0
SPINE_GAP   = 0.8
ROW_GAP     = 1.5

MIM         = 25.1
MIM_GAP     = 4.0
MIM_PITCH   = MIM + MIM_GAP
SHEET_EDGE  = 2.5     # met3 sheet beyond the outer units
POWER_NETS  = ("vdd", "vss")
FAST        = ("trip_", "phi", "gate_", "da_", "db_")   # nets of the delay path, nearest their rows
APART       = {"capa": -1, "capb": 1}   # the ramps take the first and last slots
RAMP_GAP    = {"chop": 6.0}   # spine clearance from the ramp exits
PORTS       = ("vdd", "vss", "en", "chop", "vth", "idrain", "iramp", "osc_out")
DIRECTIONS  = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "en": ("INPUT", "SIGNAL"),
               "chop": ("INPUT", "SIGNAL"), "vth": ("INPUT", "SIGNAL"), "idrain": ("INOUT", "SIGNAL"),
               "iramp": ("OUTPUT", "SIGNAL"), "osc_out": ("OUTPUT", "SIGNAL")}
LEF_LAYERS  = (("li", "li1"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4"))

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("fesga_core")
scratch = layout.create_cell("scratch")
canvas = top
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# ---------------------------------------------------------------- shapes
def nm(value):
    return int(round(value * 200)) * 5


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def rect(name, x0, y0, x1, y1):
    canvas.shapes(layer[name]).insert(box(x0, y0, x1, y1))


def square(name, x, y, size):
    cx, cy, half = nm(x), nm(y), nm(size / 2)
    canvas.shapes(layer[name]).insert(db.Box(cx - half, cy - half, cx + half, cy + half))


def frame(name, x0, y0, x1, y1, width):
    outer = db.Region(box(x0 - width / 2, y0 - width / 2, x1 + width / 2, y1 + width / 2))
    inner = db.Region(box(x0 + width / 2, y0 + width / 2, x1 - width / 2, y1 - width / 2))
    canvas.shapes(layer[name]).insert(outer - inner)


# ---------------------------------------------------------------- strips of fingers
def chain(w, l, nets, lvt=True):
    """Diffusion strip whose nets alternate column, gate, column, left to right."""
    gates = len(nets) // 2
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * gates
    return {"w": w, "l": lengths, "lvt": lvt, "nets": list(nets)}


def paired(pattern, devices, rail, dummy, w, l, lvt=True):
    """Fingers in pairs on one drain, rail between pairs, a dummy finger at each end."""
    nets = [rail, dummy, rail]
    for key in pattern:
        gate, drain = devices[key]
        nets += [gate, drain, gate, rail]
    nets += [dummy, rail]
    return chain(w, l, nets, lvt)


def abba(count):
    return "".join("a" if i % 4 in (0, 3) else "b" for i in range(2 * count))


def pairs(w, finger):
    count = w / finger / 2
    assert abs(count - round(count)) < 1e-6, "finger count must be even"
    return int(round(count))


def strip_width(strip):
    return sum(strip["l"]) + (len(strip["l"]) + 1) * SD


def group_width(group):
    width, previous = 0.0, None
    for strip in group["strips"]:
        if previous is not None:
            width += VT_GAP if previous["lvt"] != strip["lvt"] else group.get("gap", SEG_GAP)
        width += strip_width(strip)
        previous = strip
    return width


def group(strips, ring, centre, well=None):
    return {"strips": strips, "ring": ring, "well": well, "centre": centre}


# ---------------------------------------------------------------- circuit
def comparator(side, centre):
    inp, out = ("capa", "trip_a") if side == "a" else ("capb", "trip_b")
    tail = "tail_" + side
    g1, g2, da, db, lg, s1, s2 = ("%s_%s" % (net, side) for net in ("g1", "g2", "da", "db", "lg", "s1", "s2"))
    ph0, ph1 = "ph0_" + side, "ph1_" + side
    wt, lt, ft, vt = COMP["xmt"]
    wp, lp, fp, vp = COMP["xmp"]
    wn, ln, fn, vn = COMP["xmn"]
    wc, lc, fc, vc = COMP["xmcs"]
    wl, ll, fl, vl = COMP["xml"]

    pair = paired(abba(pairs(wp, fp)), {"a": (g1, da), "b": (g2, db)}, tail, tail, fp, lp, vp)
    load = paired(abba(pairs(wn, fn)), {"a": (lg, da), "b": (lg, db)}, "vss", "vss", fn, ln, vn)
    # xmcs1 on db and xmcs2 on da, interdigitated, each picked by its source switch
    assert pairs(wc, fc) == 1, "one finger pair for each output device"
    stage = chain(fc, lc, [s1, db, out, da, s2, da, out, db, s1], vc)
    sources = chain(4, 0.15, ["vss", ph0, s1, ph0, "vss", ph1, s2, ph1, "vss"], lvt=False)
    idle = chain(1, 0.15, [db, "en_b", "vss", "en_b", da], lvt=False)
    chopper = chain(4, 0.15, [g1, ph0, inp, ph1, g2, ph0, "vth", ph1, g1], lvt=False)
    steer = chain(4, 0.15, [da, ph0, lg, ph1, db], lvt=False)
    bias = chain(ft, lt, ["vdd"] + ["idrain", tail, "idrain", "vdd"] * pairs(wt, ft), vt)
    load_p = chain(fl, ll, ["vdd"] + ["idrain", out, "idrain", "vdd"] * pairs(wl, fl), vl)
    rest = chain(1, 0.15, ["vdd", "en", out], lvt=False)
    first = [chopper, steer, load, idle, stage, sources]
    second = [bias, load_p, rest]
    if side == "b":
        first = [flip(strip) for strip in reversed(first)]
        second = [flip(strip) for strip in reversed(second)]
    return (group(first, "vss", centre),
            group([pair], tail, centre, well=tail),
            group(second, "vdd", centre, well="vdd"))


def flip(strip):
    return chain(strip["w"], list(reversed(strip["l"])), list(reversed(strip["nets"])), strip["lvt"])


def retime(side, centre):
    phi, gate, ph0, ph1 = "phi" + side, "gate_" + side, "ph0_" + side, "ph1_" + side
    m, nm, shut, no, hold, x, y, z, np = ("%s_%s" % (net, side) for net in
                                          ("m", "nm", "open", "no", "hold", "x", "y", "z", "np"))
    nmos = [
        chain(1, 0.15, [m, phi, nm, gate, "vss", "en", no, m, shut]),
        chain(1, 0.15, [ph0, z, np, "en", "vss"]),
        chain(0.5, 0.15, ["chop", shut, x, hold, z, y, "vss", x, y]),
        chain(0.5, 0.15, [hold, shut, "vss", ph0, ph1]),
    ]
    pmos = [
        chain(1, 0.15, [hold, shut, "vdd", phi, m, gate, "vdd", m, shut, "en", "vdd", z, ph0, "en", "vdd", ph0, ph1]),
        chain(1, 0.15, ["chop", hold, x, shut, z, y, "vdd", x, y]),
    ]
    for strip in nmos + pmos:
        strip["lvt"] = False
    if side == "b":
        nmos = [flip(strip) for strip in reversed(nmos)]
        pmos = [flip(strip) for strip in reversed(pmos)]
    return group(nmos, "vss", centre), group(pmos, "vdd", centre, "vdd")


# ---------------------------------------------------------------- mirror
# Islands of two fingers on one source, each finger one leg: I input, A and B
# timing capacitors, R interpolator ramp, Q cascode bias, in centroid order
# with a dummy at each end. The cascode row keeps the order one finger a
# leg, without Q. Wide fingers keep the device count of the extraction, and
# so the cost of every run of the whole circuit, down.
MIRROR_ORDER  = "IABIRIABIRIABIQIBAIRIBAI"
MIRROR_DRAINS = {"I": "nin", "A": "na", "B": "nb", "R": "nr", "Q": "nbias"}
CASCODE_LEGS  = {"I": ("nin", "idrain"), "A": ("na", "capa"), "B": ("nb", "capb"),
                 "R": ("nr", "iramp")}
MIRROR_W, MIRROR_L = 16.0, 4.0
CASCODE_W, CASCODE_GAP = 4.0, 3.0


def mirror(order, centre):
    dummy = chain(MIRROR_W, MIRROR_L, ["vdd", "vdd", "vdd"])
    strips = [dummy]
    for left, right in zip(order[0::2], order[1::2]):
        nets = [MIRROR_DRAINS[left], "idrain", "vdd", "idrain", MIRROR_DRAINS[right]]
        strips.append(chain(MIRROR_W, MIRROR_L, nets))
    strips.append(dummy)
    return group(strips, "vdd", centre, "vdd")


def cascode(centre):
    strips = [chain(CASCODE_W, 0.5, ["vdd", "vdd", "vdd"])]
    for key in MIRROR_ORDER.replace("Q", ""):
        source, drain = CASCODE_LEGS[key]
        strips.append(chain(CASCODE_W, 0.5, [source, "pcas", drain]))
    strips.append(chain(CASCODE_W, 0.5, ["vdd", "vdd", "vdd"]))
    strips.append(chain(4.0, [4.0, 0.5], ["vdd", "pcas", "nq", "pcas", "pcas"]))
    strips.append(chain(1.0, 0.15, ["idrain", "en", "vdd"], lvt=False))
    # single fingers spread under the mirror, so each leg's drain finds a spine
    spread = group(strips, "vdd", centre, "vdd")
    spread["gap"] = CASCODE_GAP
    return spread


def bias_nmos(centre):
    return group([chain(4.0, 4.0, ["nbias", "nbias", "vss", "nbias", "pcas"], lvt=False)], "vss", centre)


def switch(side, centre):
    cap, gate = ("capa", "gate_a") if side == "a" else ("capb", "gate_b")
    return group([chain(4.0, 0.15, ["vss", gate, cap], lvt=False)], "vss", centre)


def latch(centre):
    nmos = [
        chain(3, 0.15, ["phia", "trip_a", "na1", "phib", "na2", "vdd", "vss",
                        "en", "nb2", "phia", "nb1", "trip_b", "phib"]),
        chain(3, 0.15, ["gate_a", "phia_b", "nga", "en", "vss", "en", "ngb", "phib_b", "gate_b"]),
        chain(1.5, 0.15, ["phia_b", "phia", "vss", "phib", "phib_b"]),
        chain(1, 0.15, ["oa", "phia", "vss", "phib", "ob"]),
        chain(1, 0.15, ["en_b", "en", "vss"]),
        chain(3, 0.15, ["vss", "oa", "osc_out"]),
    ]
    pmos = [
        chain(2, 0.15, ["vdd", "trip_a", "phia", "trip_a", "vdd", "phib", "phia", "vdd", "vdd",
                        "en", "phib", "phia", "vdd", "trip_b", "phib", "trip_b", "vdd"]),
        chain(2, 0.15, ["gate_a", "phia_b", "vdd", "en", "gate_a"]),
        chain(3, 0.15, ["phia_b", "phia", "vdd", "phib", "phib_b"]),
        chain(2, 0.15, ["gate_b", "phib_b", "vdd", "en", "gate_b"]),
        chain(2, 0.15, ["oa", "phia", "vdd", "phib", "ob"]),
        chain(2, 0.15, ["en_b", "en", "vdd"]),
        chain(6, 0.15, ["vdd", "oa", "osc_out"]),
    ]
    for strip in pmos:
        strip["lvt"] = False
    for strip in nmos:
        strip["lvt"] = False
    return group(nmos, "vss", centre), group(pmos, "vdd", centre, "vdd")


# ---------------------------------------------------------------- floorplan
X_B      = MIM_PITCH - MIM_GAP / 2
X_MID    = 2 * MIM_PITCH - MIM_GAP / 2
X_A      = 3 * MIM_PITCH - MIM_GAP / 2
ARRAY    = 4 * MIM_PITCH - MIM_GAP

# Each exit runs beside a unit of its own net, 0.4 um from its top plate, to
# keep the two ramps apart.
EXIT_A   = X_MID + 1.2
EXIT_B   = X_MID - 1.2

comp_a = comparator("a", 0.0)
comp_b = comparator("b", 0.0)
retime_a = retime("a", 0.0)
retime_b = retime("b", 0.0)
latch_n, latch_p = latch(X_MID)


def pack(groups, gap):
    """Groups left to right, rings gap apart, centred on the array."""
    widths = [group_width(item) + 2 * (RING_GAP + RING) for item in groups]
    x = X_MID - (sum(widths) + gap * (len(groups) - 1)) / 2
    for item, width in zip(groups, widths):
        item["centre"] = x + width / 2
        x += width + gap


stage_row = [bias_nmos(0.0), comp_a[0], switch("a", 0.0), retime_a[0], latch_n,
             retime_b[0], switch("b", 0.0), comp_b[0]]
pack(stage_row, 1.0)
# The p row follows the stage row, latch over latch and each retime cell
# next to it, so every net local to a cell finds its spine within both halves.
def beside(item, anchor, side, gap):
    outer = (group_width(item) + group_width(anchor)) / 2 + 2 * (RING_GAP + RING) + gap
    item["centre"] = anchor["centre"] + side * outer


latch_p["centre"] = latch_n["centre"]
beside(retime_a[1], latch_p, -1, 1.8)   # separate n-wells, 1.27 apart
beside(comp_a[2], retime_a[1], -1, 1.8)
beside(retime_b[1], latch_p, 1, 1.8)
beside(comp_b[2], retime_b[1], 1, 1.8)
for side in (0, 1):
    pair, stage = (comp_a, comp_b)[side][1], (comp_a, comp_b)[side][0]
    outer = group_width(pair) / 2 - group_width(stage) / 2
    pair["centre"] = stage["centre"] + (-outer if side == 0 else outer)

# Each comparator with its switches, its retime cell and the latch share two
# rows, so the delay path stays within those rows and their channels. The
# input pairs sit under them, next to the capacitor array, with da and db one
# channel away.
ROWS = [
    ("p", [comp_a[1], comp_b[1]]),
    ("n", stage_row),
    ("p", [comp_a[2], retime_a[1], latch_p, retime_b[1], comp_b[2]]),
    ("p", [cascode(X_MID)]),
    ("p", [mirror(MIRROR_ORDER, X_MID)]),
]

# The stage row has its drains below, so da and db of both comparators stay
# in the one channel between it and the input pairs.
FLIPPED = (1,)

# ---------------------------------------------------------------- net census
# A column whose net meets nothing but its neighbour in the same strip gets
# no contact, which keeps the stacked latch inputs free of stubs.
uses = {}
for _, groups in ROWS:
    for item in groups:
        for strip in item["strips"]:
            for net in strip["nets"]:
                uses[net] = uses.get(net, 0) + 1
contacted = {net for net, count in uses.items() if count > 1 or net in PORTS}
contacted |= set(POWER_NETS)

terminals = []   # (channel, net, x, stub end y)
tracks = {}      # (channel, net) -> (y, height)
pins = {}        # port -> met3 spine boxes


# ---------------------------------------------------------------- one finger strip
def draw_strip(strip, kind, x, yd, channel):
    w = strip["w"]
    count = max(1, int((w - 0.24 - CONT) / CONT_PITCH + 1e-6) + 1)
    span = (count - 1) * CONT_PITCH + CONT
    first = yd + (w - span) / 2 + CONT / 2
    rect("diff", x, yd, x + strip_width(strip), yd + w)
    pad = yd - PAD_DROP

    cursor = x
    for index, net in enumerate(strip["nets"]):
        if index % 2 == 0:
            centre = cursor + SD / 2
            if net in contacted:
                for k in range(count):
                    square("licon", centre, first + k * CONT_PITCH, CONT)
                    square("mcon", centre, first + k * CONT_PITCH, CONT)
                last = first + (count - 1) * CONT_PITCH
                rect("li", centre - CONT / 2, first - CONT / 2 - 0.08, centre + CONT / 2, last + CONT / 2 + 0.08)
                terminals.append((channel + "sd", net, centre, first - CONT / 2 - 0.06))
            cursor += SD
        else:
            length = strip["l"][index // 2]
            centre = cursor + length / 2
            width = max(length, PAD)
            rect("poly", cursor, pad - PAD / 2, cursor + length, yd + w + POLY_EXT)
            rect("poly", centre - width / 2, pad - PAD / 2, centre + width / 2, pad + PAD / 2)
            square("licon", centre, pad, CONT)
            square("mcon", centre, pad, CONT)
            rect("li", centre - CONT / 2, pad - 0.185, centre + CONT / 2, pad + 0.185)
            terminals.append((channel + "gate", net, centre, pad + CONT / 2 + 0.06))
            cursor += length


def draw_group(item, kind, yd, wmax, channel):
    width = group_width(item)
    x0 = item["centre"] - width / 2
    x = x0
    previous = None
    lvt_runs = []
    for strip in item["strips"]:
        if previous is not None:
            x += VT_GAP if previous["lvt"] != strip["lvt"] else item.get("gap", SEG_GAP)
        draw_strip(strip, kind, x, yd, channel)
        if strip["lvt"]:
            if previous is not None and previous["lvt"]:
                lvt_runs[-1][1] = x + strip_width(strip)
            else:
                lvt_runs.append([x, x + strip_width(strip)])
        x += strip_width(strip)
        previous = strip
    x1 = x

    implant = "psdm" if kind == "p" else "nsdm"
    rect(implant, x0 - 0.125, yd - 0.125, x1 + 0.125, yd + wmax + 0.125)
    for start, end in lvt_runs:
        rect("lvtn", start - 0.18, yd - 0.18, end + 0.18, yd + wmax + 0.18)
    pad = yd - PAD_DROP
    rect("npc", x0, pad - 0.185, x1, pad + 0.185)

    # guard ring on its own net, tied from both upper corners
    left, right = x0 - RING_GAP - RING / 2, x1 + RING_GAP + RING / 2
    bottom, upper = pad - 0.2 - RING_GAP - RING / 2, yd + wmax + POLY_EXT + RING_GAP + RING / 2
    frame("tap", left, bottom, right, upper, RING)
    frame("nsdm" if kind == "p" else "psdm", left, bottom, right, upper, RING + 0.25)
    frame("li", left, bottom, right, upper, 0.33)
    steps = int((right - left) / 0.8)
    for k in range(steps + 1):
        for y in (bottom, upper):
            square("licon", left + k * (right - left) / steps, y, CONT)
    steps = int((upper - bottom) / 0.8)
    for k in range(1, steps):
        for xs in (left, right):
            square("licon", xs, bottom + k * (upper - bottom) / steps, CONT)
    for xs in (left, right):
        square("mcon", xs, upper, CONT)
        terminals.append((channel + "sd", item["ring"], xs, upper - CONT / 2 - 0.06))
    if kind == "p":
        margin = RING / 2 + 0.18
        rect("nwell", left - margin, bottom - margin, right + margin, upper + margin)
    return bottom - RING / 2, upper + RING / 2


def slots(groups, side):
    """Track slots of one channel, nearest the row first.

    A net met by one group only takes a slot of that group, and groups side
    by side reuse the same slots. Shared nets follow, and the supplies come
    last, so their stubs lie between the signal stubs.
    """
    per_group = []
    for item in groups:
        nets = {}
        if side == "sd":
            nets[item["ring"]] = 2
        for strip in item["strips"]:
            picked = strip["nets"][1::2] if side == "gate" else strip["nets"][0::2]
            for net in picked:
                if side == "gate" or net in contacted:
                    nets[net] = nets.get(net, 0) + 1
        per_group.append(nets)
    count = {}
    for nets in per_group:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    placed, local = {}, 0
    for index, nets in enumerate(per_group):
        mine = [n for n in nets if count[n] == 1 and n not in POWER_NETS and n not in spanning]
        mine.sort(key=lambda n: (not n.startswith(FAST), APART.get(n, 0), -nets[n], n))
        for slot, net in enumerate(mine):
            placed[net] = slot
            owner[net] = owner.get(net, []) + [index_range[index]]
        local = max(local, len(mine))
    shared = sorted((n for n in count if (count[n] > 1 or n in spanning) and n not in POWER_NETS),
                    key=lambda n: (not n.startswith(FAST), APART.get(n, 0), n))
    power = sorted(n for n in count if n in POWER_NETS)
    for slot, net in enumerate(shared + power):
        placed[net] = local + slot
    heights = [TRACK] * (local + len(shared)) + [POWER] * len(power)
    return placed, heights


def positions(placed, heights, y, upward):
    centres, edge = [], y
    for height in heights:
        edge += TRACK_GAP if upward else -TRACK_GAP
        centres.append(edge + height / 2 if upward else edge - height / 2)
        edge += height if upward else -height
    return {net: (centres[slot], heights[slot]) for net, slot in placed.items()}, edge


owner = {}         # net -> x ranges of the groups where it is local
index_range = []
# The ramp spines are fixed at the array exits, so the ramps never take a
# group's own slot.
spanning = {"capa", "capb"}   # and nets local to groups that share no x range


def draw_row(number, kind, groups, y, flipped=False):
    """One row and its two channels, gates below, or above when flipped."""
    global canvas
    channel = "r%d" % number
    group_ranges(groups)
    wmax = max(strip["w"] for item in groups for strip in item["strips"])

    gate_slots, gate_heights = slots(groups, "gate")
    sd_slots, sd_heights = slots(groups, "sd")
    below = (sd_slots, sd_heights) if flipped else (gate_slots, gate_heights)
    above = (gate_slots, gate_heights) if flipped else (sd_slots, sd_heights)
    height = sum(below[1]) + TRACK_GAP * len(below[1])
    low_tracks, _ = positions(*below, y + height + TRACK_GAP, upward=False)
    ring_bottom = y + height + TRACK_GAP + 0.5

    # a flipped row is drawn upright apart and mirrored into place
    first = len(terminals)
    base = 0.0 if flipped else ring_bottom
    canvas = scratch if flipped else top
    yd = base + RING + RING_GAP + 0.2 + PAD_DROP
    ring_top = base
    for item in groups:
        _, ring_top = draw_group(item, kind, yd, wmax, channel)
    canvas = top
    if flipped:
        mirror = db.Trans(db.Trans.M0, db.Vector(0, nm(ring_bottom + ring_top)))
        for index in layout.layer_indexes():
            top.shapes(index).insert(scratch.shapes(index), mirror)
        scratch.clear_shapes()
        for k in range(first, len(terminals)):
            side, net, x, end = terminals[k]
            terminals[k] = (side, net, x, ring_bottom + ring_top - end)
        ring_top += ring_bottom

    high_tracks, y_end = positions(*above, ring_top + 0.5 - TRACK_GAP, upward=True)
    gate_tracks, sd_tracks = (high_tracks, low_tracks) if flipped else (low_tracks, high_tracks)
    for net, place in gate_tracks.items():
        tracks[(channel + "gate", net)] = place
    for net, place in sd_tracks.items():
        tracks[(channel + "sd", net)] = place
    return y_end + TRACK_GAP + ROW_GAP


# ---------------------------------------------------------------- timing capacitors
def mim_unit(i, j):
    x, y = i * MIM_PITCH, j * MIM_PITCH
    rect("capm", x, y, x + MIM, y + MIM)
    rect("met4", x, y, x + MIM, y + MIM)
    count = int((MIM - 2.0) / 1.6) + 1
    start = (MIM - (count - 1) * 1.6) / 2
    for p in range(count):
        for q in range(count):
            square("via3", x + start + p * 1.6, y + start + q * 1.6, 0.2)
    return x, y


def draw_capacitors():
    roles = {(1, 1): "a", (2, 2): "a", (2, 1): "b", (1, 2): "b"}
    for i in range(4):
        for j in range(4):
            x, y = mim_unit(i, j)
            if (i, j) in roles:
                continue
            # dummy top plate to the vss sheet just outside the unit
            cx, cy = x + MIM / 2, y + MIM / 2
            if j in (0, 3):
                edge = y + MIM if j == 3 else y
                step = 1 if j == 3 else -1
                rect("met4", cx - 0.5, edge, cx + 0.5, edge + step * 1.6)
                square("via3", cx, edge + step * 1.0, 0.2)
            else:
                edge = x + MIM if i == 3 else x
                step = 1 if i == 3 else -1
                rect("met4", edge, cy - 0.5, edge + step * 1.6, cy + 0.5)
                square("via3", edge + step * 1.0, cy, 0.2)

    # A across the centre in met4, B under it in met3
    y_mid = X_MID
    rect("met4", MIM_PITCH + MIM, MIM_PITCH + 9.4, X_MID + 0.5, MIM_PITCH + 15.4)
    rect("met4", X_MID - 0.5, MIM_PITCH + 9.4, X_MID + 0.5, 2 * MIM_PITCH + 13.8)
    rect("met4", X_MID - 0.5, 2 * MIM_PITCH + 7.8, 2 * MIM_PITCH, 2 * MIM_PITCH + 13.8)
    b_right, b_left = 2 * MIM_PITCH + MIM / 2, MIM_PITCH + MIM / 2
    rect("met4", b_right - 0.5, MIM_PITCH + MIM, b_right + 0.5, y_mid + 0.4)
    rect("met4", b_left - 0.5, y_mid - 0.4, b_left + 0.5, 2 * MIM_PITCH)
    square("via3", b_right, y_mid, 0.2)
    square("via3", b_left, y_mid, 0.2)
    # the bridge keeps 1.2 um from the bottom plates
    bridge = box(b_left - 0.3, y_mid - 0.3, b_right + 0.3, y_mid + 0.3)
    sheet = db.Region(box(-SHEET_EDGE, -SHEET_EDGE, ARRAY + SHEET_EDGE, ARRAY + SHEET_EDGE))
    sheet -= db.Region(bridge.enlarged(db.Vector(nm(1.2), nm(1.2))))
    sheet += db.Region(bridge)
    top.shapes(layer["met3"]).insert(sheet)

    # exits side by side up the centre gap above A's crossing
    exit_y = ARRAY + SHEET_EDGE + 1.5
    rect("met4", X_MID + 0.5, 2 * MIM_PITCH + 7.8, EXIT_A + 0.4, exit_y)
    rect("met4", 2 * MIM_PITCH - MIM_GAP, 2 * MIM_PITCH + 18.8, EXIT_B + 0.4, 2 * MIM_PITCH + 24.8)
    rect("met4", EXIT_B - 0.4, 2 * MIM_PITCH + 18.8, EXIT_B + 0.4, exit_y)
    for x in (EXIT_A, EXIT_B):
        square("via3", x, exit_y - 0.4, 0.2)
    return exit_y - 0.9


# ---------------------------------------------------------------- spines
def draw_spines(exit_bottom):
    channels = {}
    for channel, net, x, _ in terminals:
        channels.setdefault(net, set()).add(channel)
    fixed = {"vdd": [-6.0, X_MID + 24.0, ARRAY + 6.0], "vss": [-3.0, X_MID - 24.0, ARRAY + 3.0],
             "capa": [EXIT_A], "capb": [EXIT_B]}
    spines = dict(fixed)
    taken = [(x, POWER_SPINE if net in POWER_NETS else SPINE) for net, xs in fixed.items() for x in xs]
    def allowed(net):
        ranges = owner.get(net, [(-1e9, 1e9)])
        return max(r[0] for r in ranges), min(r[1] for r in ranges)

    wanted = [net for net in channels if net not in spines and (len(channels[net]) > 1 or net in PORTS)]
    for net in sorted(wanted, key=lambda net: (allowed(net)[1] - allowed(net)[0], net)):
        target = round(statistics.median(x for _, n, x, _ in terminals if n == net), 1)
        low, high = allowed(net)
        target = min(max(target, low), high)
        if high - low > 1e8:
            low, high = target - 60.0, target + 60.0
        candidates = sorted((round(low + k * 0.1, 2) for k in range(int((high - low) / 0.1) + 1)),
                            key=lambda x: (abs(x - target), x))
        # chop moves while a ramp runs, so its spine keeps clear of the exits
        # to avoid a step on the running ramp
        free = [x for x in candidates
                if all(abs(x - other) >= (SPINE + width) / 2 + SPINE_GAP for other, width in taken)
                and min(abs(x - EXIT_A), abs(x - EXIT_B)) >= RAMP_GAP.get(net, 0.0)]
        assert free, "no room for the spine of " + net
        x = free[0]
        spines[net] = [x]
        taken.append((x, SPINE))

    # tracks reach every stub and spine of their net
    extents = {}
    for (channel, net), (y, height) in tracks.items():
        reach = 1.0 if net in POWER_NETS else 0.0
        xs = [x for c, n, x, _ in terminals if c == channel and n == net]
        xs += [x + side * reach for x in spines.get(net, []) for side in (-1, 1)]
        for (other, y_other), (start, end) in extents.items():
            clash = other[0] == channel and abs(y_other - y) < 0.01
            assert not (clash and min(xs) - 1.0 < end and max(xs) + 1.0 > start), (channel, net, other)
        extents[((channel, net), y)] = (min(xs), max(xs))
        rect("met2", min(xs) - 0.2, y - height / 2, max(xs) + 0.2, y + height / 2)
    for channel, net, x, y_end in terminals:
        y, _ = tracks[(channel, net)]
        reach = y + 0.16 if y > y_end else y - 0.16
        rect("met1", x - M1 / 2, y_end, x + M1 / 2, reach)
        square("via", x, y, 0.15)

    for net, xs in spines.items():
        levels = [y for (c, n), (y, _) in tracks.items() if n == net]
        low, high = min(levels) - 0.4, max(levels) + 0.4
        if net in ("capa", "capb"):
            low = exit_bottom
        for x in xs:
            width = POWER_SPINE if net in POWER_NETS else SPINE
            inside = -SHEET_EDGE - 1.0 < x < ARRAY + SHEET_EDGE + 1.0
            bottom = ARRAY + SHEET_EDGE - 1.0 if net == "vss" and inside else low
            rect("met3", x - width / 2, bottom, x + width / 2, high)
            if net in PORTS:
                pins.setdefault(net, []).append(box(x - width / 2, bottom, x + width / 2, high))
            for level in levels:
                for dx in ((-0.6, 0.0, 0.6) if net in POWER_NETS else (0.0,)):
                    square("via2", x + dx, level, 0.2)
            if net in PORTS and x == xs[0]:
                top.shapes(layer["met3_label"]).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(high - 0.3)))))
    return spines


# ---------------------------------------------------------------- slot ownership
def group_ranges(groups):
    index_range[:] = []
    for item in groups:
        width = group_width(item)
        index_range.append((item["centre"] - width / 2 - 4.0, item["centre"] + width / 2 + 4.0))


def find_spanning():
    for _, groups in ROWS:
        group_ranges(groups)
        slots(groups, "gate")
        slots(groups, "sd")
    for net, ranges in owner.items():
        if max(r[0] for r in ranges) > min(r[1] for r in ranges):
            spanning.add(net)
    owner.clear()


# ---------------------------------------------------------------- abstract
def write_lef(path):
    size = top.bbox()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO fesga_core", "  CLASS BLOCK ;", "  FOREIGN fesga_core ;", "  ORIGIN 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (size.width() * layout.dbu, size.height() * layout.dbu),
             "  SYMMETRY X Y ;"]
    covered = db.Region()
    for net in PORTS:
        direction, use = DIRECTIONS[net]
        lines += ["  PIN " + net, "    DIRECTION %s ;" % direction, "    USE %s ;" % use, "    PORT",
                  "      LAYER met3 ;"]
        for piece in pins[net]:
            lines.append("        RECT %s ;" % corners(piece))
            covered.insert(piece)
        lines += ["    END", "  END " + net]

    lines.append("  OBS")
    for name, lef_name in LEF_LAYERS:
        metal = db.Region(top.begin_shapes_rec(layer[name])).merged()
        if name == "met3":
            metal -= covered
        lines.append("    LAYER %s ;" % lef_name)
        for polygon in metal.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                lines.append("      RECT %s ;" % corners(piece.bbox()))
    lines += ["  END", "END fesga_core", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def corners(piece):
    return "%.3f %.3f %.3f %.3f" % tuple(value * layout.dbu for value in
                                         (piece.left, piece.bottom, piece.right, piece.top))


# ---------------------------------------------------------------- build
def main():
    find_spanning()
    exit_bottom = draw_capacitors()
    y = ARRAY + SHEET_EDGE + 2.5
    for number, (kind, groups) in enumerate(ROWS):
        y = draw_row(number, kind, groups, y, flipped=number in FLIPPED)
    draw_spines(exit_bottom)
    layout.delete_cell(scratch.cell_index())

    # origin at the lower left corner, as the abstract has it
    corner = top.bbox().p1
    shift = db.Trans(-corner.x, -corner.y)
    top.transform(shift)
    for net in pins:
        pins[net] = [piece.transformed(shift) for piece in pins[net]]

    os.makedirs("build/gds", exist_ok=True)
    os.makedirs("build/lef", exist_ok=True)
    layout.write("build/gds/fesga_core.gds")
    write_lef("build/lef/fesga_core.lef")
    bbox = top.dbbox()
    print("build/gds/fesga_core.gds %.1f x %.1f um" % (bbox.width(), bbox.height()))


if __name__ == "__main__":
    main()
