#!/usr/bin/env python3
"""Sinks bench of cgm_core: the FB sink's current over the R_ref sink's, in the whole block at its working point."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from model import Failed, groups, instance, read_subckt, simulate  # noqa: E402

NEIGHBOURS = ("casc_bias", "cm_bias", "out_bank", "rsel_logic", "cgm_range", "cgm_bias")

# The core among its real neighbours, loaded as every bench loads the block. The two sinks
# are read on their cascodes, which carry each sink's whole current to GB and FB.
BODY = """\
.param iref=2u
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias
xfix VCM VCM VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
optran 1 1 1 100n 200u 0
op
let fb_ua = 1e6 * abs({fb}[id])
let rref_ua = 1e6 * abs({rref}[id])
let sink_ratio = fb_ua / rref_ua
print fb_ua rref_ua sink_ratio
.endc
.end
"""


def deck(header, netlist, core):
    g = groups(core)
    for name in ("sink_f_cascode", "sink_r_cascode"):
        if len(g[name]) != 1:
            raise Failed(f"the core has {len(g[name])} devices in {name}, where one was drawn")
    prefix = "xdut.xsplit.xcore."
    cards = ["* cgm_core sinks: FB sink over R_ref sink in the whole block", f'.include "{header}"',
             f'.include "{netlist}"']
    cards += [f'.include "{ROOT}/cells/{cell}.spice"' for cell in NEIGHBOURS]
    cards += [f'.include "{ROOT}/bench/fixtures.spice"', ".options reltol=1e-6 vntol=1e-9 abstol=1e-14"]
    body = BODY.replace("{fb}", instance(prefix, g["sink_f_cascode"][0]))
    return "\n".join(cards) + "\n" + body.replace("{rref}", instance(prefix, g["sink_r_cascode"][0]))


def main():
    header, netlist, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "DIR"))
    core = read_subckt(Path(netlist).read_text(), "cgm_core")
    values = simulate(deck(header, netlist, core), folder, "sinks")
    for name in ("fb_ua", "rref_ua", "sink_ratio"):
        print(f"{name} = {values[name]:.8g}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError) as error:
        print(f"sinks bench: {error}", file=sys.stderr)
        sys.exit(1)
