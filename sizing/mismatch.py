# ------------------------------------------------------------------------
# mismatch.py : Pelgrom coefficients of pfet_01v8_lvt from kit samples
# ------------------------------------------------------------------------
# Pairs of equal pfet_01v8_lvt diodes and outputs are run with the kit's
# mismatch models, one ngspice run per seed. The relative sigma of the
# current ratio gives A_VT and A_beta by least squares over the sizes:
#     sigma^2 = 2 ((A_VT gm/Id)^2 + A_beta^2) / (W L)

import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

import corners

ROOT = Path(__file__).resolve().parent.parent
SEEDS = range(1, 41)
PAIRS = (
    # finger width, length, fingers per side, current
    (2.0, 0.5, 2, 50e-6),
    (4.0, 1.0, 4, 50e-6),
    (4.0, 0.5, 8, 50e-6),
    (2.0, 1.0, 2, 20e-6),
)


class MismatchError(Exception):
    pass


def deck(seed, wf, l, nf, iref):
    header = corners.header(corners.all_corners()["tt"]).replace(
        ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    lines = ["pfet pair mismatch", header.rstrip(), f".option seed={seed}",
             "vsup vdd 0 dc 1.2", f"iref pg 0 dc {iref:g}", "vo o 0 dc 0.6"]
    for i in range(nf):
        lines.append(f"xr{i} pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf:g} l={l:g}")
        lines.append(f"xo{i} o pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wf:g} l={l:g}")
    lines += [".control", "set num_threads=1", "op",
              f"let ratio = i(vo) / {iref:g}",
              "let gm_id = @m.xr0.msky130_fd_pr__pfet_01v8_lvt[gm] / "
              "abs(@m.xr0.msky130_fd_pr__pfet_01v8_lvt[id])",
              "print ratio gm_id", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample(folder, seed, wf, l, nf, iref):
    path = folder / f"pair_{wf:g}_{l:g}_{nf}_{seed}.sp"
    path.write_text(deck(seed, wf, l, nf, iref))
    out = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"^(ratio|gm_id) = (\S+)", out.stdout, re.M))
    if out.returncode != 0 or len(values) != 2:
        raise MismatchError(f"ngspice gave no ratio for {path.name}")
    return abs(float(values["ratio"])), float(values["gm_id"])


def measure(folder=None):
    folder = Path(folder or ROOT / "build" / "sizing" / "mismatch")
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for wf, l, nf, iref in PAIRS:
        runs = [sample(folder, seed, wf, l, nf, iref) for seed in SEEDS]
        ratios = [r for r, _ in runs]
        sigma = statistics.stdev(ratios) / statistics.mean(ratios)
        rows.append({"wf": wf, "l": l, "nf": nf, "iref": iref, "area": wf * nf * l,
                     "gm_id": runs[0][1], "sigma": sigma})
    return rows


def fit(rows):
    """A_VT (V um) and A_beta (um, relative) from the pair sigmas."""
    a = np.array([[r["gm_id"] ** 2, 1.0] for r in rows])
    b = np.array([r["sigma"] ** 2 * r["area"] / 2 for r in rows])
    solution, *_ = np.linalg.lstsq(a, b, rcond=None)
    avt2, abeta2 = (max(v, 0.0) for v in solution)
    return {"a_vt": float(np.sqrt(avt2)), "a_beta": float(np.sqrt(abeta2))}


def mirror_sigma(coefficients, gm_id, w_ref, w_out, l):
    """Relative sigma of a mirror's output current, both devices counted."""
    per_area = (coefficients["a_vt"] * gm_id) ** 2 + coefficients["a_beta"] ** 2
    return float(np.sqrt(per_area * (1.0 / (w_ref * l) + 1.0 / (w_out * l))))


if __name__ == "__main__":
    table = measure()
    for row in table:
        print(f"wf {row['wf']:g} l {row['l']:g} nf {row['nf']} gm/Id {row['gm_id']:.1f}"
              f" sigma {100 * row['sigma']:.2f} %")
    print(fit(table), file=sys.stdout)
