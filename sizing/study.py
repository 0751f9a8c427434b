# ------------------------------------------------------------------------
# study.py : runs the sizing study and records the chosen point
# ------------------------------------------------------------------------

import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import core
import corners
import ekv
import mismatch
import optimise
import passives
import records

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "sizing" / "result.toml"
REFERENCE = ROOT / "sizing" / "reference_results.toml"
CANDIDATE = "cgm"
SWEEP = (1.6e-3, 1.8e-3, 2.0e-3, 2.2e-3, 2.4e-3)
STRETCH_CORNERS = ("tt_85", "ss_85", "ff_85")
WORKERS = 4


def trim_range(reference, candidate=CANDIDATE):
    """Lowest and highest reference output of each process over all codes, A."""
    return {process: [value * 1e-6 for value in span]
            for process, span in reference[candidate]["range_ua"].items()}


def context(noise_current=None, measured=None):
    measured = measured or measure()
    return optimise.Context(
        model=ekv.load(), corners=corners.all_corners(), passives=measured["passives"],
        reference=optimise.reference_table(measured["reference"], CANDIDATE),
        step=measured["step"], pelgrom=measured["pelgrom"],
        cap_unit=measured["passives"]["tt"]["c_unit"],
        trim_range=trim_range(measured["reference"]), noise_current=noise_current)


def context_from(result):
    """The context of a recorded run, without running ngspice again."""
    reference = tomllib.loads(REFERENCE.read_text())
    return optimise.Context(
        model=ekv.load(), corners=corners.all_corners(), passives=result["passives"],
        reference=optimise.reference_table(reference, result["candidate"]),
        step=result["step"], pelgrom=result["pelgrom"],
        cap_unit=result["resistor"]["cap_unit_pf"] * 1e-12,
        trim_range=trim_range(reference, result["candidate"]))


def measure():
    """The study's ngspice inputs: passives, Pelgrom coefficients, reference results."""
    reference = tomllib.loads(REFERENCE.read_text())
    step = max(reference[CANDIDATE]["largest_step"].values())
    return {"passives": passives.measure(), "pelgrom": mismatch.fit(mismatch.measure()),
            "reference": reference, "step": step}


def _search(job):
    measured, noise_current, starts = job
    return optimise.search(context(noise_current, measured), starts)


def candidate_rows(measured, sizes):
    """Each reference with the chosen core, its current set so that the
    highest binding corner draws the supply-current budget."""
    rows = {}
    for candidate in ("cgm", "tflat", "rdef"):
        reference = measured["reference"][candidate]
        startup = max(max(codes.values()) for codes in reference["startup_ns"].values())
        for trimmed in (True, False):
            ctx = context(measured=measured)
            ctx.reference = optimise.reference_table(measured["reference"], candidate, trimmed)
            ctx.step = max(reference["largest_step"].values()) if trimmed else 0.0
            quantum = 1 + ctx.step / 2

            def high(itarget):
                table = optimise.evaluate(ctx, sizes, itarget, bias_only=())
                return optimise.worst({k: v["idd"] for k, v in table.items()}, "max")[1], table

            low, top = 1.0e-3, 2.6e-3
            try:
                for _ in range(30):
                    middle = 0.5 * (low + top)
                    low, top = (middle, top) if high(middle)[0] * quantum < optimise.IDD_MAX \
                        else (low, middle)
                _, table = high(low)
            except core.BiasError as error:
                rows[f"{candidate}_{'held' if trimmed else 'untrimmed'}"] = {"error": str(error)}
                continue
            rows[f"{candidate}_{'held' if trimmed else 'untrimmed'}"] = {
                "kind": reference["kind"], "startup_worst_ns": startup,
                "itarget_ma": low * 1e3,
                "ids_ma": {k: v["ids"] * 1e3 for k, v in table.items()},
                "nf_max_db": {k: v["nf_max_db"] for k, v in table.items()},
                "ratio": table["ff_hot"]["ids"] / table["ss_hot"]["ids"],
            }
    return rows


def row(entry, keys):
    return {k: float(entry[k]) for k in keys}


def corner_rows(table):
    rows = {}
    for name, entry in table.items():
        point = entry["point"]
        out = {"ids_ma": entry["ids"] * 1e3, "idd_ma": entry["idd"] * 1e3,
               "iout_ua": entry["iout"] * 1e6, "vout": point.vout, "vx": point.vx,
               "sink_v": entry["sink"],
               "margin_m1": point.margins["m1"], "margin_m2": point.margins["m2"],
               "margin_m3": point.margins["m3"]}
        if "response" in entry:
            out.update(row(entry, ("s11_max_db", "s21_min_db", "nf_max_db", "nf_min_db")))
            resp = entry["response"]
            out["s21_band_db"] = [float(v) for v in resp.s21_db[[0, -1]]]
            out["s11_band_db"] = [float(v) for v in resp.s11_db[[0, -1]]]
            out["nf_shares"] = {k: float(v.max()) for k, v in resp.shares.items()}
        rows[name] = out
    return rows


def sizes_row(sizes):
    return {"wf1": sizes.wf1, "nf1": sizes.nf1, "l1": sizes.l1, "wf2": sizes.wf2,
            "nf2": sizes.nf2, "l2": sizes.l2, "wf3": sizes.wf3, "nf3": sizes.nf3,
            "l3": sizes.l3, "ratio": sizes.ratio, "rf_ohm": sizes.rf,
            "cc_pf": sizes.cc * 1e12, "kcas": sizes.kcas, "cshunt_pf": sizes.cshunt * 1e12}


def main():
    measured = measure()
    ctx = context(measured=measured)
    cap_unit = measured["passives"]["tt"]["c_unit"]

    # one process per start, then one per swept current from the two best ends
    with ProcessPoolExecutor(WORKERS) as pool:
        starts = [(measured, None, (s,)) for s in optimise.STARTS]
        ends = [best for best, _ in pool.map(_search, starts)]
        best = optimise.worst({i: e["cost"] for i, e in enumerate(ends)}, "min")[0]
        chosen = ends[best]["values"]
        jobs = [(measured, current, (chosen,)) for current in SWEEP]
        swept = list(pool.map(_search, jobs))

    sizes = optimise.sizes_of(chosen, cap_unit)
    itarget = chosen["itarget"]
    table = optimise.evaluate(ctx, sizes, itarget)
    spent, figures = optimise.penalty(ctx, table, sizes)
    stretch = {}
    for name in STRETCH_CORNERS:
        try:
            stretch.update(corner_rows(optimise.evaluate(ctx, sizes, itarget, names=(name,),
                                                         bias_only=())))
        except core.BiasError as error:
            stretch[name] = {"error": str(error)}
    try:
        halved = corner_rows(optimise.evaluate(ctx, sizes.halved_input(), itarget, bias_only=()))
    except core.BiasError as error:
        halved = {"error": str(error)}

    sweep = {}
    for current, (end, _) in zip(SWEEP, swept):
        total, detail = optimise.cost(context(current, measured), end["values"], detail=True)
        if isinstance(detail, str):
            sweep[f"{current * 1e3:.1f}"] = {"error": detail}
            continue
        sweep[f"{current * 1e3:.1f}"] = {
            "nf_max_db": detail["nf_noise"], "nf_worst_db": detail["nf_worst"][1],
            "penalty": detail["penalty"],
            "idd_high_ma": detail["idd_high"] * 1e3, "ratio": detail["ratio"],
            "s11_high_db": detail["s11_high"], "s21_low_db": detail["s21_low"]}

    result = {
        "candidate": CANDIDATE,
        "bits": measured["reference"][CANDIDATE]["bits"],
        "step": measured["step"],
        "itarget_ma": itarget * 1e3,
        "pelgrom": measured["pelgrom"],
        "passives": {k: {"r_factor": v["r_factor"], "c_factor": v["c_factor"]}
                     for k, v in measured["passives"].items()},
        "resistor": {"r_head": measured["passives"]["tt"]["r_head"],
                     "r_per_um": measured["passives"]["tt"]["r_per_um"],
                     "width": passives.RES_WIDTH, "cap_unit_pf": cap_unit * 1e12,
                     "cap_side": passives.CAP_SIDE},
        "variables": chosen,
        "sizes": sizes_row(sizes),
        "budget": {"nf_ss_hot_db": figures["nf_noise"], "nf_worst_db": figures["nf_worst"][1],
                   "nf_worst_corner": figures["nf_worst"][0],
                   "idd_high_ma": figures["idd_high"] * 1e3,
                   "idd_high_corner": figures["idd_high_corner"], "ratio": figures["ratio"],
                   "sink_v": figures["sink"], "sink_corner": figures["sink_corner"],
                   "mirror_sigma": figures["sigma"], "s21_low_db": figures["s21_low"],
                   "s11_high_db": figures["s11_high"], "penalty": spent},
        "starts": {str(i): {"cost": e["cost"], "iterations": e["iterations"],
                            "evaluations": e["evaluations"], "runs": e["runs"]}
                   for i, e in enumerate(ends)},
        "predicted": {**corner_rows(table), **stretch},
        "halved_input": halved,
        "sweep": sweep,
        "candidates": candidate_rows(measured, sizes),
    }
    text = records.dumps(result, [
        "result.toml : chosen point of the LNA sizing study",
        "Generated by sizing/study.py (make sizing); do not edit.",
        "Currents in mA or uA, voltages in V, as each key says.",
    ])
    RESULT.write_text(text)
    print(text)


if __name__ == "__main__":
    sys.exit(main())
