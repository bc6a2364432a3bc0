"""Error and noise model of cgm_bias.

The gm x R / N error of a copy pair is written as the sum of its terms, each
with its sigma under mismatch. The parameters come from block simulations at
the same corner and Iref (bench/model.py makes them); the only constants typed
in here are the kit's mismatch coefficients.
"""

import math

# Matching constants of the SKY130 device models ("global" parameters, the
# mismatch section): single-device VT sigma in V um, poly body sigma in um, and
# the poly head sigma in um^0.5.
AVT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 10.89e-3}
POLY_BODY = 2.060e-2
POLY_HEAD = 6.300e-2

# The same models' res_high_po (poly resistor section): each segment has one
# head of 345.8312 ohm um over its width plus 0.1558 um, in series with its body.
POLY_HEAD_OHM_UM = 345.8312
POLY_HEAD_WIDEN = 0.1558

TERMS = ("loop", "offset", "iref", "folding", "mirror", "clamp", "curvature", "copy", "load", "bank", "rref")


# balance
# The summer's output carries no current when its input difference iA - iB is
# d_in + i_sum, where i_sum is its output current at the input difference d_in:
# one more unit of iA - iB takes one unit from VG0. The loop settles where the
# replica pair's iA - iB at Vd meets that.
def balance(d, d_in, i_sum):
    return d - d_in - i_sum


# summer error
# What the summer adds beside the FB sink: its output current i_sum at the input
# difference d_in it was given, plus that difference, less the FB sink's current.
def summer_error(i_sum, d_in, i_fb):
    return i_sum + d_in - i_fb


# finite loop gain
# The summer's error is read with VG0 held at the bank's gate voltage and at the
# mirror's balanced point V_MB. The pair's drains move with VG0 too, and the
# difference d that this moves in the pair is its own share of the output
# conductance, so it counts against the summer's.
def loop_error(e_working, e_balanced, d_working, d_balanced, i_fb):
    return (e_working - e_balanced - (d_working - d_balanced)) / i_fb


def output_conductance(i_sum, i_sum_up, d, d_up, step):
    """The summer's output conductance at VG0 with the pair's share, from VG0 raised by step."""
    return -((i_sum_up - i_sum) - (d_up - d)) / step


# pair offset
# Vos adds to Vd, so gm x R moves by -Vos / Vd; symmetric by layout.
def offset_sigma(area_side, vd, avt=AVT["nfet_01v8"]):
    return math.sqrt(2) * avt / math.sqrt(area_side) / vd


# Iref mismatch: I_FB / I_R sets gm x R
def iref_error(i_fb, i_r):
    return i_fb / i_r - 1


def stack_gm(gm_bottom, gds_bottom, gm_top, gmbs_top, gds_top):
    """gm of two series devices on one gate, the top one's drain held."""
    return gm_bottom + gds_bottom * (gm_top - gm_bottom) / (gm_top + gmbs_top + gds_top + gds_bottom)


def current_sigma(gm_over_id, area, avt=AVT["nfet_01v8"]):
    """sigma of the difference of two equal devices' currents, relative."""
    return gm_over_id * math.sqrt(2) * avt / math.sqrt(area)


# folding sources
# I_SA - I_SB reaches iA - iB directly. Each source is two units, so the
# difference of the sources spreads by 1/sqrt(2) of a unit pair's, relative.
def folding_error(i_sa, i_sb, i_fb):
    return (i_sa - i_sb) / i_fb


def degenerated_sigma(gm, i_unit, r_source, area, r_sigma, avt=AVT["pfet_01v8_lvt"]):
    """sigma of the difference of two degenerated units, relative to one unit's current."""
    loop = gm * r_source
    from_vt = (gm / i_unit) / (1 + loop) * math.sqrt(2) * avt / math.sqrt(area)
    from_r = loop / (1 + loop) * math.sqrt(2) * r_sigma
    return math.hypot(from_vt, from_r)


def poly_head(width):
    return POLY_HEAD_OHM_UM / (width + POLY_HEAD_WIDEN)


def poly_sigma(segments, width, length, r_head, r_body):
    """sigma of one res_high_po chain of equal segments, relative."""
    body = POLY_BODY / math.sqrt(width * length) * r_body
    head = POLY_HEAD / math.sqrt(width) * r_head
    return math.hypot(body, head) / (r_head + r_body) / math.sqrt(segments)


# summer mirror: its output sinks from VG0 what its input takes from FB
def mirror_error(i_in, i_out, i_fb):
    return -(i_out - i_in) / i_fb


# collapse clamp: sense copies on FA and FB, pull-down on VG0
def clamp_error(sense_a, sense_b, pull_down, i_fb):
    return -(sense_a - sense_b + pull_down) / i_fb


# large-Vd curvature
# The loop sets the pair's large-signal G = (iA - iB) / Vd; the clients see the slope at 0.
def curvature_error(g_small, g_large):
    return g_small / g_large - 1


# copy pair against replica: common mode and drain voltage, short-circuit gm
# at the replica's tail current
def copy_error(gm_short, gm_replica):
    return gm_short / gm_replica - 1


# real load: the drains move, so the output conductance takes its share
def load_error(gm_loaded, gm_short):
    return gm_loaded / gm_short - 1


# output bank: the loaded copy at the x1 output's current against the replica's tail current
def bank_error(gm_out, gm_tail):
    return gm_out / gm_tail - 1


# R_ref against the client's own resistor, here the bench meter
def rref_error(r_meter, r_core):
    return r_meter / r_core - 1


def budget(p):
    """{term: (systematic, sigma)}, relative, for the x1 copy pair."""
    i_fb = p["i_fb"]
    # two pairs of sense sinks, dead and healthy, each against its twin
    sense = math.sqrt(2) * current_sigma(p["sense_gm_id"], p["sense_area"])
    return {
        "loop": (loop_error(p["e_working"], p["e_balanced"], p["d_working"], p["d_balanced"], i_fb), 0.0),
        "offset": (0.0, offset_sigma(p["pair_area"], p["vd"])),
        "iref": (iref_error(i_fb, p["i_r"]), current_sigma(p["sink_gm_id"], p["sink_area"])),
        "folding": (folding_error(p["i_sa"], p["i_sb"], i_fb),
                    degenerated_sigma(p["unit_gm"], p["unit_i"], p["unit_r"], p["unit_area"], p["unit_r_sigma"])
                    * p["i_sa"] / math.sqrt(2) / i_fb),
        "mirror": (mirror_error(p["i_min"], p["i_mout"], i_fb), current_sigma(p["mirror_gm_id"], p["mirror_area"])
                   * p["i_min"] / i_fb),
        "clamp": (clamp_error(p["sense_a"], p["sense_b"], p["pull_down"], i_fb), sense * p["sense_i"] / i_fb),
        "curvature": (curvature_error(p["g_small"], p["g_large"]), 0.0),
        "copy": (copy_error(p["gm_short"], p["g_small"]), 0.0),
        "load": (load_error(p["gm_tail"], p["gm_short"]), 0.0),
        "bank": (bank_error(p["gm_out"], p["gm_tail"]),
                 p["gm_slope"] * current_sigma(p["bank_gm_id"], p["bank_area"])),
        "rref": (rref_error(p["r_meter"], p["r_core"]), math.sqrt(2) * p["rref_sigma"]),
    }


def total(terms):
    """Systematic error as the sum of the terms, sigma as their root sum of squares."""
    return sum(error for error, _ in terms.values()), math.sqrt(sum(sigma ** 2 for _, sigma in terms.values()))


# output-current noise
# gm follows I_T with the slope d ln gm / d ln I, so its noise is the current's times that slope
def gm_noise(current_noise, current, slope):
    return slope * current_noise / current


def noise_by_source(device_power, group_of):
    """Integrated noise power of each source group; every device must belong to one."""
    groups = {}
    for device, power in device_power.items():
        group = group_of(device)
        groups[group] = groups.get(group, 0.0) + power
    return groups
