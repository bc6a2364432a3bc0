#!/usr/bin/env python3
"""Writes the noise test cases of this folder in the layout of ngspice's wrdata; every file here is its output."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# three devices with their generators, flat over frequency
DEVICES = [
    ("onoise.m.xdut.xsplit.xcore.x23.msky130_fd_pr__nfet_01v8", 3e-12),
    ("onoise.m.xdut.xsplit.xcore.x23.msky130_fd_pr__nfet_01v8.1overf", 1.8e-12),
    ("onoise.m.xdut.xsplit.xcore.x23.msky130_fd_pr__nfet_01v8.id", 2.4e-12),
    ("onoise_r.xdut.xsplit.xcore.x15.x0.rbody", 4e-12),
    ("onoise_r.xdut.xsplit.xcore.x15.x0.rbody_1overf", 0.0),
    ("onoise_r.xdut.xsplit.xcore.x15.x0.rbody_thermal", 4e-12),
    ("onoise.m.xdut.xsplit.xbank.xo1.xq1.xm1.msky130_fd_pr__nfet_01v8", 1.2e-12),
    ("onoise.m.xdut.xsplit.xbank.xo1.xq1.xm1.msky130_fd_pr__nfet_01v8.1overf", 7.2e-13),
    ("onoise.m.xdut.xsplit.xbank.xo1.xq1.xm1.msky130_fd_pr__nfet_01v8.id", 9.6e-13),
]
TOTAL = (3e-12 ** 2 + 4e-12 ** 2 + 1.2e-12 ** 2) ** 0.5


def sweep(per_decade):
    return [100 * 10 ** (k / per_decade) for k in range(6 * per_decade + 1)]


def write(name, header, rows):
    lines = ["".join(f" {word:<17}" for word in header)]
    lines += ["".join(f" {value:.10e} " for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    return lines


def flicker(frequency):
    return 1e-11 * (100 / frequency) ** 0.5


def main():
    white = write("white.txt", ["frequency", "onoise_spectrum"], [[f, 2e-12] for f in sweep(20)])
    write("one_over_f.txt", ["frequency", "onoise_spectrum"], [[f, flicker(f)] for f in sweep(100)])
    write("coarse.txt", ["frequency", "onoise_spectrum"], [[f, flicker(f)] for f in sweep(1)])
    write("no_total.txt", ["frequency", "inoise_spectrum"], [[f, flicker(f)] for f in sweep(1)])
    write("devices_no_parts.txt", ["frequency", "onoise_spectrum"], [[f, 5e-12] for f in sweep(10)])

    # wrdata all repeats the scale and holds the input noise and the total
    names = [name for name, _ in DEVICES]
    values = [value for _, value in DEVICES]
    write("devices.txt", ["frequency", "frequency", "inoise_spectrum", *names, "onoise_spectrum"],
          [[f, f, 7e-6, *values, TOTAL] for f in sweep(10)])
    write("devices_reversed.txt", ["frequency", "frequency", "onoise_spectrum", *names[::-1]],
          [[f, f, TOTAL, *values[::-1]] for f in sweep(10)])
    write("devices_bad_total.txt", ["frequency", "frequency", "inoise_spectrum", *names, "onoise_spectrum"],
          [[f, f, 7e-6, *values, 2 * TOTAL] for f in sweep(10)])

    # a letter O for a zero on the fourth point, and a field missing on the sixth
    garbled = white.copy()
    garbled[4] = garbled[4].replace("2.0000000000e-12", "2.00000O0000e-12")
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    short = white.copy()
    short[6] = short[6].split("  ")[0]
    (HERE / "short_line.txt").write_text("\n".join(short) + "\n")

    # a run folder as the noise deck leaves it
    for source, target in (("white.txt", "noise_x1.txt"), ("one_over_f.txt", "noise_x8.txt"),
                           ("devices.txt", "noise_x1_devices.txt"), ("devices_reversed.txt", "noise_x8_devices.txt")):
        (HERE / "run" / target).write_text((HERE / source).read_text())


if __name__ == "__main__":
    main()
