# ------------------------------------------------------------------------
# check.py : the study's model against ngspice at the chosen point
# ------------------------------------------------------------------------

import dataclasses
import sys
import tomllib
from pathlib import Path

import core
import harness
import layout_caps
import optimise
import records
import study

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "sizing" / "check.toml"
CORNERS = ("tt", "ss_hot", "ff_hot")

# The study's own tolerance: currents and gm within 10 %, NF within 0.3 dB.
TOLERANCE = {"id": 0.10, "gm": 0.10}
NF_TOLERANCE_DB = 0.3
S11_TOLERANCE_DB = 0.5

# The step 3 sizes (sizing/result.toml of commit 096e348), at which the
# layout-aware S11 is checked against the harness as well.
LANDED = core.Sizes(wf1=4.0, nf1=236, l1=0.15, wf2=4.0, nf2=48, l2=0.15, wf3=4.0, nf3=152,
                    l3=0.66, ratio=38, rf=554.725, cc=40.7867e-12, vdrop=0.2, kcas=0.85572)
LANDED_ITARGET = 2.12813e-3


def sizes_from(result):
    s = result["sizes"]
    return core.Sizes(wf1=s["wf1"], nf1=s["nf1"], l1=s["l1"], wf2=s["wf2"], nf2=s["nf2"],
                      l2=s["l2"], wf3=s["wf3"], nf3=s["nf3"], l3=s["l3"], ratio=s["ratio"],
                      rf=s["rf_ohm"], cc=s["cc_pf"] * 1e-12, vdrop=s["vdrop"],
                      cshunt=s.get("cshunt_pf", 0.0) * 1e-12)


def compare(model, spice):
    """Relative or dB differences, and the misses past the tolerance."""
    rows, misses = {}, []
    for key, value in model.items():
        other = spice[key]
        if key.startswith(("nf_db", "s21_db", "s11_db")):
            difference = other - value
            rows[key] = {"model": value, "ngspice": other, "difference_db": difference}
            if key.startswith("nf_db") and abs(difference) > NF_TOLERANCE_DB:
                misses.append(key)
        else:
            difference = (value - other) / other
            rows[key] = {"model": value, "ngspice": other, "error": difference}
            kind = key.split("_")[-1]
            if kind in TOLERANCE and abs(difference) > TOLERANCE[kind]:
                misses.append(key)
    return rows, misses


def compare_s11(model, spice):
    """Rows of S11 at each check frequency and of the band's greatest, which
    is the row's figure and so the one judged against the tolerance."""
    keys = [key for key in model if key.startswith("s11_db")]
    if not keys:
        raise ValueError("the model gives no S11")
    rows = {key: {"model": model[key], "ngspice": spice[key],
                  "difference_db": spice[key] - model[key]} for key in keys}
    highest = {"model": max(model[key] for key in keys),
               "ngspice": max(spice[key] for key in keys)}
    highest["difference_db"] = highest["ngspice"] - highest["model"]
    rows["s11_max_db"] = highest
    missed = ["s11_max_db"] if abs(highest["difference_db"]) > S11_TOLERANCE_DB else []
    return rows, missed


def model_figures(ctx, sizes, name, itarget):
    """The model's figures, and the ideal sources that put the harness at its bias.

    The harness's mirror input is a diode, so its current is the branch
    current over the ratio and that diode's own factor."""
    ids, _, iout, point = optimise.branch_current(ctx, sizes, name, itarget)
    factor = core.mirror_factor(ctx.model, name, sizes, ids / sizes.ratio,
                                point.vddi - point.vout)
    caps = layout_caps.node_caps(sizes, name, point, ctx.cap_unit)
    resp = core.response(point, sizes, ctx.passives[name], ctx.corners[name]["temp"], caps,
                         freqs=harness.CHECK_FREQS)
    figures = {"vout": point.vout, "vx": point.vx}
    for device in ("m1", "m2", "m3"):
        op = getattr(point, device)
        figures.update({f"{device}_id": ids, f"{device}_gm": op["gm"],
                        f"{device}_gds": op["gds"], f"{device}_cgg": op["cgg"]})
    for f, nf, s21, s11 in zip(harness.CHECK_FREQS, resp.nf_db, resp.s21_db, resp.s11_db):
        figures[f"nf_db_{f / 1e9:.2f}"] = float(nf)
        figures[f"s21_db_{f / 1e9:.2f}"] = float(s21)
        figures[f"s11_db_{f / 1e9:.2f}"] = float(s11)
    return figures, ids, factor, caps, point.vcas


def spice_figures(run):
    figures = {k: v for k, v in run.items() if k not in ("nf_db", "s21_db", "s11_db", "temp_c")}
    for f in harness.CHECK_FREQS:
        for name in ("nf_db", "s21_db", "s11_db"):
            figures[f"{name}_{f / 1e9:.2f}"] = run[name][f]
    return figures


def main():
    result = tomllib.loads(study.RESULT.read_text())
    ctx = study.context_from(result)
    sizes = sizes_from(result)
    itarget = result["itarget_ma"] * 1e-3
    fit = {"r_head": result["resistor"]["r_head"], "r_per_um": result["resistor"]["r_per_um"],
           "c_unit": result["resistor"]["cap_unit_pf"] * 1e-12}
    table, misses = {}, {}
    for name in CORNERS:
        model, ids, factor, caps, vcas = model_figures(ctx, sizes, name, itarget)
        run = harness.run(sizes, name, ids, factor, fit, caps, vcas,
                          ROOT / "build" / "sizing" / "harness")
        rows, missed = compare(model, spice_figures(run))
        table[name] = {"temp_c": run["temp_c"], **rows}
        misses[name] = missed

    # the step 3 sizes, where the layout moves S11 most
    landed, landed_misses = {}, {}
    landed_ctx = dataclasses.replace(ctx, matched=False, vcas="divider")
    for name in CORNERS:
        model, ids, factor, caps, vcas = model_figures(landed_ctx, LANDED, name, LANDED_ITARGET)
        run = harness.run(LANDED, name, ids, factor, fit, caps, vcas,
                          ROOT / "build" / "sizing" / "harness_landed")
        landed[name], landed_misses[name] = compare_s11(model, spice_figures(run))
    text = records.dumps({"misses": misses, "corners": table,
                          "landed_misses": landed_misses, "landed": landed}, [
        "check.toml : sizing model against ngspice at the chosen point",
        "Generated by sizing/check.py (make sizing) from sizing/result.toml; do not edit.",
        "error is (model - ngspice) / ngspice; difference_db is ngspice - model.",
    ])
    CHECK.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
