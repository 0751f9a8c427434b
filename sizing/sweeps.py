# ------------------------------------------------------------------------
# sweeps.py : ngspice sweeps of single kit devices for the EKV fit
# ------------------------------------------------------------------------

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from corners import all_corners, header

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "ekv"
SPOT  = ROOT / "tests" / "cases" / "ekv_spot.csv"

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Finger widths and lengths in um. Each width is swept on its own, because
# the kit's models are binned by W and L. The shape of the EKV law is
# fitted at shape_vds, and the sweeps reach past it so that the core's
# cascode at the cold corners stays inside the fit. The pfet sweep starts below 0 V,
# because at ff_hot the shortest pfet is already in moderate inversion at
# Vgs = 0.
DEVICES = {
    "nfet_01v8_lvt": {
        "widths":    (1, 2, 4, 8),
        "lengths":   (0.15, 0.18, 0.25, 0.35, 0.5),
        "vds":       (0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9),
        "shape_vds": 0.6,
        "noise_vds": (0.2, 0.45),
        "vgs_start": 0.0,
    },
    "pfet_01v8_lvt": {
        "widths":    (1, 2, 4, 8),
        "lengths":   (0.35, 0.5, 0.75, 1.0),
        "vds":       (0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9),
        "shape_vds": 0.75,
        "noise_vds": (0.3, 0.6),
        "vgs_start": -0.3,
    },
}

VGS_STOP   = 1.2
VGS_STEP   = 0.01
NOISE_STEP = 0.05

# Flicker noise still adds about 2 % at 100 MHz for the shortest devices,
# so the channel noise is taken at 1 GHz and the 100 MHz value is kept.
NOISE_FREQ = (1e9, 1e8)

# Quantities saved per instance. The intrinsic capacitances of the model
# exclude the overlap parts, which are saved separately and added back.
SAVED = ("id", "gm", "gds", "vth", "vdsat",
         "cgg", "cgd", "cgso", "cgdo", "cgbo")

DC_FIELDS    = ("device", "corner", "wf", "l", "vds", "vgs", "id", "gm", "gds",
                "vth", "vdsat", "cgg", "cgs", "cgd")
NOISE_FIELDS = ("device", "corner", "wf", "l", "vds", "vgs", "temp", "id", "gm",
                "sid", "sid_100m", "gamma")


class SweepError(Exception):
    pass


# ----------------------------------------------------------------- decks

def sweep_points(device):
    return round((VGS_STOP - DEVICES[device]["vgs_start"]) / VGS_STEP) + 1


def noise_vgs(device):
    start = DEVICES[device]["vgs_start"] + 0.1
    return [round(start + NOISE_STEP * k, 2)
            for k in range(round((VGS_STOP - start) / NOISE_STEP) + 1)]


def geometry(device):
    spec = DEVICES[device]
    return [(wf, l) for wf in spec["widths"] for l in spec["lengths"]]


def probe(device, index, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def supply_lines(device, corner):
    """Sources, with source and bulk at ground (nfet) or at vdd (pfet).

    Both sources are written from the source terminal, so vg and vd hold
    |Vgs| and |Vds| for either type."""
    if device.startswith("nfet"):
        return ["vs s 0 0", "vg g s dc 0 ac 1", "vd d s dc 0"]
    return [f"vs s 0 {corner['vdd']}", "vg s g dc 0 ac 1", "vd s d dc 0"]


def dc_deck(device, corner_name, corner):
    lines = [f"* {device} dc sweeps at {corner_name}", header(corner).rstrip()]
    lines += supply_lines(device, corner)
    for index, (wf, l) in enumerate(geometry(device)):
        lines.append(f"x{index} d g s s sky130_fd_pr__{device} w={wf} l={l} nf=1")

    saves = " ".join(probe(device, index, quantity)
                     for index in range(len(geometry(device))) for quantity in SAVED)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"save {saves}"]
    for step, vds in enumerate(DEVICES[device]["vds"]):
        lines += [f"alter vd dc = {vds}",
                  f"dc vg {DEVICES[device]['vgs_start']} {VGS_STOP} {VGS_STEP}",
                  f"wrdata dc_{step}.txt {saves}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(device, corner_name, corner):
    """Each drain sits behind its own 0 V sense source, whose current a
    1 ohm transresistance turns into the noise output of that instance."""
    lines = [f"* {device} channel noise at {corner_name}", header(corner).rstrip()]
    lines += supply_lines(device, corner)
    count = len(geometry(device))
    for index, (wf, l) in enumerate(geometry(device)):
        lines += [f"vsense{index} d d{index} 0", f"h{index} out{index} 0 vsense{index} 1",
                  f"x{index} d{index} g s s sky130_fd_pr__{device} w={wf} l={l} nf=1"]

    lines += [".control", "set num_threads=1", "option numdgt=12"]
    for vds in DEVICES[device]["noise_vds"]:
        lines.append(f"alter vd dc = {vds}")
        for vgs in noise_vgs(device):
            lines += [f"alter vg dc = {vgs}", "op"]
            for index in range(count):
                lines += [f"let idrain = {probe(device, index, 'id')}",
                          f"let gmvalue = {probe(device, index, 'gm')}",
                          f"echo OP {index} {vds} {vgs} $&idrain $&gmvalue"]
            for index in range(count):
                for freq in NOISE_FREQ:
                    lines += [f"noise v(out{index}) vg lin 1 {freq:g} {freq:g}",
                              "let density = onoise_spectrum",
                              f"echo NOISE {index} {vds} {vgs} {freq:g} $&density",
                              "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ runs

def run(folder, deck):
    """Runs one deck in its own folder and returns its standard output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    # ngspice exits 0 after most control-block failures, so the log is read.
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.startswith(("Error", "error", "doAnalyses"))
           or "aborted" in line or "no such vector" in line]
    if result.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {result.returncode}"
        raise SweepError(f"ngspice failed in {folder}: {first}")
    return result.stdout


def read_wrdata(path, names, points):
    """The sweep table of one wrdata file, its columns checked by name."""
    try:
        heading = path.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if heading[1:] != list(names) or table.shape != (points, len(names) + 1):
        raise SweepError(f"{path} does not hold {points} rows of the saved vectors")
    return table


def sweep_dc(device, corner_name, corner):
    folder = BUILD / corner_name / f"{device}_dc"
    run(folder, dc_deck(device, corner_name, corner))

    rows = []
    shapes = geometry(device)
    for step, vds in enumerate(DEVICES[device]["vds"]):
        names = [probe(device, index, quantity)
                 for index in range(len(shapes)) for quantity in SAVED]
        table = read_wrdata(folder / f"dc_{step}.txt", names, sweep_points(device))
        vgs = table[:, 0]
        for index, (wf, l) in enumerate(shapes):
            block = table[:, 1 + index * len(SAVED):1 + (index + 1) * len(SAVED)]
            value = dict(zip(SAVED, block.T))
            cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
            cgd = -value["cgd"] + value["cgdo"]
            for k in range(len(vgs)):
                rows.append({
                    "device": device, "corner": corner_name, "wf": wf, "l": l,
                    "vds": vds, "vgs": round(float(vgs[k]), 4),
                    "id": abs(value["id"][k]), "gm": value["gm"][k], "gds": value["gds"][k],
                    "vth": abs(value["vth"][k]), "vdsat": abs(value["vdsat"][k]),
                    "cgg": cgg[k], "cgs": cgg[k] - cgd[k], "cgd": cgd[k]})
    return rows


def sweep_noise(device, corner_name, corner):
    folder = BUILD / corner_name / f"{device}_noise"
    output = run(folder, noise_deck(device, corner_name, corner))

    bias, density = {}, {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["OP"]:
            bias[(int(words[1]), words[2], words[3])] = (abs(float(words[4])), float(words[5]))
        elif words[:1] == ["NOISE"]:
            density[(int(words[1]), words[2], words[3], float(words[4]))] = float(words[5]) ** 2

    temp = float(corner["temp"])
    rows = []
    for index, (wf, l) in enumerate(geometry(device)):
        for vds in DEVICES[device]["noise_vds"]:
            for vgs in noise_vgs(device):
                key = (index, str(vds), str(vgs))
                try:
                    idrain, gm = bias[key]
                    sid, sid_low = (density[key + (freq,)] for freq in NOISE_FREQ)
                except KeyError:
                    raise SweepError(f"{folder}: no result for instance {index} at "
                                     f"vds {vds} vgs {vgs}") from None
                rows.append({
                    "device": device, "corner": corner_name, "wf": wf, "l": l,
                    "vds": vds, "vgs": vgs, "temp": temp, "id": idrain, "gm": gm,
                    "sid": sid, "sid_100m": sid_low,
                    "gamma": sid / (4 * BOLTZMANN * (temp + KELVIN) * gm)})
    return rows


def write_csv(path, fields, rows, note=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        if note:
            stream.write(f"# {note}\n")
        writer = csv.DictWriter(stream, fieldnames=fields, extrasaction="ignore",
                                lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def spot_rows(rows):
    """A few tt points of two devices in moderate and strong inversion."""
    picks = {("nfet_01v8_lvt", 4, 0.15, 0.3): (0.6, 0.7, 0.8),
             ("pfet_01v8_lvt", 2, 0.5, 0.45): (0.3, 0.5, 0.7)}
    chosen = [row for row in rows if row["corner"] == "tt"
              and row["vgs"] in picks.get((row["device"], row["wf"], row["l"], row["vds"]), ())]
    if len(chosen) != sum(len(values) for values in picks.values()):
        raise SweepError("spot points missing from the tt sweeps")
    return chosen


def sweep_all():
    corners = all_corners()
    jobs = [(kind, device, name) for name in corners for device in DEVICES
            for kind in (sweep_dc, sweep_noise)]

    # Three ngspice processes at most, each on one thread.
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(kind, device, name, corners[name]) for kind, device, name in jobs]
        results = [future.result() for future in futures]

    dc    = [row for (kind, _, _), part in zip(jobs, results) if kind is sweep_dc for row in part]
    noise = [row for (kind, _, _), part in zip(jobs, results) if kind is sweep_noise for row in part]
    write_csv(BUILD / "dc.csv", DC_FIELDS, dc)
    write_csv(BUILD / "noise.csv", NOISE_FIELDS, noise)
    write_csv(SPOT, DC_FIELDS, spot_rows(dc),
              note="Generated by sizing/sweeps.py from the tt sweeps; do not edit.")
    print(f"sweeps: {len(dc)} dc rows and {len(noise)} noise rows written to {BUILD}")


# ----------------------------------------------------- single bias point

def point(device, corner_name, wf, l, nf, ids, vds):
    """ngspice values of nf parallel fingers at a drain current and |Vds|.

    A behavioural source first servoes the gate until the forced current
    flows at the wanted |Vds|. The second run holds that gate voltage with an
    ideal source, so the noise is that of the device alone."""
    corners = all_corners()
    if corner_name not in corners:
        raise SweepError(f"unknown corner {corner_name!r}")
    corner = corners[corner_name]
    folder = BUILD / "point" / f"{device}_{corner_name}_{wf}x{nf}_{l}"
    nfet = device.startswith("nfet")
    fingers = [f"x{k} d g s s sky130_fd_pr__{device} w={wf} l={l} nf=1" for k in range(nf)]

    # Gate servo
    vdd = corner["vdd"]
    if nfet:
        servo = ["vs s 0 0", f"ib 0 d {ids}", f"bg g 0 v = 1e4 * (v(d) - {vds})"]
    else:
        servo = [f"vs s 0 {vdd}", f"ib d 0 {ids}",
                 f"bg g 0 v = {vdd} - 1e4 * ({vdd} - v(d) - {vds})"]
    deck = [f"* {device} gate servo", header(corner).rstrip(), *servo, *fingers,
            ".control", "set num_threads=1", "option numdgt=12", "op",
            "let vgate = abs(v(g) - v(s))", "echo VGS $&vgate", ".endc", ".end"]
    output = run(folder / "servo", "\n".join(deck) + "\n")
    vgs = next((float(line.split()[1]) for line in output.splitlines()
                if line.startswith("VGS ")), None)
    if vgs is None:
        raise SweepError(f"{folder}: the gate servo printed no VGS")

    # Fixed bias, op values and noise
    lines = supply_lines(device, corner)
    lines += ["vsense d dx 0", "hout out 0 vsense 1"]
    fingers = [line.replace(" d g ", " dx g ") for line in fingers]
    quantities = ("id", "gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo")
    control = ["set num_threads=1", "option numdgt=12",
               f"alter vg dc = {vgs}", f"alter vd dc = {vds}", "op"]
    for quantity in quantities:
        total = " + ".join(probe(device, k, quantity) for k in range(nf))
        control += [f"let sum = {total}", f"echo {quantity.upper()} $&sum"]
    control += [f"noise v(out) vg lin 1 {NOISE_FREQ[0]:g} {NOISE_FREQ[0]:g}",
                "let density = onoise_spectrum", "echo SID $&density"]
    deck = [f"* {device} bias point", header(corner).rstrip(), *lines, *fingers,
            ".control", *control, ".endc", ".end"]
    output = run(folder / "op", "\n".join(deck) + "\n")

    value = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in quantities + ("sid",):
            value[words[0].lower()] = float(words[1])
    missing = [name for name in quantities + ("sid",) if name not in value]
    if missing:
        raise SweepError(f"{folder}: no value for {', '.join(missing)}")

    temp = float(corner["temp"]) + KELVIN
    cgd = -value["cgd"] + value["cgdo"]
    cgg = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
    return {"vgs": vgs, "id": abs(value["id"]), "gm": value["gm"], "gds": value["gds"],
            "cgg": cgg, "cgs": cgg - cgd, "cgd": cgd,
            "gamma": value["sid"] ** 2 / (4 * BOLTZMANN * temp * value["gm"])}


def main():
    parser = argparse.ArgumentParser(description="ngspice sweeps for the EKV fit")
    parser.add_argument("--point", nargs=7, metavar=("DEVICE", "CORNER", "WF", "L", "NF", "IDS", "VDS"),
                        help="print ngspice values at one bias point instead of sweeping")
    arguments = parser.parse_args()
    try:
        if arguments.point:
            device, corner, wf, l, nf, ids, vds = arguments.point
            values = point(device, corner, float(wf), float(l), int(nf), float(ids), float(vds))
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
        else:
            sweep_all()
    except SweepError as error:
        sys.exit(f"sweeps: {error}")


if __name__ == "__main__":
    main()
