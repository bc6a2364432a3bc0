"""Checks of bench/measure.py against loops, start-ups, ripple and step checks with known answers."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

FIGURE = re.compile(r"^[a-z_0-9]+ = [-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")
FREQUENCY = np.logspace(0, 10, 501)


def run_measure(*arguments):
    """Run the command line in this process, which is much quicker than a new Python each time."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = measure.main(["measure.py", *map(str, arguments)])
    return subprocess.CompletedProcess(arguments, returncode, stdout.getvalue(), stderr.getvalue())


def run_script(*arguments):
    # One BLAS thread, as numpy otherwise spins up a thread a core at import
    return subprocess.run([sys.executable, "bench/measure.py", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))


def figures_of(done):
    lines = done.stdout.splitlines()
    for line in lines:
        assert FIGURE.match(line), f"not a figure line: {line!r}"
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + " \n")


def write_probe_runs(folder, frequency, gain, y_driver, y_load, y_reverse):
    """Write the two wrdata files that the probe would give around a loop of gain T.

    The rest of the circuit, seen from the probe, is an admittance matrix with the
    driver side first. We pick y11, y22 and y21 and set y12 so that Tian's
    (y12 + y21) / (y11 + y22) equals the wanted T. With unit injection the load-side
    voltage is (y11 + y21) / Y and the probe current -det / Y in the voltage run,
    and 1 / Y and (y11 + y12) / Y in the current run, with Y the sum of all four.
    """
    y11, y21, y22 = y_driver, y_reverse, y_load
    y12 = gain * (y11 + y22) - y21
    total = y11 + y12 + y21 + y22
    runs = {"tian_v.txt": ((y11 + y21) / total, -(y11 * y22 - y12 * y21) / total),
            "tian_i.txt": (1 / total, (y11 + y12) / total)}
    names = ["frequency", "v(xtian.sense)", "v(xtian.sense)", "i(v.xtian.vinj)", "i(v.xtian.vinj)"]
    for name, (voltage, current) in runs.items():
        write_table(Path(folder, name), names, [frequency, voltage.real, voltage.imag, current.real, current.imag])
    return Path(folder, "tian_v.txt"), Path(folder, "tian_i.txt")


def probe_files(folder, gain, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return write_probe_runs(folder, frequency, gain, 1e-6 + s * 1e-12, 2e-6 + s * 10e-12, 1e-8 + s * 0.1e-12)


def two_pole(t0, f1, f2, frequency=FREQUENCY):
    return t0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def two_pole_margin(t0, f1, f2):
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - t0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))


class LoopTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def assert_fails(self, *arguments, run=run_measure):
        done = run(*arguments)
        self.assertNotEqual(done.returncode, 0)
        self.assertTrue(done.stderr.startswith("measure.py: "), done.stderr)
        self.assertNotIn("=", done.stdout)
        return done.stderr

    def test_two_pole_margin(self):
        crossover, margin = two_pole_margin(1000, 10e3, 20e6)
        figures = figures_of(run_script("loop", *probe_files(self.folder.name, two_pole(1000, 10e3, 20e6))))
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.5)
        self.assertAlmostEqual(figures["crossover_hz"] / crossover, 1, delta=0.01)
        self.assertEqual(figures["gain_margin_db"], measure.NO_PHASE_CROSSING_DB)
        self.assertEqual(figures["crossings"], 1)

    def test_single_pole_reads_ninety(self):
        gain = 1000 / (1 + 1j * FREQUENCY / 1e3)
        result = measure.measure_loop(*probe_files(self.folder.name, gain))
        self.assertAlmostEqual(result["pm_deg"], 90, delta=0.5)

    def test_swapped_sign_reads_negative(self):
        _, margin = two_pole_margin(1000, 10e3, 20e6)
        result = measure.measure_loop(*probe_files(self.folder.name, -two_pole(1000, 10e3, 20e6)))
        self.assertAlmostEqual(result["pm_deg"], margin - 180, delta=0.5)
        self.assertLess(result["gain_margin_db"], -50)

    def test_three_pole_gain_margin(self):
        # T = 4 / (1 + s/p)^3 reaches -180 degrees at tan(60) p, where |T| = 4 / 8
        gain = 4 / (1 + 1j * FREQUENCY / 1e6) ** 3
        result = measure.measure_loop(*probe_files(self.folder.name, gain))
        self.assertAlmostEqual(result["gain_margin_db"], 20 * math.log10(2), delta=0.1)
        crossover = math.sqrt(4 ** (2 / 3) - 1)
        self.assertAlmostEqual(result["pm_deg"], 180 - 3 * math.degrees(math.atan(crossover)), delta=0.5)
        self.assertAlmostEqual(result["crossover_hz"] / (crossover * 1e6), 1, delta=0.01)

    def test_last_of_three_crossings(self):
        def gain(frequency):
            s = 1j * frequency
            return 10 * (1 + s / 1e5) ** 2 / ((1 + s / 1e3) * (1 + s / 1e7) ** 2 * (1 + s / 5e7))

        def phase(frequency):
            return math.degrees(2 * math.atan(frequency / 1e5) - math.atan(frequency / 1e3)
                                - 2 * math.atan(frequency / 1e7) - math.atan(frequency / 5e7))

        # Bisection for the last downward crossing, which lies between 10 MHz and 1 GHz
        low, high = 1e7, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)

        result = measure.measure_loop(*probe_files(self.folder.name, gain(FREQUENCY)))
        self.assertEqual(result["crossings"], 3)
        self.assertAlmostEqual(result["crossover_hz"] / low, 1, delta=0.01)
        self.assertAlmostEqual(result["pm_deg"], 180 + phase(low), delta=0.5)

        done = run_measure("loop", self.folder.name + "/tian_v.txt", self.folder.name + "/tian_i.txt")
        self.assertEqual(figures_of(done)["crossings"], 3)

    def test_no_crossing_fails(self):
        cases = {"below one": two_pole(0.5, 10e3, 20e6),
                 "above one at the end": two_pole(1e6, 1, 1e9, FREQUENCY[:200])}
        for case, gain in cases.items():
            with self.subTest(case):
                frequency = FREQUENCY[:len(gain)]
                self.assert_fails("loop", *probe_files(self.folder.name, gain, frequency), run=run_script)

    def test_unknown_gain_margin_fails(self):
        frequency = FREQUENCY[:401]
        message = self.assert_fails("loop", *probe_files(self.folder.name, two_pole(1000, 10e3, 20e6, frequency), frequency))
        self.assertIn("gain margin", message)

    def test_bad_files_fail(self):
        good_v, good_i = probe_files(self.folder.name, two_pole(1000, 10e3, 20e6))
        lines = good_v.read_text().splitlines(keepends=True)
        bad = {"garbled": lines[:5] + [lines[5].replace("e+00", "e+0x", 1)] + lines[6:],
               "short row": lines[:5] + [" ".join(lines[5].split()[:4]) + "\n"] + lines[6:],
               "no header": lines[1:],
               "header only": lines[:1],
               "empty": [],
               "other frequencies": lines[:1] + lines[2:]}
        for case, text in bad.items():
            with self.subTest(case):
                path = Path(self.folder.name, "bad.txt")
                path.write_text("".join(text))
                self.assert_fails("loop", path, good_i)
                self.assert_fails("loop", good_v, path)
        with self.subTest("missing"):
            self.assert_fails("loop", Path(self.folder.name, "absent.txt"), good_i)
            self.assert_fails("loop", good_v, Path(self.folder.name, "absent.txt"))

    def test_toy_loop_in_ngspice(self):
        deck = ROOT / "tests/cases/measure/tian_toy.spice"
        line = next(line for line in deck.read_text().splitlines() if line.startswith(".param"))
        p = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}
        conductance = 1 / p["ro"] + 1 / p["rl"]
        t0 = p["gm"] * p["g1"] * p["r2"] / conductance
        f1 = conductance / (p["co"] + p["cl"]) / (2 * math.pi)
        f2 = 1 / (p["r2"] * p["c2"]) / (2 * math.pi)
        crossover, margin = two_pole_margin(t0, f1, f2)

        folder = self.folder.name
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=60, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        log = done.stdout + done.stderr
        self.assertEqual(done.returncode, 0, log)
        self.assertNotRegex(log, r"(?im)^\s*error")

        figures = figures_of(run_script("loop", Path(folder, "tian_v.txt"), Path(folder, "tian_i.txt")))
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=1)
        self.assertAlmostEqual(figures["crossover_hz"] / crossover, 1, delta=0.01)
        self.assertEqual(figures["crossings"], 1)


RAMP_END = 10e-6
LIMIT = 20
FINALS = np.array([1e-6, 2e-6, 4e-6, 8e-6])
NAMES = ["time", "i(v.xs1)", "i(v.xs2)", "i(v.xs4)", "i(v.xs8)"]


def reference_run():
    time = np.linspace(0, 100e-6, 201)
    return time, FINALS * (1 + 0.3 * np.exp(-time / 2e-6))[:, None]


def forced_run(amplitudes, end=100e-6):
    """Outputs held at zero until the ramp ends, then final * (1 + a exp(-t / 5 us))."""
    time = np.linspace(0, end, round(end / 0.5e-6) + 1)
    after = np.clip(time - RAMP_END, 0, None)
    currents = FINALS * (1 + np.outer(np.exp(-after / 5e-6), amplitudes))
    currents[time < RAMP_END * (1 - 1e-9)] = 0
    return time, currents


class SettleTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.reference = self.write("reference.txt", *reference_run())

    def write(self, name, time, currents):
        path = Path(self.folder.name, name)
        write_table(path, NAMES, [time, *currents.T])
        return path

    def settle(self, forced, half=None, run=run_measure):
        done = run("settle", self.reference, forced, half or forced, RAMP_END, LIMIT)
        self.assertEqual(done.returncode, 0, done.stderr)
        return figures_of(done)

    def assert_fails(self, reference, forced, half=None, ramp_end=RAMP_END, limit=LIMIT, run=run_measure):
        done = run("settle", reference, forced, half or forced, ramp_end, limit)
        self.assertNotEqual(done.returncode, 0)
        self.assertTrue(done.stderr.startswith("measure.py: "), done.stderr)
        self.assertNotIn("=", done.stdout)

    def test_exponential_settling(self):
        # 100 * |a| * exp(-20 us / 5 us), and the overshoot is 100 * a at the end of the ramp
        expected = [0.9157819, 0.3663128, 0.1831564, 0.0915782]
        cases = {"largest first": ([0.5, -0.2, 0.1, 0.05], expected, 50),
                 "largest last": ([0.05, 0.1, -0.2, 0.5], expected[::-1], 50),
                 "from below": ([-0.5, -0.2, -0.1, -0.05], expected, 0)}
        for case, (amplitudes, settled, overshoot) in cases.items():
            with self.subTest(case):
                figures = self.settle(self.write("forced.txt", *forced_run(amplitudes)))
                for name, value in zip(measure.OUTPUTS, settled):
                    self.assertAlmostEqual(figures[f"settle_{name}_pct"], value, delta=1e-5)
                self.assertAlmostEqual(figures["overshoot_pct"], overshoot, delta=1e-5)
                self.assertEqual(figures["step_ratio"], 0)
                # the worst output, |a| = 0.5, falls through 20 % at 5 us x ln(50 / 20)
                self.assertAlmostEqual(figures["settle_time_us"], 5 * math.log(2.5), delta=0.02)
                self.assertEqual(len(figures), 7)

    def test_settle_time_in_either_order(self):
        # 5 us x ln(100 |a| / 20) for the largest |a|, wherever it sits
        for amplitudes in ([0.9, 0.3, -0.3, 0.25], [0.25, -0.3, 0.3, -0.9]):
            with self.subTest(amplitudes=amplitudes):
                figures = self.settle(self.write("forced.txt", *forced_run(amplitudes)))
                self.assertAlmostEqual(figures["settle_time_us"], 5 * math.log(4.5), delta=0.02)

    def test_settled_at_the_ramp_reads_zero(self):
        figures = self.settle(self.write("forced.txt", *forced_run([0.1, 0.1, -0.1, 0.05])))
        self.assertEqual(figures["settle_time_us"], 0)

    def test_latched_run_never_settles(self):
        time = np.linspace(0, 100e-6, 201)
        currents = np.outer(np.ones_like(time), FINALS * 1.3)
        self.assertEqual(measure.settle_time(np.column_stack([time, currents]) * [1, 1 / 1.3, 1 / 1.3, 1 / 1.3, 1 / 1.3],
                                             np.column_stack([time, currents]), RAMP_END, LIMIT), math.inf)

    def test_negative_currents_read_alike(self):
        time, currents = reference_run()
        self.reference = self.write("negative_reference.txt", time, -currents)
        time, currents = forced_run([0.5, -0.2, 0.1, 0.05])
        figures = self.settle(self.write("negative_forced.txt", time, -currents))
        self.assertAlmostEqual(figures["settle_x1_pct"], 0.9157819, delta=1e-5)
        self.assertAlmostEqual(figures["overshoot_pct"], 50, delta=1e-5)

    def test_latched_run_reads_ten(self):
        time = np.linspace(0, 100e-6, 201)
        for scale, overshoot in ((1.1, 10), (0.9, 0)):
            with self.subTest(scale=scale):
                currents = np.outer(np.ones_like(time), FINALS * scale)
                figures = self.settle(self.write("latched.txt", time, currents))
                for name in measure.OUTPUTS:
                    self.assertAlmostEqual(figures[f"settle_{name}_pct"], 10, delta=1e-5)
                self.assertAlmostEqual(figures["overshoot_pct"], overshoot, delta=1e-5)

    def test_final_value_weighs_time(self):
        # A ramp from 1 to 2 over the last 10 us, sampled densely at its start, averages 1.5
        time = np.concatenate((np.linspace(0, 90e-6, 10), np.linspace(90.1e-6, 91e-6, 10), [95e-6, 100e-6]))
        level = np.where(time > 90e-6, 1 + (time - 90e-6) / 10e-6, 1)
        final = measure.final_values(np.column_stack([time] + [level * scale for scale in FINALS]))
        np.testing.assert_allclose(final, 1.5 * FINALS, rtol=1e-9)

    def test_run_length(self):
        # The forced run must reach 10 us + 20 us + 50 us
        self.settle(self.write("long_enough.txt", *forced_run([0.1] * 4, end=80e-6)), run=run_script)
        self.assert_fails(self.reference, self.write("short.txt", *forced_run([0.1] * 4, end=79e-6)), run=run_script)

    def test_half_step_run_gives_the_figures(self):
        # settle = 100 |a| exp(-4); the ratio is |settle(full) - settle(half)| / (0.1 (1 - settle(half)))
        decay = 100 * math.exp(-4)
        cases = {"worst first": ([0.1, 0.01, 0.01, 0.01], [0.05, 0.01, 0.01, 0.01], 0),
                 "worst last": ([0.01, 0.01, 0.01, 0.1], [0.01, 0.01, 0.01, 0.05], 3)}
        for case, (full, half, worst) in cases.items():
            with self.subTest(case):
                figures = self.settle(self.write("full.txt", *forced_run(full)), self.write("half.txt", *forced_run(half)))
                for name, amplitude in zip(measure.OUTPUTS, half):
                    self.assertAlmostEqual(figures[f"settle_{name}_pct"], decay * amplitude, delta=1e-6)
                moved, settled = decay * (full[worst] - half[worst]), decay * half[worst]
                self.assertAlmostEqual(figures["step_ratio"], moved / (0.1 * (LIMIT - settled)), delta=1e-6)

    def test_no_margin_reads_infinite(self):
        # a 12 % start settles to 12 exp(-4) = 0.22 %; against a limit of 0.22 % or less the ratio can't pass
        full = self.write("full.txt", *forced_run([0.1] * 4))
        half = self.write("half.txt", *forced_run([0.12] * 4))
        for limit in (100 * 0.12 * math.exp(-4), 0.2, -1):
            with self.subTest(limit=limit):
                done = run_measure("settle", self.reference, full, half, RAMP_END, repr(limit))
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertIn("step_ratio = inf", done.stdout.splitlines())
                self.assertIn("no margin", done.stderr)
                self.assertIn("settle_x1_pct = 0.219788", done.stdout.splitlines())

    def test_bad_limit_fails(self):
        forced = self.write("forced.txt", *forced_run([0.1] * 4))
        for text in ("", "one", "nan", "inf"):
            with self.subTest(text=text):
                self.assert_fails(self.reference, forced, limit=text)

    def test_bad_files_fail(self):
        forced = self.write("forced.txt", *forced_run([0.1] * 4))
        lines = forced.read_text().splitlines(keepends=True)
        bad = {"garbled": lines[:9] + [lines[9].replace("e-0", "x-0", 1)] + lines[10:],
               "short row": lines[:9] + [" ".join(lines[9].split()[:4]) + "\n"] + lines[10:],
               "no header": lines[1:],
               "header only": lines[:1],
               "empty": []}
        for case, text in bad.items():
            with self.subTest(case):
                path = Path(self.folder.name, "bad.txt")
                path.write_text("".join(text))
                self.assert_fails(self.reference, path, forced)
                self.assert_fails(self.reference, forced, path)
                self.assert_fails(path, forced)
        with self.subTest("missing"):
            absent = Path(self.folder.name, "absent.txt")
            self.assert_fails(self.reference, absent, forced)
            self.assert_fails(self.reference, forced, absent)
            self.assert_fails(absent, forced)
        with self.subTest("ramp end"):
            self.assert_fails(self.reference, forced, ramp_end="10xs")

    def test_old_command_line_fails(self):
        done = run_measure("settle", self.reference, self.write("forced.txt", *forced_run([0.1] * 4)), RAMP_END)
        self.assertEqual(done.returncode, 2)
        self.assertIn("usage", done.stderr)

    def test_bad_final_values_fail(self):
        forced = self.write("forced.txt", *forced_run([0.1] * 4))
        time, currents = reference_run()
        for column, scale in ((0, -1), (3, -1), (2, 0)):
            with self.subTest(column=column, scale=scale):
                changed = currents.copy()
                changed[:, column] *= scale
                self.assert_fails(self.write("bad_reference.txt", time, changed), forced)


QUIET_END = 150e-6


def ripple_run(amplitudes, end=170e-6):
    """Outputs that settle from +50 %, ripple with the given amplitudes from 125 us, and step by 10 % at 150.1 us."""
    time = np.linspace(0, end, round(end / 0.05e-6) + 1)
    wave = np.where(time >= 125e-6, np.sin(2 * np.pi * time / 2e-6), 0)
    currents = FINALS * (1 + 0.5 * np.exp(-time / 5e-6)[:, None] + np.outer(wave, amplitudes))
    currents[time > QUIET_END + 0.1e-6] *= 1.1
    return time, currents


class RippleTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, time, currents, name="reference.txt"):
        path = Path(self.folder.name, name)
        write_table(path, NAMES, [time, *currents.T])
        return path

    def assert_fails(self, reference, end=QUIET_END, run=run_measure):
        done = run("ripple", reference, end)
        self.assertNotEqual(done.returncode, 0)
        self.assertTrue(done.stderr.startswith("measure.py: "), done.stderr)
        self.assertNotIn("=", done.stdout)

    def test_sine_ripple(self):
        # 20 us hold ten periods, so the mean is the final value and the swing is twice the amplitude
        # (the start-up tail adds 0.5 exp(-26), which is far below the tolerance)
        amplitudes = [1e-3, 2e-4, 5e-4, 1e-4]
        cases = {"largest first": amplitudes, "largest last": amplitudes[::-1]}
        for case, chosen in cases.items():
            with self.subTest(case):
                figures = figures_of(run_script("ripple", self.write(*ripple_run(chosen)), "150u"))
                self.assertEqual(len(figures), 4)
                for name, amplitude in zip(measure.OUTPUTS, chosen):
                    self.assertAlmostEqual(figures[f"ripple_{name}_pct"], 200 * amplitude, delta=1e-6)

    def test_negative_currents_read_alike(self):
        time, currents = ripple_run([1e-3, 2e-4, 5e-4, 1e-4])
        figures = measure.measure_ripple(self.write(time, -currents), QUIET_END)
        self.assertAlmostEqual(figures["ripple_x1_pct"], 0.2, delta=1e-6)
        self.assertAlmostEqual(figures["ripple_x8_pct"], 0.02, delta=1e-6)

    def test_flat_run_reads_zero(self):
        time = np.linspace(0, 170e-6, 341)
        figures = measure.ripple(np.column_stack([time] + [np.full_like(time, value) for value in FINALS]), QUIET_END)
        self.assertEqual(list(figures.values()), [0, 0, 0, 0])

    def test_window_bounds(self):
        self.assert_fails(self.write(*ripple_run([1e-3] * 4, end=149e-6)))
        self.assert_fails(self.write(*ripple_run([1e-3] * 4)), "10u")
        self.assert_fails(self.write(*ripple_run([1e-3] * 4)), "15x")

    def test_zero_mean_fails(self):
        time, currents = ripple_run([1e-3] * 4)
        currents[:, 2] = 0
        self.assert_fails(self.write(time, currents))

    def test_bad_files_fail(self):
        good = self.write(*ripple_run([1e-3] * 4))
        lines = good.read_text().splitlines(keepends=True)
        bad = {"garbled": lines[:9] + [lines[9].replace("e-0", "x-0", 1)] + lines[10:],
               "short row": lines[:9] + [" ".join(lines[9].split()[:4]) + "\n"] + lines[10:],
               "no header": lines[1:],
               "empty": []}
        for case, text in bad.items():
            with self.subTest(case):
                path = Path(self.folder.name, "bad.txt")
                path.write_text("".join(text))
                self.assert_fails(path, run=run_script)
        with self.subTest("missing"):
            self.assert_fails(Path(self.folder.name, "absent.txt"))


class StepRatioTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def log(self, text):
        path = Path(self.folder.name, "run.log")
        path.write_text(text)
        return path

    def test_known_ratios(self):
        # moved / (0.1 x margin of the half-step figure to the nearer limit)
        cases = [((0.3, 0.2, None, 1), 0.1 / 0.08),
                 ((0.2, 0.3, None, 1), 0.1 / 0.07),
                 ((-4.2, -4.0, -5, 5), 0.2 / 0.1),
                 ((4.2, 4.0, -5, 5), 0.2 / 0.1),
                 ((-4.2, -4.0, None, 5), 0.2 / 0.9),
                 ((30.0, 31.0, None, 40), 1 / 0.9),
                 ((0.5, 0.5, None, 1), 0)]
        for (full, half, low, high), expected in cases:
            with self.subTest(full=full, half=half, low=low, high=high):
                self.assertAlmostEqual(measure.step_ratio(full, half, low, high), expected, delta=1e-9)

    def test_no_margin_is_infinite(self):
        for full, half, low, high in ((0.9, 1.0, None, 1), (1.0, 1.0, None, 1), (1.5, 1.2, None, 1), (-5.0, -5.0, -5, 5),
                                      (0.0, 6.0, -5, 5)):
            with self.subTest(full=full, half=half):
                self.assertEqual(measure.step_ratio(full, half, low, high), math.inf)

    def test_no_limit_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_ratio(0.1, 0.2)

    def test_ngspice_log(self):
        # full_step_gm_err_pct = -0.32 and gm_err_pct = -0.33 in the case, limits +-5 %
        done = run_script("step", ROOT / "tests/cases/measure/function_step.txt", "gm_err_pct", -5, 5)
        self.assertEqual(done.returncode, 0, done.stderr)
        expected = abs(-0.32 + 0.33) / (0.1 * (5 - 0.33))
        self.assertAlmostEqual(figures_of(done)["step_ratio"] / expected, 1, delta=1e-4)

    def test_lone_limits(self):
        path = self.log("full_step_core_ua = 3.0741e+01\ncore_ua = 3.0841e+01\n")
        for low, high, expected in (("none", 40, 0.1 / 0.9159), (20, "none", 0.1 / 1.0841)):
            with self.subTest(low=low, high=high):
                ratio = figures_of(run_measure("step", path, "core_ua", low, high))["step_ratio"]
                self.assertAlmostEqual(ratio / expected, 1, delta=1e-5)

    def test_no_margin_prints_infinite(self):
        done = run_measure("step", self.log("full_step_core_ua = 40.5\ncore_ua = 41\n"), "core_ua", "none", 40)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, "step_ratio = inf\n")
        self.assertIn("no margin", done.stderr)

    def test_bad_logs_fail(self):
        logs = {"missing full step": "core_ua = 30\n",
                "missing half step": "full_step_core_ua = 30\n",
                "printed twice": "full_step_core_ua = 30\ncore_ua = 30\ncore_ua = 31\n",
                "garbled": "full_step_core_ua = 30\ncore_ua = 3o\n",
                "not finite": "full_step_core_ua = 30\ncore_ua = nan\n",
                "value on the next line": "full_step_core_ua = 30\ncore_ua =\n31\n",
                "empty": ""}
        for case, text in logs.items():
            with self.subTest(case):
                done = run_measure("step", self.log(text), "core_ua", "none", 40)
                self.assertEqual(done.returncode, 1)
                self.assertTrue(done.stderr.startswith("measure.py: "), done.stderr)
                self.assertEqual(done.stdout, "")
        with self.subTest("missing file"):
            self.assertEqual(run_measure("step", Path(self.folder.name, "absent.log"), "core_ua", "none", 40).returncode, 1)

    def test_bad_limits_fail(self):
        path = self.log("full_step_core_ua = 30\ncore_ua = 30\n")
        for low, high in (("none", "none"), (40, 20), (5, 5), ("x", 40), ("none", "forty"), ("none", "inf")):
            with self.subTest(low=low, high=high):
                done = run_measure("step", path, "core_ua", low, high)
                self.assertEqual(done.returncode, 1)
                self.assertEqual(done.stdout, "")


class SecondsTest(unittest.TestCase):

    def test_spice_suffixes(self):
        for text, value in (("1u", 1e-6), ("1m", 1e-3), ("2.5e-6", 2.5e-6), ("20us", 20e-6), ("1meg", 1e6), ("3", 3.0)):
            self.assertAlmostEqual(measure.seconds(text, "T"), value, delta=value * 1e-12, msg=text)

    def test_garbled_times_fail(self):
        for text in ("", "u", "abc", "-1u", "1x", "nan"):
            with self.assertRaises(measure.MeasureError, msg=text):
                measure.seconds(text, "T")


if __name__ == "__main__":
    unittest.main()
