# ------------------------------------------------------------------------
# fit_junction.py : drain and source junctions of the kit devices
# ------------------------------------------------------------------------

import argparse
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, all_corners, header  # noqa: E402
import junction  # noqa: E402
import records  # noqa: E402
import spice_io  # noqa: E402

BUILD   = ROOT / "build" / "junction"
RESULTS = junction.RESULTS

DEVICES   = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")
TERMINALS = ("drain", "source")
TERMS     = ("area", "perimeter", "edge")
PARALLEL  = 3

# ---------------------------------------------------------------- fit deck
# The junction does not depend on the gate length, so every fit finger has
# the same length, which lies inside every device's bins.
LENGTH  = 0.5
V_LOW   = 0.0
V_HIGH  = 1.3
V_STEP  = 0.05
FREQ_HZ = 1e6

# The gate sits this far past the bulk, towards off. With the gate at the
# bulk the lvt channel is weakly inverted at 0 V reverse bias, and its AC
# current moved the perimeter figure by 0.5 %.
GATE_OFF = 0.3

# Fit fingers as (w, ad, pd) in um and um2, as and ps equal to ad and pd.
# Every pd runs 1 um past the gate edge, because the kit's cards clamp the
# sidewall of a pd shorter than the junction width to nothing.
FINGERS = {
    "base":      (2.0, 0.0, 3.0),
    "area":      (2.0, 4.0, 3.0),
    "perimeter": (2.0, 0.0, 13.0),
    "wide":      (6.0, 0.0, 7.0),
}

# Worst relative misfit of the Cj0/(1+V/PB)^M form, and the worst spread
# of the width loss over the voltage grid, that a fit may keep.
FORM_LIMIT = 0.005
LOSS_LIMIT = 0.002

# ---------------------------------------------------------------- check deck
# Fingers that the fit never saw: a library inner finger (ad 0.14 um x W,
# pd W + 0.28 um), a strip with far more perimeter, and a plain finger
# with pd at the gate edge. The on set sits at |Vgs| = GATE_ON while its
# drains ramp; the off set holds its channel off while the bulk ramps.
CHECK_W       = 5.0
CHECK_FINGERS = {
    "plain": (CHECK_W, 0.0, CHECK_W),
    "inner": (CHECK_W, 0.14 * CHECK_W, CHECK_W + 0.28),
    "strip": (CHECK_W, 0.14 * CHECK_W, CHECK_W + 8.28),
}
CHECK_LENGTH = {"nfet": 0.15, "pfet": 0.5}
GATE_ON      = 0.8
RAMP_FROM    = 0.1
RAMP_TO      = 1.2
WELL         = 1.3
RAMP_NS      = 100.0
HOLD_NS      = 10.0
STEP_NS      = 0.05

# Worst relative error of the check that the fit may show. The off set
# also carries the off channel's own drain-bulk capacitance, and the on set
# sees its junction behind the kit's drain resistance, both below 1 %.
CHECKS      = ("on_inner", "on_strip", "off_plain", "off_inner", "off_strip")
CHECK_LIMIT = 0.01


class JunctionRunError(Exception):
    pass


def model(device):
    return f"sky130_fd_pr__{device}"


def volts():
    count = round((V_HIGH - V_LOW) / V_STEP)
    return [round(V_LOW + V_STEP * k, 6) for k in range(count + 1)]


def finger_line(name, device, w, ad, pd, length, gate, bulk):
    return (f"x{name} d_{name} {gate} s_{name} {bulk} {model(device)} w={w:g} l={length:g} "
            f"nf=1 ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")


def fit_names(steps):
    names = ["temp_op"]
    for step in range(steps):
        for finger in FINGERS:
            for terminal in TERMINALS:
                names += [f"ac_{terminal}_{finger}_{step}", f"cap_{terminal}_{finger}_{step}"]
    return names


# ---------------------------------------------------------------- decks
def fit_deck(device, corner_name, corner):
    """Bulk-driven AC at each reverse bias, every finger's drain and source held.

    Drain and source sit at 0 V, the bulk at the reverse bias and the gate
    GATE_OFF past the bulk, so the channel is off and the gate is AC ground.
    The current in each hold source is then the drain-bulk or source-bulk
    capacitance without the gate overlap. The kit's own junction
    capacitances (capbd, capbs) are printed beside it."""
    sign = -1 if device.startswith("nfet") else 1
    lines = [f"* {device} junctions at {corner_name}", header(corner).rstrip(), "",
             "vb b 0 dc 0 ac 1", "vg g 0 dc 0", "btemp temp_c 0 v=temper"]
    for name, (w, ad, pd) in FINGERS.items():
        lines += [f"vd_{name} d_{name} 0 dc 0", f"vs_{name} s_{name} 0 dc 0",
                  finger_line(name, device, w, ad, pd, LENGTH, "g", "b")]

    omega = 2 * math.pi * FREQ_HZ
    lines += ["", ".control", "set num_threads=1", "set numdgt=10",
              "op", "let temp_op = v(temp_c)", "print temp_op"]
    for step, volt in enumerate(volts()):
        lines += [f"alter vb dc = {sign * volt:g}", f"alter vg dc = {sign * (volt + GATE_OFF):g}",
                  f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}"]
        for name in FINGERS:
            for terminal, letter in (("drain", "d"), ("source", "s")):
                lines += [f"let ac_{terminal}_{name}_{step} = imag(i(v{letter}_{name})) / {omega:.12g}",
                          f"let cap_{terminal}_{name}_{step} = "
                          f"@m.x{name}.m{model(device)}[capb{letter}]",
                          f"print ac_{terminal}_{name}_{step} cap_{terminal}_{name}_{step}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_deck(device, corner_name, corner):
    """Drains ramped with the channel on, and bulk ramped with it off.

    Each ramp runs the reverse bias from RAMP_FROM to RAMP_TO in RAMP_NS,
    and the charge of each hold source is integrated over it."""
    nfet = device.startswith("nfet")
    length = CHECK_LENGTH["nfet" if nfet else "pfet"]
    start, stop = HOLD_NS, HOLD_NS + RAMP_NS
    end = stop + HOLD_NS

    def ramp(low, high):
        return f"pwl(0 {low:g} {start:g}n {low:g} {stop:g}n {high:g} {end:g}n {high:g})"

    if nfet:
        on = ["vbon bon 0 dc 0", f"vgon gon 0 dc {GATE_ON:g}", "vson son 0 dc 0"]
        drain = ramp(RAMP_FROM, RAMP_TO)
        off = [f"vboff boff 0 {ramp(-RAMP_FROM, -RAMP_TO)}", f"vgoff goff 0 dc {-GATE_OFF:g}"]
    else:
        on = [f"vbon bon 0 dc {WELL:g}", f"vgon gon 0 dc {WELL - GATE_ON:g}",
              f"vson son 0 dc {WELL:g}"]
        drain = ramp(WELL - RAMP_FROM, WELL - RAMP_TO)
        off = [f"vboff boff 0 {ramp(RAMP_FROM, RAMP_TO)}", f"vgoff goff 0 dc {GATE_OFF:g}"]

    lines = [f"* {device} junction check at {corner_name}", header(corner).rstrip(), "",
             "btemp temp_c 0 v=temper", *on, *off]
    for name, (w, ad, pd) in CHECK_FINGERS.items():
        lines += [f"vd_on_{name} d_on_{name} 0 {drain}",
                  f"vs_on_{name} s_on_{name} son 0",
                  finger_line(f"on_{name}", device, w, ad, pd, length, "gon", "bon"),
                  f"vd_off_{name} d_off_{name} 0 dc 0",
                  f"vs_off_{name} s_off_{name} 0 dc 0",
                  finger_line(f"off_{name}", device, w, ad, pd, length, "goff", "boff")]

    window = f"from={start - HOLD_NS / 2:g}n to={stop + HOLD_NS / 2:g}n"
    lines += ["", ".control", "set num_threads=1", "set numdgt=10",
              f"tran {STEP_NS:g}n {end:g}n 0 {STEP_NS:g}n",
              "let temp_tran = v(temp_c)[0]", "print temp_tran"]

    # The on set's drains carry the channel current, thousands of times the
    # junction's, so the plain finger's current is taken off before the
    # integral rather than after it.
    for name in ("inner", "strip"):
        lines += [f"let i_on_{name} = i(vd_on_{name}) - i(vd_on_plain)",
                  f"meas tran q_on_{name} integ i_on_{name} {window}"]
    for name in CHECK_FINGERS:
        lines.append(f"meas tran q_off_{name} integ i(vd_off_{name}) {window}")
    lines += [f"print {' '.join(check_names()[1:])}", ".endc", ".end", ""]
    return "\n".join(lines)


def check_names():
    return ["temp_tran", "q_on_inner", "q_on_strip", "q_off_plain", "q_off_inner", "q_off_strip"]


# ---------------------------------------------------------------- runs
def simulate(folder, text, names):
    """Runs one deck in its own folder and returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)

    # ngspice exits 0 after most control-block failures, so the log is read.
    bad = [line for line in output.splitlines()
           if line.lower().startswith(("error", "doanalyses")) or "aborted" in line
           or "no such vector" in line]
    if result.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {result.returncode}"
        raise JunctionRunError(f"ngspice failed in {folder}: {first}")
    return spice_io.parse_prints(result.stdout, names, JunctionRunError)


def check_temp(values, key, corner, where):
    if abs(values[key] - float(corner["temp"])) > 0.01:
        raise JunctionRunError(f"{where} ran at {values[key]} C instead of {corner['temp']} C")


def measure(device, corner_name, corner, build=BUILD):
    """Capacitance tables of one device at one corner, F, over volts()."""
    grid = volts()
    values = simulate(build / corner_name / device / "fit",
                      fit_deck(device, corner_name, corner), fit_names(len(grid)))
    check_temp(values, "temp_op", corner, f"{device} fit at {corner_name}")
    table = {}
    for terminal in TERMINALS:
        for kind in ("ac", "cap"):
            for name in FINGERS:
                table[(terminal, kind, name)] = np.array(
                    [values[f"{kind}_{terminal}_{name}_{step}"] for step in range(len(grid))])
    if any(np.any(column <= 0) for column in table.values()):
        raise JunctionRunError(f"{device} at {corner_name}: a capacitance is not positive")
    return np.array(grid), table


# ---------------------------------------------------------------- fit
def power_form(grid, values, what):
    """Cj0, PB and M of Cj0/(1+V/PB)^M over the grid, and the worst misfit."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise JunctionRunError(f"{what}: a coefficient is not positive")

    def misfit(p):
        return p[0] - p[2] * np.log1p(grid / p[1]) - np.log(values)

    start = [math.log(values[0]), 0.7, 0.4]
    lower = [start[0] - 2.0, 0.02, 0.0]
    upper = [start[0] + 2.0, 10.0, 2.0]
    p = least_squares(misfit, start, bounds=(lower, upper), xtol=1e-14, ftol=1e-14).x
    error = float(np.max(np.abs(np.expm1(misfit(p)))))
    if error > FORM_LIMIT:
        raise JunctionRunError(f"{what}: the Cj0/(1+V/PB)^M form misses ngspice by "
                               f"{100 * error:.2f} %")
    return {"cj0": math.exp(p[0]), "pb": float(p[1]), "m": float(p[2]), "error": error}


def coefficients(grid, table, terminal, what):
    """Area (F/um2), perimeter and edge (F/um) and width loss (um) of one junction.

    Area and perimeter come from the AC currents of fingers that differ in
    ad or pd alone. Edge and width loss come from the kit's junction
    capacitance of the two widths, because the AC currents of different
    widths also differ by the channel's own drain-bulk capacitance."""
    ac = {name: table[(terminal, "ac", name)] for name in FINGERS}
    cap = {name: table[(terminal, "cap", name)] for name in FINGERS}
    w0, _, pd0 = FINGERS["base"]
    w1, _, pd1 = FINGERS["wide"]
    area_ad = FINGERS["area"][1] - FINGERS["base"][1]
    extra_pd = FINGERS["perimeter"][2] - pd0
    if not (math.isclose(pd0 - w0, pd1 - w1) and area_ad > 0 and extra_pd > 0):
        raise JunctionRunError("the fit fingers do not differ as the fit needs")

    area = (ac["area"] - ac["base"]) / area_ad
    perimeter = (ac["perimeter"] - ac["base"]) / extra_pd
    edge = (cap["wide"] - cap["base"]) / (w1 - w0)
    loss = (cap["base"] - edge * w0 - perimeter * (pd0 - w0)) / (perimeter - edge)
    if np.ptp(loss) > LOSS_LIMIT or np.mean(loss) < -LOSS_LIMIT:
        raise JunctionRunError(f"{what}: the width loss of {np.mean(loss):.3g} um moves by "
                               f"{np.ptp(loss):.2g} um over the voltage grid")

    same = max(np.max(np.abs((cap["area"] - cap["base"]) / area_ad / area - 1)),
               np.max(np.abs((cap["perimeter"] - cap["base"]) / extra_pd / perimeter - 1)))
    channel = np.max((ac["base"] - cap["base"]) / cap["base"])
    fits = {term: power_form(grid, values * 1e15, f"{what} {term}")
            for term, values in (("area", area), ("perimeter", perimeter), ("edge", edge))}
    loss = round(float(np.mean(loss)), 5)
    return {"fits": fits, "loss": loss if loss > 0 else 0.0, "methods": float(same),
            "channel": float(channel)}


def fit_one(device, corner_name, corner, build=BUILD):
    grid, table = measure(device, corner_name, corner, build)
    return {terminal: coefficients(grid, table, terminal, f"{device} {terminal} at {corner_name}")
            for terminal in TERMINALS}


# ---------------------------------------------------------------- check
def expected_charge(junctions, device, corner_name, finger):
    """Integral of the fitted capacitance of one finger's drain over the ramp, C."""
    w, ad, pd = CHECK_FINGERS[finger]
    grid = np.linspace(RAMP_FROM, RAMP_TO, 441)
    values = [junctions.capacitance(device, corner_name, w, ad, pd, v) for v in grid]
    return float(np.trapezoid(values, grid))


def check_charges(device, corner_name, corner, build=BUILD):
    """Junction charges of the check deck over the ramp, C, as taken by ngspice."""
    values = simulate(build / corner_name / device / "check",
                      check_deck(device, corner_name, corner), check_names())
    check_temp(values, "temp_tran", corner, f"{device} check at {corner_name}")

    # Reverse bias rises in every ramp. An nfet drain takes charge from its
    # hold source, and a pfet drain gives it back.
    sign = -1.0 if device.startswith("nfet") else 1.0
    charges = {key: sign * values[f"q_{key}"] for key in CHECKS}
    low = [key for key, value in charges.items() if not value > 0]
    if low:
        raise JunctionRunError(f"{device} check at {corner_name}: charge of "
                               f"{', '.join(low)} is not positive")
    return charges


def check_errors(junctions, device, corner_name, charges):
    """Relative errors of the fitted model against the charges of check_charges."""
    plain = expected_charge(junctions, device, corner_name, "plain")
    predicted = {
        "on_inner":  expected_charge(junctions, device, corner_name, "inner") - plain,
        "on_strip":  expected_charge(junctions, device, corner_name, "strip") - plain,
        "off_plain": plain,
        "off_inner": expected_charge(junctions, device, corner_name, "inner"),
        "off_strip": expected_charge(junctions, device, corner_name, "strip"),
    }
    return {key: charges[key] / predicted[key] - 1 for key in CHECKS}


def check_one(junctions, device, corner_name, corner, build=BUILD):
    return check_errors(junctions, device, corner_name,
                        check_charges(device, corner_name, corner, build))


# ---------------------------------------------------------------- results
NOTE = [
    "Generated by sizing/fit_junction.py from ngspice runs of the kit's models; do not edit.",
    "",
    "One finger's junction at reverse bias V, w, ad and pd as on the kit's instance line:",
    "  C = area ad + perimeter (pd - w + loss) + edge (w - loss)",
    "with each of area (fF/um2), perimeter and edge (fF/um) as cj0 / (1 + V/pb)^m,",
    "loss in um. The kit's cards use perMod = 1, so pd includes the gate edge.",
    "error is the worst misfit of the form against ngspice over the grid,",
    "methods the worst difference of the AC and the kit's own junction",
    "capacitance in area and perimeter, channel the share of the base finger's",
    "AC capacitance that the off channel adds. check holds the relative errors",
    "of the fit against transient charges of fingers it never saw.",
]


def results_table(fits, checks, version):
    table = {"meta": {"ngspice": version, "v_low": V_LOW, "v_high": V_HIGH,
                      "devices": list(DEVICES), "corners": list(next(iter(fits.values())))}}
    for device, corners in fits.items():
        table[device] = {}
        for corner_name, terminals in corners.items():
            entry = {}
            for terminal, fit in terminals.items():
                row = {}
                for term in TERMS:
                    form = fit["fits"][term]
                    row.update({f"{term}_cj0": form["cj0"], f"{term}_pb": form["pb"],
                                f"{term}_m": form["m"], f"{term}_error": form["error"]})
                row.update({"loss": fit["loss"], "methods": fit["methods"],
                            "channel": fit["channel"]})
                entry[terminal] = row
            table[device][corner_name] = entry
    table["check"] = {device: {corner_name: dict(check)
                               for corner_name, check in corners.items()}
                      for device, corners in checks.items()}
    return table


def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    words = [word for word in result.stdout.split() if word.startswith("ngspice-")]
    if result.returncode != 0 or not words:
        raise JunctionRunError("ngspice --version named no version")
    return words[0]


def run_all(corner_names, devices=DEVICES, build=BUILD, parallel=PARALLEL):
    table = all_corners()
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = {(device, name): pool.submit(fit_one, device, name, table[name], build)
                for device in devices for name in corner_names}
        fits = {device: {name: jobs[(device, name)].result() for name in corner_names}
                for device in devices}
    return fits


def run_checks(junctions, corner_names, devices=DEVICES, build=BUILD, parallel=PARALLEL):
    table = all_corners()
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = {(device, name): pool.submit(check_one, junctions, device, name, table[name], build)
                for device in devices for name in corner_names}
        return {device: {name: jobs[(device, name)].result() for name in corner_names}
                for device in devices}


def report(fits, checks, at=0.5):
    lines = [f"{'device':<15} {'corner':<8} {'area':>8} {'perim':>8} {'edge':>8} "
             f"{'loss':>7}" + "".join(f" {key:>9}" for key in CHECKS)]
    for device, corners in fits.items():
        for name, terminals in corners.items():
            fit = terminals["drain"]
            value = {term: fit["fits"][term]["cj0"] / (1 + at / fit["fits"][term]["pb"])
                     ** fit["fits"][term]["m"] for term in TERMS}
            errors = checks[device][name]
            lines.append(f"{device:<15} {name:<8} {value['area']:8.4f} {value['perimeter']:8.4f} "
                         f"{value['edge']:8.4f} {fit['loss']:7.4f} "
                         + "".join(f" {100 * errors[key]:8.2f}%"
                                    for key in CHECKS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Junction capacitances of the kit devices.")
    parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        raise JunctionRunError("ngspice is not on the path")
    version = ngspice_version()
    corner_names = list(all_corners())

    fits = run_all(corner_names)
    text = records.dumps(results_table(fits, {device: {} for device in DEVICES}, version), NOTE)
    staged = BUILD / "junction_results.toml"
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)

    # The check reads the fit back through the API, from the staged file.
    checks = run_checks(junction.load(staged), corner_names)
    print(report(fits, checks))
    worst = max(abs(error) for corners in checks.values() for check in corners.values()
                for error in check.values())
    if worst > CHECK_LIMIT:
        raise JunctionRunError(f"the fit misses the check by {100 * worst:.2f} % "
                               f"(limit {100 * CHECK_LIMIT:g} %)")
    RESULTS.write_text(records.dumps(results_table(fits, checks, version), NOTE))
    print(f"\nwrote {RESULTS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except JunctionRunError as error:
        sys.exit(f"fit_junction.py: {error}")
