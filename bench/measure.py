#!/usr/bin/env python3
"""Loop, start-up and step-check figures of cgm_bias from ngspice output files."""

import math
import re
import sys

import numpy as np

# wrdata with wr_singlescale and wr_vecnames writes a line of vector names, then a row a point with the scale first, and a complex vector fills two columns (real, imaginary) under its name twice.

SETTLE_DELAY_S = 20e-6
SETTLE_SPAN_S = 50e-6
REFERENCE_SHARE = 0.1
RIPPLE_SPAN_S = 20e-6
OUTPUTS = ("x1", "x2", "x4", "x8")

# A figure passes the step check when halving the step moves it by at most this share of its margin to the limit.
STEP_SHARE = 0.1

# Printed when the phase stays above -180 degrees until |T| is below GAIN_FLOOR, that is a margin of more than 60 dB.
GAIN_FLOOR = 1e-3
NO_PHASE_CROSSING_DB = 999.0


class MeasureError(Exception):
    pass


def read_lines(path, error=MeasureError):
    """The numbered lines of a text file that are not blank."""
    try:
        with open(path) as handle:
            lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), start=1) if line.strip()]
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None
    if not lines:
        raise error(f"{path}: empty")
    return lines


def numeric_rows(path, lines, columns, error=MeasureError):
    """The rows below a header as an array; every row must hold that many finite numbers."""
    rows = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != columns:
            raise error(f"{path}, line {number}: {len(fields)} fields where {columns} were expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}, line {number}: a field is not a number") from None
        if not all(map(math.isfinite, row)):
            raise error(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise error(f"{path}: fewer than two points")
    return np.array(rows)


def read_wrdata(path, scale, columns):
    lines = read_lines(path)
    names = lines[0][1].split()
    if len(names) != columns or names[0] != scale:
        raise MeasureError(f"{path}: header '{lines[0][1].strip()}' is not {scale} and {columns - 1} columns; "
                           "the deck needs set wr_singlescale and set wr_vecnames")
    data = numeric_rows(path, lines[1:], columns)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} goes backward")
    return names, data


# Loop gain

def read_probe_run(path):
    names, data = read_wrdata(path, "frequency", 5)
    if names[1] != names[2] or names[3] != names[4]:
        raise MeasureError(f"{path}: expected two complex vectors, found {' '.join(names[1:])}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(voltage_run, current_run):
    """T from the voltage run and the current run, each a pair (v, i) at unit injection.

    v is the load-side voltage and i the current through the probe source from its
    load-side terminal to its driver side. We derived the expression from the admittance
    matrix that the rest of the circuit shows the probe, driver side first. It gives
    T = (y12 + y21) / (y11 + y22), which for a one-way loop is gm * H / (Ydriver + Yload).
    """
    v1, i1 = voltage_run
    v2, i2 = current_run
    inverse = 1 - v1 - i2 - 2 * (i1 * v2 - v1 * i2)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (1 - inverse) / inverse
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is infinite at some frequency")
    return gain


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1 from the start")
    if above[-1]:
        raise MeasureError(f"|T| is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, the end of the sweep")

    # Take the last downward crossing. It lies highest in frequency, where the parasitic poles have added the most lag, so its margin is the one that runs out first.
    changes = np.flatnonzero(above[:-1] != above[1:])
    k = changes[-1]

    # Start the phase between -270 and 90 degrees, so that a loop whose feedback is positive at low frequency reads a negative margin.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90:
        phase -= 360

    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
    crossover = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
    margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])

    # Gain margin at the first fall through -180 degrees, so a conditionally stable loop reads negative
    late = np.flatnonzero((magnitude < GAIN_FLOOR) & (np.arange(len(frequency)) > k))
    falls = np.flatnonzero(phase <= -180)
    if len(falls) and (not len(late) or falls[0] <= late[0]):
        p = falls[0]
        if p == 0:
            log_at_fall = log_magnitude[0]
        else:
            part = (phase[p - 1] + 180) / (phase[p - 1] - phase[p])
            log_at_fall = log_magnitude[p - 1] + part * (log_magnitude[p] - log_magnitude[p - 1])
        gain_margin = -20 * log_at_fall
    elif len(late):
        gain_margin = NO_PHASE_CROSSING_DB
    else:
        raise MeasureError(f"the sweep ends before the phase reaches -180 degrees or |T| falls below {GAIN_FLOOR:g}, "
                           "so the gain margin is unknown")

    return {"pm_deg": margin, "crossover_hz": crossover, "gain_margin_db": gain_margin, "crossings": len(changes)}


def measure_loop(voltage_path, current_path):
    frequency, v1, i1 = read_probe_run(voltage_path)
    other, v2, i2 = read_probe_run(current_path)
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6, atol=0):
        raise MeasureError(f"{voltage_path} and {current_path} hold different frequencies")
    return phase_margin(frequency, loop_gain((v1, i1), (v2, i2)))


# Start-up settling

def read_currents(path):
    return read_wrdata(path, "time", 1 + len(OUTPUTS))[1]


def window(data, start, end=None):
    """Rows of data from time start on, or from start to end, with rows interpolated at the edges."""
    time = data[:, 0]

    def row_at(moment):
        return [moment] + [np.interp(moment, time, data[:, column]) for column in range(1, data.shape[1])]

    if end is None:
        return np.vstack((row_at(start), data[time > start]))
    return np.vstack((row_at(start), data[(time > start) & (time < end)], row_at(end)))


def time_average(rows):
    span = rows[-1, 0] - rows[0, 0]
    if span <= 0:
        raise MeasureError("an averaging window has no length")

    # Weight by time, since ngspice crowds its steps where the circuit moves.
    steps = np.diff(rows[:, 0])[:, None]
    return np.sum(steps * (rows[1:, 1:] + rows[:-1, 1:]) / 2, axis=0) / span


def final_values(reference):
    time = reference[:, 0]
    return time_average(window(reference, time[-1] - REFERENCE_SHARE * (time[-1] - time[0])))


def settle_error(reference, forced, ramp_end):
    final = final_values(reference)
    largest = np.max(np.abs(final))
    if largest == 0 or np.any(np.abs(final) <= 1e-9 * largest):
        raise MeasureError("a final value of the reference run is zero: "
                           + ", ".join(f"{name} {value:.4g}" for name, value in zip(OUTPUTS, final)))
    if len(set(np.sign(final))) > 1:
        raise MeasureError("the final values of the reference run differ in sign: "
                           + ", ".join(f"{name} {value:.4g}" for name, value in zip(OUTPUTS, final)))

    start = ramp_end + SETTLE_DELAY_S
    time = forced[:, 0]
    if time[0] > ramp_end:
        raise MeasureError(f"the forced run starts at {time[0]:.4g} s, after the ramp ends at {ramp_end:.4g} s")
    # Allow 1 ps for the rounding of the printed times
    if time[-1] < start + SETTLE_SPAN_S - 1e-12:
        raise MeasureError(f"the forced run ends at {time[-1]:.4g} s, before {start + SETTLE_SPAN_S:.4g} s")

    figures = {}
    settled = window(forced, start)[:, 1:]
    for column, name in enumerate(OUTPUTS):
        figures[f"settle_{name}_pct"] = 100 * np.max(np.abs(settled[:, column] - final[column])) / abs(final[column])

    # Overshoot counts away from zero, so outputs read as negative currents are judged alike.
    after = window(forced, ramp_end)[:, 1:]
    figures["overshoot_pct"] = max(0.0, float(np.max(100 * (after - final) / final)))
    return figures


def settle_time(reference, forced, ramp_end, limit):
    """Time from the ramp's end until every output stays within limit % of its final value, read
    where the worst error last falls through the limit; infinite if the run ends outside."""
    final = final_values(reference)
    after = window(forced, ramp_end)
    error = 100 * np.max(np.abs(after[:, 1:] - final) / np.abs(final), axis=1)
    outside = np.nonzero(error > limit)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(error) - 1:
        return math.inf
    share = (error[last] - limit) / (error[last] - error[last + 1])
    return after[last, 0] + share * (after[last + 1, 0] - after[last, 0]) - ramp_end


def measure_settle(reference_path, forced_path, half_path, ramp_end, limit):
    """Settle figures of the run at half the step, and their step check against the full-step run."""
    reference = read_currents(reference_path)
    full = settle_error(reference, read_currents(forced_path), ramp_end)
    forced = read_currents(half_path)
    half = settle_error(reference, forced, ramp_end)
    names = [f"settle_{name}_pct" for name in OUTPUTS]
    return {**half, "step_ratio": max(step_ratio(full[name], half[name], high=limit) for name in names),
            "settle_time_us": 1e6 * settle_time(reference, forced, ramp_end, limit)}


# Steady-state ripple

def ripple(reference, end):
    """Peak-to-peak of each output over RIPPLE_SPAN_S before end, in percent of its mean."""
    start = end - RIPPLE_SPAN_S
    time = reference[:, 0]
    if start < time[0]:
        raise MeasureError(f"the ripple window starts at {start:.4g} s, before the reference run at {time[0]:.4g} s")
    # Allow 1 ps for the rounding of the printed times
    if time[-1] < end - 1e-12:
        raise MeasureError(f"the reference run ends at {time[-1]:.4g} s, before the ripple window ends at {end:.4g} s")

    quiet = window(reference, start, end)
    mean = time_average(quiet)
    figures = {}
    for column, name in enumerate(OUTPUTS):
        if mean[column] == 0:
            raise MeasureError(f"the mean of {name} over the ripple window is zero")
        swing = np.max(quiet[:, column + 1]) - np.min(quiet[:, column + 1])
        figures[f"ripple_{name}_pct"] = 100 * swing / abs(mean[column])
    return figures


def measure_ripple(reference_path, end):
    return ripple(read_currents(reference_path), end)


# Step check

def step_ratio(full, half, low=None, high=None):
    """How far halving the step moved a figure, in units of STEP_SHARE of its margin to the nearer limit.

    At most 1 passes. With no margin left (half on or beyond a limit) the figure can't be confirmed,
    so the ratio is infinite and fails.
    """
    margins = []
    if high is not None:
        margins.append(high - half)
    if low is not None:
        margins.append(half - low)
    if not margins:
        raise MeasureError("a step check needs a lower or an upper limit")
    margin = min(margins)
    if not margin > 0:
        return math.inf
    return abs(full - half) / (STEP_SHARE * margin)


def read_figure(path, name):
    """The one value printed as 'name = number' in a log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} is printed {len(found)} times, where once was expected")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} = {found[0]} is not a finite number")
    return value


def measure_step(log_path, name, low, high):
    """Step check of a figure that the deck prints twice: as full_step_NAME at its step, as NAME at half of it."""
    full = read_figure(log_path, f"full_step_{name}")
    return {"step_ratio": step_ratio(full, read_figure(log_path, name), low, high)}


# Command line

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def seconds(text, label):
    """A time in seconds, as a plain number or with a SPICE scale suffix (1u, 1m)."""
    body = text.strip().lower().rstrip("s")
    scale = 1.0
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if body.endswith(suffix) and body[: -len(suffix)]:
            body, scale = body[: -len(suffix)], SPICE_SCALE[suffix]
            break
    try:
        value = float(body) * scale
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{label} '{text}' is not a time in seconds")
    return value


def number(text, label, optional=False):
    if optional and text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{label} '{text}' is not a number" + (" or none" if optional else ""))
    return value


USAGE = """usage: measure.py loop FILE_V FILE_I
       measure.py settle REF_FILE RUN_FILE HALF_FILE RAMP_END_S LIMIT_PCT
       measure.py ripple REF_FILE END_S
       measure.py step LOG_FILE FIGURE MIN MAX      (MIN or MAX may be none)"""

ARGUMENTS = {"loop": 2, "settle": 5, "ripple": 2, "step": 4}


def main(argv):
    if len(argv) < 2 or ARGUMENTS.get(argv[1]) != len(argv) - 2:
        print(USAGE, file=sys.stderr)
        return 2

    command, arguments = argv[1], argv[2:]
    try:
        if command == "loop":
            figures = measure_loop(*arguments)
        elif command == "settle":
            figures = measure_settle(*arguments[:3], seconds(arguments[3], "RAMP_END_S"), number(arguments[4], "LIMIT_PCT"))
        elif command == "ripple":
            figures = measure_ripple(arguments[0], seconds(arguments[1], "END_S"))
        else:
            low, high = number(arguments[2], "MIN", optional=True), number(arguments[3], "MAX", optional=True)
            if low is not None and high is not None and low >= high:
                raise MeasureError(f"MIN {low:g} is not below MAX {high:g}")
            figures = measure_step(arguments[0], arguments[1], low, high)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1

    # An infinite figure is printed as inf, which signoff reads as no value, so its row fails.
    reasons = {"step_ratio": "the figure at half the step has no margin to its limit",
               "settle_time_us": "the run ends outside the band"}
    for name, value in figures.items():
        if not (isinstance(value, int) or math.isfinite(value)):
            print(f"measure.py: {name} is {value}: {reasons.get(name, 'not finite')}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
