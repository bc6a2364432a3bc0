"""Checks of bench/crossings.py: its reading of signoff's values.csv and its worst figures."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "bench"))

import crossings  # noqa: E402


class Reading(unittest.TestCase):
    def test_rows_and_conditions(self):
        entries = crossings.read_values(CASES / "values.csv")
        self.assertEqual(len(entries), 24)
        row, corner, conditions, value, netlist = entries[10]
        self.assertEqual((row, corner, value, netlist), ("start_x8", "x_tt_0c_162_low", 0.01, "schematic"))
        self.assertEqual(conditions, {"iref": "1.6u", "rail": "0", "ramp": "1u"})

    def test_empty_value_is_kept_as_a_failure(self):
        entries = crossings.read_values(CASES / "values.csv")
        self.assertEqual(entries[-1][3], "no value")

    def test_missing_file_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.read_values(CASES / "no_such_values.csv")

    def test_foreign_header_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.read_values(CASES / "values_header.csv")

    def test_short_line_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.read_values(CASES / "values_short.csv")


# cells.spice heads of three runs, as signoff writes them into each run folder
EXTRACTED_BOTH = "* The cells of bench gm\n* cgm_core, extracted by Magic\n.subckt cgm_core A B\n.ends\n" \
                 "* rref, extracted by Magic\n.subckt rref A B\n.ends\n"
EXTRACTED_CORE = "* The cells of bench startup\n* cgm_core, extracted by Magic\n.subckt cgm_core A B\n.ends\n" \
                 "* rref\n.subckt rref A B\n.ends\n"
SCHEMATIC = "* The cells of bench gm\n.subckt cgm_core A B\n.ends\n"


class Extracted(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_folder(self, bench, name, text):
        path = self.spec / bench / name
        path.mkdir(parents=True)
        if text is not None:
            (path / "cells.spice").write_text(text)

    def test_cells_taken_extracted_in_every_run(self):
        self.run_folder("gm", "x_tt_0c_162_low_iref_1.6u", EXTRACTED_BOTH)
        self.run_folder("startup", "x_tt_0c_162_low_iref_1.6u_rail_0.45_ramp_1u", EXTRACTED_CORE)
        self.run_folder("gm", "x_ff_85c_198_high_iref_2.4u", SCHEMATIC)
        found = crossings.extracted_cells(self.spec)
        self.assertEqual(found[("x_tt_0c_162_low", "1.6u", "01")], {"cgm_core"})
        self.assertEqual(found[("x_ff_85c_198_high", "2.4u", "01")], set())
        self.assertEqual(len(found), 2)

    def test_codes_are_kept_apart(self):
        self.run_folder("gm", "x_tt_0c_162_low_iref_1.6u_rsel_3.0", EXTRACTED_BOTH)
        self.run_folder("startup", "x_tt_0c_162_low_iref_1.6u_rail_0.0_ramp_1u_rsel_3.0", EXTRACTED_CORE)
        self.run_folder("gm", "x_tt_0c_162_low_iref_1.6u_rsel_1.0", SCHEMATIC)
        self.run_folder("code_change", "x_tt_0c_162_low_change_2.0_iref_1.6u", EXTRACTED_BOTH)
        found = crossings.extracted_cells(self.spec)
        self.assertEqual(found[("x_tt_0c_162_low", "1.6u", "11")], {"cgm_core"})
        self.assertEqual(found[("x_tt_0c_162_low", "1.6u", "01")], set())
        self.assertEqual(len(found), 2)

    def test_a_code_out_of_range_fails(self):
        self.run_folder("gm", "x_tt_0c_162_low_iref_1.6u_rsel_5.0", EXTRACTED_BOTH)
        with self.assertRaises(crossings.CrossingError):
            crossings.extracted_cells(self.spec)

    def test_skewed_process_folders_are_read(self):
        self.run_folder("supply", "x_fs_85c_162_low_iref_2.4u", EXTRACTED_BOTH)
        self.run_folder("gm", "x_sf_0c_198_high_iref_1.6u", SCHEMATIC)
        found = crossings.extracted_cells(self.spec)
        self.assertEqual(found[("x_fs_85c_162_low", "2.4u", "01")], {"cgm_core", "rref"})
        self.assertEqual(found[("x_sf_0c_198_high", "1.6u", "01")], set())

    def test_folder_of_another_name_fails(self):
        self.run_folder("gm", "x_tt_0c_162_low", EXTRACTED_BOTH)
        with self.assertRaises(crossings.CrossingError):
            crossings.extracted_cells(self.spec)

    def test_missing_cells_file_fails(self):
        self.run_folder("gm", "x_tt_0c_162_low_iref_1.6u", None)
        with self.assertRaises(crossings.CrossingError):
            crossings.extracted_cells(self.spec)

    def test_no_runs_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.extracted_cells(self.spec / "no_such_spec")


class Worst(unittest.TestCase):
    def test_largest_magnitude_keeps_sign_in_either_order(self):
        self.assertEqual(crossings.largest_magnitude([2.25, -3.5]), -3.5)
        self.assertEqual(crossings.largest_magnitude([-3.5, 2.25]), -3.5)
        self.assertEqual(crossings.largest_magnitude([3.5, -2.25]), 3.5)

    def test_smallest_and_largest_in_either_order(self):
        self.assertEqual(crossings.smallest([0.08, 0.05]), 0.05)
        self.assertEqual(crossings.smallest([0.05, 0.08]), 0.05)
        self.assertEqual(crossings.largest([0.4, 0.01]), 0.4)
        self.assertEqual(crossings.largest([0.01, 0.4]), 0.4)

    def test_a_failed_run_wins(self):
        self.assertEqual(crossings.largest([0.4, "no value"]), "no value")
        self.assertEqual(crossings.smallest(["no value", 0.05]), "no value")
        self.assertEqual(crossings.largest_magnitude([9.0, "no value"]), "no value")

    def test_summary_of_the_case(self):
        rows = crossings.summary(crossings.read_values(CASES / "values.csv"))
        line = rows[("x_tt_0c_162_low", "1.6u", "01")]
        self.assertEqual(line["gm"], -3.5)
        self.assertEqual(line["supply"], -0.75)
        self.assertEqual(line["headroom"], 0.05)
        self.assertEqual(line["pm"], 71.5)
        self.assertEqual(line["gain"], 12.5)
        self.assertEqual(line["settle"], 0.4)
        self.assertEqual(line["step"], 0.02)
        eleven = rows[("x_tt_0c_162_low", "1.6u", "11")]
        self.assertEqual(eleven["gm"], -2)
        self.assertEqual(eleven["change"], 0.3)
        self.assertEqual(eleven["mid"], 0.02)
        self.assertEqual(line["change"], 0.1)
        other = rows[("x_ff_85c_198_high", "2.4u", "01")]
        self.assertEqual(other["supply"], 0.75)
        self.assertEqual(other["pm"], "no value")
        self.assertEqual(other["netlist"], "extracted")


class Table(unittest.TestCase):
    def test_every_crossing_has_its_lines(self):
        rows = crossings.summary(crossings.read_values(CASES / "values.csv"))
        extracted = {("x_tt_0c_162_low", "1.6u", "01"): {"cgm_core"}, ("x_ff_85c_198_high", "2.4u", "01"): set()}
        text = crossings.table_text(rows, extracted, "abc1234")
        lines = [line for line in text.splitlines() if line.startswith("| x_")]
        self.assertEqual(len(lines), 40 * 2 * 3)
        self.assertIn("abc1234", text)
        self.assertIn("| x_tt_0c_162_low | 1.6u | 01 | -3.50 | -0.75 | 0.050 | 71.5 | 12.5 | 0.400 | 0.100 | not run | 0.020 |", text)
        self.assertIn("| x_ff_85c_198_high | 2.4u | 01 | 1.50 | 0.75 | not run | failed (no value) |", text)
        self.assertIn("| x_tt_0c_162_low | 1.6u | 10 | not run |", text)
        self.assertIn("| x_tt_0c_162_low | 1.6u | 11 | -2.00 |", text)
        self.assertTrue(text.splitlines()[-1].endswith(" |"))
        tt_line = next(line for line in text.splitlines() if line.startswith("| x_tt_0c_162_low | 1.6u | 01"))
        self.assertTrue(tt_line.endswith("| cgm_core |"))
        ff_line = next(line for line in text.splitlines() if line.startswith("| x_ff_85c_198_high | 2.4u | 01"))
        self.assertTrue(ff_line.endswith("| none |"))
        self.assertIn("| x_ss_0c_162_low | 1.6u | 01 | not run |", text)

    def test_corner_names(self):
        names = [name for name, *_ in crossings.crossings()]
        self.assertEqual(len(set(names)), 40)
        self.assertIn("x_ss_85c_162_low", names)
        self.assertIn("x_fs_85c_162_low", names)
        self.assertIn("x_sf_0c_198_high", names)
        self.assertIn("x_ff_0c_198_high", names)


if __name__ == "__main__":
    unittest.main()
