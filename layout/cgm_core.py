"""cgm_core in sky130A: its devices drawn with gdstk and placed as a floorplan."""

import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# GDS layers (sky130A.lyp)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)

# Every size below is in nm, on the 5 nm grid
CUT = 170              # licon and mcon side
LICON_SPACE = 170
MCON_SPACE = 190
STRIP = 290            # licon plus 60 to the gate each side
CONTACT_END = 60
STRIP_M1 = 260         # wide enough for a via1
HEAD_GAP = 235         # head licon to diffusion, as Magic asks for p+
HEAD = 485             # gate head beyond diffusion
ENDCAP = 130           # poly past diffusion without a head
REACH = HEAD + 20      # extent on a head side, npc included
NPC_MARGIN = 100
IMPLANT = 125
WELL = 180
LVT = 180
DIFF_SPACE = 275       # between islands under one implant
VIA = 150
VIA_SPACE = 170
VIA_END = 85
VIA_SIDE = 55
VIA2_CUT = 200
VIA2_SPACE = 200
VIA2_END = 85
GRID = 5

# res_high_po_1p41 segment, as Magic's generator for the kit draws it
RES_W = 1410
RES_HEAD = 2080        # poly from body end to segment end
RES_SLOT = (190, 2000)
RES_SLOTS_X = (255, 965)
RES_PITCH = 1905       # nine make a folding unit's column
RES_RPM = 200
RES_PSDM = 110
RES_NPC = 95
RES_RING_GAP = 620     # poly to ring, implants 380 apart

# Routing
TRACK = 400            # met2 track over a diffusion, one via high
TRACK_PITCH = 700
TRUNK = 500            # met3 vertical
TAP_GAP = 500          # device box to a ring or a tap bar

# Floorplan
WELL_SPACE = 1270      # n-well to n-well
SHELF = 1000           # height of the well strip under the NMOS rows
PAIR_CLEAR = 14000     # well edge to the replica row's channels, room for five lanes over the share


def nm(um):
    return int(round(um * 1000))


def snap(value):
    return value // GRID * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cuts(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred."""
    count = max((high - low + space) // (size + space), 0)
    start = low + snap((high - low - count * size - (count - 1) * space) // 2)
    return [start + i * (size + space) for i in range(count)]


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes):
    boxes = [box for box in boxes if box]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def middle(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def via1(cell, box):
    """Via1 cuts in box, with met1 and met2 over it. The box needs 320 nm one way and 260 nm the other."""
    x0, y0, x1, y1 = box
    wide = VIA + 2 * VIA_END
    inset_x = VIA_END if x1 - x0 >= wide else VIA_SIDE
    inset_y = VIA_END if y1 - y0 >= wide or inset_x == VIA_SIDE else VIA_SIDE
    for x in cuts(x0 + inset_x, x1 - inset_x, VIA, VIA_SPACE):
        for y in cuts(y0 + inset_y, y1 - inset_y, VIA, VIA_SPACE):
            rect(cell, VIA1, x, y, x + VIA, y + VIA)
    rect(cell, MET1, *box)
    return rect(cell, MET2, *box)


def via2(cell, box):
    """Via2 cuts in box, with met2 and met3 over it. The box needs 370 nm each way."""
    x0, y0, x1, y1 = box
    for x in cuts(x0 + VIA2_END, x1 - VIA2_END, VIA2_CUT, VIA2_SPACE):
        for y in cuts(y0 + VIA2_END, y1 - VIA2_END, VIA2_CUT, VIA2_SPACE):
            rect(cell, VIA2, x, y, x + VIA2_CUT, y + VIA2_CUT)
    rect(cell, MET2, *box)
    return rect(cell, MET3, *box)


def label(cell, layer, text, x, y):
    """A port: text and a small box on the metal's pin purpose (16), which Magic takes for a port.
    The point must lie on drawn metal of that layer."""
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=16))
    rect(cell, (layer[0], 16), x - 70, y - 70, x + 70, y + 70)


# MOS

def strip(cell, x, y, w):
    """Contacts, li and met1 on one S/D strip of diffusion [x, x + STRIP]."""
    column = x + (STRIP - CUT) // 2
    licons = cuts(y + CONTACT_END, y + w - CONTACT_END, CUT, LICON_SPACE)
    for cy in licons:
        rect(cell, LICON, column, cy, column + CUT, cy + CUT)
    li = rect(cell, LI, column, licons[0] - 80, column + CUT, licons[-1] + CUT + 80)
    for cy in cuts(max(li[1], y + 60), min(li[3], y + w - 60), CUT, MCON_SPACE):
        rect(cell, MCON, column, cy, column + CUT, cy + CUT)
    edge = (STRIP - STRIP_M1) // 2
    return rect(cell, MET1, x + edge, y, x + STRIP - edge, y + w)


def island(cell, x, y, w, l, heads, bare=(), split=False):
    """One diffusion from (x, y) with a finger for each letter of heads ('t' or 'b': gate contact on
    top or bottom); w and l in nm. Strips listed in bare stay uncontacted, as inside a series stack.
    The heads on one side share a met1 bar, or with split each has its own pad, for gates on
    different nets."""
    gates, strips, pads = [], [], {"t": [], "b": []}
    for i in range(len(heads) + 1):
        strips.append(None if i in bare else strip(cell, x, y, w))
        x += STRIP
        if i < len(heads):
            gates.append((x, x + l))
            x += l
    diffusion = rect(cell, DIFF, gates[0][0] - STRIP, y, x, y + w)

    # gates, each with a contacted head on one side
    for (g0, g1), side in zip(gates, heads):
        rect(cell, POLY, g0, y - (HEAD if side == "b" else ENDCAP), g1, y + w + (HEAD if side == "t" else ENDCAP))
        row = y + w + HEAD_GAP if side == "t" else y - HEAD_GAP - CUT
        for cx in cuts(g0 + 80, g1 - 80, CUT, LICON_SPACE):
            rect(cell, LICON, cx, row, cx + CUT, row + CUT)
        rect(cell, LI, g0, row, g1, row + CUT)
        mcons = cuts(g0 + 235, g1 - 235, CUT, MCON_SPACE)
        for cx in mcons:
            rect(cell, MCON, cx, row, cx + CUT, row + CUT)
        pads[side].append((g0, row, g1, mcons[0] - 60, mcons[-1] + CUT + 60))

    # One met1 bar and one npc bar along each side with heads. The bar stops 175 inside the gate,
    # so that the strip beside it may pass in met1.
    bars, each = {}, []
    for side, found in pads.items():
        if found:
            x0, row, x1 = found[0][0], found[0][1], found[-1][2]
            rect(cell, NPC, x0 - 20, row - NPC_MARGIN, x1 + 20, row + CUT + NPC_MARGIN)
            if not split:
                bars[side] = rect(cell, MET1, found[0][3], row + CUT // 2 - 130, found[-1][4], row + CUT // 2 + 130)
    if split:
        for side in heads:
            g0, row, g1, m0, m1 = pads[side].pop(0)
            each.append(rect(cell, MET1, m0, row + CUT // 2 - 130, m1, row + CUT // 2 + 130))
    return {"diffusion": diffusion, "sd": strips, "gate": bars, "pads": each, "gates": gates, "y": y, "w": w}


def record(devices, found, names):
    """Gate centres of an island's fingers by instance name, in nm; a name of None skips a finger."""
    y = found["y"] + found["w"] // 2
    for (g0, g1), name in zip(found["gates"], names):
        if name:
            devices[name] = ((g0 + g1) / 2, y)


def implant(cell, box, kind):
    """Select implant (and lvtn for the pfet_01v8_lvt) over a group of diffusions."""
    rect(cell, NSDM if kind == "n" else PSDM, *grow(box, IMPLANT))
    if kind == "p":
        rect(cell, LVTN, *grow(box, LVT))


def dummy(cell, x, y, w, l, side):
    """A finger on its own diffusion with gate, source and drain on one met1 plate."""
    found = island(cell, x, y, w, l, side)
    (left, right), bar = found["sd"], found["gate"][side]
    found["plate"] = rect(cell, MET1, left[0], min(bar[1], y), right[2], max(bar[3], y + w))
    return found


def mos(cell, x, y, w, l, heads, kind="n", dummies=False, bare=(), split=False):
    """MOS fingers on one diffusion from (x, y) nm, w and l per finger in um as in the schematic.
    kind "n" is nfet_01v8, "p" is pfet_01v8_lvt (the caller's ring draws the n-well). With dummies,
    a dummy finger on its own diffusion stands at each end, its head on the side of the first head."""
    w, l = nm(w), nm(l)
    assert l >= 650 and w >= 420, "a gate under 0.65 um has no room for a head mcon, and nfet_01v8 needs w >= 0.42 um"
    found = {"dummy": []}
    main = (len(heads) + 1) * STRIP + len(heads) * l
    aside = (2 * STRIP + l + DIFF_SPACE) if dummies else 0
    if dummies:
        for at in (x, x + aside + main + DIFF_SPACE):
            found["dummy"].append(dummy(cell, at, y, w, l, heads[0])["plate"])
    found.update(island(cell, x + aside, y, w, l, heads, bare, split))
    box = (x, y, x + 2 * aside + main, y + w)
    implant(cell, box, kind)
    sides = set(heads)
    found["box"] = (box[0], y - (REACH if "b" in sides else ENDCAP), box[2], y + w + (REACH if "t" in sides else ENDCAP))
    return found


# Guard rings and tap bars

def tap(cell, box, kind, along="x", metal=True):
    """Tap with licon, li, mcon and met1 over box, the contacts in one line along x or y. They p_keep
    230 from the ends, so that a tap bar may butt against a ring's side. Without metal, the bar
    stops at li and leaves met1 free above it."""
    rect(cell, TAP, *box)
    rect(cell, PSDM if kind == "p" else NSDM, *grow(box, IMPLANT))
    rect(cell, LI, *box)
    x0, y0, x1, y1 = box
    for spacing, layer in ((LICON_SPACE, LICON), (MCON_SPACE, MCON))[:2 if metal else 1]:
        if along == "x":
            inset = (y1 - y0 - CUT) // 2
            for cx in cuts(x0 + 230, x1 - 230, CUT, spacing):
                rect(cell, layer, cx, y0 + inset, cx + CUT, y0 + inset + CUT)
        else:
            inset = (x1 - x0 - CUT) // 2
            for cy in cuts(y0 + 230, y1 - 230, CUT, spacing):
                rect(cell, layer, x0 + inset, cy, x0 + inset + CUT, cy + CUT)
    return rect(cell, MET1, *box) if metal else box


def ring(cell, box, kind, gap=TAP_GAP, width=STRIP):
    """Tap ring around box at gap: "p" is p+ to the substrate, "n" is n+ in an n-well that covers
    the ring and all inside it. Returns the four met1 sides and the outer edge."""
    x0, y0, x1, y1 = grow(box, gap)
    outer = grow((x0, y0, x1, y1), width)
    metal = {
        "bottom": tap(cell, (outer[0], outer[1], outer[2], y0), kind),
        "top": tap(cell, (outer[0], y1, outer[2], outer[3]), kind),
        # the corners belong to the bottom and top sides
        "left": tap(cell, (outer[0], y0, x0, y1), kind, "y"),
        "right": tap(cell, (x1, y0, outer[2], y1), kind, "y"),
    }
    if kind == "n":
        rect(cell, NWELL, *grow(outer, WELL))
    metal["outer"] = grow(outer, WELL if kind == "n" else IMPLANT)
    metal["inner"] = (x0, y0, x1, y1)
    return metal


# res_high_po_1p41

def segments(cell, x, y, l, count):
    """Straight res_high_po_1p41 segments of body length l um at RES_PITCH from (x, y) nm, the lower
    left of the first poly. Returns the met1 head pads (bottom, top) of each segment and the box."""
    l = nm(l)
    top = y + 2 * RES_HEAD + l
    pads = []
    for i in range(count):
        left = x + i * RES_PITCH
        rect(cell, POLY, left, y, left + RES_W, top)
        rect(cell, POLYRES, left, y + RES_HEAD, left + RES_W, top - RES_HEAD)
        ends = []
        for base, sign in ((y, 1), (top, -1)):
            for sx in RES_SLOTS_X:
                rect(cell, LICON, left + sx, base + sign * 80, left + sx + RES_SLOT[0], base + sign * (80 + RES_SLOT[1]))
            rect(cell, LI, left, base, left + RES_W, base + sign * (RES_HEAD + 80))
            for cx in (80, 440, 800, 1160):
                for k in range(6):
                    rect(cell, MCON, left + cx, base + sign * (100 + 360 * k), left + cx + CUT, base + sign * (270 + 360 * k))
            ends.append(rect(cell, MET1, left + 50, base + sign * 30, left + RES_W - 50, base + sign * (RES_HEAD + 55)))
        pads.append(tuple(ends))
    right = x + (count - 1) * RES_PITCH + RES_W
    rect(cell, RPM, x - RES_RPM, y - RES_RPM, right + RES_RPM, top + RES_RPM)
    rect(cell, PSDM, x - RES_PSDM, y - RES_PSDM, right + RES_PSDM, top + RES_PSDM)
    rect(cell, NPC, x - RES_NPC, y - RES_NPC, right + RES_NPC, top + RES_NPC)
    return pads, (x, y, right, top)


def series(cell, pads, start):
    """Join segments end to end in met1, the chain entering the first at its head start (0 bottom,
    1 top). Returns the free head pads at the two ends."""
    side = 1 - start
    for one, other in zip(pads, pads[1:]):
        a, b = one[side], other[side]
        rect(cell, MET1, a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
        side = 1 - side
    return pads[0][start], pads[-1][side]


def shorted(cell, pads):
    """A dummy segment: both heads joined by a met1 strap over the body."""
    bottom, top = pads
    x = (bottom[0] + bottom[2]) // 2
    return rect(cell, MET1, x - 250, bottom[1], x + 250, top[3])


# Routing

def drop(cell, sd, y, height=TRACK):
    """Via1 from a vertical met1 strip to a met2 track whose lower edge is at y."""
    return via1(cell, (sd[0], y, sd[2], y + height))


def hline(cell, layer, x0, x1, y, width=TRACK):
    return rect(cell, layer, x0, y, x1, y + width)


def riser(cell, sd, y):
    """Via1 on a met1 strip and via2 beside it: the foot of a met3 trunk whose left edge is sd's."""
    via1(cell, (sd[0], y, sd[2], y + TRUNK))
    return via2(cell, (sd[0], y, sd[0] + TRUNK, y + TRUNK))


def trunk(cell, x, y0, y1):
    return rect(cell, MET3, x, y0, x + TRUNK, y1)


def landing(cell, x, track):
    """Via2 from a met2 track onto the trunk at x."""
    return via2(cell, (x, track[1], x + TRUNK, track[3]))


def link(cell, y, first, last):
    """A met2 track at y from one strip to another, with a via1 on each."""
    drop(cell, first, y)
    drop(cell, last, y)
    return hline(cell, MET2, first[0], last[2], y)


def track_y(base, k):
    return base + 150 + k * TRACK_PITCH


def reach(cell, sd, y):
    """A strip's met1 carried up or down to the met2 track whose lower edge is at y, with a via1 there."""
    rect(cell, MET1, sd[0], min(y, sd[1]), sd[2], max(y + TRACK, sd[3]))
    return drop(cell, sd, y)


def below(y, k):
    return y - (k + 1) * TRACK_PITCH


def above(y, k):
    return y + 300 + k * TRACK_PITCH


# Blocks

def rref_cell(library):
    """R_ref: four res_high_po_1p41 segments in series, a dummy at each end, in a p+ ring.
    P and N leave in met2 from the bottom heads, below the ring."""
    cell = library.new_cell("rref")
    pads, box = segments(cell, 0, 0, 21, 6)                    # 4 x 21 um: 20.4 kOhm at tt
    start, end = series(cell, pads[1:5], start=0)
    guard = ring(cell, box, "p", gap=RES_RING_GAP)
    for side, pad in ((guard["left"], pads[0]), (guard["right"], pads[5])):
        strap = shorted(cell, pad)
        rect(cell, MET1, min(side[2], strap[0]), strap[1], max(side[0], strap[2]), strap[1] + 1500)
    pins = {}
    low = guard["outer"][1] - 1000
    for name, pad in (("P", start), ("N", end)):
        x = (pad[0] + pad[2]) // 2 - TRUNK // 2
        via1(cell, (x, pad[1] + 200, x + TRUNK, pad[1] + 700))
        rect(cell, MET2, x, low, x + TRUNK, pad[1] + 700)
        label(cell, MET2, name, x + TRUNK // 2, low + 250)
        pins[name] = (x, low, x + TRUNK, low + TRUNK)
    label(cell, MET1, "B", *middle(guard["left"]))
    return cell, pins, guard


def lane_stack(cell, box, lane, inward=0):
    """A met1 riser from a strip, plate or gate bar to the met3 lane whose lower edge is at lane, and
    a via stack on the lane. Returns the stack. With inward 1 or -1 the stack starts at the riser's
    left or right edge, to keep its pad off a dummy's plate beside it, which is wide metal."""
    half = min(box[2] - box[0], TRUNK) // 2
    x = snap((box[0] + box[2]) // 2)
    rect(cell, MET1, x - half, min(lane, box[1]), x + half, max(lane + TRUNK, box[3]))
    x += inward * (TRUNK // 2 - half)
    stack = (x - TRUNK // 2, lane, x + TRUNK // 2, lane + TRUNK)
    via1(cell, stack)
    return via2(cell, stack)


def replica_row(cell, x, y, devices):
    """The replica pair and the R range's fingers as eight islands in one row, each A|B or B|A on a
    shared TAIL strip, so that every finger has one diffusion end 0.29 um from its gate and the
    other 16.58 um. Set 3, set 3, set 2, the pair, the pair, set 2, set 3, set 3 from the left puts
    each code's fingers about the row's centre, and a dummy on a diffusion of its own ends each side.
    A's heads are under the row, B's over it. Every net rises in met1 to a met3 lane of its own, so
    no metal crosses a gate: TAIL, the pair's drains and the A gates go down, the rest up."""
    w, l = 8000, 16000                                         # 16/16 a side as two 8/16 fingers, each set alike
    sets = {1: ("FA", "FB", "VCM", "GB"), 2: ("dA2", "dB2", "VC2", "GB2"), 3: ("dA3", "dB3", "VC3", "GB3")}
    order = ((3, "ab", ("xp3a1", "xp3b1")), (3, "ba", ("xp3b2", "xp3a2")), (2, "ab", ("xp2a1", "xp2b1")),
             (1, "ab", ("xpa1", "xpb1")), (1, "ba", ("xpb2", "xpa2")), (2, "ba", ("xp2b2", "xp2a2")),
             (3, "ab", ("xp3a3", "xp3b3")), (3, "ba", ("xp3b4", "xp3a4")))
    ends = [dummy(cell, x, y, w, l, "t")]
    at = ends[0]["diffusion"][2] + DIFF_SPACE
    islands = []
    for code, side, names in order:
        islands.append(island(cell, at, y, w, l, "bt" if side == "ab" else "tb"))
        record(devices, islands[-1], names)
        at = islands[-1]["diffusion"][2] + DIFF_SPACE
    ends.append(dummy(cell, at, y, w, l, "t"))
    implant(cell, (x, y, ends[1]["diffusion"][2], y + w), "n")

    # strips and heads by net; facing strips of one net share a plate (FB, and dB3 twice)
    columns, bars = [], []
    for (code, side, _), found in zip(order, islands):
        drain_a, drain_b, gate_a, gate_b = sets[code]
        strips = (drain_a, "TAIL", drain_b) if side == "ab" else (drain_b, "TAIL", drain_a)
        for net, sd in zip(strips, found["sd"]):
            if columns and columns[-1][0] == net:
                columns[-1] = (net, rect(cell, MET1, columns[-1][1][0], y, sd[2], y + w))
            else:
                columns.append((net, sd))
        bars += [(gate_a, found["gate"]["b"]), (gate_b, found["gate"]["t"])]

    # risers and lanes; FA's and FB's lanes run on to the folding units, so the floorplan draws them
    lanes = {net: y - 1450 - 800 * k for k, net in enumerate(("TAIL", "FB", "FA", "VC2", "VC3"))}
    lanes.update({net: y + w + REACH + 300 + 800 * k for k, net in enumerate(("GB", "GB2", "GB3", "dA2", "dB2", "dA3", "dB3"))})
    stacks = {}
    for k, (net, box) in enumerate(columns):
        inward = 1 if k == 0 else -1 if k == len(columns) - 1 else 0
        stacks.setdefault(net, []).append(lane_stack(cell, box, lanes[net], inward))
    for net, bar in bars:
        if net != "VCM":
            stacks.setdefault(net, []).append(lane_stack(cell, bar, lanes[net]))
    left = x - 1200
    for net, found in stacks.items():
        if net not in ("FA", "FB"):
            hline(cell, MET3, left if net == "GB" else found[0][0], found[-1][2], lanes[net], TRUNK)

    # GB on to met2 left of the row, for its trunk
    gb = via2(cell, (left, lanes["GB"], left + TRUNK, lanes["GB"] + TRUNK))

    # VCM in met3 along the A heads' line, from the pair's bars to met1 left of the row, for R_ref's P
    vcm = [bar for net, bar in bars if net == "VCM"]
    entry = (left, vcm[0][1] - 120, left + TRUNK, vcm[0][3] + 120)
    for middle_x in [left + TRUNK // 2] + [snap((bar[0] + bar[2]) // 2) for bar in vcm]:
        box = (middle_x - TRUNK // 2, entry[1], middle_x + TRUNK // 2, entry[3])
        via1(cell, box)
        via2(cell, box)
    rect(cell, MET3, left, entry[1], box[2], entry[3])
    return {"vcm": entry, "gb": gb, "stacks": stacks, "lanes": lanes, "columns": columns, "bars": bars,
            "plates": [end["plate"] for end in ends],
            "box": (x, lanes["VC3"], ends[1]["diffusion"][2], lanes["dB3"] + TRUNK)}


def unit_row(cell, x, y, cascodes, names, heads, devices):
    """Two 3/1 cascodes, then one 7/14 finger an island for each of names between two dummies,
    heads on the side given. Returns the cascodes, the fingers by name and the dummies."""
    w, l = 7000, 14000                                         # 7/14: W/L 0.25 puts gm/ID near 10
    first = island(cell, x, y, 3000, 1000, heads)              # 3/1 at about 0.6 uA/um
    second = island(cell, first["diffusion"][2] + DIFF_SPACE, y, 3000, 1000, heads)
    start = second["diffusion"][2] + DIFF_SPACE
    pitch = 2 * STRIP + l + DIFF_SPACE
    ends = [dummy(cell, start, y, w, l, heads), dummy(cell, start + (len(names) + 1) * pitch, y, w, l, heads)]
    unit = {name: island(cell, start + (k + 1) * pitch, y, w, l, heads) for k, name in enumerate(names)}
    implant(cell, (x, y, ends[1]["diffusion"][2], y + w), "n")
    record(devices, first, (cascodes[0],))
    record(devices, second, (cascodes[1],))
    for name, found in unit.items():
        record(devices, found, (name,))
    return first, second, unit, ends


def mirror_row(cell, x, y, devices):
    """The summer mirror: its cascodes xm1 and xm4, then xm2 xm5 xm6 xm3 between two dummies, one 7/14
    finger an island. Heads over the row; sources and drains leave downward to met2 tracks."""
    w = 7000                                                   # the sink unit again
    names = ("xm2", "xm5", "xm6", "xm3")
    xm1, xm4, unit, ends = unit_row(cell, x, y, ("xm1", "xm4"), names, "t", devices)

    # stacks xm1 xm2 xm3 and xm4 xm5 xm6
    left = {name: found["sd"][0] for name, found in unit.items()}
    right = {name: found["sd"][1] for name, found in unit.items()}
    for k, (first, last) in enumerate(((xm1["sd"][1], left["xm2"]), (xm4["sd"][1], left["xm5"]), (right["xm2"], left["xm3"]))):
        reach(cell, first, below(y, k))
        reach(cell, last, below(y, k))
        hline(cell, MET2, first[0], last[2], below(y, k))
    rect(cell, MET1, right["xm5"][0], y, left["xm6"][2], y + w)

    # gates
    bars = [unit[name]["gate"]["t"] for name in names]
    mb = rect(cell, MET1, bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    pads = xm1["gate"]["t"], xm4["gate"]["t"]
    vbnc = rect(cell, MET1, pads[0][0], pads[0][1], pads[1][2], pads[0][3])
    return {"drain": {"MB": xm1["sd"][0], "VG0": xm4["sd"][0]}, "vss": [right["xm6"], right["xm3"]],
            "plates": [end["plate"] for end in ends], "mb": mb, "vbnc": vbnc, "first": left["xm2"],
            "box": (x, below(y, 2), ends[1]["diffusion"][2], y + w + REACH)}


def iref_row(cell, x, y, devices):
    """The sink cascodes xr1 and xf1, then xr2 xf2 xi1 xi2 xf3 xr3 between two dummies, one 7/14 finger
    an island, so that the R_ref sink, the FB sink and the input diode share the row's centre. Heads
    under the row on IREF; sources and drains leave upward to met2 tracks."""
    w = 7000
    names = ("xr2", "xf2", "xi1", "xi2", "xf3", "xr3")
    xr1, xf1, unit, ends = unit_row(cell, x, y, ("xr1", "xf1"), names, "b", devices)

    # stacks xr1 xr2 xr3 and xf1 xf2 xf3, the diode's middle
    left = {name: found["sd"][0] for name, found in unit.items()}
    right = {name: found["sd"][1] for name, found in unit.items()}
    for k, (first, last) in enumerate(((xr1["sd"][1], left["xr2"]), (xf1["sd"][1], left["xf2"]),
                                       (right["xr2"], left["xr3"]), (right["xf2"], left["xf3"]))):
        reach(cell, first, above(y + w, k))
        reach(cell, last, above(y + w, k))
        hline(cell, MET2, first[0], last[2], above(y + w, k))
    rect(cell, MET1, right["xi1"][0], y, left["xi2"][2], y + w)

    # gates, and the diode's drain on them and on its own track
    bars = [unit[name]["gate"]["b"] for name in names]
    iref = rect(cell, MET1, bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    diode = left["xi1"]
    rect(cell, MET1, diode[0], iref[1], diode[2], diode[1])
    pads = xr1["gate"]["b"], xf1["gate"]["b"]
    vbnc = rect(cell, MET1, pads[0][0], pads[0][1], pads[1][2], pads[0][3])
    return {"drain": {"GB": xr1["sd"][0], "FB": xf1["sd"][0], "IREF": diode},
            "vss": [right["xi2"], right["xf3"], right["xr3"]], "plates": [end["plate"] for end in ends],
            "iref": iref, "vbnc": vbnc, "top": y + w,
            "box": (x, y - REACH, ends[1]["diffusion"][2], above(y + w, 4) + TRACK)}


def cascode_well(cell, x, y, devices, names):
    """A PMOS cascode (10/1), its dead-sense copy (four 6.5/0.65 fingers) and its healthy-sense copy
    (2/1), each on a diffusion of its own, in an n-well tied to their common source. The heads sit
    on one bar under the devices; sources and drains go up in met1 to four met2 tracks over them, so
    that no metal crosses a gate. Both wells are drawn alike: source and drain leave by met3 risers
    and through the right side, the copies' drains through the left side."""
    main = island(cell, x, y, 10000, 1000, "b")                                    # 10/1 lvt, weak inversion at Iref
    copy = island(cell, main["diffusion"][2] + DIFF_SPACE, y, 6500, 650, "bbbb")   # 0.42 of 4 x 10/1 in gate area
    side = island(cell, copy["diffusion"][2] + DIFF_SPACE, y, 2000, 1000, "b")     # a fifth of the cascode
    implant(cell, (x, y, side["diffusion"][2], y + 10000), "p")
    record(devices, main, names[:1])
    record(devices, copy, names[1:5])
    record(devices, side, names[5:])
    low = main["gate"]["b"]
    gate = rect(cell, MET1, low[0], low[1], side["gate"]["b"][2], low[3])
    m, c, s = main["sd"], copy["sd"], side["sd"]
    tracks = [above(y + 10000, k) for k in range(4)]
    guard = ring(cell, (x, y - REACH, side["diffusion"][2], tracks[3] + TRACK), "n")
    outer = guard["outer"]

    # source and the well's tie
    for sd in (m[1], c[0], c[2], c[4], s[1]):
        reach(cell, sd, tracks[0])
    hline(cell, MET2, m[1][0], guard["right"][2], tracks[0])
    drop(cell, guard["right"], tracks[0])
    source = via2(cell, (c[2][0] - 120, tracks[0], c[2][0] + 380, tracks[0] + TRACK))

    # drain, out on the right
    reach(cell, m[0], tracks[1])
    drain = hline(cell, MET2, m[0][0], outer[2], tracks[1])
    riser = via2(cell, (m[0][0] - 120, tracks[1], m[0][0] + 380, tracks[1] + TRACK))

    # copies' drains, out on the left
    for sd in (c[1], c[3]):
        reach(cell, sd, tracks[2])
    dead = hline(cell, MET2, outer[0], c[3][2], tracks[2])
    reach(cell, s[0], tracks[3])
    healthy = hline(cell, MET2, outer[0], s[0][2], tracks[3])
    return {"source": source, "drain": drain, "riser": riser, "dead": dead, "healthy": healthy,
            "gate": gate, "ring": guard}


def folding_sources(cell, x0, yr, devices):
    """The folding sources and their diode, five equal units A B D B A from x0: each a
    pfet_01v8_lvt 32/8 as two 16/8 fingers, over a column of nine res_high_po_1p41 segments,
    eight in series for its 160 um and a dummy. Every unit has the same heads and straps. A dummy
    finger ends the row at each side, and a dummy segment the resistors' left end."""
    pitch = 9 * RES_PITCH
    unit_w, dummy_w = 3 * STRIP + 16000, 2 * STRIP + 8000
    pads, res_box = segments(cell, x0 - RES_PITCH, yr, 20, 46)
    y = res_box[3] + 2200
    vdd_y = res_box[3] - 1500
    names = (("xsa1m1", "xsa1m2"), ("xsb1m1", "xsb1m2"), ("xsdm1", "xsdm2"), ("xsb2m1", "xsb2m2"), ("xsa2m1", "xsa2m2"))
    units = []
    for u in range(5):
        unit = island(cell, x0 + u * pitch, y, 16000, 8000, "tt")
        record(devices, unit, names[u])
        s0, _, s2 = unit["sd"]

        # 8 x 20 um from VDD to the outer strips
        start, end = series(cell, pads[1 + 9 * u:9 + 9 * u], start=1)
        rect(cell, MET1, s0[0], start[1], s0[2], y)
        rect(cell, MET1, s2[0], y - 540, s2[2], y)
        rect(cell, MET1, s0[0], y - 540, s2[2], y - 140)
        via1(cell, (end[0], vdd_y, end[2], vdd_y + 600))
        units.append(unit)
    for k in [0] + [9 * u + 9 for u in range(5)]:
        shorted(cell, pads[k])
        via1(cell, (pads[k][1][0], vdd_y, pads[k][1][2], vdd_y + 600))
    ends = [dummy(cell, x0 - DIFF_SPACE - dummy_w, y, 16000, 8000, "t"),
            dummy(cell, x0 + 4 * pitch + unit_w + DIFF_SPACE, y, 16000, 8000, "t")]
    row = (ends[0]["diffusion"][0], y, ends[1]["diffusion"][2], y + 16000)
    implant(cell, row, "p")

    # n+ ring, VDD along the top heads
    guard = ring(cell, union(grow(res_box, 120), (row[0], y - ENDCAP, row[2], y + 16000 + REACH)), "n")
    hline(cell, MET2, guard["left"][0], guard["right"][2], vdd_y, 600)
    for side in (guard["left"], guard["right"]):
        via1(cell, (side[0], vdd_y, side[2], vdd_y + 600))
    for end in ends:
        plate = end["plate"]
        rect(cell, MET1, plate[0], plate[3], plate[2], guard["inner"][3])

    # a tap bar under the units, whose far edge is otherwise over 15 um from any n-tap
    tap(cell, (guard["inner"][0], res_box[3] + 700, guard["inner"][2], res_box[3] + 990), "n", metal=False)

    # gates on one bar, with the diode's drain
    bars = [unit["gate"]["t"] for unit in units]
    bar = rect(cell, MET1, bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    diode = units[2]["sd"][1]
    rect(cell, MET1, diode[0], diode[3], diode[2], bar[1])
    return {"units": units, "ring": guard, "bar": bar, "y": y}


def clamp(cell, cx, cy, devices):
    """The collapse clamp and the starve bleed from (cx, cy): the sense sinks, latch and both
    pull-down legs in a p+ ring, and their PMOS in an n+ ring above, joined by four met3 risers."""

    # sense sinks, drains to the left
    sinks = [island(cell, cx, cy + 1600 * i, 500, 20000, "b") for i in range(4)]   # 0.5/20 at Iref/10
    for sink, name in zip(sinks, ("xnb", "xmb", "xna", "xma")):
        record(devices, sink, (name,))
    arrive = {name: drop(cell, sink["sd"][0], sink["sd"][0][1] + 50) for name, sink in zip(("DB", "RB", "DA", "RA"), sinks)}
    bars = [sink["gate"]["b"] for sink in sinks]
    iref = rect(cell, MET1, bars[0][0], bars[0][1], bars[0][0] + TRUNK, bars[-1][3])
    vss = sinks[0]["sd"][1]

    # gate capacitor over the sinks
    y = cy + 6000
    cap = island(cell, cx, y, 4000, 8000, "tt")                 # 8/8 as two 4/8 fingers
    record(devices, cap, ("xcd1", "xcd2"))
    rect(cell, MET1, cap["sd"][0][0], y - 400, vss[2], y - 140)
    for sd in cap["sd"]:
        rect(cell, MET1, sd[0], y - 400, sd[2], sd[1])
    rect(cell, MET1, vss[0], cy - 1005, vss[2], y - 140)

    # latch, set and reset devices, right of the sinks
    x = vss[2] + 1300
    kill = island(cell, x, y, 420, 4000, "bb", split=True)             # xka xkb 0.42/4, weaker than the pull-up
    reset = island(cell, kill["diffusion"][2] + 600, y, 2000, 1000, "bb", bare={1}, split=True)   # xkr1 xkr2 2/1
    invert = island(cell, reset["diffusion"][2] + 600, y, 420, 1000, "tt", split=True)          # xh4 xh2 0.42/1
    starve = island(cell, invert["diffusion"][2] + 600, y, 420, 1000, "b")                      # xsn 0.42/1
    pull = island(cell, starve["diffusion"][2] + 600, y, 1000, 1000, "t")                       # xk3 1/1
    fade = island(cell, pull["diffusion"][2] + DIFF_SPACE, y, 1250, 2500, "t")   # xk4 1.25/2.5, a sixteenth of the tail
    bleed = island(cell, fade["diffusion"][2] + 600, y, 1000, 1000, "t")                        # xk5 1/1
    bleed_fade = island(cell, bleed["diffusion"][2] + DIFF_SPACE, y, 1250, 2500, "t")            # xk6, as xk4
    implant(cell, (cx, cy, bleed_fade["diffusion"][2], y + 4000), "n")
    for found, names in ((kill, ("xka", "xkb")), (reset, ("xkr1", "xkr2")), (invert, ("xh4", "xh2")), (starve, ("xsn",)),
                         (pull, ("xk3",)), (fade, ("xk4",)), (bleed, ("xk5",)), (bleed_fade, ("xk6",))):
        record(devices, found, names)
    for first, second in ((pull, fade), (bleed, bleed_fade)):
        rect(cell, MET1, first["sd"][1][0], y, second["sd"][0][2], y + 1000)

    # sense gates down to their nets
    for pad, name in zip(kill["pads"] + reset["pads"] + [starve["gate"]["b"]], ("DA", "DB", "RA", "RB", "RA")):
        track = arrive[name]
        rect(cell, MET1, pad[0], track[1], pad[0] + 260, pad[3])
        via1(cell, (pad[0], track[1], pad[0] + 260, track[3]))
        hline(cell, MET2, track[0], pad[0] + 260, track[1])

    # sources down to the ring
    for sd in (kill["sd"][1], reset["sd"][2], invert["sd"][1], starve["sd"][1], fade["sd"][1], bleed_fade["sd"][1]):
        rect(cell, MET1, sd[0], cy - 1005, sd[2], sd[1])

    # channel above
    base = y + 4000 + REACH + 300
    tracks = {name: track_y(base, k) for k, name in enumerate(("CL", "CLB", "CLD", "VG0", "STARVE"))}
    right = bleed_fade["diffusion"][2] + 1000
    for name, ty in tracks.items():
        hline(cell, MET2, cx, right, ty)
    for box, name in ((kill["sd"][0], "CL"), (kill["sd"][2], "CL"), (reset["sd"][0], "CL"), (cap["gate"]["t"], "CL"),
                      (invert["sd"][0], "CLD"), (invert["pads"][0], "CLB"), (invert["pads"][1], "CL"),
                      (invert["sd"][2], "CLB"), (starve["sd"][0], "STARVE"), (pull["sd"][0], "VG0"), (pull["gate"]["t"], "CLD"),
                      (fade["gate"]["t"], "VG0"), (bleed["sd"][0], "VG0"), (bleed["gate"]["t"], "STARVE"),
                      (bleed_fade["gate"]["t"], "VG0")):
        x = box[0] if box[2] - box[0] < 600 else box[0] + 200
        rect(cell, MET1, x, box[3], x + 260, tracks[name] + TRACK)
        via1(cell, (x, tracks[name], x + 260, tracks[name] + TRACK))
    guard = ring(cell, (cx, cy - REACH, right, tracks["STARVE"] + TRACK), "p")

    # latch PMOS, keeper, set path
    base = guard["outer"][3] + 1270 + WELL + STRIP + TAP_GAP
    upper = {name: track_y(base, k) for k, name in enumerate(("CL", "CLB", "CLD", "STARVE"))}
    y = upper["STARVE"] + TRACK + 300 + REACH
    p_invert = island(cell, cx + 2000, y, 420, 1000, "bb", split=True)     # xh3 xh1 0.42/1
    p_keep = island(cell, p_invert["diffusion"][2] + 600, y, 420, 2000, "b")   # xkf 0.42/2
    p_set = island(cell, p_keep["diffusion"][2] + 600, y, 4000, 1000, "b")  # xkp2 4/1, off on CMS in the zero state
    p_feed = island(cell, p_set["diffusion"][2] + DIFF_SPACE, y, 4000, 2500, "b")   # xkp1 4/2.5, Iref/5 from VBP
    p_starve = island(cell, p_feed["diffusion"][2] + 600, y, 1000, 2500, "b")   # xsp 1/2.5, Iref/20 from VBP
    implant(cell, (p_invert["diffusion"][0], y, p_starve["diffusion"][2], y + 4000), "p")
    for found, names in ((p_invert, ("xh3", "xh1")), (p_keep, ("xkf",)), (p_set, ("xkp2",)), (p_feed, ("xkp1",)), (p_starve, ("xsp",))):
        record(devices, found, names)
    rect(cell, MET1, p_set["sd"][1][0], y, p_feed["sd"][0][2], y + 1000)
    # VBP along the heads, so xsp has its source on the left and its drain on the right
    feed, own = p_feed["gate"]["b"], p_starve["gate"]["b"]
    rect(cell, MET1, feed[2], own[1], own[0], own[3])
    right = p_starve["diffusion"][2] + 1000
    for name, ty in upper.items():
        hline(cell, MET2, cx, right, ty)
    for box, name in ((p_invert["sd"][0], "CLD"), (p_invert["pads"][0], "CLB"), (p_invert["pads"][1], "CL"), (p_invert["sd"][2], "CLB"),
                      (p_keep["sd"][0], "CL"), (p_keep["gate"]["b"], "CLB"), (p_set["sd"][0], "CL"), (p_starve["sd"][1], "STARVE")):
        x = box[0] if box[2] - box[0] < 600 else box[0] + 200
        rect(cell, MET1, x, upper[name], x + 260, box[1])
        via1(cell, (x, upper[name], x + 260, upper[name] + TRACK))
    pmos_ring = ring(cell, (cx, upper["CL"], right, y + 4500), "n", gap=TAP_GAP + 300)
    for sd in (p_invert["sd"][1], p_keep["sd"][1], p_feed["sd"][1], p_starve["sd"][0]):
        rect(cell, MET1, sd[0], sd[3], sd[2], pmos_ring["inner"][3])

    # latch and bleed nets from one channel to the other
    for k, name in enumerate(("CL", "CLB", "CLD", "STARVE")):
        x = cx + 6000 + 900 * k
        via2(cell, (x, tracks[name], x + TRUNK, tracks[name] + TRACK))
        via2(cell, (x, upper[name], x + TRUNK, upper[name] + TRACK))
        trunk(cell, x, tracks[name], upper[name] + TRACK)
    return {"arrive": arrive, "iref": iref, "vg0": tracks["VG0"], "ring": guard, "pring": pmos_ring, "right": guard["inner"][2] - TAP_GAP,
            "cms": p_set["gate"]["b"], "vbp": p_feed["gate"]["b"], "cld": (cx, tracks["CLD"], right, tracks["CLD"] + TRACK),
            "starve": (cx, tracks["STARVE"], right, tracks["STARVE"] + TRACK)}



# Floorplan

def build():
    library = gdstk.Library()
    rref, pins, rref_ring = rref_cell(library)
    cell = library.new_cell("cgm_core")
    devices = {}

    # folding sources; the top of their n-well is the edge that every NMOS row sees
    fold = folding_sources(cell, 0, 0, devices)
    units, vdd_ring = fold["units"], fold["ring"]
    well = vdd_ring["outer"]
    top = well[3]
    centre = (units[2]["diffusion"][0] + units[2]["diffusion"][2]) // 2

    # the wells and the trunk columns on the left, set by the cascode wells' drains
    x_fa = well[0] - WELL_SPACE - 8730
    x_fb = x_fa - 11700
    t_vg0, t_mb = x_fa - 105, x_fb - 105
    t_fb, t_gb = t_mb - 800, t_mb - 1600
    x_row = t_mb + 900
    x_r = t_gb - 300 - rref_ring["outer"][2]

    # replica row, its left end where the pair's was, 14 um above the well edge
    y_p = top + PAIR_CLEAR
    pair = replica_row(cell, snap(centre - 49860), y_p, devices)
    lanes = pair["lanes"]

    # the diode's Iref share under the lanes
    y_q = top + 3150
    share = island(cell, snap(centre - 14435), y_q, 5250, 14000, "tt", bare={1})   # 2 x 5.25/14 for 0.75 Iref
    implant(cell, share["diffusion"], "n")
    record(devices, share, ("xq1", "xq2"))

    # summer mirror and sinks
    y_m = pair["box"][3] + 3190
    y_i = y_m + 9300
    mirror = mirror_row(cell, x_row, y_m, devices)
    sinks = iref_row(cell, x_row, y_i, devices)

    # R_ref left of the trunk columns, its pins under the pair's VCM bar
    y_r = y_p - 700 - pins["P"][1]
    cell.add(gdstk.Reference(rref, (x_r / 1000, y_r / 1000)))
    pin = {name: (x_r + box[0], y_r + box[1], x_r + box[2], y_r + box[3]) for name, box in pins.items()}

    # NMOS ring and its tap bars
    right = max(pair["box"][2], sinks["box"][2], mirror["box"][2])
    nmos_ring = ring(cell, (x_r + rref_ring["outer"][0] - 100, y_q - ENDCAP, right, sinks["box"][3]), "p")
    inner = nmos_ring["inner"]
    bar_low = tap(cell, (x_row - 100, pair["box"][3] + 500, inner[2], pair["box"][3] + 790), "p")
    bar_high = tap(cell, (x_row - 100, y_m + 8005, inner[2], y_m + 8295), "p")
    side = x_r + rref_ring["left"][0], x_r + rref_ring["left"][2]
    rect(cell, MET1, nmos_ring["left"][0], y_r, side[1], y_r + 1500)
    for plate in pair["plates"]:
        rect(cell, MET1, plate[0], plate[3], plate[2], bar_low[1])
    for box in mirror["plates"] + mirror["vss"]:
        rect(cell, MET1, box[0], bar_low[3], box[2], box[1])
    for box in sinks["plates"] + sinks["vss"]:
        rect(cell, MET1, box[0], box[3], box[2], inner[3])

    # well shelf: carries the well edge under every NMOS row, clear of the cascode wells below,
    # and on past the units under the replica row's right end
    rect(cell, NWELL, nmos_ring["outer"][0], top - SHELF, well[0], top)
    rect(cell, NWELL, well[2], top - SHELF, nmos_ring["outer"][2], top)
    tap(cell, (well[2] - WELL, top - SHELF // 2 - 145, nmos_ring["outer"][2] - 300, top - SHELF // 2 + 145), "n", metal=False)

    # cascode wells under the trunk columns
    y_w = top - SHELF - WELL_SPACE - 13770
    wells = {"FB": cascode_well(cell, x_fb, y_w, devices, ("xcb", "xdb1", "xdb2", "xdb3", "xdb4", "xrb")),
             "FA": cascode_well(cell, x_fa, y_w, devices, ("xca", "xda1", "xda2", "xda3", "xda4", "xra"))}

    # fold drains up to their lanes
    reach_x = {"FA": [], "FB": []}
    y_u = fold["y"] + 16000
    for u, net in ((0, "FA"), (1, "FB"), (3, "FB"), (4, "FA")):
        sd = units[u]["sd"][1]
        via1(cell, (sd[0], y_u - 500, sd[2], y_u))
        rect(cell, MET2, sd[0], y_u - 500, sd[2], lanes[net] + 250)
        via2(cell, (sd[0] - 120, lanes[net], sd[0] + 380, lanes[net] + TRUNK))
        reach_x[net].append(sd[0] + 380)

    # the pair's drains on the same lanes
    for net in ("FA", "FB"):
        reach_x[net] += [stack[2] for stack in pair["stacks"][net]]

    # cascode well sources up to the lanes
    for net, found in wells.items():
        source = found["source"]
        rect(cell, MET3, source[0], source[1], source[2], lanes[net] + TRUNK)
    hline(cell, MET3, wells["FA"]["source"][0], max(reach_x["FA"]), lanes["FA"], TRUNK)
    hline(cell, MET3, t_fb, max(reach_x["FB"]), lanes["FB"], TRUNK)

    # MB and VG0: met3 out of the wells, met2 across the lanes, met3 up the trunk columns
    hop = top + 1000, y_p + 300
    for net, found, x in (("MB", wells["FB"], t_mb), ("VG0", wells["FA"], t_vg0)):
        riser = found["riser"]
        rect(cell, MET3, x, riser[1], x + TRUNK, hop[0] + TRUNK)
        via2(cell, (x, hop[0], x + TRUNK, hop[0] + TRUNK))
        rect(cell, MET2, x, hop[0], x + TRUNK, hop[1] + TRUNK)
        via2(cell, (x, hop[1], x + TRUNK, hop[1] + TRUNK))

    # mirror: drains to their trunks, gates to MB
    drain = mirror["drain"]
    reach(cell, drain["MB"], below(y_m, 0))
    landing(cell, t_mb, hline(cell, MET2, t_mb, drain["MB"][2], below(y_m, 0)))
    reach(cell, drain["VG0"], below(y_m, 2))
    landing(cell, t_vg0, hline(cell, MET2, drain["VG0"][0], t_vg0 + TRUNK, below(y_m, 2)))
    mb = mirror["mb"]
    via1(cell, (mb[0], mb[1], mb[0] + TRUNK, mb[3]))
    landing(cell, t_mb, hline(cell, MET2, t_mb, mb[0] + TRUNK, mb[1]))
    trunk(cell, t_mb, hop[1], mb[1] + TRACK)
    trunk(cell, t_vg0, hop[1], below(y_m, 2) + TRACK)
    label(cell, MET3, "VG0", t_vg0 + TRUNK // 2, y_p + 4000)

    # sinks: cascode drains to GB and FB, the diode to IREF
    drain = sinks["drain"]
    reach(cell, drain["GB"], above(sinks["top"], 0))
    landing(cell, t_gb, hline(cell, MET2, t_gb, drain["GB"][2], above(sinks["top"], 0)))
    reach(cell, drain["FB"], above(sinks["top"], 1))
    landing(cell, t_fb, hline(cell, MET2, t_fb, drain["FB"][2], above(sinks["top"], 1)))
    trunk(cell, t_fb, lanes["FB"], above(sinks["top"], 1) + TRACK)

    # VBNC between the two pairs of cascodes
    low, high = mirror["vbnc"], sinks["vbnc"]
    x = low[0] + 300
    for box in ((x, low[3] - 100, x + TRUNK, low[3] + 300), (x, high[1] - 300, x + TRUNK, high[1] + 100)):
        via1(cell, box)
        via2(cell, box)
    rect(cell, MET3, x, low[3] - 100, x + TRUNK, high[1] + 100)
    label(cell, MET3, "VBNC", x + TRUNK // 2, (low[3] + high[1]) // 2)

    # R_ref to VCM and GB, both taken over from the row left of it
    vcm = pair["vcm"]
    rect(cell, MET1, pin["P"][0], vcm[1] + 20, vcm[0] + 260, vcm[1] + 280)
    via1(cell, (pin["P"][0], vcm[1] + 20, pin["P"][2], vcm[1] + 280))
    landing(cell, t_gb, hline(cell, MET2, pin["N"][0], t_gb + TRUNK, y_p - 100))
    gb = pair["gb"]
    landing(cell, t_gb, hline(cell, MET2, t_gb, gb[2], gb[1]))
    trunk(cell, t_gb, y_p - 100, above(sinks["top"], 0) + TRACK)

    # collapse clamp under the cascode wells, its inputs on its left
    cy = y_w - 30010
    cx = snap(x_fa + 8730 - 52925)
    latch = clamp(cell, cx, cy, devices)
    entry = latch["ring"]["outer"][0] - 300
    column = {name: entry - (2 * k + 1) * TRUNK for k, name in enumerate(("DB", "RB", "DA", "RA", "IREF"))}

    # sense lines: the FB well's straight to the left, the FA well's down between the wells first
    gap = {"DA": x_fa - 1705, "RA": x_fa - 905}
    lines = {"DA": y_w - 1475 - 1000 - 1400, "RA": y_w - 1475 - 1000 - 2100}
    for name, track in (("DB", wells["FB"]["dead"]), ("RB", wells["FB"]["healthy"]),
                        ("DA", wells["FA"]["dead"]), ("RA", wells["FA"]["healthy"])):
        end = latch["arrive"][name]
        x = column[name]
        landing(cell, x, hline(cell, MET2, x, end[2], end[1]))
        if name[1] == "B":
            landing(cell, x, hline(cell, MET2, x, track[2], track[1]))
            trunk(cell, x, end[1], track[3])
        else:
            g = gap[name]
            landing(cell, g, hline(cell, MET2, g, track[2], track[1]))
            landing(cell, g, hline(cell, MET2, g, g + TRUNK, lines[name]))
            trunk(cell, g, lines[name], track[3])
            landing(cell, x, hline(cell, MET2, x, g + TRUNK, lines[name]))
            trunk(cell, x, end[1], lines[name] + TRACK)

    # VBPC under the wells
    y = y_w - 1475 - 300 - TRACK
    for found in wells.values():
        bar = found["gate"]
        via1(cell, (bar[0], bar[1], bar[0] + TRUNK, bar[3]))
        rect(cell, MET2, bar[0], y, bar[0] + TRUNK, bar[3])
    vbpc = hline(cell, MET2, wells["FB"]["gate"][0], wells["FA"]["gate"][0] + TRUNK, y)
    label(cell, MET2, "VBPC", (vbpc[0] + vbpc[2]) // 2, y + TRACK // 2)

    # IREF: the diode's track, the share's bar, the clamp's sinks
    x = column["IREF"]
    landing(cell, x, hline(cell, MET2, x, drain["IREF"][2], above(sinks["top"], 4)))
    reach(cell, drain["IREF"], above(sinks["top"], 4))
    bar = share["gate"]["t"]
    edge = nmos_ring["inner"][0] + 200
    rect(cell, MET1, edge, bar[1], bar[0], bar[3])
    via1(cell, (edge, bar[1], edge + TRUNK, bar[3]))
    landing(cell, x, hline(cell, MET2, x, edge + TRUNK, bar[1]))
    bar = latch["iref"]
    via1(cell, (bar[0], bar[1] - 110, bar[0] + TRUNK, bar[1] + 250))
    landing(cell, x, hline(cell, MET2, x, bar[0] + TRUNK, bar[1] - 150))
    trunk(cell, x, bar[1] - 150, above(sinks["top"], 4) + TRACK)
    label(cell, MET3, "IREF", x + TRUNK // 2, top)

    # SLV: the share's drain down to the units' gate bar
    sd, bar = share["sd"][0], fold["bar"]
    via1(cell, (sd[0], y_q + 100, sd[2], y_q + 600))
    rect(cell, MET2, sd[0], bar[1] - 70, sd[2], y_q + 600)
    via1(cell, (sd[0] - 30, bar[1] - 70, sd[2] + 30, bar[3] + 70))
    label(cell, MET1, "SLV", (bar[0] + bar[2]) // 2 + 3000, (bar[1] + bar[3]) // 2)
    sd = share["sd"][2]
    rect(cell, MET1, sd[0], nmos_ring["bottom"][1], sd[2], sd[1])

    # clamp's VG0 up the gap right of the FA well into its drain track
    x = well[0] - WELL_SPACE // 2 - TRUNK // 2
    track = wells["FA"]["drain"]
    landing(cell, x, hline(cell, MET2, latch["right"] - TRUNK, x + TRUNK, latch["vg0"]))
    landing(cell, x, hline(cell, MET2, track[2] - 100, x + TRUNK, track[1]))
    trunk(cell, x, latch["vg0"], track[3])

    # ties: the clamp's rings to the NMOS ring and to the units' ring
    side = latch["ring"]["left"]
    x = side[0] - 800
    rect(cell, MET1, x, side[1], x + 300, nmos_ring["bottom"][3])
    rect(cell, MET1, x, side[1], side[2], side[1] + 1000)
    rect(cell, MET1, x, nmos_ring["bottom"][1], nmos_ring["left"][2], nmos_ring["bottom"][3])
    side = latch["pring"]["right"]
    y = snap((side[1] + side[3]) // 2)
    hline(cell, MET2, side[0], vdd_ring["left"][2], y, 600)
    for found in (side, vdd_ring["left"]):
        via1(cell, (found[0], y, found[2], y + 600))

    # ports
    for name, pad in (("CMS", latch["cms"]), ("VBP", latch["vbp"])):
        via1(cell, (pad[0], pad[1], pad[0] + TRUNK, pad[3]))
        label(cell, MET2, name, pad[0] + TRUNK // 2, (pad[1] + pad[3]) // 2)
    # the replica row's nets, the range's among them, and the gates of the clamp's and the bleed's legs
    columns = dict(pair["columns"])
    bars = dict(pair["bars"])
    for name in ("FA", "FB"):
        label(cell, MET1, name, *middle(columns[name]))
    for name in ("VCM", "GB"):
        label(cell, MET1, name, *middle(bars[name]))
    for name in ("TAIL", "dA2", "dB2", "dA3", "dB3", "VC2", "VC3", "GB2", "GB3"):
        stack = pair["stacks"][name][0]
        label(cell, MET3, name, stack[2] + 1000, lanes[name] + TRUNK // 2)
    for name in ("CLD", "STARVE"):
        label(cell, MET2, name, latch[name.lower()][0] + 500, (latch[name.lower()][1] + latch[name.lower()][3]) // 2)
    label(cell, MET1, "VDD", *middle(vdd_ring["right"]))
    label(cell, MET1, "VSS", *middle(nmos_ring["left"]))
    return library, cell, devices


RENDER = """
import os, sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1400, 900)
"""


def main():
    library, cell, devices = build()
    gds = ROOT / "build" / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds / "cgm_core.gds")
    alone = gdstk.Library()
    alone.add(library["rref"])
    alone.write_gds(gds / "rref.gds")

    # gate centres by instance name, for the matching bench
    with open(gds / "cgm_core.devices.csv", "w") as out:
        out.write("name,x_um,y_um\n")
        for name in sorted(devices):
            x, y = devices[name]
            out.write(f"{name},{x / 1000:.4f},{y / 1000:.4f}\n")

    # picture through KLayout's Python, only when asked, since the PNG is committed
    if "--png" in sys.argv[1:]:
        png = ROOT / "doc" / "cgm_core_layout.png"
        python = os.environ.get("PYTHON_EXE", sys.executable)
        subprocess.run([python, "-c", RENDER, str(gds / "cgm_core.gds"), str(png)], check=True)

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cgm_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
