import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import plots  # noqa: E402


# two gm runs with the figure, one without, laid out as signoff sim leaves them
RUNS = {"gm_extracted/spec/gm/tt_iref_1.6u": "err_x1_pct = -0.2\nerr_x8_pct = -0.3\n",
        "gm_extracted/spec/gm/ss_cold_iref_2.4u": "err_x8_pct = 1.1\nerr_x1_pct = 1.04\n",
        "gm_schematic/spec/gm/tt_iref_2u": "err_x8_pct = 0.1\n"}


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        for place, text in RUNS.items():
            Path(self.folder.name, place).mkdir(parents=True)
            Path(self.folder.name, place, "run.log").write_text(text)
        self.records = plots.RECORDS
        plots.RECORDS = Path(self.folder.name)

    def tearDown(self):
        plots.RECORDS = self.records
        self.folder.cleanup()

    def test_each_run_by_corner_and_iref(self):
        self.assertEqual(plots.figures("gm", "extracted", "err_x1_pct"), {("tt", 1.6): -0.2, ("ss_cold", 2.4): 1.04})

    def test_missing_figure_or_folder_fails(self):
        with self.assertRaisesRegex(plots.Missing, "printed no err_x1_pct"):
            plots.figures("gm", "schematic", "err_x1_pct")
        with self.assertRaisesRegex(plots.Missing, "make records"):
            plots.figures("loop", "extracted", "pm_deg")


if __name__ == "__main__":
    unittest.main()
