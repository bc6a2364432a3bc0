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
    return {"diffusion": diffusion, "sd": strips, "gate": bars, "pads": each}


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


def sink_row(cell):
    """Row A: the Iref input diode, the R_ref and FB sinks and the summer mirror's two halves, each
    a series stack of two 7/14 fingers, with the cascodes at the left end."""
    cascode, x = {}, 0
    for name in ("xf1", "xm1", "xm4", "xr1"):                  # in the order of their trunks
        cascode[name] = island(cell, x, 0, 3000, 1000, "b")    # 3/1 at about 0.6 uA/um
        x += 2 * STRIP + 1000 + DIFF_SPACE

    # one finger an island, mirrored about the middle
    order = ("xm2", "xm5", "xr2", "xf2", "xi1", "xi2", "xf3", "xr3", "xm6", "xm3")
    pitch = 2 * STRIP + 14000 + DIFF_SPACE
    ends = [dummy(cell, x + k * pitch, 0, 7000, 14000, "b") for k in (0, 11)]
    sink = {name: island(cell, x + (k + 1) * pitch, 0, 7000, 14000, "t" if name[1] == "m" else "b")
            for k, name in enumerate(order)}                   # 7/14: W/L 0.25 puts gm/ID near 10
    box = (0, -REACH, ends[1]["diffusion"][2], 7000 + REACH)
    implant(cell, (0, 0, box[2], 7000), "n")
    left = {name: found["sd"][0] for name, found in sink.items()}
    right = {name: found["sd"][1] for name, found in sink.items()}

    # stack middles and drains
    for k, (upper, lower, top) in enumerate((("xm2", "xm3", "xm1"), ("xm5", "xm6", "xm4"),
                                             ("xr2", "xr3", "xr1"), ("xf2", "xf3", "xf1"))):
        link(cell, track_y(0, k), cascode[top]["sd"][1], left[upper])
        link(cell, track_y(0, k), right[upper], left[lower])
    rect(cell, MET1, right["xi1"][0], 0, left["xi2"][2], 7000)

    # Iref gates and the diode's drain
    bars = [sink[name]["gate"]["b"] for name in order if name[1] != "m"]
    iref = rect(cell, MET1, bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    rect(cell, MET1, left["xi1"][0], iref[1], left["xi1"][2], 0)

    # cascode drains up to met3
    feet = {}
    for name, net in (("xf1", "FB"), ("xm1", "MB"), ("xm4", "VG0"), ("xr1", "GB")):
        sd = cascode[name]["sd"][0]
        rect(cell, MET1, sd[0], sd[3], sd[2], 6500)
        feet[net] = riser(cell, sd, 6000)
    bar = cascode["xr1"]["gate"]["b"]
    vbnc = rect(cell, MET1, cascode["xf1"]["gate"]["b"][0], bar[1], bar[2], bar[3])

    # Mirror gates above. They reach MB in met2, because a met1 bar would pass too near the dummy's plate.
    first, last = sink["xm2"]["gate"]["t"], sink["xm3"]["gate"]["t"]
    rect(cell, MET1, first[0], first[1], last[2], first[3])
    via1(cell, (first[0], first[1], first[0] + TRUNK, first[3]))
    landing(cell, feet["MB"][0], hline(cell, MET2, feet["MB"][0], first[0] + TRUNK, first[1], TRUNK))
    return {"box": box, "x": x, "ends": ends, "sources": [right[name] for name in order[5:]],
            "iref": iref, "vbnc": vbnc, "feet": feet}


def cascode_well(cell, x, y, source_x, drain_x):
    """A PMOS cascode (10/1), its dead-sense copy (four 5/0.5 fingers) and its healthy-sense copy
    (2/1), each on a diffusion of its own, in an n-well tied to their common source. The source
    lands on the trunk at source_x, the cascode's drain on the one at drain_x, and the copies'
    drains leave to the right."""
    main = mos(cell, x, y, 10, 1, "t", kind="p")                                 # xca 10/1
    copy = mos(cell, main["box"][2] + DIFF_SPACE, y, 6.5, 0.65, "tttt", kind="p") # xda: 4 x 6.5/0.65, 0.42 of 4 x 10/1 in gate area
    side = mos(cell, copy["box"][2] + DIFF_SPACE, y, 2, 1, "t", kind="p")        # xra 2/1, a fifth of the cascode
    implant(cell, (x, y, side["box"][2], y + 10000), "p")
    guard = ring(cell, union(main["box"], side["box"]), "n")
    m, c, exit_x = main["sd"], copy["sd"], guard["outer"][2]

    # source, well and trunk
    y0 = track_y(y, 0)
    for sd in (m[1], c[0], c[2], c[4], side["sd"][1], guard["right"]):
        drop(cell, sd, y0)
    source = landing(cell, source_x, hline(cell, MET2, min(source_x, m[1][0]), guard["right"][2], y0))

    # drains
    dead = hline(cell, MET2, c[1][0], exit_x, track_y(y, 1))
    drop(cell, c[1], dead[1])
    drop(cell, c[3], dead[1])
    y2 = track_y(y, 2)
    drop(cell, m[0], y2)
    drain = landing(cell, drain_x, hline(cell, MET2, m[0][0], drain_x + TRUNK, y2))
    drop(cell, side["sd"][0], y2)
    healthy = hline(cell, MET2, side["sd"][0][0], exit_x, y2)

    # copies' gates up to the cascode's bar
    bar = main["gate"]["t"]
    for little in (copy["gate"]["t"], side["gate"]["t"]):
        rect(cell, MET1, little[0], little[1], little[0] + TRUNK, bar[3])
    gate = rect(cell, MET1, bar[0], bar[1], side["gate"]["t"][0] + TRUNK, bar[3])
    return {"ring": guard, "source": source, "drain": drain, "dead": dead, "healthy": healthy, "gate": gate}


def folding_sources(cell, x0, yr):
    """The folding sources and their diode, five equal units A B D B A from x0: each a
    pfet_01v8_lvt 32/8 as two 16/8 fingers, over a column of nine res_high_po_1p41 segments,
    eight in series for its 216 um and a dummy. Every unit has the same heads and straps. A dummy
    finger ends the row at each side, and a dummy segment the resistors' left end."""
    pitch = 9 * RES_PITCH
    unit_w, dummy_w = 3 * STRIP + 16000, 2 * STRIP + 8000
    pads, res_box = segments(cell, x0 - RES_PITCH, yr, 27, 46)
    y = res_box[3] + 2200
    vdd_y = res_box[3] - 1500
    units = []
    for u in range(5):
        unit = island(cell, x0 + u * pitch, y, 16000, 8000, "tt")
        s0, _, s2 = unit["sd"]

        # 8 x 27 um from VDD to the outer strips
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


def clamp(cell, cx, cy):
    """The collapse clamp from (cx, cy): its sense sinks, latch and pull-down in a p+ ring, and its
    PMOS in an n+ ring above, joined by three met3 risers."""

    # sense sinks, drains to the left
    sinks = [island(cell, cx, cy + 1600 * i, 500, 20000, "b") for i in range(4)]   # 0.5/20 at Iref/10
    arrive = {name: drop(cell, sink["sd"][0], sink["sd"][0][1] + 50) for name, sink in zip(("DB", "RB", "DA", "RA"), sinks)}
    bars = [sink["gate"]["b"] for sink in sinks]
    iref = rect(cell, MET1, bars[0][0], bars[0][1], bars[0][0] + TRUNK, bars[-1][3])
    vss = sinks[0]["sd"][1]

    # gate capacitor over the sinks
    y = cy + 6000
    cap = island(cell, cx, y, 4000, 8000, "tt")                 # 8/8 as two 4/8 fingers
    rect(cell, MET1, cap["sd"][0][0], y - 400, vss[2], y - 140)
    for sd in cap["sd"]:
        rect(cell, MET1, sd[0], y - 400, sd[2], sd[1])
    rect(cell, MET1, vss[0], cy - 1005, vss[2], y - 140)

    # latch, set and reset devices, right of the sinks
    x = vss[2] + 1300
    kill = island(cell, x, y, 420, 4000, "bb", split=True)             # xka xkb 0.42/4, weaker than the pull-up
    reset = island(cell, kill["diffusion"][2] + 600, y, 2000, 1000, "bb", bare={1}, split=True)   # xkr1 xkr2 2/1
    invert = island(cell, reset["diffusion"][2] + 600, y, 420, 1000, "tt", split=True)          # xh4 xh2 0.42/1
    pull = island(cell, invert["diffusion"][2] + 600, y, 1000, 1000, "t")                       # xk3 1/1
    fade = island(cell, pull["diffusion"][2] + DIFF_SPACE, y, 1250, 2500, "t")   # xk4 1.25/2.5, a sixteenth of the tail
    implant(cell, (cx, cy, fade["diffusion"][2], y + 4000), "n")
    rect(cell, MET1, pull["sd"][1][0], y, fade["sd"][0][2], y + 1000)

    # sense gates down to their nets
    for pad, name in zip(kill["pads"] + reset["pads"], ("DA", "DB", "RA", "RB")):
        track = arrive[name]
        rect(cell, MET1, pad[0], track[1], pad[0] + 260, pad[3])
        via1(cell, (pad[0], track[1], pad[0] + 260, track[3]))
        hline(cell, MET2, track[0], pad[0] + 260, track[1])

    # sources down to the ring
    for sd in (kill["sd"][1], reset["sd"][2], invert["sd"][1], fade["sd"][1]):
        rect(cell, MET1, sd[0], cy - 1005, sd[2], sd[1])

    # channel above
    base = y + 4000 + REACH + 300
    tracks = {name: track_y(base, k) for k, name in enumerate(("CL", "CLB", "CLD", "VG0"))}
    right = fade["diffusion"][2] + 1000
    for name, ty in tracks.items():
        hline(cell, MET2, cx, right, ty)
    for box, name in ((kill["sd"][0], "CL"), (kill["sd"][2], "CL"), (reset["sd"][0], "CL"), (cap["gate"]["t"], "CL"),
                      (invert["sd"][0], "CLD"), (invert["pads"][0], "CLB"), (invert["pads"][1], "CL"),
                      (invert["sd"][2], "CLB"), (pull["sd"][0], "VG0"), (pull["gate"]["t"], "CLD"), (fade["gate"]["t"], "VG0")):
        x = box[0] if box[2] - box[0] < 600 else box[0] + 200
        rect(cell, MET1, x, box[3], x + 260, tracks[name] + TRACK)
        via1(cell, (x, tracks[name], x + 260, tracks[name] + TRACK))
    guard = ring(cell, (cx, cy - REACH, right, tracks["VG0"] + TRACK), "p")

    # latch PMOS, keeper, set path
    base = guard["outer"][3] + 1270 + WELL + STRIP + TAP_GAP
    upper = {name: track_y(base, k) for k, name in enumerate(("CL", "CLB", "CLD"))}
    y = upper["CLD"] + TRACK + 300 + REACH
    p_invert = island(cell, cx + 2000, y, 420, 1000, "bb", split=True)     # xh3 xh1 0.42/1
    p_keep = island(cell, p_invert["diffusion"][2] + 600, y, 420, 2000, "b")   # xkf 0.42/2
    p_set = island(cell, p_keep["diffusion"][2] + 600, y, 4000, 1000, "b")  # xkp2 4/1, off on CMS in the zero state
    p_feed = island(cell, p_set["diffusion"][2] + DIFF_SPACE, y, 1000, 2500, "b")   # xkp1 1/2.5, Iref/20 from VBP
    implant(cell, (p_invert["diffusion"][0], y, p_feed["diffusion"][2], y + 4000), "p")
    rect(cell, MET1, p_set["sd"][1][0], y, p_feed["sd"][0][2], y + 1000)
    right = p_feed["diffusion"][2] + 1000
    for name, ty in upper.items():
        hline(cell, MET2, cx, right, ty)
    for box, name in ((p_invert["sd"][0], "CLD"), (p_invert["pads"][0], "CLB"), (p_invert["pads"][1], "CL"), (p_invert["sd"][2], "CLB"),
                      (p_keep["sd"][0], "CL"), (p_keep["gate"]["b"], "CLB"), (p_set["sd"][0], "CL")):
        x = box[0] if box[2] - box[0] < 600 else box[0] + 200
        rect(cell, MET1, x, upper[name], x + 260, box[1])
        via1(cell, (x, upper[name], x + 260, upper[name] + TRACK))
    pmos_ring = ring(cell, (cx, upper["CL"], right, y + 4500), "n", gap=TAP_GAP + 300)
    for sd in (p_invert["sd"][1], p_keep["sd"][1], p_feed["sd"][1]):
        rect(cell, MET1, sd[0], sd[3], sd[2], pmos_ring["inner"][3])

    # latch nets from one channel to the other
    for k, name in enumerate(("CL", "CLB", "CLD")):
        x = cx + 6000 + 900 * k
        via2(cell, (x, tracks[name], x + TRUNK, tracks[name] + TRACK))
        via2(cell, (x, upper[name], x + TRUNK, upper[name] + TRACK))
        trunk(cell, x, tracks[name], upper[name] + TRACK)
    return {"arrive": arrive, "iref": iref, "vg0": tracks["VG0"], "ring": guard, "pring": pmos_ring,
            "cms": p_set["gate"]["b"], "vbp": p_feed["gate"]["b"]}


# Floorplan

def build():
    library = gdstk.Library()
    rref, pins, rref_ring = rref_cell(library)
    cell = library.new_cell("cgm_core")

    # NMOS group in one p+ ring
    row_a = sink_row(cell)
    feet = row_a["feet"]
    y_b = row_a["box"][3] + TAP_GAP + STRIP + TAP_GAP + REACH
    pair = mos(cell, row_a["x"], y_b, 8, 16, "bttb", dummies=True)   # ABBA, 16/16 a side as two 8/16
    slave = mos(cell, pair["box"][2] + DIFF_SPACE, y_b, 5.25, 14, "bb", bare={1})   # 2 x 5.25/14 for 0.75 Iref
    implant(cell, (pair["box"][0], y_b, slave["box"][2], y_b + 8000), "n")
    nmos_ring = ring(cell, union(row_a["box"], pair["box"], slave["box"]), "p")
    inner = nmos_ring["inner"]
    tap_ab = tap(cell, (inner[0], row_a["box"][3] + TAP_GAP, inner[2], row_a["box"][3] + TAP_GAP + STRIP), "p")

    # dummies and sources to VSS
    for end in row_a["ends"]:
        plate = end["plate"]
        rect(cell, MET1, plate[0], inner[1], plate[2], plate[1])
    for plate in pair["dummy"]:
        rect(cell, MET1, plate[0], tap_ab[3], plate[2], plate[1])
    y = track_y(0, 4)
    for sd in row_a["sources"] + [row_a["ends"][1]["plate"], nmos_ring["right"]]:
        drop(cell, sd, y)
    hline(cell, MET2, row_a["sources"][0][0], nmos_ring["right"][2], y)
    slv, vss = slave["sd"][0], slave["sd"][2]
    drop(cell, vss, y_b + 150)
    rect(cell, MET2, vss[0], tap_ab[1], vss[0] + TRUNK, y_b + 150 + TRACK)
    via1(cell, (vss[0], tap_ab[1], vss[0] + TRUNK, tap_ab[3]))

    # pair tracks, TAIL between FA and FB
    pair_sd = pair["sd"]
    fa = link(cell, track_y(y_b, 0), pair_sd[0], pair_sd[4])
    link(cell, track_y(y_b, 1), pair_sd[1], pair_sd[3])
    drop(cell, pair_sd[2], track_y(y_b, 2))

    # Iref trunk, under both bars
    x_iref = slave["gate"]["b"][0] + 2800
    for bar in (row_a["iref"], slave["gate"]["b"]):
        via1(cell, (x_iref, bar[1], x_iref + TRUNK, bar[3]))
        via2(cell, (x_iref, bar[3] - TRUNK, x_iref + TRUNK, bar[3]))
    feet["SLV"] = riser(cell, slv, y_b + 4500)

    # cascode wells, FB below FA, and free trunk columns
    x_fa, x_vbpc = feet["GB"][2] + 320, feet["MB"][2] + 430
    y_t = nmos_ring["outer"][3] + 2000
    x = nmos_ring["outer"][0] + WELL + STRIP + TAP_GAP
    fb_well = cascode_well(cell, x, y_t + WELL + STRIP + TAP_GAP + ENDCAP, feet["FB"][0], feet["MB"][0])
    y = fb_well["ring"]["outer"][3] + 1270 + WELL + STRIP + TAP_GAP + ENDCAP
    fa_well = cascode_well(cell, x, y, x_fa, feet["VG0"][0])
    for well in (fb_well, fa_well):
        bar = well["gate"]
        via1(cell, (x_vbpc, bar[1], x_vbpc + TRUNK, bar[3]))
        via2(cell, (x_vbpc, bar[1], x_vbpc + TRUNK, bar[1] + TRUNK))
    trunk(cell, x_vbpc, fb_well["gate"][1], fa_well["gate"][1] + TRUNK)
    label(cell, MET3, "VBPC", x_vbpc + TRUNK // 2, fa_well["gate"][1] + TRUNK // 2)

    # R_ref beside the wells
    x_r = fb_well["ring"]["outer"][2] + 1270 - rref_ring["outer"][0]
    y_r = y_t + 2500
    cell.add(gdstk.Reference(rref, (x_r / 1000, y_r / 1000)))
    rref_right = x_r + rref_ring["outer"][2]

    # folding sources, right edges aligned
    x0 = nmos_ring["outer"][2] - WELL - STRIP - TAP_GAP - (4 * 9 * RES_PITCH + 3 * STRIP + 16000 + DIFF_SPACE + 2 * STRIP + 8000)
    fold = folding_sources(cell, x0, y_t + WELL + STRIP + RES_RING_GAP)
    units, vdd_ring = fold["units"], fold["ring"]

    # FA and FB run over all five units, so that each unit sees the same metal, with VDD between them.
    for k, drains, x_end in ((0, (0, 4), x_fa), (2, (1, 3), feet["FB"][0])):
        y = track_y(fold["y"], k)
        for u in drains:
            drop(cell, units[u]["sd"][1], y)
        landing(cell, x_end, hline(cell, MET2, x_end, units[-1]["sd"][2][2], y))
    y = track_y(fold["y"], 1)
    hline(cell, MET2, feet["FB"][0], vdd_ring["right"][2], y)
    via1(cell, (vdd_ring["right"][0], y, vdd_ring["right"][2], y + TRACK))

    # collapse clamp between R_ref and the folding sources
    latch = clamp(cell, rref_right + 1300 + WELL + STRIP + TAP_GAP + IMPLANT, y_t + 1900)

    # Sense nets to the clamp. DB and RB run in met3, under the met3 jogs of DA and RA.
    entry = latch["ring"]["outer"][0] - 300
    for k, (name, start) in enumerate((("DB", fb_well["dead"]), ("RB", fb_well["healthy"]),
                                       ("DA", fa_well["dead"]), ("RA", fa_well["healthy"]))):
        x, end = entry - (2 * k + 1) * TRUNK, latch["arrive"][name]
        landing(cell, x, hline(cell, MET2, x, end[2], end[1]))
        if name[1] == "B":
            via2(cell, (start[2] - TRUNK, start[1], start[2], start[3]))
            rect(cell, MET3, start[2] - TRUNK, start[1], x + TRUNK, start[3])
            trunk(cell, x, start[1], end[3])
        else:
            landing(cell, x, hline(cell, MET2, start[2], x + TRUNK, start[1]))
            trunk(cell, x, end[1], start[3])

    # tracks above the NMOS ring
    low, high = nmos_ring["outer"][3] + 275, nmos_ring["outer"][3] + 1075
    x_vg0, x_slv = latch["arrive"]["DB"][0] + 2000, units[2]["sd"][1][0] - 105
    for x, x_end, y in ((feet["VG0"][0], x_vg0, low), (feet["SLV"][0], x_slv, low), (latch["iref"][0], x_iref, high)):
        wire = hline(cell, MET2, x, x_end + TRUNK, y)
        landing(cell, x, wire)
        landing(cell, x_end, wire)
    landing(cell, x_vg0, (0, latch["vg0"], 0, latch["vg0"] + TRACK))
    trunk(cell, x_vg0, low, latch["vg0"] + TRACK)
    bar = latch["iref"]
    via1(cell, (bar[0], bar[1], bar[2], bar[1] + 260))
    via2(cell, (bar[0], bar[1] + 260 - TRUNK, bar[2], bar[1] + 260))
    trunk(cell, bar[0], high, bar[1] + 260)
    trunk(cell, x_iref, row_a["iref"][3] - TRUNK, high + TRACK)
    trunk(cell, feet["SLV"][0], feet["SLV"][1], low + TRACK)
    bar = fold["bar"]
    via1(cell, (x_slv, bar[1], x_slv + TRUNK, bar[3]))
    via2(cell, (x_slv, bar[3] - TRUNK, x_slv + TRUNK, bar[3]))
    trunk(cell, x_slv, low, bar[3])

    # R_ref to VCM and GB
    bar = pair["gate"]["b"]
    via1(cell, (bar[0], bar[1], bar[0] + TRUNK, bar[3]))
    vcm = hline(cell, MET2, nmos_ring["outer"][0] - 1500, bar[0] + TRUNK, bar[3] - TRUNK, TRUNK)
    bar = pair["gate"]["t"]
    via1(cell, (bar[0], bar[1], bar[0] + TRUNK, bar[3]))
    gb = hline(cell, MET2, feet["GB"][0], bar[0] + TRUNK, bar[1], TRUNK)
    for pin, wire in ((pins["P"], vcm), (pins["N"], gb)):
        x, y = x_r + pin[0], y_r + pin[1]
        landing(cell, x, wire)
        via2(cell, (x, y, x + TRUNK, y + TRUNK))
        trunk(cell, x, wire[1], y + TRUNK)
    landing(cell, feet["GB"][0], gb)
    trunk(cell, feet["GB"][0], feet["GB"][1], gb[3])

    # FA, FB, MB and VG0 trunks
    landing(cell, x_fa, hline(cell, MET2, x_fa, fa[2], fa[1]))
    trunk(cell, x_fa, fa[1], track_y(fold["y"], 0) + TRACK)
    landing(cell, feet["FB"][0], hline(cell, MET2, feet["FB"][0], pair_sd[4][2], track_y(y_b, 2)))
    trunk(cell, feet["FB"][0], feet["FB"][1], track_y(fold["y"], 2) + TRACK)
    trunk(cell, feet["MB"][0], feet["MB"][1], fb_well["drain"][3])
    trunk(cell, feet["VG0"][0], feet["VG0"][1], fa_well["drain"][3])

    # ring ties
    top = nmos_ring["top"]
    side = rref_ring["left"]
    rect(cell, MET1, x_r + side[0], top[1], x_r + side[2], y_r + side[1])
    side = latch["ring"]["left"]
    rect(cell, MET1, side[0], top[1], side[2], side[1])
    side = latch["pring"]["right"]
    y = snap((side[1] + side[3]) // 2)
    hline(cell, MET2, side[0], vdd_ring["left"][2], y, 600)
    for side in (side, vdd_ring["left"]):
        via1(cell, (side[0], y, side[2], y + 600))

    # ports
    edge = nmos_ring["outer"][0] - 1500
    y = track_y(y_b, 1)
    hline(cell, MET2, edge, pair_sd[1][0], y)
    label(cell, MET2, "TAIL", edge + 250, y + TRACK // 2)
    label(cell, MET2, "VCM", edge + 250, (vcm[1] + vcm[3]) // 2)
    bar = row_a["vbnc"]
    via1(cell, (bar[0], bar[1], bar[0] + TRUNK, bar[3]))
    hline(cell, MET2, edge, bar[0] + TRUNK, bar[3] - TRUNK, TRUNK)
    label(cell, MET2, "VBNC", edge + 250, bar[3] - TRUNK // 2)
    bar = row_a["iref"]
    via1(cell, (x_iref, bar[1], x_iref + TRUNK, bar[3]))
    rect(cell, MET2, x_iref, nmos_ring["outer"][1] - 1500, x_iref + TRUNK, bar[3])
    label(cell, MET2, "IREF", x_iref + TRUNK // 2, nmos_ring["outer"][1] - 1250)
    label(cell, MET2, "SLV", (feet["SLV"][0] + x_slv) // 2, low + TRACK // 2)
    label(cell, MET2, "VG0", (feet["VG0"][2] + x_vg0) // 2, low + TRACK // 2)
    for name, pad in (("CMS", latch["cms"]), ("VBP", latch["vbp"])):
        via1(cell, (pad[0], pad[1], pad[0] + TRUNK, pad[3]))
        y = latch["pring"]["outer"][3] + 1000
        rect(cell, MET2, pad[0], pad[1], pad[0] + TRUNK, y)
        label(cell, MET2, name, pad[0] + TRUNK // 2, y - 250)
    label(cell, MET1, "VDD", *middle(vdd_ring["right"]))
    label(cell, MET1, "VSS", *middle(nmos_ring["left"]))
    return library, cell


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
view.save_image(sys.argv[2], 1400, 600)
"""


def main():
    library, cell = build()
    gds = ROOT / "build" / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds / "cgm_core.gds")
    alone = gdstk.Library()
    alone.add(library["rref"])
    alone.write_gds(gds / "rref.gds")

    # picture through KLayout's Python, only when asked, since the PNG is committed
    if "--png" in sys.argv[1:]:
        png = ROOT / "doc" / "cgm_core_layout.png"
        python = os.environ.get("PYTHON_EXE", sys.executable)
        subprocess.run([python, "-c", RENDER, str(gds / "cgm_core.gds"), str(png)], check=True)

    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cgm_core: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
