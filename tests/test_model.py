import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import cgm_model  # noqa: E402
import model as bench  # noqa: E402
import numpy as np  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


class Terms(unittest.TestCase):
    def test_loop(self):
        self.assertAlmostEqual(cgm_model.loop_error(1.2e-9, 1e-9, 0, 0, 2e-6), 1e-4, delta=1e-12)
        self.assertAlmostEqual(cgm_model.loop_error(1e-9, 1.2e-9, 0, 0, 2e-6), -1e-4, delta=1e-12)
        # the pair taking 0.1 nA more at the working drains counts against the summer
        self.assertAlmostEqual(cgm_model.loop_error(1.2e-9, 1e-9, 2.0001e-6, 2e-6, 2e-6), 0.5e-4, delta=1e-12)

    def test_summer_error_and_conductance(self):
        self.assertAlmostEqual(cgm_model.summer_error(0.05e-6, 2e-6, 1.98e-6), 0.07e-6, delta=1e-15)
        self.assertAlmostEqual(cgm_model.output_conductance(1e-9, 0.9e-9, 2e-6, 2e-6, 10e-3), 1e-8, delta=1e-18)
        self.assertAlmostEqual(cgm_model.output_conductance(1e-9, 0.9e-9, 2e-6, 2.00001e-6, 10e-3), 1.1e-8, delta=1e-18)

    def test_balance(self):
        # the pair gives 2.1 uA; the summer wants 2 uA plus the 0.05 uA it puts out at 2 uA
        self.assertAlmostEqual(cgm_model.balance(2.1e-6, 2e-6, 0.05e-6), 0.05e-6, delta=1e-15)
        self.assertAlmostEqual(cgm_model.balance(2e-6, 2e-6, 0.05e-6), -0.05e-6, delta=1e-15)

    def test_offset(self):
        self.assertAlmostEqual(cgm_model.offset_sigma(256, 0.04), 7.41578e-3, delta=1e-7)

    def test_iref(self):
        self.assertAlmostEqual(cgm_model.iref_error(2.06e-6, 2e-6), 0.03, delta=1e-12)
        self.assertAlmostEqual(cgm_model.iref_error(2e-6, 2.06e-6), -0.0291262, delta=1e-7)

    def test_stack(self):
        self.assertAlmostEqual(cgm_model.stack_gm(10e-6, 1e-6, 12e-6, 2e-6, 0.1e-6), 10.13245e-6, delta=1e-11)
        self.assertEqual(cgm_model.stack_gm(10e-6, 0, 12e-6, 2e-6, 0.1e-6), 10e-6)

    def test_current_sigma(self):
        self.assertAlmostEqual(cgm_model.current_sigma(10, 196), 3.39007e-3, delta=1e-8)

    def test_degenerated(self):
        self.assertAlmostEqual(cgm_model.degenerated_sigma(20e-6, 2e-6, 0, 256, 0.01), 9.6254e-3, delta=1e-7)
        self.assertAlmostEqual(cgm_model.degenerated_sigma(20e-6, 2e-6, 4 / 20e-6, 256, 0.01), 0.011476, delta=1e-6)

    def test_poly_head(self):
        self.assertAlmostEqual(cgm_model.poly_head(1.41), 220.87, delta=0.01)

    def test_poly(self):
        self.assertAlmostEqual(cgm_model.poly_sigma(4, 1.41, 21, 200, 4800), 2.10427e-3, delta=2e-8)

    def test_summer_signs(self):
        self.assertAlmostEqual(cgm_model.folding_error(2.02e-6, 2e-6, 2e-6), 0.01, delta=1e-12)
        self.assertAlmostEqual(cgm_model.mirror_error(2e-6, 2.02e-6, 2e-6), -0.01, delta=1e-12)
        self.assertAlmostEqual(cgm_model.clamp_error(0.4e-6, 0.38e-6, 0, 2e-6), -0.01, delta=1e-12)
        self.assertAlmostEqual(cgm_model.clamp_error(0.4e-6, 0.4e-6, 0.02e-6, 2e-6), -0.01, delta=1e-12)

    def test_pair_and_copy(self):
        self.assertAlmostEqual(cgm_model.curvature_error(1.02, 1.0), 0.02, delta=1e-12)
        self.assertAlmostEqual(cgm_model.copy_error(1.01, 1.0), 0.01, delta=1e-12)
        self.assertAlmostEqual(cgm_model.load_error(0.99, 1.0), -0.01, delta=1e-12)
        self.assertAlmostEqual(cgm_model.bank_error(1.01, 1.0), 0.01, delta=1e-12)
        self.assertAlmostEqual(cgm_model.bank_error(1.0, 1.01), -0.00990099, delta=1e-8)
        self.assertAlmostEqual(cgm_model.rref_error(1.01, 1.0), 0.01, delta=1e-12)

    def test_total(self):
        error, sigma = cgm_model.total({"a": (0.01, 0.003), "b": (-0.004, 0.004)})
        self.assertAlmostEqual(error, 0.006, delta=1e-12)
        self.assertAlmostEqual(sigma, 0.005, delta=1e-12)

    def test_budget_sums_the_terms(self):
        p = {"i_fb": 2e-6, "i_r": 2e-6, "e_working": 1e-9, "e_balanced": 1e-9, "d_working": 2e-6, "d_balanced": 2e-6, "pair_area": 256, "vd": 0.04,
             "sink_gm_id": 10, "sink_area": 196, "i_sa": 8e-6, "i_sb": 8e-6, "unit_gm": 40e-6, "unit_i": 4e-6,
             "unit_r": 50e3, "unit_area": 256, "unit_r_sigma": 0.001, "i_min": 2e-6, "i_mout": 2e-6,
             "mirror_gm_id": 10, "mirror_area": 196, "sense_a": 0.4e-6, "sense_b": 0.4e-6, "pull_down": 0.0,
             "sense_gm_id": 20, "sense_area": 10, "sense_i": 0.2e-6, "g_small": 1e-4, "g_large": 1e-4,
             "gm_short": 1e-4, "gm_tail": 1e-4, "gm_out": 1e-4, "gm_slope": 0.6,
             "bank_gm_id": 16, "bank_area": 98, "r_meter": 2e4, "r_core": 2e4, "rref_sigma": 0.002}
        self.assertEqual(cgm_model.total(cgm_model.budget(p))[0], 0)
        p |= {"i_fb": 2.06e-6, "r_meter": 2.02e4}
        terms = cgm_model.budget(p)
        self.assertAlmostEqual(cgm_model.total(terms)[0], 0.04, delta=1e-12)
        self.assertEqual(set(terms), set(cgm_model.TERMS))

    def test_noise(self):
        power = {"x1": 1.0, "x2": 2.0, "x3": 4.0}
        self.assertEqual(cgm_model.noise_by_source(power, lambda d: "g1" if d in ("x1", "x3") else "g2"), {"g1": 5.0, "g2": 2.0})
        self.assertEqual(cgm_model.noise_by_source(power, lambda d: "g1" if d == "x2" else "g2"), {"g1": 2.0, "g2": 5.0})
        self.assertAlmostEqual(cgm_model.gm_noise(1e-9, 1e-5, 0.5), 5e-5, delta=1e-15)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.core = bench.read_subckt((CASES / "core_small.spice").read_text(), "cgm_core")

    def test_read(self):
        self.assertEqual([device[0] for device in self.core], [f"x{k}" for k in range(11)])
        name, nets, model, params = self.core[3]
        self.assertEqual((nets, model, params["w"], params["l"]), (["nr2", "iref", "nr1", "vss"], "nfet_01v8", 7, 14))

    def test_groups(self):
        found = [bench.group_of(device) for device in self.core]
        self.assertEqual(found, ["pair_a", "pair_b", None, "sink_r_top", "sink_r_bottom", "source_a",
                                 "source_segment", None, "rref_segment", "cascode_b", "pull_down"])
        self.assertEqual(bench.other_end(self.core[0], "fa"), "tail")
        self.assertEqual(bench.other_end(self.core[5], "fa"), "net_1")

    def test_segments_told_apart_by_their_body(self):
        short = ("x9", ["vdd", "net_2", "vdd"], "res_high_po_1p41", {"l": 20.0})
        rref = ("x10", ["net_3", "gb", "vss"], "res_high_po_1p41", {"l": 21.0})
        self.assertEqual([bench.group_of(short), bench.group_of(rref)], ["source_segment", "rref_segment"])
        with self.assertRaises(bench.Failed):
            bench.group_of(("x11", ["net_3", "gb", "net_4"], "res_high_po_1p41", {"l": 21.0}))

    def test_rref_instance_is_opened(self):
        core = bench.read_subckt((CASES / "core_schematic.spice").read_text(), "cgm_core")
        self.assertEqual([(name, nets) for name, nets, _, _ in core],
                         [("xpa1", ["fa", "vcm", "tail", "vss"]), ("xrref.xr1", ["vcm", "xrref.n1", "vss"]),
                          ("xrref.xr2", ["xrref.n1", "gb", "vss"])])
        self.assertEqual([bench.group_of(device) for device in core], ["pair_a", "rref_segment", "rref_segment"])
        self.assertEqual(bench.source_of("xdut.xsplit.xcore.xrref.xr2", {device[0]: device for device in core}), "rref")
        self.assertEqual(bench.source_of("xdut.xsplit.xbank.xo1.xq1.xm1", {}), "bank")
        with self.assertRaisesRegex(bench.Failed, "no noise source"):
            bench.source_of("xother.x1", {})

    def test_poly_width(self):
        self.assertEqual(bench.poly_width(self.core[6]), 1.41)
        with self.assertRaisesRegex(bench.Failed, "no width"):
            bench.poly_width(("x1", ["a", "b", "vss"], "res_high_po", {"l": 1}))

    def test_bank_area(self):
        self.assertEqual(bench.bank_area(CASES / "bank.spice"), 4 * 7 * 3.5)
        with self.assertRaisesRegex(bench.Failed, "no subcircuit bank_quarter"):
            bench.bank_area(CASES / "core_small.spice")

    def test_incomplete_core_fails(self):
        with self.assertRaisesRegex(bench.Failed, "sink_f_bottom"):
            bench.groups(self.core)

    def test_garbled_fails(self):
        with self.assertRaisesRegex(bench.Failed, "no number"):
            bench.read_subckt((CASES / "core_garbled.spice").read_text(), "cgm_core")
        with self.assertRaisesRegex(bench.Failed, "no subcircuit"):
            bench.read_subckt((CASES / "core_small.spice").read_text(), "cgm_bias")


class Blocks(unittest.TestCase):
    RESISTORS = [("r1", ["vdd", "n1", "vdd"], "res_high_po_1p41", {"l": 20.0}),
                 ("r2", ["n1", "ps", "vdd"], "res_high_po_1p41", {"l": 20.0}),
                 ("r3", ["vdd", "n2", "vdd"], "res_high_po_1p41", {"l": 20.0}),
                 ("r4", ["n2", "pa", "vdd"], "res_high_po_1p41", {"l": 20.0})]

    def test_chain_stops_at_vdd(self):
        self.assertEqual([name for name, *_ in bench.chain("ps", self.RESISTORS)], ["r2", "r1"])
        self.assertEqual([name for name, *_ in bench.chain("pa", self.RESISTORS)], ["r4", "r3"])

    def test_subckt(self):
        device = ("xrref.xr1", ["vcm", "xrref.n1", "vss"], "res_high_po_1p41", {"l": 21.0})
        text = bench.subckt("part", ("vcm", "vss"), [device])
        self.assertEqual(text.split("\n"), [".subckt part vcm vss",
                                              "xrref_xr1 vcm xrref.n1 vss sky130_fd_pr__res_high_po_1p41 l=21",
                                              ".ends part"])
        with self.assertRaisesRegex(bench.Failed, "does not reach gb"):
            bench.subckt("part", ("vcm", "gb"), [device])
        with self.assertRaisesRegex(bench.Failed, "touches vcm"):
            bench.subckt("part", ("vss",), [device], foreign=("vcm", "tail"))

    def test_range_fingers_in_no_block(self):
        fingers = [("x20", ["da2", "vc2", "tail", "vss"], "nfet_01v8", {"w": 8.0, "l": 16.0}),
                   ("x21", ["tail", "gb3", "db3", "vss"], "nfet_01v8", {"w": 8.0, "l": 16.0})]
        self.assertEqual([bench.group_of(device) for device in fingers], ["range_fingers", "range_fingers"])
        self.assertEqual(bench.source_of("xdut.xsplit.xcore.x21", {"x21": fingers[1]}), "range")
        text = (ROOT / "cells" / "cgm_core.spice").read_text() + (ROOT / "cells" / "rref.spice").read_text()
        cells, g = bench.blocks(bench.read_subckt(text, "cgm_core"))
        self.assertEqual(len(g["range_fingers"]), 12)
        self.assertNotIn("xp2a1", cells)

    def test_incomplete_core_has_no_blocks(self):
        core = bench.read_subckt((CASES / "core_small.spice").read_text(), "cgm_core")
        with self.assertRaisesRegex(bench.Failed, "the core lacks"):
            bench.blocks(core)


class Sweep(unittest.TestCase):
    COLUMNS = ("i_tail", "i_out1", "v_vcm")

    def setUp(self):
        self.sweep = bench.read_sweep(CASES / "sweep.txt", self.COLUMNS)

    def test_read(self):
        self.assertEqual(list(self.sweep["v_vcm"]), [1.1, 1.2, 1.3])
        with self.assertRaisesRegex(bench.Failed, "where i_tail i_out1 vd were expected"):
            bench.read_sweep(CASES / "sweep.txt", ("i_tail", "i_out1", "vd"))
        with self.assertRaisesRegex(bench.Failed, "3 fields where 4"):
            bench.read_sweep(CASES / "sweep_short_row.txt", self.COLUMNS)
        with self.assertRaisesRegex(bench.Failed, "No such file"):
            bench.read_sweep(CASES / "absent.txt", self.COLUMNS)

    def bank(self, currents):
        sweep = {"v-sweep": np.linspace(0.5, 0.5 + 0.01 * (len(currents) - 1), len(currents)),
                 "i_tail": np.array(currents), "v_vcm": np.linspace(1.0, 2.0, len(currents))}
        sweep["i_out1"] = 1.01 * sweep["i_tail"]
        sweep["i_slave"] = 0.25 * sweep["i_tail"]
        return bench.Bank(sweep)

    def test_bank_reads_between_points(self):
        bank = self.bank([1e-6 * k for k in range(1, 13)])
        # read on the logarithm of the tail current
        self.assertAlmostEqual(bank("v_vcm", 1.5e-6), 1.0 + math.log(1.5) / math.log(2) / 11, delta=1e-12)
        self.assertAlmostEqual(bank("i_out1", 2.5e-6), 2.525e-6, delta=1e-18)
        self.assertAlmostEqual(bank("v_vg0", 3.5e-6), 0.52 + 0.01 * math.log(3.5 / 3) / math.log(4 / 3), delta=1e-12)
        self.assertAlmostEqual(bank("di_dv", 5e-6), 1e-4, delta=1e-12)
        with self.assertRaisesRegex(bench.Failed, "outside the bank's sweep"):
            bank("v_vcm", 13e-6)

    def test_bank_stops_where_the_tail_falls(self):
        bank = self.bank([1e-6 * k for k in range(1, 13)] + [11e-6, 10e-6])
        self.assertEqual(bank.high, 12e-6)
        with self.assertRaisesRegex(bench.Failed, "fewer than ten"):
            self.bank([1e-6, 2e-6, 3e-6, 2e-6] + [1e-6] * 10)
        with self.assertRaisesRegex(bench.Failed, "does not rise"):
            self.bank([2e-6, 1e-6] + [1e-6 * k for k in range(2, 14)])


class Balance(unittest.TestCase):
    """A pair whose iA - iB goes as the square root of its tail current, against a summer that
    wants 2 uA: the balance is at (2 uA / k)^2."""

    K = 2e-6 / math.sqrt(10e-6)

    class Bank:
        low, high = 1e-7, 1e-3

    def blocks_run(self, currents, name):
        self.runs.append(name)
        return [{"i_tail": i, "d": self.K * math.sqrt(i), "d_in": 2e-6,
                 "residual": cgm_model.balance(self.K * math.sqrt(i), 2e-6, self.offset)} for i in currents]

    def test_solves(self):
        self.runs, self.offset = [], 0.0
        point = bench.solve(self.blocks_run, self.Bank, 1.6e-6)
        self.assertAlmostEqual(point["i_tail"], 10e-6, delta=1e-11)
        # the slope comes from the first Newton step, a few percent from the balance
        self.assertAlmostEqual(point["dd_di"], self.K / 2 / math.sqrt(10e-6), delta=0.01 * self.K / math.sqrt(10e-6))
        self.assertLess(len(self.runs), 6)
        self.runs, self.offset = [], 0.2e-6
        self.assertAlmostEqual(bench.solve(self.blocks_run, self.Bank, 1.6e-6)["i_tail"], 10e-6 * 1.1 ** 2, delta=5e-11)

    def test_unbracketed_fails(self):
        self.runs, self.offset = [], 10e-6
        with self.assertRaisesRegex(bench.Failed, "not bracketed"):
            bench.solve(self.blocks_run, self.Bank, 1.6e-6)


class Printed(unittest.TestCase):
    def setUp(self):
        self.values = bench.read_values((CASES / "printed.txt").read_text())

    def test_values(self):
        self.assertEqual(self.values["r_meter"], 2.0457349185e4)
        self.assertEqual(self.values["i_tail"], 1.0414753912e-05)

    def test_steps(self):
        values = bench.read_values("d_0 = 1e-6\nd_1 = 2e-6\ni_sum_v_1 = 3e-9\nd_12 = 5\n")
        points = bench.steps(values, [{"i_tail": 1e-5}, {"i_tail": 2e-5}])
        self.assertEqual((points[0]["d"], points[1]["d"], points[1]["i_sum_v"]), (1e-6, 2e-6, 3e-9))
        self.assertEqual(points[1]["i_tail"], 2e-5)
        with self.assertRaisesRegex(bench.Failed, "printed no i_sum_v"):
            points[0]["i_sum_v"]

    def test_missing_and_nan_fail(self):
        with self.assertRaisesRegex(bench.Failed, "printed no v_fa"):
            self.values["v_fa"]
        with self.assertRaisesRegex(bench.Failed, "not finite"):
            self.values["g_small"]
        self.assertTrue(math.isnan(dict.get(self.values, "g_small")))


if __name__ == "__main__":
    unittest.main()
