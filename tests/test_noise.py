"""Checks of bench/noise.py against spectra with known integrals, spot values and device groups."""

import contextlib
import io
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
sys.path.insert(0, str(ROOT / "bench"))

import noise  # noqa: E402

# white.txt: 2 pA/sqrt(Hz) from 100 Hz to 100 MHz
WHITE = 2e-12
# one_over_f.txt and coarse.txt: PSD of 1e-20 A^2 / f
FLICKER = 1e-20

# devices.txt: three flat device densities, in A/sqrt(Hz)
PAIR = "m.xdut.xsplit.xcore.x23.msky130_fd_pr__nfet_01v8"
SEGMENT = "r.xdut.xsplit.xcore.x15.x0.rbody"
BANK = "m.xdut.xsplit.xbank.xo1.xq1.xm1.msky130_fd_pr__nfet_01v8"
DENSITY = {PAIR: 3e-12, SEGMENT: 4e-12, BANK: 1.2e-12}


class Integral(unittest.TestCase):
    def test_white_band(self):
        frequency, density = noise.read_spectrum(CASES / "white.txt")
        expected = WHITE * math.sqrt(1e7 - 1e3)
        self.assertAlmostEqual(noise.integrated(frequency, density) / expected, 1, places=9)

    def test_white_band_between_points(self):
        frequency, density = noise.read_spectrum(CASES / "white.txt")
        expected = WHITE * math.sqrt(7.3e6 - 1.5e3)
        self.assertAlmostEqual(noise.integrated(frequency, density, 1.5e3, 7.3e6) / expected, 1, places=9)

    def test_flicker_band(self):
        frequency, density = noise.read_spectrum(CASES / "one_over_f.txt")
        expected = math.sqrt(FLICKER * math.log(1e7 / 1e3))
        self.assertAlmostEqual(noise.integrated(frequency, density) / expected, 1, delta=1e-4)

    def test_band_power_is_in_amperes_squared(self):
        frequency, density = noise.read_spectrum(CASES / "white.txt")
        self.assertAlmostEqual(noise.band_power(frequency, density, 1e3, 2e3) / (WHITE ** 2 * 1e3), 1, places=9)

    def test_band_outside_the_sweep_fails(self):
        frequency, density = noise.read_spectrum(CASES / "white.txt")
        with self.assertRaises(noise.NoiseError):
            noise.integrated(frequency, density, 10, 1e7)
        with self.assertRaises(noise.NoiseError):
            noise.integrated(frequency, density, 1e7, 1e3)


class Spot(unittest.TestCase):
    def test_between_decades_on_log_scales(self):
        frequency, density = noise.read_spectrum(CASES / "coarse.txt")
        for at in (3162.0, 2e5, 4.5e7):
            self.assertAlmostEqual(noise.spot(frequency, density, at) / math.sqrt(FLICKER / at), 1, places=9)

    def test_on_a_point(self):
        frequency, density = noise.read_spectrum(CASES / "coarse.txt")
        self.assertEqual(noise.spot(frequency, density, 1e3), density[1])
        self.assertEqual(noise.spot(frequency, density, 1e8), density[-1])

    def test_outside_the_sweep_fails(self):
        frequency, density = noise.read_spectrum(CASES / "coarse.txt")
        with self.assertRaises(noise.NoiseError):
            noise.spot(frequency, density, 50)


class Devices(unittest.TestCase):
    def test_devices_without_their_generators(self):
        frequency, devices = noise.read_devices(CASES / "devices.txt")
        self.assertEqual(set(devices), set(DENSITY))
        band = math.sqrt(1e7 - 1e3)
        for name, value in noise.device_noise(frequency, devices).items():
            self.assertAlmostEqual(value / (DENSITY[name] * band), 1, places=9)

    def test_two_groups_in_both_orders(self):
        frequency, devices = noise.read_devices(CASES / "devices.txt")
        band = math.sqrt(1e7 - 1e3)

        groups = noise.group_noise(frequency, devices, {PAIR: "pair", SEGMENT: "rest", BANK: "rest"})
        self.assertAlmostEqual(groups["pair"] / (3e-12 * band), 1, places=9)
        self.assertAlmostEqual(groups["rest"] / (math.sqrt(16 + 1.44) * 1e-12 * band), 1, places=9)

        groups = noise.group_noise(frequency, devices, {PAIR: "rest", SEGMENT: "pair", BANK: "rest"})
        self.assertAlmostEqual(groups["pair"] / (4e-12 * band), 1, places=9)
        self.assertAlmostEqual(groups["rest"] / (math.sqrt(9 + 1.44) * 1e-12 * band), 1, places=9)

    def test_column_order_does_not_matter(self):
        mapping = {PAIR: "pair", SEGMENT: "rest", BANK: "rest"}
        frequency, devices = noise.read_devices(CASES / "devices.txt")
        forward = noise.group_noise(frequency, devices, mapping)
        frequency, devices = noise.read_devices(CASES / "devices_reversed.txt")
        backward = noise.group_noise(frequency, devices, mapping)
        self.assertEqual(forward.keys(), backward.keys())
        for group in forward:
            self.assertAlmostEqual(forward[group] / backward[group], 1, places=12)

    def test_device_without_group_fails(self):
        frequency, devices = noise.read_devices(CASES / "devices.txt")
        with self.assertRaises(noise.NoiseError):
            noise.group_noise(frequency, devices, {PAIR: "pair", SEGMENT: "rest"})

    def test_devices_must_add_up_to_the_total(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_devices(CASES / "devices_bad_total.txt")

    def test_file_without_devices_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_devices(CASES / "devices_no_parts.txt")

    def test_instance_names(self):
        self.assertEqual(noise.instance(PAIR), "xdut.xsplit.xcore.x23")
        self.assertEqual(noise.instance(SEGMENT), "xdut.xsplit.xcore.x15")
        self.assertEqual(noise.instance("r.xdut.xsplit.xcore.x15.x0.rhead"), "xdut.xsplit.xcore.x15")
        self.assertEqual(noise.instance("m.xref.xp1.msky130_fd_pr__pfet_01v8"), "xref.xp1")
        with self.assertRaises(noise.NoiseError):
            noise.instance("onoise_spectrum")

    def test_largest_in_both_orders(self):
        self.assertEqual(noise.largest({"a": 1.0, "b": 3.0, "c": 2.0}, 2), [("b", 3.0), ("c", 2.0)])
        self.assertEqual(noise.largest({"c": 2.0, "b": 3.0, "a": 1.0}, 2), [("b", 3.0), ("c", 2.0)])


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_spectrum(CASES / "no_such_file.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_spectrum(CASES / "garbled.txt")

    def test_short_line_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_spectrum(CASES / "short_line.txt")

    def test_file_without_total_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_spectrum(CASES / "no_total.txt")


class CommandLine(unittest.TestCase):
    def run_main(self, folder):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = noise.main(["noise.py", str(folder)])
        return code, stdout.getvalue(), stderr.getvalue()

    def test_figures_of_a_run(self):
        code, out, _ = self.run_main(CASES / "run")
        self.assertEqual(code, 0)
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["noise_x1_rms"]) / (WHITE * math.sqrt(1e7 - 1e3)), 1, places=5)
        self.assertAlmostEqual(float(figures["noise_x8_1k"]) / math.sqrt(FLICKER / 1e3), 1, places=5)
        self.assertIn("x1 top 1: xdut.xsplit.xcore.x15 ", out)
        self.assertIn("x8 top 3: xdut.xsplit.xbank.xo1.xq1.xm1 ", out)

    def test_missing_run_fails(self):
        code, out, err = self.run_main(CASES / "no_such_run")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("noise.py:", err)


if __name__ == "__main__":
    unittest.main()
