#!/usr/bin/env python3
"""Diffusion ends, well distance and metal over the gates of each matched group of the drawn core."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import Failed, read_subckt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "cgm_core.gds"
DEVICES = ROOT / "build" / "gds" / "cgm_core.devices.csv"
NETLIST = ROOT / "cells" / "cgm_core.spice"
RREF = ROOT / "cells" / "rref.spice"
TOP = "cgm_core"

DIFF, POLY, NWELL = (65, 20), (66, 20), (64, 20)
METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}

# matched groups of cells/cgm_core.spice: name, side A, side B
GROUPS = (
    ("pair", ("xpa1", "xpa2"), ("xpb1", "xpb2")),
    ("pair2", ("xp2a1", "xp2a2"), ("xp2b1", "xp2b2")),
    ("pair3", ("xp3a1", "xp3a2", "xp3a3", "xp3a4"), ("xp3b1", "xp3b2", "xp3b3", "xp3b4")),
    ("sinks", ("xr2", "xr3"), ("xf2", "xf3")),
    ("sink_cascodes", ("xr1",), ("xf1",)),
    ("mirror", ("xm2", "xm3"), ("xm5", "xm6")),
    ("mirror_cascodes", ("xm1",), ("xm4",)),
    ("folding", ("xsa1m1", "xsa1m2", "xsa2m1", "xsa2m2"), ("xsb1m1", "xsb1m2", "xsb2m1", "xsb2m2")),
    ("cascodes", ("xca",), ("xcb",)),
    ("dead_sense", ("xda1", "xda2", "xda3", "xda4"), ("xdb1", "xdb2", "xdb3", "xdb4")),
    ("healthy_sense", ("xra",), ("xrb",)),
)
# the replica pair and the R range's sets of fingers beside it, which the pair's rows cover
PAIRS = ("pair", "pair2", "pair3")
SIZE_TOLERANCE = 0.005          # um, drawn W and L against the schematic's


class MatchingError(Exception):
    pass


# Schematic

def read_netlist(path, subckt=TOP):
    """MOS instances of one subcircuit as {name: (model, {parameter: value in um})}, read as the
    model bench reads the core."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MatchingError(f"cannot read {path}: {error.strerror}") from None
    # the schematic core places R_ref, whose cell is a file of its own
    try:
        found = read_subckt(text + RREF.read_text(), subckt)
    except Failed as error:
        raise MatchingError(f"{path}: {error}") from None
    devices = {}
    for name, _, model, parameters in found:
        if "fet" not in model:
            continue
        if "w" not in parameters or "l" not in parameters:
            raise MatchingError(f"{path}: {name} has no w or l")
        if name in devices:
            raise MatchingError(f"{path}: {name} appears twice")
        devices[name] = (model, parameters)
    return devices


def read_devices(path):
    """Gate centres from the layout script, as {name: (x, y)} in um."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MatchingError(f"cannot read {path}: {error.strerror}") from None
    if not rows or [cell.strip() for cell in rows[0]] != ["name", "x_um", "y_um"]:
        raise MatchingError(f"{path} does not begin with the header name,x_um,y_um")
    centres = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise MatchingError(f"{path}:{number}: {len(row)} fields instead of 3")
        name = row[0].strip().lower()
        try:
            x, y = float(row[1]), float(row[2])
        except ValueError:
            raise MatchingError(f"{path}:{number}: the centre of {name} is not a number") from None
        if not name or not (math.isfinite(x) and math.isfinite(y)):
            raise MatchingError(f"{path}:{number}: no name or no finite centre")
        if name in centres:
            raise MatchingError(f"{path}:{number}: {name} appears twice")
        centres[name] = (x, y)
    if not centres:
        raise MatchingError(f"{path} lists no device")
    return centres


def count_stress(path):
    """MOS devices of a simulated netlist, and how many of them carry both sa and sb."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MatchingError(f"cannot read {path}: {error.strerror}") from None
    devices = carrying = 0
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(("x", "m")):
            continue
        if not any("fet" in word.lower() and "=" not in word for word in words[1:]):
            continue
        keys = {word.partition("=")[0].lower() for word in words if "=" in word}
        devices += 1
        carrying += {"sa", "sb"} <= keys
    if not devices:
        raise MatchingError(f"{path} holds no MOS device")
    return devices, carrying


# Layout

class Layout:
    """The flattened layers of one cell that the measurement needs, merged."""

    def __init__(self, path, top=TOP):
        if not Path(path).is_file():
            raise MatchingError(f"no layout at {path}")
        try:
            library = gdstk.read_gds(str(path))
        except Exception as error:                     # gdstk raises plain errors on a bad file
            raise MatchingError(f"cannot read {path}: {error}") from None
        cells = {cell.name: cell for cell in library.cells}
        if top not in cells:
            raise MatchingError(f"{path} has no cell {top}")
        cell = cells[top]

        def merged(layer):
            shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
            return gdstk.boolean(shapes, [], "or") if shapes else []

        self.diffusion = merged(DIFF)
        self.poly = merged(POLY)
        self.wells = merged(NWELL)
        self.metals = {name: merged(layer) for name, layer in METALS.items()}
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.outside = gdstk.boolean(gdstk.rectangle((x0 - 10, y0 - 10), (x1 + 10, y1 + 10)), self.wells, "not")

    def device(self, name, centre):
        """Channel box, W, L, diffusion ends (nearer, farther), well distance and metal count over the channel."""
        point = [centre]
        gate = next((shape for shape in self.poly if gdstk.inside(point, shape)[0]), None)
        diffusion = next((shape for shape in self.diffusion if gdstk.inside(point, shape)[0]), None)
        if gate is None or diffusion is None:
            raise MatchingError(f"no gate of {name} at {centre[0]:.3f}, {centre[1]:.3f} um")
        pieces = [piece for piece in gdstk.boolean(gate, diffusion, "and") if gdstk.inside(point, piece)[0]]
        if len(pieces) != 1:
            raise MatchingError(f"no single channel of {name} at {centre[0]:.3f}, {centre[1]:.3f} um")
        channel = pieces[0]
        (x0, y0), (x1, y1) = channel.bounding_box()
        if abs(channel.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise MatchingError(f"the channel of {name} is not a rectangle")

        # The gate runs across the diffusion, so poly reaches past the channel along W only.
        (px0, py0), (px1, py1) = gate.bounding_box()
        along_y = py0 < y0 - 1e-4 or py1 > y1 + 1e-4
        along_x = px0 < x0 - 1e-4 or px1 > x1 + 1e-4
        if along_x == along_y:
            raise MatchingError(f"the gate of {name} does not cross its diffusion")
        if along_y:
            width, length = y1 - y0, x1 - x0
            low, high = self.extent(diffusion, (x0 + x1) / 2, (y0 + y1) / 2, horizontal=True)
            ends = (x0 - low, high - x1)
        else:
            width, length = x1 - x0, y1 - y0
            low, high = self.extent(diffusion, (x0 + x1) / 2, (y0 + y1) / 2, horizontal=False)
            ends = (y0 - low, high - y1)

        box = (x0, y0, x1, y1)
        well, inside = self.well_distance(name, box)
        return {"box": box, "w": width, "l": length, "ends": tuple(sorted(ends)), "well": well,
                "in_well": inside, "metal": self.metal_over(box)}

    @staticmethod
    def extent(diffusion, x, y, horizontal):
        """The diffusion's extent along a line through (x, y), around that point."""
        far = 1e6
        band = (gdstk.rectangle((-far, y - 0.001), (far, y + 0.001)) if horizontal
                else gdstk.rectangle((x - 0.001, -far), (x + 0.001, far)))
        for piece in gdstk.boolean(diffusion, band, "and"):
            if gdstk.inside([(x, y)], piece)[0]:
                (x0, y0), (x1, y1) = piece.bounding_box()
                return (x0, x1) if horizontal else (y0, y1)
        raise MatchingError(f"no diffusion through {x:.3f}, {y:.3f} um")

    def well_distance(self, name, box):
        """Channel to the nearest n-well edge, or to its own well's edge when the channel is inside one;
        and whether it is inside one."""
        x0, y0, x1, y1 = box
        corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
        inside = [any(gdstk.inside([corner], well)[0] for well in self.wells) for corner in corners]
        if any(inside) != all(inside):
            raise MatchingError(f"the channel of {name} crosses a well edge")

        # Edges of merged shapes include the cuts that join holes to their outline. Each cut lies on
        # the far side of the edge from the channel, so it never sits nearer than the true edge.
        region = self.outside if all(inside) else self.wells
        nearest = math.inf
        for shape in region:
            points = shape.points
            for k in range(len(points)):
                nearest = min(nearest, box_to_segment(box, points[k - 1], points[k]))
        return nearest, all(inside)

    def metal_over(self, box):
        """Distinct merged shapes of each metal that overlap the channel."""
        x0, y0, x1, y1 = box
        channel = gdstk.rectangle((x0, y0), (x1, y1))
        counts = {}
        for layer, shapes in self.metals.items():
            count = 0
            for shape in shapes:
                (sx0, sy0), (sx1, sy1) = shape.bounding_box()
                if sx1 <= x0 or sx0 >= x1 or sy1 <= y0 or sy0 >= y1:
                    continue
                if any(piece.area() > 1e-6 for piece in gdstk.boolean(shape, channel, "and")):
                    count += 1
            counts[layer] = count
        return counts


def box_to_segment(box, start, end):
    """Distance from an axis-parallel box to a segment, zero where they meet."""
    x0, y0, x1, y1 = box
    if segment_meets_box(box, start, end):
        return 0.0
    corners = ((x0, y0), (x1, y0), (x1, y1), (x0, y1))
    return min([point_to_box(start, box), point_to_box(end, box)] + [point_to_segment(corner, start, end) for corner in corners])


def point_to_box(point, box):
    x0, y0, x1, y1 = box
    dx = max(x0 - point[0], 0.0, point[0] - x1)
    dy = max(y0 - point[1], 0.0, point[1] - y1)
    return math.hypot(dx, dy)


def point_to_segment(point, start, end):
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / span))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def segment_meets_box(box, start, end):
    """Liang-Barsky clipping of the segment against the box."""
    x0, y0, x1, y1 = box
    (ax, ay), (bx, by) = start, end
    low, high = 0.0, 1.0
    for p, q in ((ax - bx, ax - x0), (bx - ax, x1 - ax), (ay - by, ay - y0), (by - ay, y1 - ay)):
        if p == 0:
            if q < 0:
                return False
        else:
            t = q / p
            if p < 0:
                low = max(low, t)
            else:
                high = min(high, t)
    return low <= high


# Figures

def worst_difference(first, second):
    """Largest difference between two sides' values, each side sorted."""
    return max(abs(a - b) for a, b in zip(sorted(first), sorted(second)))


def measure(gds=GDS, devices=DEVICES, netlist=NETLIST, groups=None, top=TOP):
    groups = GROUPS if groups is None else groups
    if not Path(gds).is_file():
        raise MatchingError(f"no layout at {gds}")
    schematic = read_netlist(netlist, top)
    centres = read_devices(devices)
    for name, side_a, side_b in groups:
        if not side_a or len(side_a) != len(side_b):
            raise MatchingError(f"group {name} has sides of {len(side_a)} and {len(side_b)} devices")
        for device in side_a + side_b:
            if device not in schematic:
                raise MatchingError(f"{device} of group {name} is not in {netlist}")
            if device not in centres:
                raise MatchingError(f"{device} of group {name} is not in {devices}")
    for device in centres:
        if device not in schematic:
            raise MatchingError(f"{device} of {devices} is not in {netlist}")

    layout = Layout(gds, top)
    drawn = {}
    for device, centre in centres.items():
        found = layout.device(device, centre)
        model, parameters = schematic[device]
        if abs(found["w"] - parameters["w"]) > SIZE_TOLERANCE or abs(found["l"] - parameters["l"]) > SIZE_TOLERANCE:
            raise MatchingError(f"{device} is drawn {found['w']:.3f}/{found['l']:.3f} um, "
                                f"against {parameters['w']:g}/{parameters['l']:g} in {netlist}")
        kind = "pfet" if "pfet" in model else "nfet"
        if (kind == "pfet") != found["in_well"]:
            raise MatchingError(f"{device} is a {kind} {'inside' if found['in_well'] else 'outside'} an n-well")
        drawn[device] = found

    figures = {}
    for name, side_a, side_b in groups:
        for device in side_a + side_b:
            if "sa" not in schematic[device][1] or "sb" not in schematic[device][1]:
                raise MatchingError(f"{device} of group {name} has no sa and sb in {netlist}")
        a, b = [drawn[device] for device in side_a], [drawn[device] for device in side_b]
        figures[f"{name}_ends_um"] = max(worst_difference([d["ends"][k] for d in a], [d["ends"][k] for d in b])
                                         for k in (0, 1))
        figures[f"{name}_well_um"] = worst_difference([d["well"] for d in a], [d["well"] for d in b])
        figures[f"{name}_metal"] = max(worst_difference([d["metal"][layer] for d in a], [d["metal"][layer] for d in b])
                                       for layer in METALS)

    for kind in ("ends_um", "well_um", "metal"):
        figures[f"worst_{kind}"] = max(figures[f"{name}_{kind}"] for name, _, _ in groups)

    difference = 0.0
    for device, found in drawn.items():
        parameters = schematic[device][1]
        if "sa" in parameters and "sb" in parameters:
            given = sorted((parameters["sa"], parameters["sb"]))
            difference = max(difference, abs(given[0] - found["ends"][0]), abs(given[1] - found["ends"][1]))
    figures["schematic_ends_um"] = difference
    replica = [device for name, *sides in groups if name in PAIRS for side in sides for device in side]
    if replica:
        figures["pair_well_min_um"] = min(drawn[device]["well"] for device in replica)
    return figures, drawn


def detail(drawn):
    lines = [f"{'device':8} {'W/L um':>12} {'ends um':>15} {'well um':>8} {'met1 met2 met3':>15}"]
    for device in sorted(drawn):
        found = drawn[device]
        metal = " ".join(f"{found['metal'][layer]:4d}" for layer in METALS)
        lines.append(f"{device:8} {found['w']:5.2f}/{found['l']:<6.2f} {found['ends'][0]:7.2f} {found['ends'][1]:7.2f} "
                     f"{found['well']:8.2f} {metal:>15}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--devices", default=DEVICES)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--top", default=TOP, help="the layout's cell and the schematic's subcircuit")
    parser.add_argument("--simulated", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist that the runs simulate; counts its devices that carry sa and sb")
    parser.add_argument("--detail", action="store_true", help="also print every device's context to stderr")
    arguments = parser.parse_args(argv[1:])
    try:
        figures, drawn = measure(arguments.gds, arguments.devices, arguments.netlist, top=arguments.top)
        if arguments.simulated:
            figures["simulated_mos"], figures["simulated_mos_sa_sb"] = count_stress(arguments.simulated)
    except MatchingError as error:
        print(f"matching.py: {error}", file=sys.stderr)
        return 1
    if arguments.detail:
        print(detail(drawn), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
