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
import layout_caps
import mismatch

# ---------------------------------------------------------------- budgets
S11_MAX_DB   = -12.0
S21_MIN_DB   = 14.0
IDD_MAX      = 2.45e-3
SIGMA_MAX    = 0.02
SINK_MIN     = 0.25
IOUT_RANGE   = (45e-6, 55e-6)
WEIGHT       = 200.0
INFEASIBLE   = 1e6

SPEC_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
BIAS_CORNERS = ("ss_cold", "tt_85", "ss_85", "ff_85")
TRIM_ROOM    = 0.06
SHARE_CORNER = "ff_hot"
SHARE_SPREAD = 0.01
NOISE_CORNER = "ss_hot"
TRIM_VDD     = 1.20
DIVIDER      = 20e-6
L2           = 0.15

# ---------------------------------------------------------------- variables
# name, low, high, log scale. Each variable is mapped onto its range by a
# logistic function, so the search itself is unconstrained.
VARIABLES = (
    ("w1",      64.0,    1600.0,  True),    # M1 total width, um
    ("wf1",     1.0,     8.0,     False),   # M1 finger width, um
    ("l1",      0.15,    0.35,    False),   # M1 length, um
    ("w2_w1",   0.2,     1.0,     False),   # M2 width over M1 width
    ("w3",      32.0,    1000.0,  True),    # M3 total width, um
    ("wf3",     2.0,     8.0,     False),   # M3 finger width, um
    ("l3",      0.35,    1.0,     False),   # M3 length, um
    ("ratio",   24.0,    64.0,    True),    # M3 over the mirror input
    ("rf",      250.0,   2000.0,  True),    # feedback resistor at tt, ohm
    ("cc",      19.5e-12, 40e-12, True),    # coupling capacitor at tt, F
    ("kcas",    0.60,    0.95,    False),   # cascode gate over VDDI
    ("cshunt",  0.0,     8e-12,   False),   # MIM shunt at M1's gate at tt, F
    ("itarget", 1.3e-3,  2.6e-3,  True),    # supply current that the trim sets
)
NAMES = [v[0] for v in VARIABLES]

STARTS = (
    {"w1": 1040, "wf1": 4, "l1": 0.15, "w2_w1": 0.2, "w3": 874, "wf3": 4, "l3": 1.0,
     "ratio": 46.6, "rf": 445, "cc": 40e-12, "kcas": 0.848, "cshunt": 1e-12,
     "itarget": 2.145e-3},
    {"w1": 750, "wf1": 5, "l1": 0.15, "w2_w1": 0.2, "w3": 200, "wf3": 2.5, "l3": 0.37,
     "ratio": 40, "rf": 570, "cc": 31e-12, "kcas": 0.86, "cshunt": 1e-12,
     "itarget": 2.1e-3},
    {"w1": 500, "wf1": 4, "l1": 0.15, "w2_w1": 0.5, "w3": 300, "wf3": 3, "l3": 0.5,
     "ratio": 40, "rf": 700, "cc": 25e-12, "kcas": 0.82, "cshunt": 2e-12,
     "itarget": 2.0e-3},
    {"w1": 700, "wf1": 6, "l1": 0.15, "w2_w1": 0.35, "w3": 400, "wf3": 4, "l3": 0.75,
     "ratio": 30, "rf": 900, "cc": 30e-12, "kcas": 0.82, "cshunt": 3e-12,
     "itarget": 1.9e-3},
    {"w1": 900, "wf1": 3, "l1": 0.15, "w2_w1": 0.25, "w3": 250, "wf3": 2, "l3": 0.4,
     "ratio": 44, "rf": 600, "cc": 34e-12, "kcas": 0.86, "cshunt": 0.5e-12,
     "itarget": 2.2e-3},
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
def sizes_of(values, cap_unit=None):
    """Device sizes from the variables; with cap_unit they are put on the drawing grid.

    On the grid, finger counts are even for the dummies (M1's a multiple of
    four, so that half of it is still even), the mirror's ratio
    is whole, lengths and widths lie on 10 nm, and Cc is an even number of
    MIM units.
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
        ratio = max(2, round(ratio))
        nf_ref = max(2, 2 * round(nf3 / ratio / 2))
        nf3 = nf_ref * ratio
        cc = max(2, 2 * round(cc / cap_unit / 2)) * cap_unit
        cshunt = round(cshunt / cap_unit) * cap_unit
    return core.Sizes(wf1=wf1, nf1=nf1, l1=l1, wf2=wf1, nf2=nf2, l2=L2, wf3=wf3, nf3=nf3,
                      l3=l3, ratio=ratio, rf=values["rf"], cc=cc, kcas=values["kcas"],
                      cshunt=cshunt)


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


def branch_current(ctx, sizes, name, itarget):
    """Branch, supply and reference output current at a corner.

    The code search sets the supply current at 27 C and 1.20 V to itarget.
    From there the reference's output moves by its ratio to the trim corner,
    and M3 by its drain voltage against the mirror input's. Untrimmed,
    itarget is the supply current that the design sets at tt.
    """
    trim = held_from(ctx, name)
    trim_vdd = ctx.corners[trim]["vdd"] if trim == "tt" else TRIM_VDD
    aux_trim = ctx.reference[trim]["aux"] + DIVIDER
    iout = (itarget - aux_trim) / (sizes.ratio + 1.0)
    for _ in range(3):
        ids = sizes.ratio * iout
        point = core.bias(ctx.model, trim, trim_vdd, sizes, ids, ctx.strict)
        factor = core.mirror_factor(ctx.model, trim, sizes, iout, point.vddi - point.vout)
        iout = (itarget - aux_trim) / (sizes.ratio * factor + 1.0)
    iout *= ctx.reference[name]["ratio"]
    vdd = ctx.corners[name]["vdd"]
    ids = sizes.ratio * iout
    for _ in range(3):
        point = core.bias(ctx.model, name, vdd, sizes, ids, ctx.strict)
        ids = sizes.ratio * iout * core.mirror_factor(ctx.model, name, sizes, iout,
                                                      point.vddi - point.vout)
    idd = ids + iout + ctx.reference[name]["aux"] + DIVIDER * vdd / TRIM_VDD
    return ids, idd, iout


def mirror_input(ctx, sizes, name, iout):
    """Vsg and gm/Id of the mirror's input device."""
    nf_ref = sizes.nf3 / sizes.ratio
    try:
        op = ctx.model.op(core.PFET, name, sizes.wf3, sizes.l3, nf_ref, iout, 0.5)
        op = ctx.model.op(core.PFET, name, sizes.wf3, sizes.l3, nf_ref, iout,
                          min(op["vgs"], ctx.model.vds_range(core.PFET)[1]))
    except ValueError as error:
        raise core.BiasError(f"{name}: {error}") from None
    return op["vgs"], op["gm_id"]


def evaluate(ctx, sizes, itarget, names=SPEC_CORNERS, bias_only=BIAS_CORNERS):
    """Predictions at each corner: currents, headroom, S11, S21 and NF."""
    table = {}
    for name in list(names) + list(bias_only):
        ids, idd, iout = branch_current(ctx, sizes, name, itarget)
        vdd = ctx.corners[name]["vdd"]
        point = core.bias(ctx.model, name, vdd, sizes, ids, ctx.strict)
        vsg, gm_id = mirror_input(ctx, sizes, name, iout)
        row = {"ids": ids, "idd": idd, "iout": iout, "point": point, "itarget": itarget,
               "sink": point.vddi - vsg, "gm_id_ref": gm_id}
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


def trim_room(ctx, sizes, itarget):
    """Per process: fractions of current to spare below and above the
    reference output that the search must find, within the trim's range."""
    room = {}
    for process, corner in PROCESSES.items():
        iout = branch_current(ctx, sizes, corner, itarget)[2]
        low, high = ctx.trim_range[process]
        room[process] = (1 - low / iout, high / iout - 1)
    return room


def mirror_sigma(ctx, sizes, gm_id):
    nf_ref = sizes.nf3 / sizes.ratio
    return mismatch.mirror_sigma(ctx.pelgrom, gm_id, nf_ref * sizes.wf3, sizes.nf3 * sizes.wf3,
                                 sizes.l3)


def summary(ctx, table, sizes):
    """Figures that the budgets bound, from an evaluated table."""
    spec = {k: v for k, v in table.items() if k in SPEC_CORNERS}
    high_corner, idd_high = worst({k: v["idd"] for k, v in spec.items()}, "max")
    quantum = 1 + ctx.step / 2
    ratio = spec["ff_hot"]["ids"] / spec["ss_hot"]["ids"] * quantum / (1 - ctx.step / 2)
    sink_corner, sink = worst({k: v["sink"] for k, v in table.items()}, "min")
    share = table[SHARE_CORNER]["point"].margins
    return {
        "share_spread": abs(share["m1"] - share["m2"]),
        "nf_ref": sizes.nf3 / sizes.ratio,
        "idd_high": idd_high * quantum, "idd_high_corner": high_corner,
        "ratio": ratio, "sink": sink, "sink_corner": sink_corner,
        "sigma": mirror_sigma(ctx, sizes, table["tt"]["gm_id_ref"]),
        "nf_noise": spec[NOISE_CORNER]["nf_max_db"],
        "nf_worst": worst({k: v["nf_max_db"] for k, v in spec.items()}, "max"),
        "s21_low": worst({k: v["s21_min_db"] for k, v in spec.items()}, "min")[1],
        "s11_high": worst({k: v["s11_max_db"] for k, v in spec.items()}, "max")[1],
    }


def penalty(ctx, table, sizes):
    figures = summary(ctx, table, sizes)
    total = 0.0
    for name in SPEC_CORNERS:
        total += match_penalty(table[name]["response"].s11_db)
        total += squared_cutoff((S21_MIN_DB - table[name]["s21_min_db"]) / 3.0)
    total += squared_cutoff((figures["idd_high"] - IDD_MAX) / 0.1e-3)
    for name in SPEC_CORNERS + BIAS_CORNERS:
        total += sum(squared_cutoff(-m / 0.01) for m in table[name]["point"].margins.values())
    # The held-code ratio is reported against its budget but not penalised:
    # its purpose, the nf row at ss_hot with the current budget at ff_hot,
    # is held by the objective and the current penalty themselves.
    total += squared_cutoff((SINK_MIN - figures["sink"]) / 0.05)
    for name in ("tt",):
        iout = table[name]["iout"]
        total += squared_cutoff((IOUT_RANGE[0] - iout) / 5e-6)
        total += squared_cutoff((iout - IOUT_RANGE[1]) / 5e-6)
    # the room past 6 % holds one more step, so that a search that needs 6 %
    # more or less current still lands inside the end codes
    if ctx.trim_range is not None:
        figures["trim_room"] = trim_room(ctx, sizes, table["tt"]["itarget"])
        for spare in figures["trim_room"].values():
            total += sum(squared_cutoff((TRIM_ROOM + ctx.step - s) / 0.01) for s in spare)
    total += squared_cutoff((figures["share_spread"] - SHARE_SPREAD) / 0.05)
    total += squared_cutoff((2 - figures["nf_ref"]) / 0.2)
    total += squared_cutoff((figures["sigma"] - SIGMA_MAX) / SIGMA_MAX)
    return total, figures


def cost(ctx, values, detail=False):
    sizes = sizes_of(values)
    itarget = values["itarget"]
    try:
        if ctx.noise_current is not None:
            itarget = itarget_for(ctx, sizes, ctx.noise_current)
        table = evaluate(ctx, sizes, itarget)
        spent, figures = penalty(ctx, table, sizes)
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
