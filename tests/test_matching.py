"""Checks of bench/matching.py on small layouts drawn here, with known diffusion ends, well distances and metal."""

import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import matching  # noqa: E402

NETLIST = """* two sides of a test group
.subckt core A B G VDD VSS
xa A G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 sa=2 sb=6
xb B G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 sa=2 sb=3
xc B G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 sa=1 sb=1
xd A G VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ w=3 l=1 sa=1 sb=1
xr A B VSS sky130_fd_pr__res_high_po_1p41 l=10
.ends core
"""
CENTRES = {"xa": (3, 2), "xb": (23, 2), "xc": (40.5, 31.5), "xd": (58.5, 31.5)}
GROUPS = (("pair", ("xa",), ("xb",)), ("loads", ("xc",), ("xd",)))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def base(a_end=10, b_end=26, turned=False):
    """xa and xb: 4/2 nfets 2 um from one diffusion end, the other ends at a_end and b_end (6 and 2 um
    by default), both 16 um under a straight well edge at y = 20 that spans them. xc and xd: 3/1 lvt in
    that well, 1 um from their diffusion ends, xc 10 um from the well's lower edge and xd 3 um from its
    right edge. Turned, xa's gate runs along x."""
    library = gdstk.Library()
    cell = library.new_cell("core")
    if turned:
        box(cell, matching.DIFF, 0, 0, 4, a_end)
        box(cell, matching.POLY, -0.5, 2, 4.5, 4)
    else:
        box(cell, matching.DIFF, 0, 0, a_end, 4)
        box(cell, matching.POLY, 2, -0.5, 4, 4.5)
    box(cell, matching.DIFF, 20, 0, b_end, 4)
    box(cell, matching.POLY, 22, -0.5, 24, 4.5)
    box(cell, matching.NWELL, -10, 20, 62, 45)
    for x in (39, 57):
        box(cell, matching.DIFF, x, 30, x + 3, 33)
        box(cell, matching.POLY, x + 1, 29.5, x + 2, 33.5)
    return library, cell


class Case:
    """A layout, centres and netlist written to a folder of their own."""

    def __init__(self, library=None, centres=None, netlist=NETLIST, csv_text=None):
        self.folder = tempfile.TemporaryDirectory()
        path = Path(self.folder.name)
        self.gds, self.devices, self.netlist = path / "core.gds", path / "core.devices.csv", path / "core.spice"
        if library is None:
            library = base()[0]
        library.write_gds(self.gds)
        centres = CENTRES if centres is None else centres
        if csv_text is None:
            csv_text = "name,x_um,y_um\n" + "".join(f"{name},{x},{y}\n" for name, (x, y) in centres.items())
        self.devices.write_text(csv_text)
        self.netlist.write_text(netlist)

    def measure(self, groups=GROUPS):
        return matching.measure(self.gds, self.devices, self.netlist, groups, top="core")

    def close(self):
        self.folder.cleanup()


class Figures(unittest.TestCase):
    def run_case(self, library=None, **keywords):
        case = Case(library, **keywords)
        self.addCleanup(case.close)
        return case.measure()

    def test_known_context(self):
        figures, drawn = self.run_case()
        self.assertEqual(drawn["xa"]["ends"], (2.0, 6.0))
        self.assertEqual(drawn["xb"]["ends"], (2.0, 2.0))
        self.assertAlmostEqual(drawn["xa"]["well"], 16.0)
        self.assertAlmostEqual(drawn["xc"]["well"], 10.0)
        self.assertAlmostEqual(drawn["xd"]["well"], 3.0)
        self.assertAlmostEqual(drawn["xa"]["w"], 4.0)
        self.assertAlmostEqual(drawn["xa"]["l"], 2.0)
        self.assertAlmostEqual(figures["pair_ends_um"], 4.0)
        self.assertAlmostEqual(figures["pair_well_um"], 0.0)
        self.assertAlmostEqual(figures["loads_well_um"], 7.0)
        self.assertAlmostEqual(figures["pair_well_min_um"], 16.0)
        self.assertEqual(figures["pair_metal"], 0)
        # the worst over the groups: ends from pair, well from loads
        self.assertAlmostEqual(figures["worst_ends_um"], 4.0)
        self.assertAlmostEqual(figures["worst_well_um"], 7.0)

    def test_schematic_ends(self):
        figures, _ = self.run_case()
        # xb is drawn 2/2 and netlisted 2/3
        self.assertAlmostEqual(figures["schematic_ends_um"], 1.0)

    def test_ends_in_either_order(self):
        figures, drawn = self.run_case(base(a_end=6, b_end=30)[0])
        self.assertEqual(drawn["xa"]["ends"], (2.0, 2.0))
        self.assertEqual(drawn["xb"]["ends"], (2.0, 6.0))
        self.assertAlmostEqual(figures["pair_ends_um"], 4.0)

    def test_well_in_pieces_over_either_side(self):
        for near, x0, x1 in (("xb", 21, 25), ("xa", 1, 5)):
            library, cell = base()
            box(cell, matching.NWELL, x0, 12, x1, 18.5)        # a second well over one side only
            figures, drawn = self.run_case(library)
            far = "xa" if near == "xb" else "xb"
            self.assertAlmostEqual(drawn[near]["well"], 8.0)
            self.assertAlmostEqual(drawn[far]["well"], 16.0)
            self.assertAlmostEqual(figures["pair_well_um"], 8.0)
            self.assertAlmostEqual(figures["pair_well_min_um"], 8.0)

    def test_corner_distance(self):
        library, cell = base()
        box(cell, matching.NWELL, 7, 7, 9, 9)               # up and to the right of xa's channel
        _, drawn = self.run_case(library)
        self.assertAlmostEqual(drawn["xa"]["well"], (3 ** 2 + 3 ** 2) ** 0.5)

    def test_metal_over_one_side_in_either_side(self):
        for name, x0, x1 in (("xa", 1, 5), ("xb", 21, 25)):
            library, cell = base()
            box(cell, matching.METALS["met2"], x0, 1, x1, 1.4)
            box(cell, matching.METALS["met2"], x0, 2.6, x1, 3)
            figures, drawn = self.run_case(library)
            self.assertEqual(drawn[name]["metal"], {"met1": 0, "met2": 2, "met3": 0})
            self.assertEqual(figures["pair_metal"], 2)

    def test_metal_beside_a_gate_is_not_over_it(self):
        library, cell = base()
        box(cell, matching.METALS["met1"], 0.2, 0, 1.8, 4)  # on the source strip only
        box(cell, matching.METALS["met1"], 4.2, 0, 9.8, 4)
        figures, _ = self.run_case(library)
        self.assertEqual(figures["pair_metal"], 0)

    def test_one_shape_over_both_sides_levels_them(self):
        library, cell = base()
        box(cell, matching.METALS["met3"], 0, 1, 26, 3)
        figures, drawn = self.run_case(library)
        self.assertEqual(drawn["xa"]["metal"]["met3"], 1)
        self.assertEqual(figures["pair_metal"], 0)

    def test_gate_across_the_other_way(self):
        _, drawn = self.run_case(base(turned=True)[0], centres={**CENTRES, "xa": (2, 3)})
        self.assertAlmostEqual(drawn["xa"]["w"], 4.0)
        self.assertAlmostEqual(drawn["xa"]["l"], 2.0)
        self.assertEqual(drawn["xa"]["ends"], (2.0, 6.0))


class Worst(unittest.TestCase):
    def test_sorted_sides_in_either_order(self):
        self.assertEqual(matching.worst_difference([1.0, 9.0], [2.0, 5.0]), 4.0)
        self.assertEqual(matching.worst_difference([2.0, 5.0], [1.0, 9.0]), 4.0)
        self.assertEqual(matching.worst_difference([9.0, 1.0], [5.0, 2.0]), 4.0)

    def test_swapped_fingers_are_alike(self):
        self.assertEqual(matching.worst_difference([0.29, 16.58], [16.58, 0.29]), 0.0)

    def test_distance_to_a_slanted_edge(self):
        self.assertAlmostEqual(matching.box_to_segment((0, 0, 1, 1), (2, 0), (0, 2)), 0.0)
        self.assertAlmostEqual(matching.box_to_segment((0, 0, 1, 1), (3, 0), (0, 3)), 0.5 ** 0.5)
        self.assertAlmostEqual(matching.box_to_segment((0, 0, 1, 1), (4, -1), (4, 5)), 3.0)


class Failures(unittest.TestCase):
    def fails(self, library=None, groups=GROUPS, **keywords):
        case = Case(library, **keywords)
        self.addCleanup(case.close)
        with self.assertRaises(matching.MatchingError):
            case.measure(groups)

    def test_missing_gds(self):
        case = Case()
        self.addCleanup(case.close)
        case.gds.unlink()
        with self.assertRaises(matching.MatchingError):
            case.measure()

    def test_garbled_gds(self):
        case = Case()
        self.addCleanup(case.close)
        case.gds.write_bytes(b"not a stream file")
        with self.assertRaises(matching.MatchingError):
            case.measure()

    def test_no_top_cell(self):
        library = gdstk.Library()
        library.add(base()[1].copy("other"))
        self.fails(library)

    def test_device_missing_from_the_centres(self):
        self.fails(centres={name: xy for name, xy in CENTRES.items() if name != "xb"})

    def test_device_missing_from_the_netlist(self):
        self.fails(netlist=NETLIST.replace("xb B G", "xz B G"))

    def test_group_with_unequal_sides(self):
        self.fails(groups=(("pair", ("xa", "xb"), ("xc",)),))

    def test_empty_group(self):
        self.fails(groups=(("pair", (), ()),))

    def test_no_gate_at_a_centre(self):
        self.fails(centres={**CENTRES, "xb": (30, 2)})

    def test_size_against_the_netlist(self):
        self.fails(netlist=NETLIST.replace("xb B G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2",
                                           "xb B G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4"))

    def test_nfet_inside_a_well(self):
        library, cell = base()
        box(cell, matching.NWELL, 18, -2, 28, 6)
        self.fails(library)

    def test_pfet_outside_a_well(self):
        self.fails(netlist=NETLIST.replace("xa A G VSS VSS sky130_fd_pr__nfet_01v8", "xa A G VSS VSS sky130_fd_pr__pfet_01v8"))

    def test_channel_across_a_well_edge(self):
        library, cell = base()
        box(cell, matching.NWELL, 23, -2, 28, 6)
        self.fails(library)

    def test_no_sa_sb_on_a_grouped_device(self):
        self.fails(netlist=NETLIST.replace("w=4 l=2 sa=2 sb=3", "w=4 l=2"))

    def test_garbled_parameter(self):
        self.fails(netlist=NETLIST.replace("sa=2 sb=6", "sa=2 sb=6u"))

    def test_netlist_without_the_subcircuit(self):
        self.fails(netlist=NETLIST.replace(".subckt core", ".subckt other").replace(".ends core", ".ends other"))

    def test_centres_with_another_header(self):
        self.fails(csv_text="device,x,y\nxa,3,2\n")

    def test_centre_not_a_number(self):
        self.fails(csv_text="name,x_um,y_um\nxa,3,two\nxb,23,2\nxc,40.5,31.5\nxd,52.5,31.5\n")

    def test_short_line_in_the_centres(self):
        self.fails(csv_text="name,x_um,y_um\nxa,3\nxb,23,2\nxc,40.5,31.5\nxd,52.5,31.5\n")

    def test_device_listed_twice(self):
        self.fails(csv_text="name,x_um,y_um\nxa,3,2\nxa,3,2\nxb,23,2\nxc,40.5,31.5\nxd,52.5,31.5\n")


class Simulated(unittest.TestCase):
    def count(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "cells.spice"
        path.write_text(text)
        return matching.count_stress(path)

    def test_counts_devices_with_both(self):
        text = ("* three MOS, one with sa and sb on a continuation line, one with sa alone\n"
                "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                "X1 a b c d sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n+ sa=0.29 sb=16.58\n"
                "X2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 sa=0.29\n"
                "X3 a b d sky130_fd_pr__res_high_po_1p41 l=27\n")
        self.assertEqual(self.count(text), (3, 1))

    def test_no_device_fails(self):
        with self.assertRaises(matching.MatchingError):
            self.count("X3 a b d sky130_fd_pr__res_high_po_1p41 l=27\n")

    def test_missing_netlist_fails(self):
        with self.assertRaises(matching.MatchingError):
            matching.count_stress("/nonexistent/cells.spice")


class Command(unittest.TestCase):
    def run_command(self, case, *extra):
        command = [sys.executable, str(ROOT / "bench" / "matching.py"), "--gds", str(case.gds),
                   "--devices", str(case.devices), "--netlist", str(case.netlist), "--top", "core", *extra]
        return subprocess.run(command, capture_output=True, text=True)

    def test_missing_layout_fails_with_a_message(self):
        case = Case()
        self.addCleanup(case.close)
        case.gds.unlink()
        result = self.run_command(case)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no layout", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_the_core_groups_need_the_core_devices(self):
        case = Case()
        self.addCleanup(case.close)
        result = self.run_command(case)
        self.assertEqual(result.returncode, 1)
        self.assertIn("xpa1", result.stderr)

    def test_figures_as_name_equals_number(self):
        case = Case()
        self.addCleanup(case.close)
        saved = matching.GROUPS
        matching.GROUPS = GROUPS
        self.addCleanup(setattr, matching, "GROUPS", saved)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = matching.main(["matching.py", "--gds", str(case.gds), "--devices", str(case.devices),
                                    "--netlist", str(case.netlist), "--top", "core"])
        self.assertEqual(status, 0)
        lines = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertEqual(lines["pair_ends_um"], "4.0000")
        self.assertEqual(lines["pair_metal"], "0")
        self.assertEqual(float(lines["loads_well_um"]), 7.0)


if __name__ == "__main__":
    unittest.main()
