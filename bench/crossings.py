#!/usr/bin/env python3
"""Shortest benches of cgm_bias at every crossing of the specification's ranges, recorded in doc/crossings.md."""

import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"
CONFIG = BUILD / "crossings.toml"
TABLE = ROOT / "doc" / "crossings.md"

PROCESSES = ("ss", "tt", "ff", "fs", "sf")
TEMPERATURES = (0, 85)
SUPPLIES = (1.62, 1.98)
PASSIVES = ("low", "high")
IREFS = ("1.6u", "2.4u")
RAILS = ("0", "0.45", "0.55", "1")
# RSEL codes by the benches' rsel value; a run without one is at code 01
CODES = {"1": "01", "2": "10", "3": "11"}
# the code each change ends at, as code_change.spice numbers them
CHANGE_ENDS = {"1": "11", "2": "01"}

GM_ROWS = ("gm_x1", "gm_x2", "gm_x4", "gm_x8")
SUPPLY_ROWS = ("supply_x1", "supply_x2", "supply_x4", "supply_x8")
START_ROWS = ("start_x1", "start_x2", "start_x4", "start_x8", "start_mid_x8")
STEP_ROWS = ("start_step", "start_mid_step", "code_change_step", "mid_rail_step")
CHANGE_ROWS = ("code_change_x1", "code_change_x2", "code_change_x4", "code_change_x8")
MID_ROWS = ("mid_rail_x1", "mid_rail_x2", "mid_rail_x4", "mid_rail_x8")


class CrossingError(Exception):
    pass


def corner_name(process, temperature, supply, passives):
    return f"x_{process}_{temperature}c_{int(round(supply * 100))}_{passives}"


def crossings():
    for process, temperature, supply, passives in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, PASSIVES):
        yield corner_name(process, temperature, supply, passives), process, temperature, supply, passives


def config_text():
    lines = ['# written by bench/crossings.py: the locked configuration plus every crossing as a corner',
             'include = "signoff/cgm_bias.toml"', ""]
    for name, process, temperature, supply, passives in crossings():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}", f'res = "{passives}"', f'cap = "{passives}"', ""]
    return "\n".join(lines)


# Reading signoff's values.csv

def read_values(path):
    """Rows of a values.csv as (row, corner, conditions, value, netlist); a value that is not a number
    stays a string, so that a failed run shows in the table instead of vanishing."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"{path}: not a values.csv from signoff (header {table[0] if table else 'missing'})")
    entries = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise CrossingError(f"{path}, line {number}: {fields} is not row, where, value, unit, netlist")
        corner, _, conditions = fields[1].partition(" ")
        try:
            value = float(fields[2])
        except ValueError:
            value = fields[2] or "no value"
        entries.append((fields[0], corner, dict(re.findall(r"(\w+)=(\S+)", conditions)), value, fields[4]))
    if not entries:
        raise CrossingError(f"{path}: no rows")
    return entries


# Which cells each run simulated extracted

RUN_FOLDER = re.compile(r"^(x_[a-z]+_\d+c_\d+_[a-z]+)_((?:[a-z]+_[0-9.]+u?_?)+)$")
CONDITION = re.compile(r"([a-z]+)_([0-9.]+u?)(?:_|$)")
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic")


def number_text(value):
    """A condition's value as signoff writes it in a folder (3.0) or a values.csv (3), as one key."""
    try:
        return f"{float(value):g}"
    except ValueError:
        return value


def code_of(conditions):
    """The RSEL code that a run ends at: its rsel, the end of its code change, or 01."""
    if "change" in conditions:
        found = CHANGE_ENDS.get(number_text(conditions["change"]))
    else:
        found = CODES.get(number_text(conditions.get("rsel", "1")))
    if found is None:
        raise CrossingError(f"conditions {conditions} name no code")
    return found


def extracted_cells(spec_dir):
    """For each (crossing, Iref, code), the cells that every one of its runs took extracted, read from
    the header lines of each run's cells.spice; a run folder without one, or named otherwise, fails."""
    folders = sorted(path for path in Path(spec_dir).glob("*/*") if path.is_dir())
    if not folders:
        raise CrossingError(f"{spec_dir}: no run folders")
    found = {}
    for folder in folders:
        match = RUN_FOLDER.match(folder.name)
        conditions = dict(CONDITION.findall(match.group(2))) if match else {}
        if "iref" not in conditions:
            raise CrossingError(f"{folder}: not a crossing's run folder")
        try:
            text = (folder / "cells.spice").read_text()
        except OSError as error:
            raise CrossingError(f"{folder}/cells.spice: {error.strerror}") from None
        cells = {hit.group(1) for hit in map(EXTRACTED.match, text.splitlines()) if hit}
        key = (match.group(1), conditions["iref"], code_of(conditions))
        found[key] = found[key] & cells if key in found else cells
    return found


# Worst figures

def largest_magnitude(values):
    """The value farthest from zero, sign kept; a failed run (a string) wins over any number."""
    failed = [value for value in values if isinstance(value, str)]
    if failed:
        return failed[0]
    return max(values, key=abs) if values else None


def smallest(values):
    failed = [value for value in values if isinstance(value, str)]
    if failed:
        return failed[0]
    return min(values) if values else None


def largest(values):
    failed = [value for value in values if isinstance(value, str)]
    if failed:
        return failed[0]
    return max(values) if values else None


def summary(entries):
    """One line of worst figures for each crossing, Iref and code."""
    lines = {}
    for row, corner, conditions, value, netlist in entries:
        key = (corner, conditions.get("iref", "?"), code_of(conditions))
        line = lines.setdefault(key, {"gm": [], "supply": [], "headroom": [], "pm": [], "gain": [], "settle": [],
                                      "step": [], "ripple": [], "change": [], "mid": [], "netlist": set()})
        line["netlist"].add(netlist)
        if row in GM_ROWS:
            line["gm"].append(value)
        elif row in SUPPLY_ROWS:
            line["supply"].append(value)
        elif row.startswith("headroom_"):
            line["headroom"].append(value)
        elif row == "loop_pm":
            line["pm"].append(value)
        elif row == "loop_gain_margin":
            line["gain"].append(value)
        elif row in START_ROWS:
            line["settle"].append(value)
        elif row in STEP_ROWS:
            line["step"].append(value)
        elif row.startswith("ripple_"):
            line["ripple"].append(value)
        elif row in CHANGE_ROWS:
            line["change"].append(value)
        elif row in MID_ROWS:
            line["mid"].append(value)
    return {key: {"gm": largest_magnitude(line["gm"]), "supply": largest_magnitude(line["supply"]),
                  "headroom": smallest(line["headroom"]),
                  "pm": smallest(line["pm"]), "gain": smallest(line["gain"]), "settle": largest(line["settle"]),
                  "step": largest(line["step"]), "ripple": largest(line["ripple"]),
                  "change": largest(line["change"]), "mid": largest(line["mid"]),
                  "netlist": "/".join(sorted(line["netlist"]))}
            for key, line in lines.items()}


def cell(value, digits):
    if value is None:
        return "not run"
    if isinstance(value, str):
        return f"failed ({value})"
    return f"{value:.{digits}f}"


def table_text(rows, extracted, commit):
    out = ["# Crossings", "",
           f"Made by `make crossings` (bench/crossings.py) on commit {commit}. Each line is one crossing of",
           "the specification's ranges (process, temperature, supply, and res and cap together) at one",
           "Iref and RSEL code, with the worst figure over its runs: gm x R / N - 1 over the four copy",
           "pairs (gm bench), its change when the block's supply goes from 1.62 to 1.98 V with the client",
           "loads on the crossing's supply (supply bench), the least VDS - VDSsat over the matched groups",
           "(gm bench),",
           "phase and gain margin (loop bench), and the largest start-up error 20 us after a 1 us ramp",
           "with VG0 from 0, 0.45, 0.55 and 1 of VDD (startup bench), the largest error 20 us after a code",
           "change that ends at the line's code (00 to 11, 11 to 01; code_change bench) and after an RSEL",
           "pin held at VDD/2 for 50 us (codes 01 and 11; mid_rail bench), with the largest step ratio of",
           "those runs. The last column names the cells that every run of the line simulated extracted from",
           "their layout; the rest were schematic. Nothing here is judged by CI.", "",
           "| Crossing | Iref | Code | gm error % | supply % | headroom V | PM deg | GM dB | settle % | change % | "
           "mid-rail % | step ratio | ripple % | extracted |",
           "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for name, *_ in crossings():
        for iref in IREFS:
            for code in CODES.values():
                line = rows.get((name, iref, code))
                if line is None:
                    out.append(f"| {name} | {iref} | {code} | not run | | | | | | | | | | |")
                    continue
                out.append(f"| {name} | {iref} | {code} | {cell(line['gm'], 2)} | {cell(line['supply'], 2)} | "
                           f"{cell(line['headroom'], 3)} | {cell(line['pm'], 1)} | {cell(line['gain'], 1)} | "
                           f"{cell(line['settle'], 3)} | {cell(line['change'], 3)} | {cell(line['mid'], 3)} | "
                           f"{cell(line['step'], 3)} | {cell(line['ripple'], 4)} | "
                           f"{', '.join(sorted(extracted.get((name, iref, code), ()))) or 'none'} |")
    return "\n".join(out) + "\n"


def run(bench_groups, jobs):
    BUILD.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(config_text())
    (BUILD / "commit.txt").write_text(commit_name() + "\n")
    corners = ",".join(name for name, *_ in crossings())
    for tag, benches, conditions in bench_groups:
        out = BUILD / tag
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", corners, "--samples", "0",
                   "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        for condition in conditions:
            command += ["--at", condition]
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(done.stdout + done.stderr)
    return collect(bench_groups)


def collect(bench_groups):
    """The figures and extracted cells of runs already made, and the commit they ran on."""
    entries, extracted = [], {}
    for tag, _, _ in bench_groups:
        spec = BUILD / tag / "spec"
        entries += read_values(spec / "values.csv")
        for key, cells in extracted_cells(spec).items():
            extracted[key] = extracted[key] & cells if key in extracted else cells
    try:
        commit = (BUILD / "commit.txt").read_text().strip()
    except OSError:
        raise CrossingError(f"{BUILD / 'commit.txt'}: missing, so the runs' commit is unknown") from None
    return entries, extracted, commit


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted changes" if dirty else "")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the runs in build/crossings")
    arguments = parser.parse_args(argv[1:])
    irefs = "iref=" + ",".join(IREFS)
    codes = "rsel=" + ",".join(CODES)
    groups = [("dc", ["gm", "supply", "loop"], [irefs, codes]),
              ("startup", ["startup"], [irefs, "ramp=1u", "rail=" + ",".join(RAILS), codes]),
              ("change", ["code_change"], [irefs, "change=" + ",".join(CHANGE_ENDS)]),
              ("mid_rail", ["mid_rail"], [irefs, "rsel=1,3", "pin=0,1"])]
    try:
        entries, extracted, commit = collect(groups) if arguments.table_only else run(groups, arguments.jobs)
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    TABLE.write_text(table_text(summary(entries), extracted, commit))
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
