#!/usr/bin/env python3
"""Fills the tables of doc/datasheet.in.md from one signoff run of cgm_bias and writes doc/datasheet.md."""

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low", "tt_hot_low", "ss_cold_low", "fs_hot_low", "sf_hot_high")
IREFS = ("1.6u", "2u", "2.4u")
TERMS = (("loop", "finite loop gain"), ("offset", "pair offset"), ("iref", "Iref mismatch (FB sink against R_ref sink)"),
         ("folding", "folding sources"), ("mirror", "summer mirror"), ("clamp", "collapse clamp's senses"),
         ("curvature", "large-Vd curvature"), ("copy", "copy pair against replica (common mode, drain voltage)"),
         ("load", "real load against short circuit"), ("bank", "output unit against tail unit"),
         ("rref", "R_ref against the client's resistor"))
SOURCES = (("pair", "replica pair"), ("rref", "R_ref"), ("iref", "Iref mirror and sinks"),
           ("folding", "folding sources and their resistors"), ("summer", "PMOS cascodes and summer mirror"),
           ("clamp", "collapse clamp"), ("bank", "output bank"), ("bias", "cascode and VCM bias"),
           ("range", "R range switches and logic"),
           ("reference", "reference current (bench)"), ("pins", "RSEL pins' drivers (bench)"),
           ("clients", "copy pairs and loads (bench)"))


class Missing(Exception):
    pass


# reading the run

def read_rows(run):
    """{row: [(where, value)]} from the run's values.csv."""
    path = run / "spec" / "values.csv"
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise Missing(f"{path}: {error.strerror}") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise Missing(f"{path}: not a values table")
    found = {}
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError:
            raise Missing(f"{path}: {row['row']} at {row['where']} is not a number") from None
        found.setdefault(row["row"], []).append((row["where"], value))
    return found


def read_printed(run, bench, where, log):
    """The 'name = number' lines of one run of a bench."""
    path = run / "spec" / bench / where / log
    try:
        text = path.read_text()
    except OSError as error:
        raise Missing(f"{path}: {error.strerror}") from None
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)
            if re.fullmatch(r"[-+]?\d[\d.]*(e[-+]?\d+)?", value, re.I)}


def model(run, corner, iref):
    return read_printed(run, "model", f"{corner}_iref_{iref}", "command.log")


def values(rows, name):
    if name not in rows:
        raise Missing(f"the run has no row {name}")
    return [value for _, value in rows[name]]


def listed(words):
    """Words as a sentence lists them: 'a', 'a and b', 'a, b and c'."""
    words = list(words)
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def at(rows, name, where):
    found = [value for place, value in rows.get(name, []) if place == where]
    if len(found) != 1:
        raise Missing(f"the run has {len(found)} values of {name} at {where}")
    return found[0]


def area(gds):
    import gdstk
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == "cgm_core")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


# tables

def number(value, digits=3):
    if value == 0:
        return "0"
    text = f"{value:.0f}" if abs(value) >= 100 else f"{value:.{digits}g}"
    return text.replace("-", "\u2212")


def signed(value, decimals=3):
    """A term of the budget: fixed decimals and a sign, so that the columns line up."""
    text = f"{value:+.{decimals}f}"
    return "0" if float(text) == 0 else text.replace("-", "\u2212")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def spread(name, numbers, typical, unit, where="every corner, 1.6 to 2.4 uA", low=True, high=True):
    return [name, number(min(numbers)) if low else "", number(typical), number(max(numbers)) if high else "", unit, where]


def characteristics(run, rows):
    outputs = [value for name in ("gm_x1", "gm_x2", "gm_x4", "gm_x8") for value in values(rows, name)]
    sigma = [value for name in ("gm_sigma_x1", "gm_sigma_x2", "gm_sigma_x4", "gm_sigma_x8") for value in values(rows, name)]
    supply = [value for name in ("supply_x1", "supply_x2", "supply_x4", "supply_x8") for value in values(rows, name)]
    start = [value for name in ("start_x1", "start_x2", "start_x4", "start_x8", "start_mid_x8") for value in values(rows, name)]
    from_vdd, where = mismatch_start(rows, 1)
    unclamped, unclamped_where = unclamped_start(rows)
    figures = {(corner, iref): model(run, corner, iref) for corner in CORNERS for iref in IREFS}
    pick = lambda name: [found[name] for found in figures.values()]
    typical = figures[("tt", "2u")]
    lines = [
        spread("gm x R / N - 1, outputs x1 to x8 (gm bench)", outputs, at(rows, "gm_x1", "tt iref=2u"), "%"),
        spread("sigma of that error under mismatch, 30 samples", sigma, at(rows, "gm_sigma_x1", "tt iref=2u, sigma of 30 samples"),
               "%", "tt, 1.6 to 2.4 uA", low=False),
        spread("change of gm x R from 1.62 to 1.98 V", supply, at(rows, "supply_x1", "tt iref=2u"), "%"),
        spread("loop phase margin", values(rows, "loop_pm"), at(rows, "loop_pm", "tt iref=2u"), "deg", high=False),
        spread("loop gain margin", values(rows, "loop_gain_margin"), at(rows, "loop_gain_margin", "tt iref=2u"), "dB", high=False),
        spread("loop DC gain (model bench)", pick("loop_dc_gain_db"), typical["loop_dc_gain_db"], "dB", high=False),
        ["error 20 us after a 1 us or 1 ms supply ramp, without mismatch", "", "", number(max(start)), "%", "every corner and start"],
        ["the same from VDD under mismatch", "", "", number(from_vdd), "%", where],
        ["the same from VDD with the clamp's latch held off", "", "", number(unclamped), "%", unclamped_where],
        spread("core supply current", values(rows, "idd_core"), at(rows, "idd_core", "tt iref=2u"), "uA", "tt, 1.6 to 2.4 uA"),
        spread("output current of IOUT1, I_T", pick("iout1_ua"), typical["iout1_ua"], "uA"),
        spread("VCM", pick("vcm_v"), typical["vcm_v"], "V"),
        spread("integrated output noise of IOUT1, 1 kHz to 10 MHz", pick("noise_x1_rms_pct"), typical["noise_x1_rms_pct"],
               "% of I", low=False),
        spread("resulting gm noise, 1 kHz to 10 MHz", pick("gm_noise_x1_pct"), typical["gm_noise_x1_pct"], "%", low=False),
        spread("model minus transistors, x1 gm error", values(rows, "model_agreement"), at(rows, "model_agreement", "tt iref=2u"), "pp"),
    ]
    for name, label in (("margin_x1", "IOUT1"), ("margin_x8", "IOUT8")):
        if name in rows:
            lines.append(spread(f"{label} working voltage above its compliance", values(rows, name), at(rows, name, "tt iref=2u"),
                                "V", high=False))
    return table(["Parameter", "Min", "Typ", "Max", "Unit", "Over"], lines)


def budget(run, iref):
    figures = {corner: model(run, corner, iref) for corner in CORNERS}
    lines = [[label] + [signed(figures[corner][f"term_{name}_pct"]) for corner in CORNERS] for name, label in TERMS]
    lines.append(["**model, sum of the terms**"] + [f"**{signed(figures[corner]['model_x1_pct'])}**" for corner in CORNERS])
    lines.append(["transistors (same run)"] + [signed(figures[corner]["transistors_x1_pct"]) for corner in CORNERS])
    lines.append(["model minus transistors (pp)"] + [signed(figures[corner]["diff_x1_pp"], 3) for corner in CORNERS])
    lines.append(["tail current, model against transistors (%)"]
                 + [signed(figures[corner]["tail_diff_pct"], 3) for corner in CORNERS])
    return table(["Term (%)", *CORNERS], lines)


def mismatch(run, rows):
    """The model's sigma budget at tt beside the transistors' 30 samples, and at ss_cold_low, the
    skewed crossing with its own 30-sample row."""
    places = [("tt", iref, "gm_sigma_x1", f"tt iref={iref}, sigma of 30 samples") for iref in IREFS]
    places.append(("ss_cold_low", "1.6u", "gm_sigma_x1_ss_cold_low", "ss_cold_low iref=1.6u, sigma of 30 samples"))
    figures = [model(run, corner, iref) for corner, iref, _, _ in places]
    lines = [[label] + [number(found[f"sigma_{name}_pct"], 2) for found in figures]
             for name, label in TERMS if any(found[f"sigma_{name}_pct"] for found in figures)]
    lines.append(["**model, root sum of squares**"] + [f"**{number(found['sigma_x1_pct'], 3)}**" for found in figures])
    lines.append(["transistors, 30 samples"] + [number(at(rows, row, where), 3) for _, _, row, where in places])
    return table(["Sigma (%)", *(f"{corner}, {iref[:-1]} uA" for corner, iref, _, _ in places)], lines)


def noise(run):
    found = model(run, "tt", "2u")
    lines = [[label, number(found[f"noise_x1_{name}_pct"], 2), number(found[f"noise_x8_{name}_pct"], 2)] for name, label in SOURCES]
    lines.append(["**total**", f"**{number(found['noise_x1_rms_pct'], 3)}**", f"**{number(found['noise_x8_rms_pct'], 3)}**"])
    lines.append(["spot noise at 1 kHz (pA/rtHz)", number(1e12 * found["noise_x1_1k"]), number(1e12 * found["noise_x8_1k"])])
    lines.append(["spot noise at 1 MHz (pA/rtHz)", number(1e12 * found["noise_x1_1meg"]), number(1e12 * found["noise_x8_1meg"])])
    return table(["Source (% of the output current, 1 kHz to 10 MHz)", "IOUT1", "IOUT8"], lines)


def key(run, rows, size):
    outputs = [value for name in ("gm_x1", "gm_x2", "gm_x4", "gm_x8") for value in values(rows, name)]
    sigma = values(rows, "gm_sigma_x1") + values(rows, "gm_sigma_x8")
    supply = [value for name in ("supply_x1", "supply_x2", "supply_x4", "supply_x8") for value in values(rows, name)]
    typical = model(run, "tt", "2u")
    currents = [model(run, corner, iref)["iout1_ua"] for corner in CORNERS for iref in IREFS]
    noise = [model(run, corner, iref)["noise_x1_rms_pct"] for corner in CORNERS for iref in IREFS]
    start = [value for name in ("start_x1", "start_x2", "start_x4", "start_x8") for value in values(rows, name)]
    lines = [
        ["gm x R / N - 1, every output", number(min(outputs)), number(at(rows, "gm_x1", "tt iref=2u")), number(max(outputs)), "%"],
        ["sigma of gm x R under mismatch (tt)", "", number(at(rows, "gm_sigma_x1", "tt iref=2u, sigma of 30 samples")),
         number(max(sigma)), "%"],
        ["change of gm x R over the supply range", number(min(supply)), number(at(rows, "supply_x1", "tt iref=2u")),
         number(max(supply)), "%"],
        ["loop phase margin", number(min(values(rows, "loop_pm"))), number(at(rows, "loop_pm", "tt iref=2u")), "", "deg"],
        ["output error 20 us after a supply ramp, without mismatch", "", "", number(max(start)), "%"],
        [f"the same from VDD under mismatch, at {listed(mismatch_corners(rows, 1))}", "", "",
         number(mismatch_start(rows, 1)[0]), "%"],
        ["core supply current (tt)", number(min(values(rows, "idd_core"))), number(at(rows, "idd_core", "tt iref=2u")),
         number(max(values(rows, "idd_core"))), "uA"],
        ["I_T, the current of IOUT1", number(min(currents)), number(typical["iout1_ua"]), number(max(currents)), "uA"],
        ["output noise of IOUT1, 1 kHz to 10 MHz", "", number(typical["noise_x1_rms_pct"]), number(max(noise)), "% of I_T"],
        ["drawn area of the core", "", number(size), "", "um2"],
    ]
    return table(["Key parameter", "Min", "Typ", "Max", "Unit"], lines)


CODES = (("01", 1, ""), ("10", 2, "range_"), ("11", 3, "range_"))


def place(where):
    """A values.csv place ('tt iref=2u rsel=3, sigma of 30 samples') as its corner and conditions."""
    head = where.split(",")[0].split()
    return head[0], {name: value for name, _, value in (word.partition("=") for word in head[1:])}


def code_values(rows, name, rsel, corner=None, iref=None):
    """A row's values at one code, and at one corner and Iref if given; a run with no rsel is at code 01."""
    found = []
    for where, value in rows.get(name, []):
        at_corner, conditions = place(where)
        if float(conditions.get("rsel", 1)) != rsel:
            continue
        if corner and at_corner != corner or iref and conditions.get("iref") != iref:
            continue
        found.append(value)
    if not found:
        raise Missing(f"the run has no {name} at code rsel={rsel}" + (f", {corner}, {iref}" if corner else ""))
    return found


def folder_conditions(name):
    return dict(re.findall(r"([a-z]+)_([0-9.]+u?)(?=_|$)", name))


def start_times(run, rsel):
    """Power-up times to within 1 % after a 1 us ramp from either rail, at every corner run at this code,
    without mismatch and with the collapse clamp in place."""
    times = []
    for folder in sorted((run / "spec" / "startup").glob("*")):
        conditions = folder_conditions(folder.name)
        if "sample" in conditions or float(conditions.get("clamp", 1)) == 0:
            continue
        if float(conditions.get("rsel", 1)) == rsel and conditions.get("ramp") == "1u" and float(conditions.get("rail", -1)) in (0, 1):
            times.append(read_printed(run, "startup", folder.name, "post.log")["settle_time_us"])
    if not times:
        raise Missing(f"the run has no start-up at code rsel={rsel}")
    return times


def mismatch_samples(rows, rsel):
    """The start from VDD under mismatch at a code: (place, value) of every output and sample."""
    prefix = "" if rsel == 1 else "range_"
    found = [(where, value) for n in (1, 2, 4, 8) for where, value in rows.get(f"{prefix}start_vdd_mismatch_x{n}", [])
             if float(place(where)[1].get("rsel", 1)) == rsel]
    if not found:
        raise Missing(f"the run has no start from VDD under mismatch at code rsel={rsel}")
    return found


def mismatch_corners(rows, rsel):
    """The corners of the start from VDD under mismatch at a code, in the project's order."""
    at_corners = {place(where)[0] for where, _ in mismatch_samples(rows, rsel)}
    return [corner for corner in CORNERS if corner in at_corners]


def irefs_of(places):
    """The Iref values of some places, as text ('1.6 uA and 2 uA')."""
    return listed(iref[:-1] + " uA" for iref in sorted({conditions.get("iref", "?") for _, conditions in places}))


def mismatch_start(rows, rsel):
    """The worst error of any output 20 us after a start from VDD over the mismatch samples at a code,
    and where those samples ran."""
    found = mismatch_samples(rows, rsel)
    corners = mismatch_corners(rows, rsel)
    samples = len({where for where, _ in found}) // len(corners)
    where = f"{listed(corners)}, {irefs_of(place(where) for where, _ in found)}, {samples} samples each"
    return max(value for _, value in found), where


def unclamped_start(rows):
    """The worst error of any output 20 us after a start from VDD with the latch held off, and where
    those starts ran."""
    found = [(where, value) for n in (1, 2, 4, 8) for where, value in rows.get(f"start_vdd_unclamped_x{n}", [])]
    if not found:
        raise Missing("the run has no start from VDD with the latch held off")
    places = [place(where) for where, _ in found]
    corners = [corner for corner in CORNERS if corner in {corner for corner, _ in places}]
    codes = [code for code, rsel, _ in CODES if any(float(conditions.get("rsel", 1)) == rsel for _, conditions in places)]
    where = f"{listed(corners)}, {irefs_of(places)}, code {listed(codes)}"
    return max(value for _, value in found), where


def mismatch_cell(rows, rsel):
    """The worst start from VDD under mismatch at a code, or a note where CI runs none there."""
    try:
        value, where = mismatch_start(rows, rsel)
    except Missing:
        return "not run"
    return f"{number(value)} ({where})"


def start_cell(run, rsel):
    """The longest power-up at a code, or a note where CI runs none there."""
    try:
        return number(max(start_times(run, rsel)))
    except Missing:
        return "not run (make crossings)"


def codes(run, rows):
    """Each built code at tt, 2 uA, with the worst over the corners where the code's rows ran."""
    columns = []
    for code, rsel, prefix in CODES:
        folders = ["tt_iref_2u"] if rsel == 1 else [f"tt_iref_2u_rsel_{rsel}", f"tt_iref_2u_rsel_{rsel:.1f}"]
        folder = next((name for name in folders if (run / "spec" / "gm" / name).is_dir()), folders[0])
        gm = read_printed(run, "gm", folder, "run.log")
        outputs = [value for n in (1, 2, 4, 8) for value in code_values(rows, f"{prefix}gm_x{n}", rsel)]
        sigma = code_values(rows, "gm_sigma_x1" if rsel == 1 else "range_sigma_x1", rsel, "tt", "2u")[0]
        columns.append([
            number(1e6 * (1 + gm["err_x1_pct"] / 100) / gm["r"]),
            f"{number(min(outputs))} to {number(max(outputs))}",
            number(gm["it_ua"]),
            number(sigma),
            number(min(code_values(rows, f"{prefix}loop_pm", rsel))),
            number(min(code_values(rows, f"{prefix}loop_gain_margin", rsel))),
            start_cell(run, rsel),
            mismatch_cell(rows, rsel),
            number(code_values(rows, f"{prefix}idd_core", rsel, "tt", "2u")[0]),
        ])
    labels = ["gm of one client unit, tt, 2 uA (uS)", "gm x R / N - 1, outputs x1 to x8, every corner (%)",
              "I_T, the current of IOUT1, tt, 2 uA (uA)", "sigma of the x1 gm error, tt, 2 uA, 30 samples (%)",
              "loop phase margin, least (deg)", "loop gain margin, least (dB)",
              "power-up to within 1 % after a 1 us ramp, longest, without mismatch (us)",
              "error 20 us after a 1 us ramp from VDD under mismatch, worst (%)", "core supply current, tt, 2 uA (uA)"]
    lines = [[label] + [column[k] for column in columns] for k, label in enumerate(labels)]
    return table(["At code", *(code for code, _, _ in CODES)], lines)


def folder_figures(run, bench, keep):
    """The printed figures of every run of a bench whose folder's conditions pass keep."""
    found = []
    for folder in sorted((run / "spec" / bench).glob("*")):
        if keep(folder_conditions(folder.name)):
            found.append({**read_printed(run, bench, folder.name, "run.log"), **read_printed(run, bench, folder.name, "post.log")})
    if not found:
        raise Missing(f"the run has no {bench} run that fits")
    return found


def transitions(run):
    """Code changes and a pin held at VDD/2, worst over the runs."""
    outputs = [f"settle_{name}_pct" for name in ("x1", "x2", "x4", "x8")]
    lines = []
    for change, label in ((1, "code 00 to 11 (00 runs as 01)"), (2, "code 11 to 01")):
        runs = folder_figures(run, "code_change", lambda found: float(found.get("change", -1)) == change)
        lines.append([label, number(max(max(found[name] for name in outputs) for found in runs)),
                      number(max(found["settle_time_us"] for found in runs)),
                      number(1e3 * max(found["clamp_v"] for found in runs)), ""])
    runs = folder_figures(run, "mid_rail", lambda found: True)
    lines.append(["RSEL1 or RSEL0 at VDD/2 for 50 us, then driven", number(max(max(found[name] for name in outputs) for found in runs)),
                  number(max(found["settle_time_us"] for found in runs)), number(1e3 * max(found["clamp_v"] for found in runs)),
                  number(max(found["crowbar_ua"] for found in runs))])
    return table(["Event", "error 20 us after (%)", "back within 1 % (us)", "clamp's CLD, highest (mV)",
                  "Schmitt inputs' draw (uA)"], lines)


def unit(run):
    found = read_printed(run, "gm", "tt_iref_2u", "run.log")
    return (f"a gate capacitance of {number(found['unit_cgg_ff'])} fF a side, a gm of {number(found['unit_gm_us'])} uS "
            f"a side and an fT of {number(found['unit_ft_mhz'])} MHz")


def load(run):
    found = read_printed(run, "gm", "tt_iref_2u", "run.log")
    return f"{number(found['load_kohm'])} kOhm/N to a separate supply at VDD ({number(found['load_drop_v'], 2)} V of drop at tt, 2 uA)"


def ports(run):
    gm = read_printed(run, "gm", "tt_iref_2u", "run.log")
    fit = read_printed(run, "compliance", "tt_iref_2u", "run.log")
    vcm = model(run, "tt", "2u")["vcm_v"]
    lines = [
        ["VDD, VSS", "supply", "1.62 to 1.98 V", "the block's supply; the clients' loads may use their own"],
        ["IREF", "in", f"{number(gm['viref'])} V", "reference current, 1.6 to 2.4 uA into the pin, from a PMOS mirror"],
        ["VCM", "out", f"{number(vcm)} V", "common-mode bias for the clients' gates; gates only, no DC load"],
        ["IOUT1", "out", f"{number(fit['work_x1_v'])} V (compliance {number(fit['compliance_x1_v'])} V)",
         "cascoded sink of I_T into a one-unit client's common source"],
        ["IOUT2, IOUT4", "out", "as IOUT1", "2 I_T and 4 I_T into clients of two and four units"],
        ["IOUT8", "out", f"{number(fit['work_x8_v'])} V (compliance {number(fit['compliance_x8_v'])} V)",
         "8 I_T into a client of eight units"],
        ["RSEL1, RSEL0", "in", "0 or VDD", "R range code from a register on VDD; Schmitt inputs, pulled low by "
         "about Iref/10; code 00 is not built and runs as 01"],
    ]
    return table(["Port", "Dir", "Voltage at tt, 2 uA", "Use"], lines)


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py RUN_FOLDER LABEL", file=sys.stderr)
        return 2
    run, label = Path(argv[1]), argv[2]
    try:
        rows = read_rows(run)
        width, height = area(ROOT / "build" / "gds" / "cgm_core.gds")
        fills = {
            "run": label,
            "key": key(run, rows, width * height),
            "unit": unit(run),
            "load": load(run),
            "ports": ports(run),
            "codes": codes(run, rows),
            "transitions": transitions(run),
            "characteristics": characteristics(run, rows),
            "vdd corners": listed(mismatch_corners(rows, 1)),
            "budget 2u": budget(run, "2u"),
            "budget 2.4u": budget(run, "2.4u"),
            "mismatch": mismatch(run, rows),
            "noise": noise(run),
            "area": f"{width:.1f} x {height:.1f} um ({width * height:,.0f} um2)".replace(",", " "),
        }
    except (Missing, KeyError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    text = (ROOT / "doc" / "datasheet.in.md").read_text()
    for name, fill in fills.items():
        marker = f"<!-- {name} -->"
        if marker not in text:
            print(f"datasheet.py: the template has no {marker}", file=sys.stderr)
            return 1
        text = text.replace(marker, fill)
    if leftover := re.findall(r"<!-- [\w. ]+ -->", text):
        print(f"datasheet.py: the template's {leftover[0]} has no fill", file=sys.stderr)
        return 1
    (ROOT / "doc" / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
