#!/usr/bin/env python3
"""Datasheet plots from the runs that `make records` leaves in build/records, schematic and extracted side by side."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import noise  # noqa: E402

RECORDS = ROOT / "build" / "records"
PLOTS = ROOT / "doc" / "plots"
NETLISTS = ("schematic", "extracted")
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low", "tt_hot_low", "ss_cold_low", "fs_hot_low", "sf_hot_high")


class Missing(Exception):
    pass


def folder(name, netlist):
    path = RECORDS / f"{name}_{netlist}"
    if not path.is_dir():
        raise Missing(f"{path} is missing; run make records")
    return path


def point(name, netlist, where):
    path = folder(name, netlist) / "spec" / name / where
    if not path.is_dir():
        raise Missing(f"{path} is missing; run make records")
    return path


def figures(name, netlist, figure):
    """{(corner, iref in uA): value} of one figure, from each run's log."""
    found = {}
    for run in sorted((folder(name, netlist) / "spec" / name).iterdir()):
        where = re.fullmatch(r"(\w+?)_iref_([\d.]+)u", run.name)
        if not where:
            continue
        text = (run / ("command.log" if name == "model" else "run.log")).read_text()
        value = re.search(rf"(?m)^{figure}\s*=\s*(\S+)", text)
        if not value:
            raise Missing(f"{run} printed no {figure}")
        found[(where[1], float(where[2]))] = float(value[1])
    if not found:
        raise Missing(f"no runs of {name} in {folder(name, netlist)}")
    return found


def side_by_side(title, **shared):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True, **shared)
    figure.suptitle(title, fontsize=10)
    for axis, netlist in zip(axes, NETLISTS):
        axis.set_title(f"core {netlist}", fontsize=9)
        axis.grid(True, alpha=0.3)
    return figure, axes


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / f"{name}.png", dpi=90)
    plt.close(figure)


# gm error against Iref

def plot_gm():
    figure, axes = side_by_side("gm x R - 1 of the x1 copy pair (gm bench)")
    for axis, netlist in zip(axes, NETLISTS):
        values = figures("gm", netlist, "err_x1_pct")
        for corner in CORNERS:
            points = sorted((iref, value) for (where, iref), value in values.items() if where == corner)
            if points:
                axis.plot(*zip(*points), marker="o", markersize=3, label=corner)
        axis.set_xlabel("Iref (uA)")
    axes[0].set_ylabel("error (%)")
    axes[1].legend(fontsize=7)
    save(figure, "gm_vs_iref")


# loop gain and phase

def plot_loop():
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex=True, sharey="row")
    figure.suptitle("loop gain, broken between the summer output and VG0 (loop bench)", fontsize=10)
    for column, netlist in enumerate(NETLISTS):
        for where, label in (("tt_iref_2u", "tt, 2 uA"), ("ff_hot_iref_1.6u", "ff_hot, 1.6 uA"),
                             ("ss_cold_iref_2.4u", "ss_cold, 2.4 uA")):
            run = point("loop", netlist, where)
            frequency, *voltage = measure.read_probe_run(run / "tian_v.txt")
            _, *current = measure.read_probe_run(run / "tian_i.txt")
            gain = measure.loop_gain(voltage, current)
            axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
            axes[1, column].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
        axes[0, column].set_title(f"core {netlist}", fontsize=9)
        axes[1, column].set_xlabel("frequency (Hz)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    axes[0, 1].legend(fontsize=7)
    save(figure, "loop_gain")


# start-up from both rails

def plot_startup():
    figure, axes = side_by_side("IOUT1 after a 1 us supply ramp, VG0 held at a rail until its end (ff_hot, 1.6 uA)")
    for axis, netlist in zip(axes, NETLISTS):
        for rail, label in (("0", "VG0 from 0"), ("1", "VG0 from VDD")):
            runs = list((folder("startup", netlist) / "spec" / "startup").glob(f"ff_hot_iref_1.6u_rail_{rail}*_ramp_1u"))
            if not runs:
                raise Missing(f"no start-up run from rail {rail} in {folder('startup', netlist)}")
            names, data = measure.read_wrdata(runs[0] / "startup_run.txt", "time", 5)
            keep = data[:, 0] <= 40e-6
            axis.plot(1e6 * data[keep, 0], 1e6 * data[keep, 1], label=label)
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("IOUT1 (uA)")
    axes[1].legend(fontsize=7)
    save(figure, "startup")


# output-current noise

def plot_noise():
    figure, axes = side_by_side("output current noise into the copy pairs (.noise, tt, 2 uA)")
    for axis, netlist in zip(axes, NETLISTS):
        run = point("model", netlist, "tt_iref_2u")
        for output in ("x1", "x8"):
            frequency, density = noise.read_spectrum(run / f"noise_{output}.txt")
            axis.loglog(frequency, density, label=f"IOUT{output[1:]}")
        axis.set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("current noise (A/rtHz)")
    axes[1].legend(fontsize=7)
    save(figure, "noise")


def main():
    try:
        for plot in (sys.argv[1:] or ("gm", "loop", "startup", "noise")):
            globals()[f"plot_{plot}"]()
    except (Missing, measure.MeasureError, noise.NoiseError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in sorted(PLOTS.glob("*.png")):
        if path.stat().st_size > 200_000:
            print(f"plots: {path} is over 200 kB", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
