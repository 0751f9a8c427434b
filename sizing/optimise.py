# ------------------------------------------------------------------------
# optimise.py : sizing of the LNA core by penalty function and BFGS
# ------------------------------------------------------------------------
# The noise factor at ss_hot is minimised with the squared-cutoff penalty
# on input match, after "Synthesis methods for CMOS low-noise RF
# amplifiers (dissertation abstract)", chapter 2, with further penalties on
# gain, supply current, headroom and the held-code current ratio.

import math
import sys
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import minimize

import core

# ---------------------------------------------------------------- budgets
S11_MAX_DB = -12.0
S21_MIN_DB = 14.0
IDD_MAX = 2.45e-3
HEADROOM = 0.0            # margins in core.bias already hold the 50 mV
RATIO_MAX = 1.05
WEIGHT = 200.0

SPEC_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
NOISE_CORNER = "ss_hot"
TRIM_CORNER = {"tt": "tt", "tt_85": "tt"}
TRIM_VDD = 1.20
VCAS_DIVIDER = 20e-6

# ---------------------------------------------------------------- variables
# name, low, high; every variable is mapped onto its range by a logistic
# function, so the search itself is unconstrained.
VARIABLES = (
    ("w1", 64.0, 1200.0),      # M1 total width, um
    ("wf1", 1.0, 8.0),         # M1 finger width, um
    ("l1", 0.15, 0.35),        # M1 length, um
    ("w2_w1", 0.25, 1.0),      # M2 width over M1 width
    ("w3", 16.0, 800.0),       # M3 total width, um
    ("l3", 0.35, 1.0),         # M3 length, um
    ("ratio", 10.0, 60.0),     # M3 over the mirror input
    ("rf", 250.0, 2000.0),     # feedback resistor at tt, ohm
    ("cc", 19.5e-12, 40e-12),  # coupling capacitor at tt, F
    ("vcas", 0.75, 1.10),      # cascode gate, V
    ("itarget", 1.3e-3, 2.6e-3),  # supply current that the trim sets at 27 C and 1.20 V
)
NAMES = [name for name, _, _ in VARIABLES]


def trim_corner(name):
    """Corner at which the held code of this corner's process was searched."""
    if name.startswith("ss"):
        return "ss_trim"
    if name.startswith("ff"):
        return "ff_trim"
    return "tt"


def squared_cutoff(x):
    return x * x if x > 0 else 0.0


def decode(x):
    values = {}
    for (name, low, high), u in zip(VARIABLES, x):
        s = 1.0 / (1.0 + math.exp(-max(min(u, 40.0), -40.0)))
        if name in ("w1", "w3", "rf", "cc", "itarget", "ratio"):
            values[name] = math.exp(math.log(low) + s * (math.log(high) - math.log(low)))
        else:
            values[name] = low + s * (high - low)
    return values


def encode(values):
    x = []
    for name, low, high in VARIABLES:
        v = min(max(values[name], low * 1.0001), high * 0.9999)
        if name in ("w1", "w3", "rf", "cc", "itarget", "ratio"):
            s = (math.log(v) - math.log(low)) / (math.log(high) - math.log(low))
        else:
            s = (v - low) / (high - low)
        x.append(math.log(s / (1 - s)))
    return np.array(x)


def sizes_of(values, grid=False):
    """Device sizes from the variables; grid=True rounds them as the library draws them."""
    wf1 = values["wf1"]
    nf1 = values["w1"] / wf1
    nf2 = values["w1"] * values["w2_w1"] / wf1
    wf3 = 2.0 if values["w3"] / values["ratio"] < 8 else 4.0
    nf3 = values["w3"] / wf3
    ratio = values["ratio"]
    rf, cc = values["rf"], values["cc"]
    l1, l3 = values["l1"], values["l3"]
    if grid:
        snap = lambda v, step: round(v / step) * step
        wf1 = snap(wf1, 0.01)
        nf1 = max(2, 2 * round(nf1 / 2))
        nf2 = max(2, 2 * round(nf2 / 2))
        l1 = snap(l1, 0.01)
        l3 = snap(l3, 0.01)
        ratio = max(2, round(ratio))
        nf_ref = max(2, 2 * round(nf3 / ratio / 2))
        nf3 = nf_ref * ratio
    return core.Sizes(wf1=wf1, nf1=nf1, l1=l1, wf2=wf1, nf2=nf2, l2=0.15, wf3=wf3, nf3=nf3,
                      l3=l3, ratio=ratio, rf=rf, cc=cc, vcas=values["vcas"])


# ---------------------------------------------------------------- design context
@dataclass
class Context:
    model: object
    corners: dict          # name -> corner dict of corners.all_corners()
    passives: dict         # name -> r_factor, c_factor
    reference: dict        # name -> ratio of I_out to its trim corner's, aux current
    step: float            # largest trim step, relative
    noise_current: float = None   # fix the ss_hot branch current (current sweep)
    results: dict = field(default_factory=dict)


def branch_current(ctx, sizes, name, itarget):
    """Branch current at a corner, with the code searched at its trim corner.

    The search sets the supply current at 27 C and 1.20 V to itarget. The
    reference's current then moves by its ratio to the trim corner, and M3
    by its drain voltage against the mirror input's.
    """
    trim = trim_corner(name)
    aux_trim = ctx.reference[trim]["aux"] + VCAS_DIVIDER * TRIM_VDD / 1.2
    # the mirror factor depends on RFOUT, which depends on the current: two passes
    ids = itarget - aux_trim
    for _ in range(2):
        point = core.bias(ctx.model, trim, TRIM_VDD, sizes, ids)
        mf_trim = core.mirror_factor(ctx.model, trim, sizes, ids / sizes.ratio,
                                     point.vddi - point.vout)
        iout_trim = (itarget - aux_trim) / (sizes.ratio * mf_trim + 1.0)
        ids = sizes.ratio * mf_trim * iout_trim
    iout = iout_trim * ctx.reference[name]["ratio"]
    vdd = ctx.corners[name]["vdd"]
    ids = sizes.ratio * iout
    for _ in range(2):
        point = core.bias(ctx.model, name, vdd, sizes, ids)
        mf = core.mirror_factor(ctx.model, name, sizes, iout, point.vddi - point.vout)
        ids = sizes.ratio * mf * iout
    idd = ids + iout + ctx.reference[name]["aux"] + VCAS_DIVIDER * vdd / 1.2
    return ids, idd, iout


def evaluate(ctx, sizes, itarget, names=SPEC_CORNERS):
    """Predictions at each corner: currents, headroom, S11, S21 and NF."""
    table = {}
    for name in names:
        ids, idd, iout = branch_current(ctx, sizes, name, itarget)
        point = core.bias(ctx.model, name, ctx.corners[name]["vdd"], sizes, ids)
        resp = core.response(point, sizes, ctx.passives[name], ctx.corners[name]["temp"])
        table[name] = {
            "ids": ids, "idd": idd, "iout": iout, "point": point, "response": resp,
            "s11_max_db": float(resp.s11_db.max()), "s21_min_db": float(resp.s21_db.min()),
            "nf_max_db": float(resp.nf_db.max()), "nf_min_db": float(resp.nf_db.min()),
        }
    return table


def cost(ctx, values, detail=False):
    sizes = sizes_of(values)
    itarget = values["itarget"]
    try:
        if ctx.noise_current is not None:
            itarget = itarget_for(ctx, sizes, ctx.noise_current)
        table = evaluate(ctx, sizes, itarget)
    except (core.BiasError, ValueError) as error:
        return (1e3, str(error)) if detail else 1e3
    gamma_max = 10 ** (S11_MAX_DB / 20)
    noise = 10 ** (table[NOISE_CORNER]["nf_max_db"] / 10)
    penalty = 0.0
    for name, row in table.items():
        gamma = 10 ** (row["response"].s11_db / 20)
        penalty += sum(squared_cutoff((g - gamma_max) / gamma_max) for g in gamma)
        penalty += squared_cutoff((S21_MIN_DB - row["s21_min_db"]) / 3.0)
    step = 1 + ctx.step / 2
    idd_high = max(row["idd"] for row in table.values()) * step
    penalty += squared_cutoff((idd_high - IDD_MAX) / 0.1e-3)
    margins = table[NOISE_CORNER]["point"].margins
    penalty += sum(squared_cutoff(-m / 0.05) for m in margins.values())
    ratio = table["ff_hot"]["ids"] / table["ss_hot"]["ids"] * step / (1 - ctx.step / 2)
    penalty += squared_cutoff((ratio - RATIO_MAX) / 0.02)
    total = noise + WEIGHT * penalty
    if detail:
        return total, {"noise": noise, "penalty": penalty, "idd_high": idd_high,
                       "ratio": ratio, "table": table}
    return total


def itarget_for(ctx, sizes, ids_noise):
    """The trim target that gives ids_noise at the noise corner."""
    low, high = 0.8e-3, 3.5e-3
    for _ in range(40):
        mid = 0.5 * (low + high)
        ids, _, _ = branch_current(ctx, sizes, NOISE_CORNER, mid)
        low, high = (mid, high) if ids < ids_noise else (low, mid)
    return 0.5 * (low + high)


STARTS = (
    {"w1": 500, "wf1": 4, "l1": 0.15, "w2_w1": 0.5, "w3": 600, "l3": 1.0, "ratio": 40,
     "rf": 700, "cc": 20e-12, "vcas": 1.05, "itarget": 2.0e-3},
    {"w1": 300, "wf1": 4, "l1": 0.15, "w2_w1": 0.5, "w3": 600, "l3": 1.0, "ratio": 40,
     "rf": 700, "cc": 20e-12, "vcas": 1.05, "itarget": 2.0e-3},
    {"w1": 700, "wf1": 6, "l1": 0.15, "w2_w1": 0.35, "w3": 500, "l3": 0.75, "ratio": 30,
     "rf": 900, "cc": 30e-12, "vcas": 1.05, "itarget": 1.9e-3},
    {"w1": 400, "wf1": 2, "l1": 0.18, "w2_w1": 0.7, "w3": 700, "l3": 0.9, "ratio": 50,
     "rf": 600, "cc": 24e-12, "vcas": 1.0, "itarget": 2.1e-3},
)


def search(ctx, starts=STARTS, iterations=300):
    """BFGS from each fixed start; the best end point wins."""
    best = None
    for start in starts:
        fit = minimize(lambda x: cost(ctx, decode(x)), encode(start), method="BFGS",
                       options={"maxiter": iterations, "gtol": 1e-6, "eps": 1e-4})
        values = decode(fit.x)
        total = cost(ctx, values)
        if best is None or total < best[0]:
            best = (total, values, fit.nit)
    return best
