#!/usr/bin/env python3
"""Model bench of cgm_bias: the error model's parameters from block simulations, and the transistors' figure beside it."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cgm_model  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import numpy as np  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT = "sky130_fd_pr__"


class Failed(Exception):
    pass


# core netlist

def read_subckt(text, name):
    """Devices of one .subckt as (name, nets, model, params), continuation lines joined. An
    instance of the schematic's rref is opened into its segments, named as ngspice names them."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise Failed(f"no subcircuit {name} in the netlist")
    devices = []
    for line in found[2].split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if len(words) == 5 and words[4].lower() == "rref":
            ports = dict(zip(("p", "n", "b"), (word.lower() for word in words[1:4])))
            for inner, nets, model, params in read_subckt(text, "rref"):
                nets = [ports.get(net, f"{words[0].lower()}.{net}") for net in nets]
                devices.append((f"{words[0].lower()}.{inner}", nets, model, params))
            continue
        at = next((i for i, word in enumerate(words) if word.lower().startswith(KIT)), None)
        if at is None:
            raise Failed(f"no kit device on the line: {line.strip()}")
        params = {}
        for word in words[at + 1:]:
            key, _, value = word.partition("=")
            if not re.fullmatch(NUMBER, value):
                raise Failed(f"no number in {word} on the line: {line.strip()}")
            params[key.lower()] = float(value)
        devices.append((words[0].lower(), [net.lower() for net in words[1:at]], words[at].lower()[len(KIT):], params))
    if not devices:
        raise Failed(f"the subcircuit {name} holds no device")
    return devices


def group_of(device):
    """The matched group of one core device, or None for dummies and the clamp's logic."""
    name, nets, model, params = device
    if model.startswith("res_"):
        if nets[0] == nets[1]:
            return None
        # R_ref sits in a p+ ring on VSS, the folding units' chains in an n+ ring on VDD
        body = nets[2]
        if body not in ("vss", "vdd"):
            raise Failed(f"resistor {name} has its body on {body}, neither VSS nor VDD")
        return "rref_segment" if body == "vss" else "source_segment"
    drain, gate, source, _ = nets
    ends = {drain, source}
    if len(ends | {gate}) == 1:
        return None
    rules = [
        ("nfet", "vcm", {"tail"}, "pair_a"),
        ("nfet", "gb", {"tail"}, "pair_b"),
        ("nfet", "vc2", {"tail"}, "range_fingers"),
        ("nfet", "gb2", {"tail"}, "range_fingers"),
        ("nfet", "vc3", {"tail"}, "range_fingers"),
        ("nfet", "gb3", {"tail"}, "range_fingers"),
        ("nfet", "iref", {"nr2", "vss"}, "sink_r_bottom"),
        ("nfet", "iref", {"nr1", "nr2"}, "sink_r_top"),
        ("nfet", "vbnc", {"nr1", "gb"}, "sink_r_cascode"),
        ("nfet", "iref", {"nf2", "vss"}, "sink_f_bottom"),
        ("nfet", "iref", {"nf1", "nf2"}, "sink_f_top"),
        ("nfet", "vbnc", {"nf1", "fb"}, "sink_f_cascode"),
        ("nfet", "mb", {"nm2", "vss"}, "mirror_in_bottom"),
        ("nfet", "mb", {"nm1", "nm2"}, "mirror_in_top"),
        ("nfet", "vbnc", {"nm1", "mb"}, "mirror_in_cascode"),
        ("nfet", "mb", {"nm5", "vss"}, "mirror_out_bottom"),
        ("nfet", "mb", {"nm4", "nm5"}, "mirror_out_top"),
        ("nfet", "vbnc", {"nm4", "vg0"}, "mirror_out_cascode"),
        ("nfet", "iref", {"da", "vss"}, "sense_da"),
        ("nfet", "iref", {"ra", "vss"}, "sense_ra"),
        ("nfet", "iref", {"db", "vss"}, "sense_db"),
        ("nfet", "iref", {"rb", "vss"}, "sense_rb"),
        ("nfet", "cld", {"nk3", "vg0"}, "pull_down"),
        ("nfet", "starve", {"nk5", "vg0"}, "pull_down"),
        ("nfet", "iref", {"iref", "ni1"}, "input_diode"),
        ("nfet", "iref", {"ni1", "vss"}, "input_diode"),
        ("nfet", "iref", {"nq1", "vss"}, "share"),
        ("nfet", "iref", {"nq1", "slv"}, "share"),
        ("pfet", "slv", {"slv"}, "source_diode"),
        ("pfet", "slv", {"fa"}, "source_a"),
        ("pfet", "slv", {"fb"}, "source_b"),
        ("pfet", "vbpc", {"fa", "vg0"}, "cascode_a"),
        ("pfet", "vbpc", {"fb", "mb"}, "cascode_b"),
    ]
    for kind, on_gate, touching, group in rules:
        if model.startswith(kind) and gate == on_gate and touching <= ends:
            return group
    return None


def groups(devices):
    found = {}
    for device in devices:
        group = group_of(device)
        if group:
            found.setdefault(group, []).append(device)
    wanted = ("pair_a", "pair_b", "sink_r_bottom", "sink_r_top", "sink_r_cascode", "sink_f_bottom", "sink_f_top",
              "sink_f_cascode", "mirror_in_bottom", "mirror_in_top", "mirror_in_cascode", "mirror_out_bottom",
              "mirror_out_top", "mirror_out_cascode", "sense_da", "sense_ra", "sense_db", "sense_rb", "pull_down",
              "source_a", "source_b", "cascode_a", "cascode_b", "rref_segment", "source_segment")
    if missing := [group for group in wanted if group not in found]:
        raise Failed(f"the core lacks {', '.join(missing)}")
    return found


# noise sources: the core's groups gathered, the other blocks by instance
SOURCES = {"pair": ("pair_a", "pair_b"), "range": ("range_fingers",), "rref": ("rref_segment",),
           "iref": ("sink_r_bottom", "sink_r_top", "sink_r_cascode", "sink_f_bottom", "sink_f_top", "sink_f_cascode",
                    "input_diode", "share"),
           "folding": ("source_a", "source_b", "source_diode", "source_segment"),
           "summer": ("cascode_a", "cascode_b", "mirror_in_bottom", "mirror_in_top", "mirror_in_cascode",
                      "mirror_out_bottom", "mirror_out_top", "mirror_out_cascode")}
BLOCKS = {"xdut.xsplit.xbank.": "bank", "xdut.xsplit.xbias.": "bias", "xdut.xsplit.xcm.": "bias",
          "xdut.xsplit.xrange.": "range", "xref.": "reference", "xcode.": "pins", "xfix.": "clients"}


def source_of(path, core):
    """The noise source of one instance path (xdut.xsplit.xcore.x23): a core group, a block, or the bench."""
    if path.startswith("xdut.xsplit.xcore."):
        group = group_of(core[path[len("xdut.xsplit.xcore."):]])
        return next((source for source, members in SOURCES.items() if group in members), "clamp")
    found = next((source for start, source in BLOCKS.items() if path.startswith(start)), None)
    if found is None:
        raise Failed(f"no noise source holds {path}")
    return found


def other_end(device, net):
    drain, _, source, _ = device[1]
    return source if drain == net else drain


# ngspice

def simulate(deck, folder, name):
    """Run one deck in the run folder; its 'name = number' lines."""
    path = Path(folder, f"{name}.cir")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|singular|aborted", line)]
    if done.returncode or bad:
        raise Failed(f"ngspice failed on {name}: {(bad or ['exit ' + str(done.returncode)])[0].strip()}")
    return read_values(log)


class Values(dict):
    """Printed figures; a figure that a run did not print, or printed as nan, stops the bench."""

    def __getitem__(self, key):
        if key not in self:
            raise Failed(f"the run printed no {key}")
        value = dict.__getitem__(self, key)
        if not math.isfinite(value):
            raise Failed(f"{key} is not finite")
        return value


def read_values(text):
    values = Values()
    for key, value in re.findall(rf"(?im)^(\w+)\s*=\s*({NUMBER}|nan|inf)\s*$", text):
        values[key.lower()] = float(value)
    return values


def deck(title, body, header, netlist, params, probes, cells=""):
    cards = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/cells/cgm_bias.spice"',
             f'.include "{ROOT}/bench/fixtures.spice"', cells]
    cards += [f".param {key}={value:.10g}" for key, value in params.items()]
    # VG0 sits on a loop with a gain of 2000: at reltol 1e-4 its operating point could stand
    # some 0.1 mV off balance, which is worth nA at the summer and 0.3 % in the model's books.
    cards += [".options reltol=1e-6 vntol=1e-9 abstol=1e-14"]
    text = Path(ROOT, "bench", "model", body).read_text()
    if "* probes\n" not in text:
        raise Failed(f"{body} has no probes line")
    return "\n".join(cards) + "\n" + text.replace("* probes\n", "\n".join(probes) + "\n")


def let(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def total_current(prefix, devices, quantity="id"):
    return " + ".join(f"abs({instance(prefix, device)}[{quantity}])" for device in devices)


# blocks cut from the core

PAIR = ("pair_a", "pair_b")
RREF_SINK = ("sink_r_bottom", "sink_r_top", "sink_r_cascode")
# The R range's fingers in the replica row are off at code 01, where the blocks run, so no
# block holds them; their switches in cgm_range keep them off FA and FB.
OUTSIDE_SUMMER = PAIR + RREF_SINK + ("rref_segment", "input_diode", "range_fingers")


def element(device):
    return device[0].replace(".", "_")


def instance(prefix, device):
    return f"@m.{prefix}{element(device)}.m{KIT}{device[2]}"


def card(device):
    name, nets, model, params = device
    return f"{element(device)} {' '.join(nets)} {KIT}{model} " + " ".join(f"{key}={value:.10g}" for key, value in params.items())


def subckt(name, ports, devices, foreign=()):
    """One block as a subcircuit of the core's own device lines. Its ports must all be reached,
    and no device may touch a net that belongs to a block left out (foreign)."""
    used = {net for _, nets, _, _ in devices for net in nets}
    if missing := [port for port in ports if port not in used]:
        raise Failed(f"the block {name} does not reach {', '.join(missing)}")
    if touched := sorted(used & set(foreign)):
        raise Failed(f"the block {name} touches {', '.join(touched)}, which belong to another block")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *map(card, devices), f".ends {name}"])


def chain(start, resistors):
    """The resistors reached from one net without passing through VDD."""
    found, nets = [], {start}
    while more := [device for device in resistors if device not in found and nets & set(device[1][:2])]:
        found += more
        nets |= {net for device in more for net in device[1][:2]} - {"vdd"}
    return found


def blocks(core):
    """The core cut into the blocks that the model runs alone."""
    g = groups(core)
    summer = [device for device in core if group_of(device) not in OUTSIDE_SUMMER and len(set(device[1])) > 1]
    diode = g["source_diode"]
    sources = {other_end(device, "slv") for device in diode}
    if len(sources) != 1:
        raise Failed("the folding sources' diode has more than one source net")
    slave = diode + chain(sources.pop(), g["source_segment"]) + g["share"]
    pair = [device for name in PAIR for device in g[name]]
    return "\n\n".join([
        subckt("iref_diode", ("iref", "vss"), g["input_diode"]),
        subckt("rref_block", ("vcm", "gb", "vss"), g["rref_segment"]),
        subckt("rref_sink", ("gb", "iref", "vbnc", "vss"), [device for name in RREF_SINK for device in g[name]]),
        subckt("slave_diode", ("slv", "iref", "vdd", "vss"), slave),
        subckt("summer", ("iref", "fa", "fb", "vg0", "mb", "slv", "cms", "vbnc", "vbpc", "vbp", "vdd", "vss"), summer,
               foreign=("vcm", "gb", "tail")),
        subckt("replica_pair", ("fa", "fb", "vcm", "gb", "tail", "vss"), pair),
    ]), g


def first_unit(g):
    """The fingers of the first folding unit on FA."""
    unit = {}
    for device in g["source_a"]:
        unit.setdefault(other_end(device, "fa"), []).append(device)
    return sorted(unit.items())[0][1]


# the closed loop, for the transistors' figure

def closed_loop(header, netlist, folder):
    tail = " + ".join(f"@m.xdut.xsplit.xbank.xt.xq{k}.xm1.m{KIT}nfet_01v8[id]" for k in range(1, 5))
    out = " + ".join(f"@m.xdut.xsplit.xbank.xo1.xq{k}.xm1.m{KIT}nfet_01v8[id]" for k in range(1, 5))
    probes = let("v_vcm", "v(VCM)") + let("i_tail", tail) + let("i_out", out)
    return simulate(deck("model: closed loop", "op.cir", header, netlist, {}, probes), folder, "closed")


# block runs

BANK_COLUMNS = ("i_tail", "i_out1", "v_vcm", "vd", "i_r", "i_slave", "v_cms", "r_meter", "bank_gm_id")
VG0_SWEEP = (0.3, 1.2, 20e-3)


def read_sweep(path, columns):
    """A DC sweep from wrdata: its scale and one array a column, named as the deck named them."""
    try:
        names, data = measure.read_wrdata(path, "v-sweep", len(columns) + 1)
    except measure.MeasureError as error:
        raise Failed(str(error)) from None
    if tuple(names[1:]) != tuple(columns):
        raise Failed(f"{path}: columns {' '.join(names[1:])} where {' '.join(columns)} were expected")
    return {name: data[:, index] for index, name in enumerate(names)}


class Bank:
    """The bank and the blocks it feeds, swept in V_VG0, read as functions of the logarithm of the
    tail current over the part of the sweep where that current rises. The x1 output and the slave
    are read as their ratios to the tail current, which vary slowly and keep their accuracy
    between points."""

    def __init__(self, sweep):
        rising = np.diff(sweep["i_tail"]) > 0
        if not rising[0]:
            raise Failed("the tail current does not rise with V_VG0 at the start of the sweep")
        end = len(rising) + 1 if rising.all() else int(np.argmin(rising)) + 1
        self.sweep = {name: values[:end] for name, values in sweep.items()}
        if end < 10:
            raise Failed("the tail current rises over fewer than ten points of the sweep")
        for name in ("i_out1", "i_slave"):
            self.sweep[f"{name}_ratio"] = self.sweep[name] / self.sweep["i_tail"]
        self.sweep["di_dv"] = np.gradient(self.sweep["i_tail"], self.sweep["v-sweep"])
        self.low, self.high = self.sweep["i_tail"][0], self.sweep["i_tail"][-1]

    def __call__(self, name, i_tail):
        if not self.low <= i_tail <= self.high:
            raise Failed(f"a tail current of {i_tail:.4g} A is outside the bank's sweep")
        at = lambda values: float(np.interp(math.log(i_tail), np.log(self.sweep["i_tail"]), values))
        if name in ("i_out1", "i_slave"):
            return i_tail * at(self.sweep[f"{name}_ratio"])
        return at(self.sweep["v-sweep" if name == "v_vg0" else name])


def bank_run(header, netlist, folder, cells):
    probe = f"@m.xbank.xt.xq1.xm1.m{KIT}nfet_01v8"
    probes = [f"save all {probe}[gm] {probe}[id]", "dc vg0 {} {} {}".format(*VG0_SWEEP),
              "let i_tail = -i(vtl)", "let i_out1 = i(vo1)", "let v_vcm = v(VCM)", "let vd = v(VCM) - v(GB)",
              "let i_r = i(vrs)", "let i_slave = i(vslv)", "let v_cms = v(CMS)",
              "let r_meter = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)",
              f"let bank_gm_id = {probe}[gm] / {probe}[id]",
              "set wr_singlescale", "set wr_vecnames", "wrdata bank.txt " + " ".join(BANK_COLUMNS)]
    simulate(deck("model: bank and the blocks it feeds", "bank.cir", header, netlist, {}, probes, cells), folder, "bank")
    return Bank(read_sweep(Path(folder, "bank.txt"), BANK_COLUMNS))


SUMMERS = {"v": "xsv.", "m": "xsm.", "u": "xsu."}
SUMMER_GROUPS = ("sink_f_cascode", "mirror_in_cascode", "mirror_out_cascode", "pull_down", "sense_da", "sense_ra",
                 "sense_db", "sense_rb", "source_a", "source_b")
V_UP = 10e-3


def point_inputs(bank, i_tail):
    """What the neighbours' runs give the pair, the summer and the copy pair at one tail current.
    The summer's inputs take iA - iB as I_R, the model's first-order balance."""
    get = lambda name: bank(name, i_tail)
    return {"i_tail": i_tail, "v_vcm": get("v_vcm"), "vd": get("vd"), "i_r": get("i_r"), "i_slave": get("i_slave"),
            "v_cms": get("v_cms"), "v_vg0": get("v_vg0"), "i_out1": get("i_out1"), "d_in": get("i_r")}


def point_probes(k, x, g, fingers):
    """Control lines for one step: the sources set, the operating point and the slopes read."""
    lines = [f"alter vcms dc = {x['v_cms']:.10g}"]
    for state in SUMMERS:
        lines += [f"alter ia{state} dc = {(x['i_tail'] + x['d_in']) / 2:.10g}",
                  f"alter ib{state} dc = {(x['i_tail'] - x['d_in']) / 2:.10g}",
                  f"alter is{state} dc = {x['i_slave']:.10g}"]
    lines += [f"alter vgv dc = {x['v_vg0']:.10g}", f"alter vgu dc = {x['v_vg0'] + V_UP:.10g}",
              f"alter vrg dc = {x['v_vcm']:.10g}", f"alter vrd dc = {x['v_vcm'] - x['vd']:.10g}",
              f"alter irt dc = {x['i_tail']:.10g}", f"alter iut dc = {x['i_tail']:.10g}",
              f"alter imt dc = {x['i_tail']:.10g}", f"alter vsc dc = {x['v_vcm'] - x['vd'] / 2:.10g}",
              f"alter ist dc = {x['i_tail']:.10g}", f"alter vcc dc = {x['v_vcm']:.10g}",
              f"alter ict dc = {x['i_tail']:.10g}", f"alter ikt dc = {x['i_tail']:.10g}",
              f"alter ico dc = {x['i_out1']:.10g}", f"alter icu dc = {1.05 * x['i_out1']:.10g}", "op"]
    lines += let(f"i_sum_v_{k}", "i(vgv)") + let(f"i_sum_m_{k}", "i(vgm)") + let(f"i_sum_u_{k}", "i(vgu)")
    lines += let(f"d_{k}", "i(vra) - i(vrb)") + let(f"d_u_{k}", "i(vua) - i(vub)")
    lines += let(f"d_m_{k}", "i(vma) - i(vmb)") + let(f"v_mb_{k}", "v(MBM)")
    for state in "vm":
        for name in SUMMER_GROUPS:
            lines += let(f"i_{name}_{state}_{k}", total_current(SUMMERS[state], g[name]))
    prefix = SUMMERS["v"]
    for name in ("sink_f_bottom", "sink_f_top", "mirror_in_bottom", "mirror_in_top"):
        for quantity in ("gm", "gds", "gmbs", "id"):
            lines += let(f"{name}_{quantity}_{k}", f"abs({instance(prefix, g[name][0])}[{quantity}])")
    lines += let(f"sense_gm_{k}", f"abs({instance(prefix, g['sense_da'][0])}[gm])")
    lines += let(f"unit_gm_{k}", total_current(prefix, fingers, "gm")) + let(f"unit_i_{k}", total_current(prefix, fingers))
    lines += let(f"unit_vs_{k}", f"v({prefix}{other_end(fingers[0], 'fa')})") + let(f"v_vdd_{k}", "v(VDD)")

    # slopes, the short-circuit copy's drains held where the loaded copy put them
    lines += ["let kda = v(xct.da)", "let kdb = v(xct.db)", "alter vka dc = $&kda", "alter vkb dc = $&kdb",
              "dc vsx -0.5m 0.5m 1m"]
    slope = lambda plus, minus: f"((i({plus}) - i({minus}))[1] - (i({plus}) - i({minus}))[0]) / 1m"
    lines += let(f"g_small_{k}", slope("vsa", "vsb")) + let(f"gm_short_{k}", slope("vkb", "vka"))
    for name, pair in (("gm_tail", "xct"), ("gm_out", "xco"), ("gm_up", "xcu")):
        lines += let(f"{name}_{k}", slope(f"v.{pair}.va", f"v.{pair}.vb"))
    return lines


def core_run(header, netlist, folder, cells, g, fingers, bank, currents, name):
    """The pair, the summer and the copy pair at each tail current; one dict a current."""
    inputs = [point_inputs(bank, i_tail) for i_tail in currents]
    probes = [line for k, x in enumerate(inputs) for line in point_probes(k, x, g, fingers)]
    values = simulate(deck("model: pair, summer and copy pair alone", "core.cir", header, netlist, {}, probes, cells),
                      folder, name)
    points = steps(values, inputs)
    for point in points:
        point["residual"] = cgm_model.balance(point["d"], point["d_in"], point["i_sum_v"])
    return points


def steps(values, inputs):
    """The printed figures name_k sorted into step k, beside that step's inputs."""
    points = [Values(x) for x in inputs]
    for key in values:
        found = re.fullmatch(r"(\w+)_(\d+)", key)
        if found and int(found[2]) < len(points):
            points[int(found[2])][found[1]] = values[key]
    return points


BALANCE_TOLERANCE = 1e-6
BALANCE_STEPS = 8
STEP = 1e-3


def solve(run, bank, i_r):
    """The tail current at which the pair's iA - iB meets what the summer needs: a bracket on a
    coarse grid, then a Newton step from the blocks run at I_T and at I_T (1 + STEP), then secant
    steps of one run each."""
    grid = [current for current in i_r * np.geomspace(1.5, 40, 6) if bank.low <= current <= bank.high]
    points = run(grid, "grid")
    signs = [point["residual"] > 0 for point in points]
    if True not in signs or False not in signs or signs.index(True) == 0:
        raise Failed("the balance is not bracketed between {:.3g} and {:.3g} A of tail current".format(grid[0], grid[-1]))
    low, high = points[signs.index(True) - 1], points[signs.index(True)]
    share = low["residual"] / (low["residual"] - high["residual"])
    i_tail = low["i_tail"] * (high["i_tail"] / low["i_tail"]) ** share
    here, up = run([i_tail, i_tail * (1 + STEP)], "step0")
    dd_di = (up["d"] - here["d"]) / (up["i_tail"] - here["i_tail"])
    last = up
    for step in range(1, BALANCE_STEPS + 1):
        if abs(here["residual"]) < BALANCE_TOLERANCE * here["d_in"]:
            here["dd_di"] = dd_di
            return here
        slope = (last["residual"] - here["residual"]) / (last["i_tail"] - here["i_tail"])
        if slope <= 0:
            raise Failed(f"the balance does not rise with the tail current near {here['i_tail']:.4g} A")
        last, (here,) = here, run([here["i_tail"] - here["residual"] / slope], f"step{step}")
    raise Failed(f"the balance did not settle in {BALANCE_STEPS} steps")


def output_noise(core, header, netlist, folder):
    """Output-current noise figures of IOUT1 and IOUT8, in total and by source."""
    values = simulate(deck("model: output-current noise", "noise.cir", header, netlist, {}, []), folder, "noise")
    by_name = {device[0]: device for device in core}
    found = {}
    for output in ("x1", "x8"):
        current = abs(values[f"i_{output}"])
        try:
            frequency, density = noise.read_spectrum(Path(folder, f"noise_{output}.txt"))
            devices_path = Path(folder, f"noise_{output}_devices.txt")
            device_frequency, devices = noise.read_devices(devices_path)
            groups = {name: source_of(noise.instance(name), by_name) for name in devices}
            sources = noise.group_noise(device_frequency, devices, groups)
            found[f"noise_{output}_1k"] = noise.spot(frequency, density, 1e3)
            found[f"noise_{output}_1meg"] = noise.spot(frequency, density, 1e6)
            found[f"noise_{output}_rms"] = noise.integrated(frequency, density)
        except noise.NoiseError as error:
            raise Failed(str(error)) from None
        except KeyError as error:
            raise Failed(f"the noise run names a core device {error} that the netlist lacks") from None
        # every device's spectrum takes about 10 MB; the sums above are what we keep
        devices_path.unlink()
        found[f"i_{output}"] = current
        for source, rms in sorted(sources.items()):
            found[f"noise_{output}_{source}_pct"] = 100 * rms / current
    return found


def poly_width(device):
    """The width of a kit poly resistor, which its name carries (res_high_po_1p41 is 1.41 um)."""
    found = re.search(r"_(\d+)p(\d+)$", device[2])
    if not found:
        raise Failed(f"no width in the resistor model {device[2]}")
    return float(f"{found[1]}.{found[2]}")


def bank_area(netlist):
    """Gate area of one bank unit: its quarters' devices on the gate net G."""
    text = Path(netlist).read_text()
    quarter = sum(p["w"] * p["l"] for _, nets, _, p in read_subckt(text, "bank_quarter") if nets[1] == "g")
    unit = re.search(r"(?ims)^\.subckt\s+bank_unit\b(.*?)^\.ends", text)
    count = len(re.findall(r"(?im)^x\S*\s.*\sbank_quarter\s*$", unit[1])) if unit else 0
    if not quarter or not count:
        raise Failed("the bank's unit has no gate area")
    return quarter * count


def parameters(point, bank, g, fingers, netlist):
    """The model's parameters at its own balance, named as in cgm_model.budget."""
    x = point
    stack = {}
    for name in ("sink_f", "mirror_in"):
        bottom = [x[f"{name}_bottom_{q}"] for q in ("gm", "gds")]
        top = [x[f"{name}_top_{q}"] for q in ("gm", "gmbs", "gds")]
        stack[name] = cgm_model.stack_gm(*bottom, *top) / x[f"{name}_bottom_id"]
    area = lambda devices: sum(p["w"] * p["l"] for _, _, _, p in devices)
    i_fb = x["i_sink_f_cascode_v"]

    # the summer's error at the tail's gate voltage and balanced; the pair's chord at the balanced drains
    error = {state: cgm_model.summer_error(x[f"i_sum_{state}"], x["d_in"], x[f"i_sink_f_cascode_{state}"])
             for state in "vm"}
    i = lambda name: x[f"i_{name}_m"]

    # resistor chains: the folding units' segments shared among the units, and R_ref's
    segments = g["source_segment"]
    units = {other_end(device, net) for name, net in (("source_a", "fa"), ("source_b", "fb"), ("source_diode", "slv"))
             for device in g[name]}
    per_unit = len(segments) / len(units)
    unit_r = (x["v_vdd"] - x["unit_vs"]) / x["unit_i"]
    width = poly_width(segments[0])
    head = cgm_model.poly_head(width)
    unit_r_sigma = cgm_model.poly_sigma(per_unit, width, segments[0][3]["l"], head, unit_r / per_unit - head)
    rref = g["rref_segment"]
    r_core = x["vd"] / x["i_r"]
    width = poly_width(rref[0])
    head = cgm_model.poly_head(width)
    rref_sigma = cgm_model.poly_sigma(len(rref), width, rref[0][3]["l"], head, r_core / len(rref) - head)
    return {
        "i_fb": i_fb, "i_r": x["i_r"], "e_working": error["v"], "e_balanced": error["m"],
        "d_working": x["d"], "d_balanced": x["d_m"],
        "g_out_small": cgm_model.output_conductance(x["i_sum_v"], x["i_sum_u"], x["d"], x["d_u"], V_UP),
        "loop_gm": x["dd_di"] * bank("di_dv", x["i_tail"]),
        "pair_area": area(g["pair_a"]), "vd": x["vd"],
        "sink_gm_id": stack["sink_f"], "sink_area": area(g["sink_f_bottom"] + g["sink_f_top"]),
        "i_sa": i("source_a"), "i_sb": i("source_b"),
        "unit_gm": x["unit_gm"], "unit_i": x["unit_i"], "unit_r": unit_r, "unit_area": area(fingers),
        "unit_r_sigma": unit_r_sigma,
        "i_min": i("mirror_in_cascode"), "i_mout": i("mirror_out_cascode"),
        "mirror_gm_id": stack["mirror_in"], "mirror_area": area(g["mirror_in_bottom"] + g["mirror_in_top"]),
        "sense_a": i("sense_da") + i("sense_ra"), "sense_b": i("sense_db") + i("sense_rb"),
        "pull_down": i("pull_down"), "sense_gm_id": x["sense_gm"] / x["i_sense_da_v"],
        "sense_area": area(g["sense_da"]), "sense_i": x["i_sense_da_v"],
        "g_small": x["g_small"], "g_large": x["d_m"] / x["vd"],
        "gm_short": x["gm_short"], "gm_tail": x["gm_tail"], "gm_out": x["gm_out"],
        "gm_slope": math.log(x["gm_up"] / x["gm_out"]) / math.log(1.05),
        "bank_gm_id": bank("bank_gm_id", x["i_tail"]), "bank_area": bank_area(netlist),
        "r_meter": bank("r_meter", x["i_tail"]), "r_core": r_core, "rref_sigma": rref_sigma,
        "i_tail": x["i_tail"], "i_out": x["i_out1"],
    }


def main():
    header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    core = read_subckt(Path(netlist).read_text(), "cgm_core")
    cells, g = blocks(core)
    fingers = first_unit(g)

    bank = bank_run(header, netlist, folder, cells)
    run = lambda currents, name: core_run(header, netlist, folder, cells, g, fingers, bank, currents, name)
    point = solve(run, bank, bank.sweep["i_r"][-1])
    p = parameters(point, bank, g, fingers, netlist)
    terms = cgm_model.budget(p)
    error, sigma = cgm_model.total(terms)
    op = closed_loop(header, netlist, folder)

    for name, (value, spread) in terms.items():
        print(f"term_{name}_pct = {100 * value:.6g}")
        print(f"sigma_{name}_pct = {100 * spread:.6g}")
    summed = p["i_sa"] - p["i_sb"] - (p["i_mout"] - p["i_min"]) - (p["sense_a"] - p["sense_b"] + p["pull_down"])
    print(f"kcl_residual_pct = {100 * (p['e_balanced'] - summed) / p['i_fb']:.6g}")
    print(f"loop_dc_gain_db = {20 * math.log10(p['loop_gm'] / p['g_out_small']):.6g}")
    print(f"model_x1_pct = {100 * error:.6g}")
    print(f"sigma_x1_pct = {100 * sigma:.6g}")
    print(f"transistors_x1_pct = {op['err_x1_pct']:.6g}")
    print(f"diff_x1_pp = {100 * error - op['err_x1_pct']:.6g}")
    print(f"tail_model_ua = {1e6 * p['i_tail']:.6g}")
    print(f"tail_transistors_ua = {1e6 * op['i_tail']:.6g}")
    print(f"tail_diff_pct = {100 * (p['i_tail'] / op['i_tail'] - 1):.6g}")
    print(f"iout1_ua = {1e6 * op['i_out']:.6g}")
    print(f"vcm_v = {op['v_vcm']:.6g}")
    print(f"vcm_model_v = {point['v_vcm']:.6g}")

    spectra = output_noise(core, header, netlist, folder)
    for output in ("x1", "x8"):
        share = spectra[f"noise_{output}_rms"] / spectra[f"i_{output}"]
        print(f"noise_{output}_rms_pct = {100 * share:.6g}")
        print(f"gm_noise_{output}_pct = {100 * cgm_model.gm_noise(share, 1, p['gm_slope']):.6g}")
    for name, value in spectra.items():
        if not name.startswith("i_") and not name.endswith("_rms"):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
