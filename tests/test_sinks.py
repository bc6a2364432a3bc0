import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import sinks  # noqa: E402
from model import Failed, read_subckt  # noqa: E402

SCHEMATIC = (ROOT / "cells" / "cgm_core.spice").read_text() + (ROOT / "cells" / "rref.spice").read_text()
FB = "@m.xdut.xsplit.xcore.xf1.msky130_fd_pr__nfet_01v8[id]"
RREF = "@m.xdut.xsplit.xcore.xr1.msky130_fd_pr__nfet_01v8[id]"


def core(text):
    return read_subckt(text, "cgm_core")


class Deck(unittest.TestCase):
    def test_reads_each_sink_on_its_own_cascode(self):
        text = sinks.deck("header.spice", "netlist.spice", core(SCHEMATIC))
        self.assertIn(f"let fb_ua = 1e6 * abs({FB})", text)
        self.assertIn(f"let rref_ua = 1e6 * abs({RREF})", text)
        self.assertIn("let sink_ratio = fb_ua / rref_ua", text)

    def test_neighbours_are_the_real_cells(self):
        text = sinks.deck("header.spice", "netlist.spice", core(SCHEMATIC))
        for cell in ("casc_bias", "cm_bias", "out_bank", "cgm_bias"):
            self.assertIn(f'.include "{ROOT}/cells/{cell}.spice"', text)
        self.assertNotRegex(text, r"(?m)^v\w+ (VBNC|VBPC|VBP|TAIL|SLV|CMS|VG0) ")

    def test_swapped_names_swap_the_sinks(self):
        swapped = re.sub(r"(?m)^x([rf])1 ", lambda found: "xf1 " if found[1] == "r" else "xr1 ", SCHEMATIC)
        text = sinks.deck("header.spice", "netlist.spice", core(swapped))
        self.assertIn(f"let fb_ua = 1e6 * abs({RREF})", text)
        self.assertIn(f"let rref_ua = 1e6 * abs({FB})", text)

    def test_missing_sink_fails(self):
        with self.assertRaises(Failed):
            sinks.deck("header.spice", "netlist.spice", core(re.sub(r"(?m)^xf1 .*$", "", SCHEMATIC)))

    def test_split_sink_fails(self):
        doubled = re.sub(r"(?m)^(xf1 .*)$", r"\1\nxf1b FB VBNC nf1 VSS sky130_fd_pr__nfet_01v8 w=3 l=1", SCHEMATIC)
        with self.assertRaises(Failed):
            sinks.deck("header.spice", "netlist.spice", core(doubled))


if __name__ == "__main__":
    unittest.main()
