#!/usr/bin/env python3
"""Output-current noise of cgm_bias from the files that bench/model/noise.cir writes."""

import math
import re
import sys
from pathlib import Path

import numpy as np

import measure

BAND_HZ = (1e3, 1e7)
SPOTS_HZ = {"1k": 1e3, "1meg": 1e6}
OUTPUTS = ("x1", "x8")
TOP_COUNT = 10

# ngspice names a device's noise onoise_<device> for resistors and onoise.<device> for BSIM4,
# and each generator inside the device adds _<part> or .<part> to that name.
PREFIX_LENGTH = len("onoise_")
TOTAL = "onoise_spectrum"

# Power sum of the devices against ngspice's total; the files carry ten digits.
TOTAL_TOLERANCE = 1e-6

# kit wrappers between our instance and the element that makes the noise
KIT_TAIL = re.compile(r"\.(msky130_fd_pr__\w+|x0\.rhead|x0\.rbody)$")


class NoiseError(Exception):
    pass


# Reading

def read_columns(path):
    """Vector names, frequency and one column a vector, from wrdata with wr_singlescale and wr_vecnames."""
    lines = measure.read_lines(path, NoiseError)
    header = lines[0][1].split()
    if header[0] != "frequency":
        raise NoiseError(f"{path}: the first column is {header[0]}, not frequency; "
                         "the deck needs set wr_singlescale and set wr_vecnames")
    data = measure.numeric_rows(path, lines[1:], len(header), NoiseError)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")

    # wrdata all repeats the scale as a vector
    keep = [index for index, name in enumerate(header) if index > 0 and name != "frequency"]
    names = [header[index] for index in keep]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise NoiseError(f"{path}: {twice[0]} appears more than once")
    return names, frequency, data[:, keep]


def read_spectrum(path):
    """Frequency and output noise density (A/sqrt(Hz)) from a file holding onoise_spectrum."""
    names, frequency, values = read_columns(path)
    if TOTAL not in names:
        raise NoiseError(f"{path}: no {TOTAL} column")
    density = values[:, names.index(TOTAL)]
    if np.any(density < 0):
        raise NoiseError(f"{path}: a noise density is negative")
    return frequency, density


def read_devices(path):
    """Frequency and each device's output noise density, keyed by the ngspice device name.

    A device's own vector is already the power sum of its generators, so the generators are
    left out. When the file holds the total as well, the devices must add up to it.
    """
    names, frequency, values = read_columns(path)
    noise = {name: values[:, index] for index, name in enumerate(names)
             if name.startswith(("onoise_", "onoise.")) and name != TOTAL}
    generators = {name for name in noise
                  if name.rpartition(".")[0] in noise or name.rpartition("_")[0] in noise}
    devices = {name[PREFIX_LENGTH:]: density for name, density in noise.items() if name not in generators}
    if not devices:
        raise NoiseError(f"{path}: no device noise; the noise command needs pts_per_summary")
    if any(np.any(density < 0) for density in devices.values()):
        raise NoiseError(f"{path}: a noise density is negative")

    if TOTAL in names:
        total = values[:, names.index(TOTAL)] ** 2
        summed = sum(density ** 2 for density in devices.values())
        worst = np.max(np.abs(summed - total) / np.maximum(total, np.finfo(float).tiny))
        if worst > TOTAL_TOLERANCE:
            raise NoiseError(f"{path}: the devices add up to {worst:.3g} off the total")
    return frequency, devices


# Figures

def spot(frequency, density, at):
    """Density at one frequency, interpolated on log scales between the two points around it."""
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    upper = int(np.searchsorted(frequency, at))
    if frequency[upper] == at:
        return float(density[upper])
    lower = upper - 1
    share = math.log(at / frequency[lower]) / math.log(frequency[upper] / frequency[lower])
    if density[lower] <= 0 or density[upper] <= 0:
        return float(density[lower] + share * (density[upper] - density[lower]))
    return float(density[lower] * (density[upper] / density[lower]) ** share)


def band_power(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of the power spectral density from low to high by trapezoids, in A^2."""
    if not low < high:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([spot(frequency, density, low)], density[inside], [spot(frequency, density, high)])) ** 2
    return float(np.sum(np.diff(points) * (power[1:] + power[:-1]) / 2))


def integrated(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Noise from low to high, in A rms."""
    return math.sqrt(band_power(frequency, density, low, high))


def device_noise(frequency, devices, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Each device's noise from low to high, in A rms."""
    return {name: integrated(frequency, density, low, high) for name, density in devices.items()}


def group_noise(frequency, devices, groups, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Noise of each group from low to high, in A rms; groups maps every device name to its group's name."""
    missing = sorted(set(devices) - set(groups))
    if missing:
        raise NoiseError(f"{len(missing)} devices have no group, among them {missing[0]}")
    power = {}
    for name, density in devices.items():
        power[groups[name]] = power.get(groups[name], 0.0) + band_power(frequency, density, low, high)
    return {group: math.sqrt(value) for group, value in power.items()}


def instance(device):
    """Our instance that holds a device: m.xdut.xsplit.xcore.x23.msky130_fd_pr__nfet_01v8 is xdut.xsplit.xcore.x23."""
    kind, dot, path = device.partition(".")
    if not dot or len(kind) != 1:
        raise NoiseError(f"{device} is not an ngspice device name")
    return KIT_TAIL.sub("", path)


def largest(values, count=TOP_COUNT):
    """The count largest entries of a mapping, largest first."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


# Command line

def report(folder):
    folder = Path(folder)
    figures, tops = {}, {}
    for output in OUTPUTS:
        frequency, density = read_spectrum(folder / f"noise_{output}.txt")
        for label, at in SPOTS_HZ.items():
            figures[f"noise_{output}_{label}"] = spot(frequency, density, at)
        figures[f"noise_{output}_rms"] = integrated(frequency, density)

        frequency, devices = read_devices(folder / f"noise_{output}_devices.txt")
        groups = {name: instance(name) for name in devices}
        tops[output] = largest(group_noise(frequency, devices, groups))
    return figures, tops


def main(argv):
    if len(argv) != 2:
        print("usage: noise.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, tops = report(argv[1])
    except NoiseError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for output, entries in tops.items():
        total = figures[f"noise_{output}_rms"] ** 2
        for rank, (name, value) in enumerate(entries, start=1):
            print(f"{output} top {rank}: {name} {value:.4g} A rms, {100 * value ** 2 / total:.2f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
