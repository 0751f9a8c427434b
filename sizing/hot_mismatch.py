# ------------------------------------------------------------------------
# hot_mismatch.py : mismatch samples of the schematic at the hot corners
# ------------------------------------------------------------------------
# Runs the sparam, noise and supply benches on the schematic with the kit's
# mismatch models through `signoff sim ... --samples N` at ss_hot and
# ff_hot. Each sample searches its own code at 27 C and 1.20 V and holds it.
# The drift of a sample's trimmed current is its hot current over the
# current its search read at 27 C, against the same ratio of the run
# without mismatch.

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402
import records  # noqa: E402
import spice_io  # noqa: E402

ROOT    = corners.ROOT
CONFIG  = "signoff/lna.toml"
RESULTS = ROOT / "sizing" / "hot_mismatch.toml"
KEEP    = ROOT / "build" / "hot_mismatch"
CORNERS = ("ss_hot", "ff_hot")
BENCHES = {"supply": ("idd_on_ma", "trim_code", "trim_error"),
           "noise":  ("nf_max_db", "trim_code"),
           "sparam": ("s11_max_db", "s21_min_db", "trim_code")}
SAMPLES = 20
DRIFT_BUDGET = 0.02


class SampleError(Exception):
    pass


# ---------------------------------------------------------------- reading
def read_log(path, names):
    """Last printed value of each name in an ngspice log; a missing or garbled one fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error.strerror}") from None
    # a measure prints "name = value at= where"; the place is dropped
    text = re.sub(r"^(\s*\w+\s*=\s*\S+)\s+at=.*$", r"\1", text, flags=re.M)
    try:
        return spice_io.parse_prints(text, names, SampleError)
    except SampleError as error:
        raise SampleError(f"{path}: {error}") from None


def run_folders(folder, corner):
    """The nominal run and the sample runs of one corner in a bench's folder, samples in order."""
    folder = Path(folder)
    nominal = folder / corner
    samples = sorted(folder.glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not nominal.is_dir() or not samples:
        raise SampleError(f"no runs at {corner} under {folder}")
    return nominal, samples


# ---------------------------------------------------------------- figures
def drift(sample, nominal):
    """Relative drift of a trimmed sample's current from 27 C and 1.20 V to the
    corner, against the run without mismatch."""
    for entry in (sample, nominal):
        if entry["trim_error"] <= -1:
            raise SampleError(f"trim error {entry['trim_error']} leaves no current")
    return (sample["idd_on_ma"] / (1 + sample["trim_error"])) \
        / (nominal["idd_on_ma"] / (1 + nominal["trim_error"])) - 1


def worst(values, sense):
    """Index and value of the largest or least entry."""
    if not values:
        raise SampleError("no samples to pick from")
    pick = max if sense == "max" else min
    return pick(enumerate(values), key=lambda item: item[1])


def summary(rows, nominal):
    if not rows:
        raise SampleError("no samples to sum up")
    drifts = [drift(row, nominal) for row in rows]
    spread = max(abs(value) for value in drifts)
    return {
        "nf_max_db": worst([row["nf_max_db"] for row in rows], "max")[1],
        "s11_max_db": worst([row["s11_max_db"] for row in rows], "max")[1],
        "s21_min_db": worst([row["s21_min_db"] for row in rows], "min")[1],
        "idd_on_ma": worst([row["idd_on_ma"] for row in rows], "max")[1],
        "drift_max": spread,
        "drift_within_budget": spread <= DRIFT_BUDGET,
    }


# ---------------------------------------------------------------- runs
def simulate(bench, corner, samples):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner,
               "--samples", str(samples)]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 when a row it prints is missed; the runs are still
    # read, and each log must then hold every figure
    missed = out.returncode == 1 and "Not a sign-off." in out.stdout
    if out.returncode != 0 and not missed:
        raise SampleError(f"{' '.join(command)} failed: {out.stderr.strip()[-400:]}")
    spec = ROOT / "build" / "signoff" / f"lna.sim.{bench}" / "spec"
    keep = KEEP / bench / corner
    if keep.exists():
        shutil.rmtree(keep)
    shutil.copytree(spec / bench, keep)
    return keep


def collect(root, corner):
    """Per sample, every figure of the three benches; and the nominal run's."""
    merged, nominal = None, {}
    for bench, names in BENCHES.items():
        base, folders = run_folders(Path(root) / bench / corner, corner)
        nominal.update(read_log(base / "run.log", names))
        rows = [read_log(folder / "run.log", names) for folder in folders]
        if merged is None:
            merged = rows
        elif len(rows) != len(merged):
            raise SampleError(f"{bench} at {corner} has {len(rows)} samples, not {len(merged)}")
        else:
            for row, extra in zip(merged, rows):
                if extra["trim_code"] != row["trim_code"]:
                    raise SampleError(f"{bench} at {corner} searched another code than supply")
                row.update(extra)
    return merged, nominal


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hot-corner mismatch samples of the schematic.")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--reuse", action="store_true", help="read the kept runs, run nothing")
    args = parser.parse_args(argv)
    result = {"samples": args.samples, "drift_budget": DRIFT_BUDGET}
    for corner in CORNERS:
        if not args.reuse:
            for bench in BENCHES:
                simulate(bench, corner, args.samples)
        rows, nominal = collect(KEEP, corner)
        result[corner] = {"summary": summary(rows, nominal), "nominal": nominal,
                          "samples": {str(k + 1): dict(row, drift=drift(row, nominal))
                                      for k, row in enumerate(rows)}}
    RESULTS.write_text(records.dumps(result, [
        "hot_mismatch.toml : mismatch samples of the schematic at the hot corners",
        "Generated by sizing/hot_mismatch.py from signoff sim runs; do not edit.",
        "drift is the trimmed current's change from 27 C and 1.20 V against the nominal run's.",
    ]))
    for corner in CORNERS:
        print(corner, result[corner]["summary"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SampleError as error:
        sys.exit(f"hot_mismatch.py: {error}")
