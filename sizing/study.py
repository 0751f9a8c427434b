# ------------------------------------------------------------------------
# study.py : runs the sizing study and records the chosen point
# ------------------------------------------------------------------------

import argparse
import dataclasses
import json
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import core
import corners
import ekv
import feed
import mismatch
import optimise
import passives
import records

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "sizing" / "result.toml"
SEARCH = ROOT / "build" / "sizing" / "search.json"
REFERENCE = ROOT / "sizing" / "reference_results.toml"
CANDIDATE = "cgm"
SWEEP = (1.6e-3, 1.8e-3, 2.0e-3, 2.2e-3, 2.4e-3)
STRETCH_CORNERS = ("tt_85", "ss_85", "ff_85")
WORKERS = 8

# The lever table: the first layout-aware attempt's choices, then each
# change of the second attempt alone, then all of them together.
FIRST = {"matched": False, "vcas": "divider", "sigma_max": 0.02, "room_rule": "fixed",
         "min_input": 2, "fixed_reference": True}
LEVERS = (
    ("first attempt's choices", {}),
    ("mirror budget of 4 % with 3 sigma of trim room", {"sigma_max": 0.04, "room_rule": "sigma"}),
    ("input of one finger or more", {"min_input": 1}),
    ("reference output free", {"fixed_reference": False}),
    ("VCAS replica", {"vcas": "replica"}),
    ("input at M3's source-drain voltage", {"matched": True}),
)
LEVER_STARTS = (1, 0)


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
        trim_range=trim_range(measured["reference"]), noise_current=noise_current,
        reference_sigma=measured["reference_sigma"], feed=feed.load())


def context_from(result):
    """The context of a recorded run, without running ngspice again."""
    reference = tomllib.loads(REFERENCE.read_text())
    return optimise.Context(
        model=ekv.load(), corners=corners.all_corners(), passives=result["passives"],
        reference=optimise.reference_table(reference, result["candidate"]),
        step=result["step"], pelgrom=result["pelgrom"],
        cap_unit=result["resistor"]["cap_unit_pf"] * 1e-12,
        trim_range=trim_range(reference, result["candidate"]),
        reference_sigma=result["reference_sigma"], feed=feed.load())


def measure():
    """The study's inputs: passives from ngspice, and the committed Pelgrom
    fit, reference sigma and reference results."""
    reference = tomllib.loads(REFERENCE.read_text())
    step = max(reference[CANDIDATE]["largest_step"].values())
    samples = mismatch.load()
    pelgrom = {key: samples["fit"][key] for key in ("a_vt", "a_beta")}
    return {"passives": passives.measure(), "pelgrom": pelgrom,
            "reference_sigma": samples["reference"]["sigma"],
            "reference": reference, "step": step}


def _search(job):
    measured, noise_current, starts, *changes = job
    ctx = context(noise_current, measured)
    if changes:
        ctx = dataclasses.replace(ctx, **changes[0])
    return optimise.search(ctx, starts)


# Not a lever of the plan: every change, with the match penalty at the
# s11 row instead of the -12 dB design target, to show what the target costs.
TARGET_PROBE = ("all together, S11 penalty at the row's -10 dB", {"s11_max_db": -10.0})


def lever_jobs(measured, chosen):
    """One search job per lever and start; the last two hold every change.

    Each starts from the first attempt's end point, the plan's probe region
    and the chosen point."""
    jobs = []
    for name, change in LEVERS + (("all together", {}), TARGET_PROBE):
        settings = dict(FIRST) if name not in ("all together", TARGET_PROBE[0]) else {}
        settings.update(change)
        for start in [optimise.STARTS[k] for k in LEVER_STARTS] + [chosen]:
            jobs.append((name, settings, (measured, None, (start,), settings)))
    return jobs


def lever_rows(measured, jobs, ends):
    """The best end of each lever's starts at ss_hot and ff_hot, on the grid."""
    rows = {}
    cap_unit = measured["passives"]["tt"]["c_unit"]
    for (name, settings, _), (end, _) in zip(jobs, ends):
        if name in rows and rows[name]["cost"] <= end["cost"]:
            continue
        ctx = dataclasses.replace(context(measured=measured), **settings)
        total, detail = optimise.cost(ctx, end["values"], detail=True, grid=cap_unit)
        if isinstance(detail, str):
            rows[name] = {"cost": end["cost"], "error": detail}
            continue
        table = detail["table"]
        rows[name] = {"cost": end["cost"], "grid_cost": total, "penalty": detail["penalty"],
                      "idd_high_ma": detail["idd_high"] * 1e3,
                      **{f"{key}_{corner}": float(table[corner][key])
                         for corner in ("ss_hot", "ff_hot")
                         for key in ("nf_max_db", "s11_max_db")}}
    return rows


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
               "vcas": point.vcas, "vddi": point.vddi,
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


def sizes_row(sizes, units):
    return {"wf1": sizes.wf1, "nf1": sizes.nf1, "l1": sizes.l1, "wf2": sizes.wf2,
            "nf2": sizes.nf2, "l2": sizes.l2, "wf3": sizes.wf3, "nf3": sizes.nf3,
            "l3": sizes.l3, "ratio": sizes.ratio, "nin": round(sizes.nin), "rf_ohm": sizes.rf,
            "cc_pf": sizes.cc * 1e12, "vdrop": sizes.vdrop, "cshunt_pf": sizes.cshunt * 1e12,
            "units": units}


def held_ratios(ctx, sizes, itarget):
    """ff_hot over ss_hot branch current with the code held, for this input and a diode one."""
    rows = {}
    for name, matched in (("matched", True), ("diode", False)):
        # the diode input moves the currents, and with them VCAS's headroom,
        # past the feed table at ss_hot; its edge is read there
        table = optimise.evaluate(dataclasses.replace(ctx, matched=matched, strict=matched),
                                  sizes, itarget, names=(), bias_only=("ss_hot", "ff_hot"))
        rows[name] = table["ff_hot"]["ids"] / table["ss_hot"]["ids"]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing study of the LNA core.")
    parser.add_argument("--reuse", action="store_true",
                        help="take the searches' ends from the last run's build/sizing/search.json")
    args = parser.parse_args(argv)
    measured = measure()
    ctx = context(measured=measured)
    cap_unit = measured["passives"]["tt"]["c_unit"]

    # one process per start, then one per swept current from the best end,
    # and the lever table's searches
    if args.reuse:
        saved = json.loads(SEARCH.read_text())
        ends, swept, lever_ends = saved["ends"], saved["swept"], saved["levers"]
        best = optimise.worst({i: e["cost"] for i, e in enumerate(ends)}, "min")[0]
        chosen = ends[best]["values"]
        levers = lever_jobs(measured, chosen)
    else:
        with ProcessPoolExecutor(WORKERS) as pool:
            starts = [(measured, None, (s,)) for s in optimise.STARTS]
            ends = [best for best, _ in pool.map(_search, starts)]
            best = optimise.worst({i: e["cost"] for i, e in enumerate(ends)}, "min")[0]
            chosen = ends[best]["values"]
            levers = lever_jobs(measured, chosen)
            jobs = [(measured, current, (chosen,)) for current in SWEEP]
            found = list(pool.map(_search, jobs + [job for _, _, job in levers]))
        swept, lever_ends = found[:len(jobs)], found[len(jobs):]
        SEARCH.parent.mkdir(parents=True, exist_ok=True)
        SEARCH.write_text(json.dumps({"ends": ends, "swept": swept, "levers": lever_ends}))

    sizes = optimise.grid_sizes(ctx, chosen, cap_unit)
    units = sizes.units
    itarget = chosen["itarget"]
    table = optimise.evaluate(ctx, sizes, itarget)
    spent, figures = optimise.penalty(ctx, table, sizes, units)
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

    room = figures["trim_room"]
    result = {
        "candidate": CANDIDATE,
        "bits": measured["reference"][CANDIDATE]["bits"],
        "step": measured["step"],
        "itarget_ma": itarget * 1e3,
        "pelgrom": measured["pelgrom"],
        "reference_sigma": ctx.reference_sigma,
        "passives": {k: {"r_factor": v["r_factor"], "c_factor": v["c_factor"]}
                     for k, v in measured["passives"].items()},
        "resistor": {"r_head": measured["passives"]["tt"]["r_head"],
                     "r_per_um": measured["passives"]["tt"]["r_per_um"],
                     "width": passives.RES_WIDTH, "cap_unit_pf": cap_unit * 1e12,
                     "cap_side": passives.CAP_SIDE},
        "variables": chosen,
        "sizes": sizes_row(sizes, units),
        "budget": {"nf_ss_hot_db": figures["nf_noise"], "nf_worst_db": figures["nf_worst"][1],
                   "nf_worst_corner": figures["nf_worst"][0],
                   "idd_high_ma": figures["idd_high"] * 1e3,
                   "idd_high_corner": figures["idd_high_corner"], "ratio": figures["ratio"],
                   "sink_v": figures["sink"], "sink_corner": figures["sink_corner"],
                   "mirror_sigma": figures["sigma"], "s21_low_db": figures["s21_low"],
                   "s11_high_db": figures["s11_high"], "penalty": spent,
                   "room_needed": figures["room_needed"],
                   "vcas_room_v": figures["vcas_room"],
                   "vcas_room_corner": figures["vcas_room_corner"],
                   "room": {process: list(spare) for process, spare in room.items()}},
        "held_ratio": held_ratios(ctx, sizes, itarget),
        "starts": {str(i): {"cost": e["cost"], "iterations": e["iterations"],
                            "evaluations": e["evaluations"], "runs": e["runs"]}
                   for i, e in enumerate(ends)},
        "predicted": {**corner_rows(table), **stretch},
        "halved_input": halved,
        "sweep": sweep,
        "levers": lever_rows(measured, levers, lever_ends),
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
