# ------------------------------------------------------------------------
# optimise.py : sizing of the LNA core by penalty function and BFGS
# ------------------------------------------------------------------------
# The noise factor at ss_hot is minimised with the squared-cutoff penalty
# on input match of "Synthesis methods for CMOS low-noise RF amplifiers
# (dissertation abstract)", chapter 2, and further penalties on gain,
# supply current, headroom, mirror matching and the held-code ratio.

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize

import core
import feed
import layout_caps
import mismatch

# ---------------------------------------------------------------- budgets
S11_MAX_DB   = -12.0
S21_MIN_DB   = 14.0
IDD_MAX      = 2.45e-3
SIGMA_MAX    = 0.04
SINK_MIN     = 0.25
VCAS_ROOM    = 0.15

# The model's |Vdsat| of M3 reads 14 to 25 mV below the schematic's .op in
# strong inversion at tt and ss (sizing/opcheck.py on the first netlist of
# this sizing), so M3's headroom is held that much further from its edge.
M3_VDSAT_ERROR = 0.025
WEIGHT       = 200.0
INFEASIBLE   = 1e6

SPEC_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
BIAS_CORNERS = ("ss_cold", "tt_85", "ss_85", "ff_85")
SHARE_CORNER = "ff_hot"
SHARE_SPREAD = 0.01
NOISE_CORNER = "ss_hot"
TRIM_VDD     = 1.20
L2           = 0.15

# Bias currents beside the reference and the mirror input, at the trim
# point: the amplifier that holds the input's drain (tail), the RFOUT
# replica and the VCAS replica, each drawn from the reference's own units.
AMPLIFIER      = 10e-6
RFOUT_REPLICA  = 10e-6
VCAS_REPLICA   = 20e-6
DIVIDER        = 20e-6

# The VCAS replica is fed by two copies of the reference's output unit, so
# that its finger is wide enough to share M2's threshold.
VCAS_FEEDS     = 2

# One sigma of the trimmed current's drift from 27 C and 1.20 V to a hot
# corner: a third of the 1.2 % that a 3 sigma mirror sample drifted in the
# review's probe, until the hot-corner samples give their own.
DRIFT_SIGMA  = 0.004

# Relative sigma of the reference's output before the trim, where the
# study's measurement (sizing/mismatch_results.toml) is not given.
REFERENCE_SIGMA = 0.01

# ---------------------------------------------------------------- variables
# name, low, high, log scale. Each variable is mapped onto its range by a
# logistic function, so the search itself is unconstrained.
VARIABLES = (
    ("w1",      64.0,    1600.0,  True),    # M1 total width, um
    ("wf1",     1.0,     8.0,     False),   # M1 finger width, um
    ("l1",      0.15,    0.35,    False),   # M1 length, um
    ("w2_w1",   0.1,     1.0,     False),   # M2 width over M1 width
    ("w3",      32.0,    1000.0,  True),    # M3 total width, um
    ("wf3",     2.0,     8.0,     False),   # M3 finger width, um
    ("l3",      0.35,    1.0,     False),   # M3 length, um
    ("ratio",   8.0,     64.0,    True),    # M3 over the mirror input
    ("rf",      250.0,   2000.0,  True),    # feedback resistor at tt, ohm
    ("cc",      19.5e-12, 40e-12, True),    # coupling capacitor at tt, F
    ("vdrop",   0.12,    0.40,    False),   # M1's drain at tt, V
    ("kcas",    0.60,    0.95,    False),   # divider VCAS over VDDI (lever table only)
    ("cshunt",  0.0,     8e-12,   False),   # MIM shunt at M1's gate at tt, F
    ("itarget", 1.3e-3,  2.6e-3,  True),    # supply current that the trim sets
    ("units",   2.0,     15.0,    True),    # reference output units of 10 uA
)
NAMES = [v[0] for v in VARIABLES]

# The probe's region of the plan (M3 about 38 fingers of 5 by 0.38 um on a
# one-finger input) first, the first layout-aware attempt's end point
# second, then three spread points.
STARTS = (
    {"w1": 800, "wf1": 4, "l1": 0.15, "w2_w1": 0.16, "w3": 190, "wf3": 5, "l3": 0.38,
     "ratio": 38, "rf": 559, "cc": 30e-12, "vdrop": 0.20, "kcas": 0.86, "cshunt": 0.5e-12,
     "itarget": 2.30e-3, "units": 5},
    {"w1": 551, "wf1": 4, "l1": 0.18, "w2_w1": 0.78, "w3": 427, "wf3": 2.02, "l3": 0.63,
     "ratio": 41.3, "rf": 262, "cc": 40e-12, "vdrop": 0.20, "kcas": 0.749, "cshunt": 0.44e-12,
     "itarget": 2.124e-3, "units": 5},
    {"w1": 750, "wf1": 5, "l1": 0.15, "w2_w1": 0.2, "w3": 200, "wf3": 5, "l3": 0.4,
     "ratio": 20, "rf": 570, "cc": 31e-12, "vdrop": 0.22, "kcas": 0.86, "cshunt": 1e-12,
     "itarget": 2.25e-3, "units": 5},
    {"w1": 896, "wf1": 4, "l1": 0.15, "w2_w1": 0.25, "w3": 240, "wf3": 6, "l3": 0.5,
     "ratio": 30, "rf": 600, "cc": 30e-12, "vdrop": 0.20, "kcas": 0.82, "cshunt": 2e-12,
     "itarget": 2.2e-3, "units": 5},
    {"w1": 650, "wf1": 3, "l1": 0.15, "w2_w1": 0.31, "w3": 160, "wf3": 4, "l3": 0.35,
     "ratio": 40, "rf": 520, "cc": 28e-12, "vdrop": 0.18, "kcas": 0.86, "cshunt": 0.5e-12,
     "itarget": 2.3e-3, "units": 5},
)


def decode(x):
    values = {}
    for (name, low, high, log), u in zip(VARIABLES, x):
        s = 1.0 / (1.0 + math.exp(-max(min(float(u), 40.0), -40.0)))
        if log:
            values[name] = math.exp(math.log(low) + s * math.log(high / low))
        else:
            values[name] = low + s * (high - low)
    return values


def encode(values):
    x = []
    for name, low, high, log in VARIABLES:
        margin = 1e-4 * (high - low)
        v = min(max(values[name], low + margin), high - margin)
        s = math.log(v / low) / math.log(high / low) if log else (v - low) / (high - low)
        x.append(math.log(s / (1 - s)))
    return np.array(x)


# ---------------------------------------------------------------- penalties and picks
def squared_cutoff(x):
    """The squared-cutoff penalty: x squared above zero, nothing below."""
    return x * x if x > 0 else 0.0


def match_penalty(s11_db, limit_db=S11_MAX_DB):
    """Sum over frequencies of the cutoff of |S11| past the match budget."""
    gamma_max = 10 ** (limit_db / 20)
    return sum(squared_cutoff((10 ** (v / 20) - gamma_max) / gamma_max) for v in s11_db)


def worst(values, sense):
    """Key and value of the worst entry of a dict or sequence: sense 'max' or 'min'."""
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise ValueError("nothing to pick the worst of")
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r} is not max or min")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])


# ---------------------------------------------------------------- sizes
def sizes_of(values, cap_unit=None, min_input=1):
    """Device sizes from the variables; with cap_unit they are put on the drawing grid.

    On the grid, finger counts are even for the dummies (M1's a multiple of
    four, so that half of it is still even), the mirror's input is whole
    fingers of M3's unit at a whole ratio, lengths and widths lie on 10 nm,
    and Cc is an even number of MIM units.
    """
    wf1, wf3, l1, l3 = values["wf1"], values["wf3"], values["l1"], values["l3"]
    nf1 = values["w1"] / wf1
    nf2 = values["w1"] * values["w2_w1"] / wf1
    ratio = values["ratio"]
    nf3 = values["w3"] / wf3
    cc, cshunt = values["cc"], values["cshunt"]
    if cap_unit is not None:
        wf1, wf3 = round(wf1, 2), round(wf3, 2)
        l1, l3 = round(l1, 2), round(l3, 2)
        nf1 = max(4, 4 * round(nf1 / 4))
        nf2 = max(2, 2 * round(nf2 / 2))
        # M3's count is kept and the whole ratio follows it, so that M3's
        # density, and with it its headroom, stays where the search left it
        nin = max(min_input, round(nf3 / ratio))
        ratio = max(2, round(nf3 / nin))
        if nin * ratio % 2:
            ratio += 1 if ratio < nf3 / nin else -1
        nf3 = nin * ratio
        cc = max(2, 2 * round(cc / cap_unit / 2)) * cap_unit
        cshunt = round(cshunt / cap_unit) * cap_unit
    return core.Sizes(wf1=wf1, nf1=nf1, l1=l1, wf2=wf1, nf2=nf2, l2=L2, wf3=wf3, nf3=nf3,
                      l3=l3, ratio=ratio, rf=values["rf"], cc=cc, vdrop=values["vdrop"],
                      cshunt=cshunt, kcas=values["kcas"])


def units_of(values, sizes=None):
    """Output units of the reference; given the grid's sizes, whole, and
    scaled with the ratio so that the trim lands where the search left it."""
    if sizes is None:
        return values["units"]
    return max(1, round(values["units"] * values["ratio"] / sizes.ratio))


# ---------------------------------------------------------------- design context
@dataclass
class Context:
    model: object
    corners: dict          # name -> corner of corners.all_corners()
    passives: dict         # name -> r_factor, c_factor
    reference: dict        # name -> ratio of I_out to its trim corner's, aux current
    step: float            # largest trim step, relative
    pelgrom: dict          # a_vt, a_beta of pfet_01v8_lvt
    cap_unit: float        # one 29 um MIM unit at tt, F
    trim_range: dict = None  # process -> lowest and highest reference output, A
    noise_current: float = None   # fixes the ss_hot branch current (current sweep)
    trimmed: bool = True   # False: no search, every corner scales from tt
    strict: bool = True    # False while searching: a stack past the fit is penalised
    matched: bool = True   # False: a diode-connected mirror input, for comparison
    reference_sigma: float = REFERENCE_SIGMA
    study_units: int = 5   # output units of the reference as the study drew it
    # The first layout-aware attempt's choices, which the lever table turns
    # back one at a time: the mirror budget (2 % with 6 % of trim room), an
    # input of at least two fingers, the reference's output held at 45 to
    # 55 uA from five units, and the divider VCAS.
    sigma_max: float = SIGMA_MAX
    room_rule: str = "sigma"     # "sigma": 3 sigma and a step; "fixed": 6 % and a step
    min_input: int = 1
    fixed_reference: bool = False
    vcas: str = "replica"        # or "divider"
    feed: dict = None            # corner -> VCAS replica feed ratios (sizing/feed.py)
    s11_max_db: float = S11_MAX_DB


def held_from(ctx, name):
    """Corner whose operating point the code or the design's ratio was set at."""
    return trim_corner(name) if ctx.trimmed else "tt"


def trim_corner(name):
    """Corner at which the held code of this corner's process was searched."""
    if name.startswith("ss"):
        return "ss_trim"
    if name.startswith("ff"):
        return "ff_trim"
    return "tt"


def reference_table(results, candidate, trimmed=True):
    """Per corner: I_out over its trim corner's (or tt's), and the reference's own current.

    The reference's own current is the held code's in both cases; it is a
    few percent of the branch, and its change with the code is smaller still.
    """
    own = results[candidate]["supply_current_ua"]
    if trimmed:
        held = results[candidate]["held_ua"]
        return {name: {"ratio": held[name] / held[trim_corner(name)], "aux": own[name] * 1e-6}
                for name in held}
    free = results[candidate]["untrimmed_ua"]
    return {name: {"ratio": free[name] / free["tt"], "aux": own[name] * 1e-6} for name in free}


def bias_aux(ctx, name):
    """Current of the reference, the input's amplifier, the RFOUT replica and
    the VCAS replica or divider, at the trim point's supply."""
    copies = (AMPLIFIER + RFOUT_REPLICA if ctx.matched else 0.0) \
        + (VCAS_REPLICA if ctx.vcas == "replica" else 0.0)
    return ctx.reference[name]["aux"] + copies * ctx.reference[name]["ratio"] \
        + (DIVIDER if ctx.vcas == "divider" else 0.0)


def drain_voltage(ctx, sizes, name, vdd, ids, iout, iout_tt):
    if ctx.vcas == "divider":
        return core.divider_drain(ctx.model, name, vdd, sizes, ids)
    return replica_drain(ctx, sizes, name, vdd, ids, iout, iout_tt)


def replica_width(sizes, share_tt):
    """The VCAS replica's finger, at M2's density at tt, um."""
    return sizes.nf2 * sizes.wf2 * VCAS_FEEDS * share_tt / (sizes.ratio * sizes.units)


def replica_gate(ctx, sizes, name, width, current):
    """Gate voltage of the diode-connected VCAS replica, one finger of width
    um at M2's length."""
    vgs = 0.6
    try:
        for _ in range(3):
            vgs = ctx.model.op(core.NFET, name, width, sizes.l2, 1, current,
                               min(max(vgs, core.VDS_LOW), ctx.model.vds_range(core.NFET)[1]))["vgs"]
    except ValueError as error:
        raise core.BiasError(f"{name}: {error}") from None
    return vgs


def feed_ratio(ctx, name, vcas, vdd):
    """The VCAS replica feed's current over one output unit's at its headroom.

    Past the table's lowest point (a feed near VDDI), the search reads the
    lowest point and the headroom penalty steers it back; the chosen point
    is evaluated with that case an error."""
    room = vdd - core.HEADER_DROP - vcas
    if room < feed.VSD[0] and not ctx.strict:
        room = feed.VSD[0]
    try:
        return feed.ratio_at(ctx.feed, name, room)
    except feed.FeedError as error:
        raise core.BiasError(f"{name}: {error}") from None


def replica_drain(ctx, sizes, name, vdd, ids, iout, iout_tt):
    """M1's drain under VCAS from the replica, at the corner.

    The replica's current is a copy of the reference's output unit, so it
    follows iout, scaled by the uncascoded feed's loss at VCAS's headroom.
    The drop follows that current and the corner's resistor factor, and is
    vdrop at tt. The replica's width puts it at M2's density at tt.
    """
    if ctx.feed is None:
        return drop(ctx, sizes, name, iout, iout_tt)
    tt_vdd = ctx.corners["tt"]["vdd"]
    unit_tt = VCAS_FEEDS * iout_tt / sizes.units
    # the replica's width follows the feed's share at tt, found in a few steps
    share_tt = 1.0
    for _ in range(4):
        width = replica_width(sizes, share_tt)
        gate_tt = replica_gate(ctx, sizes, "tt", width, unit_tt * share_tt)
        share_tt = feed_ratio(ctx, "tt", sizes.vdrop * (1 + core.BODY) + gate_tt, tt_vdd)
    width = replica_width(sizes, share_tt)
    r_factor = ctx.passives[name]["r_factor"] / ctx.passives["tt"]["r_factor"]
    share = share_tt
    for _ in range(8):
        scale = iout / iout_tt * share / share_tt
        drop_c = sizes.vdrop * scale * r_factor
        vcas = drop_c * (1 + core.BODY) + replica_gate(ctx, sizes, name, width,
                                                       unit_tt * share_tt * scale)
        share_new = feed_ratio(ctx, name, vcas, vdd)
        if abs(share_new - share) < 1e-9:
            break
        share = 0.5 * (share + share_new)
    # M1's drain sits Vgs of M2 below VCAS, with M2's own body effect
    vx = drop_c
    try:
        for _ in range(50):
            m1 = ctx.model.op(core.NFET, name, sizes.wf1, sizes.l1, sizes.nf1, ids,
                              max(vx, core.VDS_LOW))
            m2 = ctx.model.op(core.NFET, name, sizes.wf2, sizes.l2, sizes.nf2, ids,
                              max(m1["vgs"] - vx, core.VDS_LOW))
            vx_new = (vcas - m2["vgs"]) / (1 + core.BODY)
            if abs(vx_new - vx) < 1e-10:
                return vx_new
            vx = vx_new
    except ValueError as error:
        raise core.BiasError(f"{name}: {error}") from None
    raise core.BiasError(f"M1's drain did not settle at {name}")


def drop(ctx, sizes, name, iout, iout_tt):
    """M1's drain voltage: the replica's current, a copy of the reference's,
    through the drop resistor, at the corner's resistor factor."""
    r_factor = ctx.passives[name]["r_factor"] / ctx.passives["tt"]["r_factor"]
    return sizes.vdrop * iout / iout_tt * r_factor


def factor_at(ctx, sizes, name, iout, point):
    if ctx.matched:
        return 1.0
    return core.mirror_factor(ctx.model, name, sizes, iout, point.vddi - point.vout)


def branch_current(ctx, sizes, name, itarget, scale=1.0):
    """Branch, supply and reference output current at a corner, and the bias point.

    The code search sets the supply current at 27 C and 1.20 V to itarget.
    From there the reference's output moves by its ratio to the trim corner,
    and M3 follows it through the mirror. The input sees M3's source-drain
    voltage, so the mirror's factor is one; with a diode input it moves with
    M3's drain voltage against the input's. Untrimmed, itarget is the supply
    current that the design sets at tt. scale multiplies the branch current,
    for a sample trimmed high.
    """
    iout_tt = (itarget - bias_aux(ctx, "tt")) / (sizes.ratio + 1.0)
    trim = held_from(ctx, name)
    trim_vdd = ctx.corners[trim]["vdd"] if trim == "tt" else TRIM_VDD
    aux_trim = bias_aux(ctx, trim)
    iout = (itarget - aux_trim) / (sizes.ratio + 1.0)
    if not ctx.matched:
        for _ in range(3):
            ids = sizes.ratio * iout
            point = core.bias(ctx.model, trim, trim_vdd, sizes, ids,
                              drain_voltage(ctx, sizes, trim, trim_vdd, ids, iout, iout_tt),
                              ctx.strict)
            factor = factor_at(ctx, sizes, trim, iout, point)
            iout = (itarget - aux_trim) / (sizes.ratio * factor + 1.0)
    iout *= ctx.reference[name]["ratio"]
    vdd = ctx.corners[name]["vdd"]
    ids = sizes.ratio * iout * scale
    point = core.bias(ctx.model, name, vdd, sizes, ids,
                      drain_voltage(ctx, sizes, name, vdd, ids, iout, iout_tt), ctx.strict)
    if not ctx.matched:
        for _ in range(3):
            ids = sizes.ratio * iout * scale * factor_at(ctx, sizes, name, iout, point)
            point = core.bias(ctx.model, name, vdd, sizes, ids,
                              drain_voltage(ctx, sizes, name, vdd, ids, iout, iout_tt),
                              ctx.strict)
    idd = ids + iout + bias_aux(ctx, name) * vdd / TRIM_VDD
    return ids, idd, iout, point


def mirror_input(ctx, sizes, name, iout):
    """Vsg and gm/Id of the mirror's input device, at M3's source-drain voltage."""
    try:
        op = ctx.model.op(core.PFET, name, sizes.wf3, sizes.l3, sizes.nin, iout, 0.5)
    except ValueError as error:
        raise core.BiasError(f"{name}: {error}") from None
    return op["vgs"], op["gm_id"]


def high_scale(ctx):
    """A trimmed sample at the top of its half step with 3 sigma of drift."""
    return (1 + ctx.step / 2) * (1 + 3 * DRIFT_SIGMA)


def evaluate(ctx, sizes, itarget, names=SPEC_CORNERS, bias_only=BIAS_CORNERS):
    """Predictions at each corner: currents, headroom, S11, S21 and NF."""
    table = {}
    for name in list(names) + list(bias_only):
        ids, idd, iout, point = branch_current(ctx, sizes, name, itarget)
        high = branch_current(ctx, sizes, name, itarget, high_scale(ctx))[3]
        vsg, gm_id = mirror_input(ctx, sizes, name, iout)
        row = {"ids": ids, "idd": idd, "iout": iout, "point": point, "point_high": high,
               "itarget": itarget, "sink": point.vddi - vsg, "gm_id_ref": gm_id}
        if name in names:
            caps = layout_caps.node_caps(sizes, name, point, ctx.cap_unit)
            resp = core.response(point, sizes, ctx.passives[name], ctx.corners[name]["temp"],
                                 caps)
            row.update({
                "caps": caps,
                "response": resp,
                "s11_max_db": worst(resp.s11_db, "max")[1],
                "s21_min_db": worst(resp.s21_db, "min")[1],
                "nf_max_db": worst(resp.nf_db, "max")[1],
                "nf_min_db": worst(resp.nf_db, "min")[1],
            })
        table[name] = row
    return table


PROCESSES = {"tt": "tt", "ss": "ss_trim", "ff": "ff_trim"}


def trim_room(ctx, sizes, itarget, units):
    """Per process: fractions of current to spare below and above the
    reference output that the search must find, within the trim's range.
    The range scales with the reference's output units."""
    room = {}
    scale = units / ctx.study_units
    for process, corner in PROCESSES.items():
        iout = branch_current(ctx, sizes, corner, itarget)[2]
        low, high = (value * scale for value in ctx.trim_range[process])
        room[process] = (1 - low / iout, high / iout - 1)
    return room


def room_needed(ctx, sigma):
    """Room towards either end: 3 sigma of mirror and reference, and one step."""
    if ctx.room_rule == "fixed":
        return 0.06 + ctx.step
    return 3 * math.hypot(sigma, ctx.reference_sigma) + ctx.step


def mirror_sigma(ctx, sizes, gm_id):
    return mismatch.mirror_sigma(ctx.pelgrom, gm_id, sizes.nin * sizes.wf3,
                                 sizes.nf3 * sizes.wf3, sizes.l3)


def summary(ctx, table, sizes):
    """Figures that the budgets bound, from an evaluated table."""
    spec = {k: v for k, v in table.items() if k in SPEC_CORNERS}
    high_corner, idd_high = worst({k: v["idd"] for k, v in spec.items()}, "max")
    quantum = 1 + ctx.step / 2
    ratio = spec["ff_hot"]["ids"] / spec["ss_hot"]["ids"] * quantum / (1 - ctx.step / 2)
    sink_corner, sink = worst({k: v["sink"] for k, v in table.items()}, "min")
    room_corner, vcas_room = worst({k: v["point"].vddi - v["point"].vcas
                                    for k, v in table.items()}, "min")
    share = table[SHARE_CORNER]["point"].margins
    return {
        "vcas_room": vcas_room, "vcas_room_corner": room_corner,
        "share_spread": abs(share["m1"] - share["m2"]),
        "nin": sizes.nin,
        "idd_high": idd_high * quantum * (1 + 2 * DRIFT_SIGMA),
        "idd_high_corner": high_corner,
        "ratio": ratio, "sink": sink, "sink_corner": sink_corner,
        "sigma": mirror_sigma(ctx, sizes, table["tt"]["gm_id_ref"]),
        "nf_noise": spec[NOISE_CORNER]["nf_max_db"],
        "nf_worst": worst({k: v["nf_max_db"] for k, v in spec.items()}, "max"),
        "s21_low": worst({k: v["s21_min_db"] for k, v in spec.items()}, "min")[1],
        "s11_high": worst({k: v["s11_max_db"] for k, v in spec.items()}, "max")[1],
    }


def penalty(ctx, table, sizes, units):
    figures = summary(ctx, table, sizes)
    total = 0.0
    for name in SPEC_CORNERS:
        total += match_penalty(table[name]["response"].s11_db, ctx.s11_max_db)
        total += squared_cutoff((S21_MIN_DB - table[name]["s21_min_db"]) / 3.0)
    total += squared_cutoff((figures["idd_high"] - IDD_MAX) / 0.1e-3)
    for name in SPEC_CORNERS + BIAS_CORNERS:
        for point in (table[name]["point"], table[name]["point_high"]):
            total += sum(squared_cutoff(-m / 0.01) for m in point.margins.values())
            total += squared_cutoff((M3_VDSAT_ERROR - point.margins["m3"]) / 0.01)
    # The held-code ratio is reported against its budget but not penalised:
    # its purpose, the nf row at ss_hot with the current budget at ff_hot,
    # is held by the objective and the current penalty themselves.
    total += squared_cutoff((SINK_MIN - figures["sink"]) / 0.05)
    # the VCAS replica's feed is a pfet from VDDI without a cascode
    if ctx.vcas == "replica":
        total += squared_cutoff((VCAS_ROOM - figures["vcas_room"]) / 0.05)
    if ctx.fixed_reference:
        iout = table["tt"]["iout"]
        total += squared_cutoff((45e-6 - iout) / 5e-6) + squared_cutoff((iout - 55e-6) / 5e-6)
    if ctx.trim_range is not None:
        figures["trim_room"] = trim_room(ctx, sizes, table["tt"]["itarget"], units)
        figures["room_needed"] = room_needed(ctx, figures["sigma"])
        for spare in figures["trim_room"].values():
            total += sum(squared_cutoff((figures["room_needed"] - s) / 0.01) for s in spare)
    # A divider VCAS is set so that M1 and M2 share the margin at ff_hot.
    # The replica holds M1's drain on its drop at every corner, and the
    # headroom penalties above hold both devices.
    if ctx.vcas == "divider":
        total += squared_cutoff((figures["share_spread"] - SHARE_SPREAD) / 0.05)
    total += squared_cutoff((ctx.min_input - figures["nin"]) / 0.2)
    total += squared_cutoff((figures["sigma"] - ctx.sigma_max) / ctx.sigma_max)
    return total, figures


def cost(ctx, values, detail=False, grid=None):
    if grid is not None:
        sizes = grid_sizes(ctx, values, grid)
    else:
        sizes = sizes_of(values, None, ctx.min_input)
        units = ctx.study_units if ctx.fixed_reference else units_of(values)
        sizes = replace(sizes, units=units)
    return sizes_cost(ctx, sizes, values["itarget"], detail)


def sizes_cost(ctx, sizes, itarget, detail=False):
    try:
        if ctx.noise_current is not None:
            itarget = itarget_for(ctx, sizes, ctx.noise_current)
        table = evaluate(ctx, sizes, itarget)
        spent, figures = penalty(ctx, table, sizes, sizes.units)
    except (core.BiasError, layout_caps.LayoutError) as error:
        return (INFEASIBLE, str(error)) if detail else INFEASIBLE
    # ss_hot is the noise corner of the plan, but ff_hot, with its low RF,
    # can be as noisy, so the worst corner is minimised
    noisiest = worst({k: table[k]["nf_max_db"] for k in SPEC_CORNERS}, "max")[1]
    factor = 10 ** (noisiest / 10)
    total = factor + WEIGHT * spent
    if detail:
        return total, {"factor": factor, "penalty": spent, "itarget": itarget,
                       "table": table, **figures}
    return total


def grid_sizes(ctx, values, cap_unit):
    """The drawing grid's sizes nearest the search's end, by cost.

    The mirror's input fingers, its whole ratio and the reference's whole
    output units are coarse steps of the trim's centre and of M3's density,
    so the neighbouring choices of the three are each evaluated and the
    cheapest is kept."""
    base = sizes_of(values, cap_unit, ctx.min_input)
    nf3 = values["w3"] / values["wf3"]
    nin0 = max(ctx.min_input, round(nf3 / values["ratio"]))
    best = None
    for nin in range(max(ctx.min_input, nin0 - 1), nin0 + 2):
        centre = round(nf3 / nin)
        for ratio in range(max(2, centre - 2), centre + 3):
            if nin * ratio % 2:
                continue
            if ctx.fixed_reference:
                choices = (ctx.study_units,)
            else:
                middle = max(1, round(values["units"] * values["ratio"] / ratio))
                choices = range(max(1, middle - 1), middle + 2)
            for units in choices:
                sizes = replace(base, nf3=nin * ratio, ratio=ratio, units=units)
                total = sizes_cost(ctx, sizes, values["itarget"])
                if best is None or total < best[0]:
                    best = (total, sizes)
    return best[1]


def itarget_for(ctx, sizes, ids_noise):
    """The trim target that gives ids_noise at the noise corner.

    The branch current is nearly proportional to the target less the
    reference's own current, so a few secant steps settle it.
    """
    low, high = 1.8e-3, 2.2e-3
    ids_low = branch_current(ctx, sizes, NOISE_CORNER, low)[0]
    ids_high = branch_current(ctx, sizes, NOISE_CORNER, high)[0]
    for _ in range(6):
        target = low + (ids_noise - ids_low) * (high - low) / (ids_high - ids_low)
        ids = branch_current(ctx, sizes, NOISE_CORNER, target)[0]
        if abs(ids - ids_noise) < 1e-9:
            break
        low, ids_low, high, ids_high = high, ids_high, target, ids
    return target


def search(ctx, starts=STARTS, iterations=300, restarts=4):
    """BFGS from each fixed start; the lowest end point wins.

    BFGS is started again from where it stopped, with a fresh Hessian,
    until a run gains less than a millionth of the cost, because its line
    search stops early where the squared cutoffs bend."""
    ends = []
    loose = replace(ctx, strict=False)
    for start in starts:
        x, runs, iterations_done, evaluations = encode(start), 0, 0, 0
        best = cost(loose, decode(x))
        while runs <= restarts:
            fit = minimize(lambda u: cost(loose, decode(u)), x, method="BFGS",
                           options={"maxiter": iterations, "gtol": 1e-6, "eps": 1e-4})
            runs += 1
            iterations_done += int(fit.nit)
            evaluations += int(fit.nfev)
            gain = best - float(fit.fun)
            if fit.fun < best:
                x, best = fit.x, float(fit.fun)
            if gain <= 1e-6 * abs(best):
                break
        values = decode(x)
        ends.append({"cost": cost(ctx, values), "values": values, "iterations": iterations_done,
                     "evaluations": evaluations, "runs": runs})
    best = worst({i: e["cost"] for i, e in enumerate(ends)}, "min")[0]
    return ends[best], ends
