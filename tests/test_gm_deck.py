import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "bench" / "gm.spice").read_text()


def grouping():
    """The gm bench's lines that gather each group's headroom and take its least value."""
    start = DECK.index("let h_pair = vector(")
    end = DECK.index("\n", DECK.index("print headroom_pair"))
    return DECK[start:end]


def run(values):
    """Run the grouping lines in ngspice on given member values; return the printed minima."""
    lets = "\n".join(f"let {name} = {value}" for name, value in values.items())
    deck = f"* headroom grouping\n.control\n{lets}\n{grouping()}\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "grouping.sp"
        path.write_text(deck)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    found = dict(re.findall(r"(?m)^(headroom_\w+) = (\S+)", out))
    return {name: float(value) for name, value in found.items()}


def members():
    """Each group's members, read from the deck's index assignments."""
    groups = {}
    for group, member in re.findall(r"(?m)^let (h_\w+)\[\d+\] = (\w+)$", grouping()):
        groups.setdefault(group, []).append(member)
    return groups


class Grouping(unittest.TestCase):
    def test_every_group_has_members(self):
        groups = members()
        self.assertEqual(len(groups), 9)
        self.assertTrue(all(len(names) >= 2 for names in groups.values()))

    def test_negative_member_is_the_least_in_either_place(self):
        groups = members()
        for place in (0, -1):
            values = {}
            for names in groups.values():
                for name in names:
                    values[name] = 0.13
                values[names[place]] = -0.011
            minima = run(values)
            self.assertEqual(len(minima), 9)
            for value in minima.values():
                self.assertAlmostEqual(value, -0.011, places=6)

    def test_unequal_values_in_both_orders(self):
        groups = members()
        for first, second in ((0.05, 0.2), (0.2, 0.05)):
            values = {}
            for names in groups.values():
                values.update({name: 0.3 for name in names})
                values[names[0]] = first
                values[names[1]] = second
            for value in run(values).values():
                self.assertAlmostEqual(value, 0.05, places=6)

    def test_missing_member_fails_its_group(self):
        groups = members()
        values = {name: 0.1 for names in groups.values() for name in names}
        del values[groups["h_cascodes"][1]]
        minima = run(values)
        self.assertEqual(minima["headroom_cascodes"], -1)
        self.assertAlmostEqual(minima["headroom_pair"], 0.1, places=6)


if __name__ == "__main__":
    unittest.main()
