import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import plots  # noqa: E402


class Figures(unittest.TestCase):
    def setUp(self):
        self.records = plots.RECORDS
        plots.RECORDS = ROOT / "tests" / "cases" / "plots"

    def tearDown(self):
        plots.RECORDS = self.records

    def test_each_run_by_corner_and_iref(self):
        self.assertEqual(plots.figures("gm", "extracted", "err_x1_pct"), {("tt", 1.6): -0.2, ("ss_cold", 2.4): 1.04})

    def test_missing_figure_or_folder_fails(self):
        with self.assertRaisesRegex(plots.Missing, "printed no err_x1_pct"):
            plots.figures("gm", "schematic", "err_x1_pct")
        with self.assertRaisesRegex(plots.Missing, "make records"):
            plots.figures("loop", "extracted", "pm_deg")


if __name__ == "__main__":
    unittest.main()
