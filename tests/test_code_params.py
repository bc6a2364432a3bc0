import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = (ROOT / "bench" / "fixtures.spice").read_text()
CHANGE = (ROOT / "bench" / "code_change.spice").read_text()

# an ideal 20 kOhm in place of the kit's R_ref, so the meter's reading has a known answer, and
# open stand-ins for the kit's devices, whose models the tests do without; the pins' drivers
# are read at their inputs
METER = """
.subckt rref P N B
r1 P N 20k
.ends rref
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1g
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1g
.ends
.param iref=2u
vdd VDD 0 1.8
vcm VCM 0 1.4
xm VCM RT RB 0 rref_meter
xcode RSEL1 RSEL0 VDD 0 code_pins
vload LOAD 0 {rsel_load}
"""


def ngspice(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out)}


def fixture(rsel):
    """R meter reading, code pins and load scale of the fixture at one code."""
    control = """.control
op
let r_kohm = 1e-3 * (v(RT) - v(RB)) / i(v.xm.vi)
let pin1 = v(VDD) - v(xcode.D1)
let pin0 = v(VDD) - v(xcode.D0)
let load = v(LOAD)
print r_kohm pin1 pin0 load
.endc
.end
"""
    return ngspice(f"* fixture codes\n{FIXTURES}\n{METER}\n.param rsel={rsel}\n{control}")


def change(number, moved):
    """The code change deck's old and new code bits and its gm scale for one change."""
    params = "\n".join(line for line in CHANGE.splitlines() if re.match(r"\.param (change|from|to|moved|bit|u_to)", line))
    deck = f"""* code change parameters
{FIXTURES}
{params}
.param rsel={{max(1, min(from, to))}}
.param change={number}
.param moved={moved}
vb1o B1O 0 {{bit1_old}}
vb0o B0O 0 {{bit0_old}}
vb1n B1N 0 {{bit1_new}}
vb0n B0N 0 {{bit0_new}}
vur UR 0 {{u_to / rsel_u}}
r1 B1O 0 1
.control
op
let old1 = v(B1O)
let old0 = v(B0O)
let new1 = v(B1N)
let new0 = v(B0N)
let u_ratio = v(UR)
print old1 old0 new1 new0 u_ratio
.endc
.end
"""
    return ngspice(deck)


class FixtureCodes(unittest.TestCase):
    def test_meter_reads_the_codes_r(self):
        for rsel, kohm in ((0, 10), (1, 20), (2, 40), (3, 80)):
            with self.subTest(rsel=rsel):
                self.assertAlmostEqual(fixture(rsel)["r_kohm"], kohm, places=6)

    def test_pins_follow_the_code(self):
        for rsel, (one, zero) in ((0, (0, 0)), (1, (0, 1.8)), (2, (1.8, 0)), (3, (1.8, 1.8))):
            with self.subTest(rsel=rsel):
                found = fixture(rsel)
                self.assertAlmostEqual(found["pin1"], one, places=9)
                self.assertAlmostEqual(found["pin0"], zero, places=9)

    def test_loads_grow_as_the_unit_current_falls(self):
        loads = [fixture(rsel)["load"] for rsel in (1, 2, 3)]
        self.assertEqual(loads, sorted(loads))
        self.assertEqual(loads[0], 1)

    def test_a_code_out_of_range_gives_a_negative_r(self):
        for rsel in (4, -1, 1.5):
            with self.subTest(rsel=rsel):
                self.assertLess(fixture(rsel)["r_kohm"], 0)


class ChangeCodes(unittest.TestCase):
    def test_each_change_starts_and_ends_at_its_codes(self):
        # change 0: 01 to 00, 1: 00 to 11, 2: 11 to 01
        for number, old, new in ((0, (0, 1), (0, 0)), (1, (0, 0), (1, 1)), (2, (1, 1), (0, 1))):
            with self.subTest(change=number):
                moving = change(number, 1)
                self.assertEqual((moving["old1"], moving["old0"]), old)
                self.assertEqual((moving["new1"], moving["new0"]), new)

    def test_the_reference_holds_the_new_code(self):
        for number in (0, 1, 2):
            with self.subTest(change=number):
                found = change(number, 0)
                self.assertEqual((found["old1"], found["old0"]), (found["new1"], found["new0"]))

    def test_gm_scales_to_the_new_codes_r(self):
        # loads and meter follow the code with the larger unit current; gm is judged at the new code
        self.assertEqual(change(0, 1)["u_ratio"], 0.5)
        self.assertEqual(change(1, 1)["u_ratio"], 4)
        self.assertEqual(change(2, 1)["u_ratio"], 1)


if __name__ == "__main__":
    unittest.main()
