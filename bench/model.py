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
import noise  # noqa: E402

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
SOURCES = {"pair": ("pair_a", "pair_b"), "rref": ("rref_segment",),
           "iref": ("sink_r_bottom", "sink_r_top", "sink_r_cascode", "sink_f_bottom", "sink_f_top", "sink_f_cascode",
                    "input_diode", "share"),
           "folding": ("source_a", "source_b", "source_diode", "source_segment"),
           "summer": ("cascode_a", "cascode_b", "mirror_in_bottom", "mirror_in_top", "mirror_in_cascode",
                      "mirror_out_bottom", "mirror_out_top", "mirror_out_cascode")}
BLOCKS = {"xdut.xsplit.xbank.": "bank", "xdut.xsplit.xbias.": "bias", "xdut.xsplit.xcm.": "bias",
          "xref.": "reference", "xfix.": "clients"}


def source_of(path, core):
    """The noise source of one instance path (xdut.xsplit.xcore.x23): a core group, a block, or the bench."""
    if path.startswith("xdut.xsplit.xcore."):
        group = group_of(core[path[len("xdut.xsplit.xcore."):]])
        return next((source for source, members in SOURCES.items() if group in members), "clamp")
    found = next((source for start, source in BLOCKS.items() if path.startswith(start)), None)
    if found is None:
        raise Failed(f"no noise source holds {path}")
    return found


def instance(prefix, device):
    name, _, model, _ = device
    return f"@m.{prefix}{name}.m{KIT}{model}"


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


def deck(title, body, header, netlist, params, probes):
    cards = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/cells/cgm_bias.spice"',
             f'.include "{ROOT}/bench/fixtures.spice"']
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


# the two runs

def closed_loop(header, netlist, folder):
    prefix = "xdut.xsplit.xcore."
    tail = " + ".join(f"@m.xdut.xsplit.xbank.xt.xq{k}.xm1.m{KIT}nfet_01v8[id]" for k in range(1, 5))
    out = " + ".join(f"@m.xdut.xsplit.xbank.xo1.xq{k}.xm1.m{KIT}nfet_01v8[id]" for k in range(1, 5))
    probes = []
    for name, node in (("v_vcm", "VCM"), ("v_gb", "gb"), ("v_fa", "fa"), ("v_fb", "fb"), ("v_mb", "mb")):
        probes += let(name, f"v({node if node == 'VCM' else prefix + node})")
    probes += let("v_vg0", "v(xdut.VG0)")
    probes += let("v_copy_da", "v(xfix.xc1.DA)") + let("v_copy_db", "v(xfix.xc1.DB)")
    probes += let("i_tail", tail) + let("i_out", out)
    values = simulate(deck("model: closed loop", "op.cir", header, netlist, {}, probes), folder, "closed")
    return values


def opened_loop(core, header, netlist, folder, op):
    prefix = "xdut.xcore."
    g = groups(core)
    unit = {}
    for device in g["source_a"]:
        unit.setdefault(other_end(device, "fa"), []).append(device)
    first_unit, fingers = sorted(unit.items())[0]
    currents = ("sink_r_cascode", "sink_f_cascode", "mirror_in_cascode", "mirror_out_cascode", "pull_down",
                "sense_da", "sense_ra", "sense_db", "sense_rb", "source_a", "source_b", "pair_a", "pair_b")

    # balanced: the summer output held at the mirror's input voltage
    probes = ["op"]
    for name in currents:
        probes += let(f"i_{name}_m", total_current(prefix, g[name]))

    # working point: the summer output held where the closed loop put it
    probes += ["alter vsum dc = {:.10g}".format(op["v_vg0"]), "op"]
    for name in currents:
        probes += let(f"i_{name}", total_current(prefix, g[name]))
    probes += let("i_sum_0", "i(vsum)")
    for name in ("sink_f_bottom", "sink_f_top", "mirror_in_bottom", "mirror_in_top"):
        device = g[name][0]
        for quantity in ("gm", "gds", "gmbs", "id"):
            probes += let(f"{name}_{quantity}", f"abs({instance(prefix, device)}[{quantity}])")
    probes += let("sense_gm", f"abs({instance(prefix, g['sense_da'][0])}[gm])")
    probes += let("unit_gm", total_current(prefix, fingers, "gm")) + let("unit_i", total_current(prefix, fingers))
    probes += let("unit_vs", f"v({prefix}{first_unit})")
    bank = f"@m.xdut.xbank.xt.xq1.xm1.m{KIT}nfet_01v8"
    probes += let("bank_gm_id", f"abs({bank}[gm] / {bank}[id])")
    probes += let("v_vcm_0", "v(VCM)") + let("v_gb_0", f"v({prefix}gb)") + let("v_vdd", "v(VDD)")
    probes += let("i_pair_large", "i(vrb) - i(vra)")

    # output conductance and loop transconductance at the working point
    probes += ["alter vsum dc = {:.10g}".format(op["v_vg0"] + 10e-3), "op"] + let("i_sum_up", "i(vsum)")
    probes += ["alter vsum dc = {:.10g}".format(op["v_vg0"]), "alter vg0 dc = {:.10g}".format(op["v_vg0"] + 1e-3), "op"]
    probes += let("i_sum_gate", "i(vsum)")
    probes += ["alter vg0 dc = {:.10g}".format(op["v_vg0"])]

    # pair slopes
    probes += ["dc vsx -0.5m 0.5m 1m"] + let("g_small", "((i(vsb) - i(vsa))[1] - (i(vsb) - i(vsa))[0]) / 1m")
    probes += ["dc vcx -0.5m 0.5m 1m"] + let("gm_copy_tail", "((i(v.xcp.va) - i(v.xcp.vb))[1] - (i(v.xcp.va) - i(v.xcp.vb))[0]) / 1m")
    probes += let("gm_short", "((i(vkb) - i(vka))[1] - (i(vkb) - i(vka))[0]) / 1m")
    probes += ["alter ict dc = {:.10g}".format(1.05 * op["i_tail"]), "dc vcx -0.5m 0.5m 1m"]
    probes += let("gm_copy_up", "((i(v.xcp.va) - i(v.xcp.vb))[1] - (i(v.xcp.va) - i(v.xcp.vb))[0]) / 1m")

    params = {"v_mb": op["v_mb"], "v_vg0": op["v_vg0"], "v_fa": op["v_fa"], "v_fb": op["v_fb"], "v_vcm": op["v_vcm"],
              "vd": op["v_vcm"] - op["v_gb"], "i_tail": op["i_tail"],
              "v_copy_da": op["v_copy_da"], "v_copy_db": op["v_copy_db"]}
    pair = [f"{name} {' '.join(nets)} {KIT}{model} " + " ".join(f"{key}={value:g}" for key, value in p.items())
            for name, nets, model, p in g["pair_a"] + g["pair_b"]]
    ports = {"fa": "DA", "fb": "DB", "vcm": "GA", "gb": "GB", "tail": "S", "vss": "0"}
    pair = [re.sub(r"\S+", lambda word: ports.get(word[0], word[0]), line, count=5) for line in pair]
    text = deck("model: opened loop and pair blocks", "blocks.cir", header, netlist, params, probes)
    text = text.replace(".control", ".subckt replica_pair DA DB GA GB S\n" + "\n".join(pair) + "\n.ends replica_pair\n\n.control", 1)
    return simulate(text, folder, "opened"), g, fingers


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


def parameters(op, blocks, g, fingers, netlist):
    """The model's parameters, named as in cgm_model.budget."""
    b = blocks
    stack = {}
    for name in ("sink_f", "mirror_in"):
        bottom = [b[f"{name}_bottom_{q}"] for q in ("gm", "gds")]
        top = [b[f"{name}_top_{q}"] for q in ("gm", "gmbs", "gds")]
        stack[name] = cgm_model.stack_gm(*bottom, *top) / b[f"{name}_bottom_id"]
    area = lambda devices: sum(p["w"] * p["l"] for _, _, _, p in devices)
    vd = b["v_vcm_0"] - b["v_gb_0"]
    i_fb, i_r = b["i_sink_f_cascode"], b["i_sink_r_cascode"]

    # what the summer adds to iA - iB beside the FB sink, balanced and at the working point
    def summer(state):
        i = lambda name: b[f"i_{name}{state}"]
        return (i("source_a") - i("source_b") - (i("mirror_out_cascode") - i("mirror_in_cascode"))
                - (i("sense_da") + i("sense_ra") - i("sense_db") - i("sense_rb")) - i("pull_down"))
    # resistor chains: the folding units' segments shared among the units, and R_ref's
    segments = g["source_segment"]
    units = {other_end(device, net) for name, net in (("source_a", "fa"), ("source_b", "fb"), ("source_diode", "slv"))
             for device in g[name]}
    per_unit = len(segments) / len(units)
    unit_r = (b["v_vdd"] - b["unit_vs"]) / b["unit_i"]
    width = poly_width(segments[0])
    head = cgm_model.poly_head(width)
    unit_r_sigma = cgm_model.poly_sigma(per_unit, width, segments[0][3]["l"], head, unit_r / per_unit - head)
    rref = g["rref_segment"]
    r_core = vd / i_r
    width = poly_width(rref[0])
    head = cgm_model.poly_head(width)
    rref_sigma = cgm_model.poly_sigma(len(rref), width, rref[0][3]["l"], head, r_core / len(rref) - head)
    # The loop term takes the summer's conductance with the pair's currents held, over the whole
    # span from V_MB to V_VG0, because at hot, low-supply corners it bends within that span.
    # The DC gain takes the slope at V_VG0.
    g_out = -(summer("") - summer("_m")) / (op["v_vg0"] - op["v_mb"])
    g_out_small = -(b["i_sum_up"] - b["i_sum_0"]) / 10e-3
    return {
        "i_fb": i_fb, "i_r": i_r, "g_out": g_out, "g_out_small": g_out_small, "v_vg0": op["v_vg0"], "v_mb": op["v_mb"],
        "loop_gm": -(b["i_sum_gate"] - b["i_sum_0"]) / 1e-3, "i_sum": b["i_sum_0"],
        "pair_area": area(g["pair_a"]), "vd": vd,
        "sink_gm_id": stack["sink_f"], "sink_area": area(g["sink_f_bottom"] + g["sink_f_top"]),
        "i_sa": b["i_source_a_m"], "i_sb": b["i_source_b_m"],
        "unit_gm": b["unit_gm"], "unit_i": b["unit_i"], "unit_r": unit_r, "unit_area": area(fingers),
        "unit_r_sigma": unit_r_sigma,
        "i_min": b["i_mirror_in_cascode_m"], "i_mout": b["i_mirror_out_cascode_m"],
        "mirror_gm_id": stack["mirror_in"], "mirror_area": area(g["mirror_in_bottom"] + g["mirror_in_top"]),
        "sense_a": b["i_sense_da_m"] + b["i_sense_ra_m"], "sense_b": b["i_sense_db_m"] + b["i_sense_rb_m"],
        "pull_down": b["i_pull_down_m"], "sense_gm_id": b["sense_gm"] / b["i_sense_da"],
        "sense_area": area(g["sense_da"]), "sense_i": b["i_sense_da"],
        "g_small": b["g_small"], "g_large": b["i_pair_large"] / vd,
        "gm_copy": b["gm_copy_tail"], "gm_short": b["gm_short"], "i_out": op["i_out"], "i_tail": op["i_tail"],
        "gm_slope": math.log(b["gm_copy_up"] / b["gm_copy_tail"]) / math.log(1.05),
        "bank_gm_id": b["bank_gm_id"], "bank_area": bank_area(netlist),
        "r_meter": op["r_meter"], "r_core": r_core, "rref_sigma": rref_sigma,
        "pair_difference": b["i_pair_a"] - b["i_pair_b"], "summer": summer(""),
    }


def main():
    header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    core = read_subckt(Path(netlist).read_text(), "cgm_core")
    op = closed_loop(header, netlist, folder)
    blocks, g, fingers = opened_loop(core, header, netlist, folder, op)
    p = parameters(op, blocks, g, fingers, netlist)
    terms = cgm_model.budget(p)
    error, sigma = cgm_model.total(terms)
    for name, (value, spread) in terms.items():
        print(f"term_{name}_pct = {100 * value:.6g}")
        print(f"sigma_{name}_pct = {100 * spread:.6g}")
    # iA - iB by the loop's equation at the working point, where the summer gives VG0 no current
    loop_sum = p["i_fb"] * (1 + sum(terms[name][0] for name in ("folding", "mirror", "clamp", "loop"))) - p["i_sum"]
    print(f"kcl_residual_pct = {100 * (p['pair_difference'] / loop_sum - 1):.6g}")
    print(f"loop_dc_gain_db = {20 * math.log10(p['loop_gm'] / p['g_out_small']):.6g}")
    print(f"model_x1_pct = {100 * error:.6g}")
    print(f"sigma_x1_pct = {100 * sigma:.6g}")
    print(f"transistors_x1_pct = {op['err_x1_pct']:.6g}")
    print(f"iout1_ua = {1e6 * op['i_out']:.6g}")
    print(f"vcm_v = {op['v_vcm']:.6g}")
    print(f"diff_x1_pp = {100 * error - op['err_x1_pct']:.6g}")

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
