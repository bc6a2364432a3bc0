import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import datasheet  # noqa: E402

# a run folder as signoff leaves it, written for each test: rows, one model run, and a garbled table
FILES = {
    "run/spec/values.csv": """row,where,value,unit,netlist
gm_x1,tt iref=2u,0.25,%,schematic
gm_x1,ss_cold iref=2u,-1.5,%,schematic
gm_x1,ff_hot iref=2u,0.75,%,schematic
gm_sigma_x1,"tt iref=2u, sigma of 30 samples",1.25,%,schematic
gm_sigma_x1,"tt iref=2u, sigma of 30 samples",1.5,%,schematic
range_gm_x1,tt iref=2u rsel=2,0.5,%,schematic
range_gm_x1,tt iref=2u rsel=3,2.5,%,schematic
range_gm_x1,ss_cold iref=1.6u rsel=3,-0.75,%,schematic
range_sigma_x1,"tt iref=2u rsel=3, sigma of 30 samples",1.75,%,schematic
start_vdd_mismatch_x1,ff_hot iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 1,0.5,%,schematic
start_vdd_mismatch_x1,ss_hot_low iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 1,0.25,%,schematic
start_vdd_mismatch_x1,ff_hot iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 2,0.125,%,schematic
start_vdd_mismatch_x1,ss_hot_low iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 2,0.0625,%,schematic
start_vdd_mismatch_x8,ff_hot iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 1,0.375,%,schematic
start_vdd_mismatch_x8,ss_hot_low iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 1,0.75,%,schematic
start_vdd_mismatch_x8,ff_hot iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 2,0.0625,%,schematic
start_vdd_mismatch_x8,ss_hot_low iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample 2,0.125,%,schematic
range_start_vdd_mismatch_x1,sf_hot_high iref=1.6u rail=1.0 ramp=1u rsel=3.0 sample 1,1.5,%,schematic
range_start_vdd_mismatch_x1,sf_hot_high iref=1.6u rail=1.0 ramp=1u rsel=3.0 sample 2,2.5,%,schematic
start_vdd_unclamped_x1,fs_hot_low clamp=0.0 iref=1.6u rail=1.0 ramp=1u rsel=1.0,0.125,%,schematic
start_vdd_unclamped_x1,tt_hot_low clamp=0.0 iref=1.6u rail=1.0 ramp=1u rsel=3.0,0.5,%,schematic
start_vdd_unclamped_x8,fs_hot_low clamp=0.0 iref=1.6u rail=1.0 ramp=1u rsel=3.0,0.25,%,schematic
""",
    "run/spec/startup/tt_iref_2u_rail_0.0_ramp_1u/post.log": "settle_time_us = 8.5\n",
    "run/spec/startup/tt_iref_2u_rail_0.45_ramp_1u/post.log": "settle_time_us = 30\n",
    "run/spec/startup/ss_cold_iref_1.6u_rail_1.0_ramp_1u_rsel_3.0/post.log": "settle_time_us = 12.25\n",
    "run/spec/startup/ff_hot_iref_1.6u_rail_0.0_ramp_1u_rsel_3.0/post.log": "settle_time_us = 9\n",
    "run/spec/startup/tt_iref_2u_rail_1.0_ramp_1m/post.log": "settle_time_us = 40\n",
    "run/spec/startup/ff_hot_iref_1.6u_rail_1.0_ramp_1u_rsel_1.0_sample_1/post.log": "settle_time_us = 50\n",
    "run/spec/startup/fs_hot_low_clamp_0_iref_1.6u_rail_1_ramp_1u_rsel_1/post.log": "settle_time_us = 60\n",
    "run/spec/code_change/tt_change_1.0_iref_1.6u/run.log": "clamp_v = 1.5e-4\n",
    "run/spec/code_change/tt_change_1.0_iref_1.6u/post.log":
        "settle_x1_pct = 0.02\nsettle_x2_pct = 0.03\nsettle_x4_pct = 0.01\nsettle_x8_pct = 0.01\nsettle_time_us = 5\n",
    "run/spec/code_change/ff_hot_change_1.0_iref_1.6u/run.log": "clamp_v = 2.5e-4\n",
    "run/spec/code_change/ff_hot_change_1.0_iref_1.6u/post.log":
        "settle_x1_pct = 0.04\nsettle_x2_pct = 0.01\nsettle_x4_pct = 0.01\nsettle_x8_pct = 0.01\nsettle_time_us = 4\n",
    "run/spec/code_change/tt_change_2.0_iref_1.6u/run.log": "clamp_v = 1e-4\n",
    "run/spec/code_change/tt_change_2.0_iref_1.6u/post.log":
        "settle_x1_pct = 0.05\nsettle_x2_pct = 0.05\nsettle_x4_pct = 0.05\nsettle_x8_pct = 0.05\nsettle_time_us = 6.5\n",
    "run/spec/model/tt_iref_2u/command.log": """term_loop_pct = 0.0307406
model_x1_pct = -1.5e-2
a note = not a figure
diff_x1_pp = 3.79e-03
""",
    "run/spec/gm/tt_iref_2u/run.log": """load_drop_v = 2.488000e-01
load_kohm = 4.795690e+01
""",
    "noload/spec/gm/tt_iref_2u/run.log": """load_drop_v = 2.488000e-01
""",
    "garbled/spec/values.csv": """row,where,value,unit,netlist
gm_x1,tt iref=2u,0.2S,%,schematic
""",
}


def setUpModule():
    global FOLDER, CASES
    FOLDER = tempfile.TemporaryDirectory()
    CASES = Path(FOLDER.name)
    for place, text in FILES.items():
        Path(CASES, place).parent.mkdir(parents=True, exist_ok=True)
        Path(CASES, place).write_text(text)


def tearDownModule():
    FOLDER.cleanup()


class Rows(unittest.TestCase):
    def setUp(self):
        self.rows = datasheet.read_rows(CASES / "run")

    def test_values_and_places(self):
        self.assertEqual(datasheet.values(self.rows, "gm_x1"), [0.25, -1.5, 0.75])
        self.assertEqual(datasheet.at(self.rows, "gm_x1", "ss_cold iref=2u"), -1.5)

    def test_missing_or_twice_fails(self):
        with self.assertRaisesRegex(datasheet.Missing, "no row gm_x8"):
            datasheet.values(self.rows, "gm_x8")
        with self.assertRaisesRegex(datasheet.Missing, "0 values"):
            datasheet.at(self.rows, "gm_x1", "tt iref=1.6u")
        with self.assertRaisesRegex(datasheet.Missing, "2 values"):
            datasheet.at(self.rows, "gm_sigma_x1", "tt iref=2u, sigma of 30 samples")

    def test_garbled_or_absent_fails(self):
        with self.assertRaisesRegex(datasheet.Missing, "not a number"):
            datasheet.read_rows(CASES / "garbled")
        with self.assertRaisesRegex(datasheet.Missing, "No such file"):
            datasheet.read_rows(CASES / "absent")


class Codes(unittest.TestCase):
    def setUp(self):
        self.rows = datasheet.read_rows(CASES / "run")

    def test_values_by_code(self):
        self.assertEqual(datasheet.code_values(self.rows, "range_gm_x1", 3), [2.5, -0.75])
        self.assertEqual(datasheet.code_values(self.rows, "range_gm_x1", 2), [0.5])
        self.assertEqual(datasheet.code_values(self.rows, "gm_x1", 1), [0.25, -1.5, 0.75])
        self.assertEqual(datasheet.code_values(self.rows, "range_sigma_x1", 3, "tt", "2u"), [1.75])

    def test_a_code_or_place_not_run_fails(self):
        with self.assertRaisesRegex(datasheet.Missing, "no range_gm_x1 at code rsel=1"):
            datasheet.code_values(self.rows, "range_gm_x1", 1)
        with self.assertRaisesRegex(datasheet.Missing, "no range_gm_x1"):
            datasheet.code_values(self.rows, "range_gm_x1", 3, "ff_hot", "2u")

    def test_start_times_take_the_code_and_a_1_us_ramp_from_a_rail(self):
        self.assertEqual(datasheet.start_times(CASES / "run", 1), [8.5])
        self.assertEqual(sorted(datasheet.start_times(CASES / "run", 3)), [9, 12.25])
        with self.assertRaisesRegex(datasheet.Missing, "no start-up at code rsel=2"):
            datasheet.start_times(CASES / "run", 2)


    def test_start_from_vdd_under_mismatch_takes_the_worst_sample_of_any_output(self):
        self.assertEqual(datasheet.mismatch_start(self.rows, 1), (0.75, "ff_hot and ss_hot_low, 1.6 uA, 2 samples each"))
        self.assertEqual(datasheet.mismatch_start(self.rows, 3), (2.5, "sf_hot_high, 1.6 uA, 2 samples each"))
        self.assertEqual(datasheet.mismatch_cell(self.rows, 3), "2.5 (sf_hot_high, 1.6 uA, 2 samples each)")
        self.assertEqual(datasheet.mismatch_cell(self.rows, 1), "0.75 (ff_hot and ss_hot_low, 1.6 uA, 2 samples each)")

    def test_words_are_listed_as_in_a_sentence(self):
        self.assertEqual(datasheet.listed(["ff_hot"]), "ff_hot")
        self.assertEqual(datasheet.listed(["ff_hot", "tt"]), "ff_hot and tt")
        self.assertEqual(datasheet.listed(["ff_hot", "tt", "ss_cold"]), "ff_hot, tt and ss_cold")

    def test_start_with_the_latch_held_off_takes_the_worst_of_any_output(self):
        self.assertEqual(datasheet.unclamped_start(self.rows), (0.5, "tt_hot_low and fs_hot_low, 1.6 uA, code 01 and 11"))
        rows = {name: [(where, 0.75 if value == 0.125 else value) for where, value in found] for name, found in self.rows.items()}
        self.assertEqual(datasheet.unclamped_start(rows)[0], 0.75)
        with self.assertRaisesRegex(datasheet.Missing, "no start from VDD with the latch held off"):
            datasheet.unclamped_start({name: found for name, found in self.rows.items() if "unclamped" not in name})

    def test_start_from_vdd_corners_in_the_projects_order(self):
        self.assertEqual(datasheet.mismatch_corners(self.rows, 1), ["ff_hot", "ss_hot_low"])
        self.assertEqual(datasheet.mismatch_corners(self.rows, 3), ["sf_hot_high"])
        with self.assertRaisesRegex(datasheet.Missing, "no start from VDD under mismatch at code rsel=2"):
            datasheet.mismatch_corners(self.rows, 2)

    def test_start_from_vdd_in_both_orders(self):
        places = [f"{corner} iref=1.6u rail=1.0 ramp=1u rsel=1.0 sample {k}" for corner in ("ss_hot_low", "ff_hot") for k in (1, 2)]
        for numbers in ([0.25, 0.5, 0.125, 0.0625], [0.0625, 0.125, 0.5, 0.25]):
            rows = {"start_vdd_mismatch_x2": list(zip(places, numbers))}
            self.assertEqual(datasheet.mismatch_start(rows, 1), (0.5, "ff_hot and ss_hot_low, 1.6 uA, 2 samples each"))

    def test_start_from_vdd_not_run_fails_or_says_so(self):
        with self.assertRaisesRegex(datasheet.Missing, "no start from VDD under mismatch at code rsel=2"):
            datasheet.mismatch_start(self.rows, 2)
        self.assertEqual(datasheet.mismatch_cell(self.rows, 2), "not run")
        with self.assertRaisesRegex(datasheet.Missing, "no start from VDD under mismatch at code rsel=1"):
            datasheet.mismatch_start({}, 1)

    def test_start_from_vdd_with_a_garbled_place_fails(self):
        with self.assertRaises(ValueError):
            datasheet.mismatch_start({"start_vdd_mismatch_x1": [("ff_hot iref=1.6u rsel=one sample 1", 0.5)]}, 1)

    def test_changes_take_the_worst_of_their_runs(self):
        lines = datasheet.folder_figures(CASES / "run", "code_change", lambda found: float(found.get("change", -1)) == 1)
        self.assertEqual(sorted(found["settle_time_us"] for found in lines), [4, 5])
        self.assertEqual(max(found["clamp_v"] for found in lines), 2.5e-4)
        with self.assertRaisesRegex(datasheet.Missing, "no mid_rail run"):
            datasheet.transitions(CASES / "run")


class Tables(unittest.TestCase):
    def test_spread_in_both_orders(self):
        for numbers in ([-1.5, 0.25, 0.75], [0.75, 0.25, -1.5]):
            line = datasheet.spread("gm", numbers, 0.25, "%")
            self.assertEqual(line[1:5], ["\u22121.5", "0.25", "0.75", "%"])

    def test_one_sided(self):
        self.assertEqual(datasheet.spread("pm", [99.7, 120.0], 105.0, "deg", high=False)[1:4], ["99.7", "105", ""])

    def test_signs(self):
        self.assertEqual(datasheet.signed(0.559339), "+0.559")
        self.assertEqual(datasheet.signed(-0.633493), "\u22120.633")
        self.assertEqual(datasheet.signed(0.0004), "0")
        self.assertEqual(datasheet.signed(-0.0004), "0")
        self.assertEqual(datasheet.number(0), "0")
        self.assertEqual(datasheet.number(14262.3), "14262")
        self.assertEqual(datasheet.number(-0.0293), "\u22120.0293")

    def test_printed_figures(self):
        found = datasheet.model(CASES / "run", "tt", "2u")
        self.assertEqual(found, {"term_loop_pct": 0.0307406, "model_x1_pct": -0.015, "diff_x1_pp": 0.00379})
        with self.assertRaisesRegex(datasheet.Missing, "No such file"):
            datasheet.model(CASES / "run", "ff_hot", "2u")

    def test_load_from_the_gm_run(self):
        self.assertEqual(datasheet.load(CASES / "run"),
                         "48 kOhm/N to a separate supply at VDD (0.25 V of drop at tt, 2 uA)")
        with self.assertRaises(KeyError):
            datasheet.load(CASES / "noload")
        with self.assertRaisesRegex(datasheet.Missing, "No such file"):
            datasheet.load(CASES / "absent")


if __name__ == "__main__":
    unittest.main()
