# ------------------------------------------------------------------------
# reference.py : corner, trim and start-up study of bias references
# ------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, all_corners, header  # noqa: E402
from trim import TrimError, search  # noqa: E402

NETLISTS = ROOT / "sizing" / "reference"
BUILD = ROOT / "build" / "reference"
RESULTS = ROOT / "sizing" / "reference_results.toml"

# ---------------------------------------------------------------- setup
CANDIDATES = {
    "cgm":   {"file": "cgm.spice",   "subckt": "ref_cgm",   "bits": 6,
              "kind": "constant-gm"},
    "rdef":  {"file": "rdef.spice",  "subckt": "ref_rdef",  "bits": 7,
              "kind": "resistor-defined"},
    "tflat": {"file": "tflat.spice", "subckt": "ref_tflat", "bits": 6,
              "kind": "temperature-flat"},
}

TARGET_UA   = 50.0
SEARCH_VDDI = 1.20
SEARCH_TEMP = 27.0
HEADER_DROP = 0.02
SUPPLY_LOW  = 1.12
SUPPLY_HIGH = 1.24
SETTLE_BAND = 0.02
RAMP_NS     = 5.0
STOP_NS     = 200.0
STEP_NS     = 0.05
PARALLEL    = 3

# Mirror input of the LNA bias, a pfet_01v8_lvt diode to VDDI (two 5 um
# fingers). Narrower, it would leave IOUT too little voltage at ss and
# -20 C for any sink.
MIRROR = ("xmi1 mg mg ms VDDI sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1\n"
          "xmi2 mg mg ms VDDI sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1\n")

# Corner of each process at which its code is searched
SEARCH_FROM = {"tt": "tt", "ss": "ss_trim", "ff": "ff_trim"}

BINDING = ("tt", "ss_hot", "ff_cold", "ff_hot")


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- parsing
def parse_prints(text, names):
    """Values of `name = value` lines for every name asked for."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"garbled value for {match.group(1)}: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise StudyError(f"ngspice printed a non-finite {', '.join(bad)}")
    return values


def settle_time(times, current, final, band=SETTLE_BAND):
    """Time after which the current stays within band of final, or None."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.ndim != 1 or times.shape != current.shape or len(times) < 2:
        raise StudyError("waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(current)) or not np.all(np.diff(times) > 0):
        raise StudyError("waveform holds non-finite values or unordered times")
    if not math.isfinite(final) or final <= 0:
        raise StudyError(f"final current {final!r} is not a positive number")
    outside = np.nonzero(np.abs(current - final) > band * final)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None
    return float(times[last + 1])


def read_waveform(path):
    try:
        text = Path(path).read_text()
        data = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read waveform {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise StudyError(f"waveform {path} has no data")
    return data[:, 0], data[:, 1]


def code_bits(code, bits):
    if not 0 <= code < 2 ** bits:
        raise StudyError(f"code {code} does not fit {bits} bits")
    return [(code >> bit) & 1 for bit in range(bits)]


# ---------------------------------------------------------------- decks
def deck(candidate, corner, temp, vddi, logic, code, transient=False):
    """Deck of one run; code None selects the untrimmed form."""
    spec = CANDIDATES[candidate]
    lines = [f"reference {candidate}", header(corner, temp=temp, vdd=logic).rstrip(),
             f".include {NETLISTS / spec['file']}", ""]

    if transient:
        lines.append(f"vsup VDDI 0 dc 0 pwl(0 0 {RAMP_NS}n {vddi})")
    else:
        lines.append(f"vsup VDDI 0 dc {vddi}")
    lines.append("btemp tsense 0 v=temper")
    lines.append("vmi VDDI ms dc 0")
    lines.append("vout mg IOUT dc 0")
    lines.append(MIRROR.rstrip())

    if code is None:
        lines.append(f"xref VDDI 0 IOUT {spec['subckt']}_mid")
    else:
        pins = []
        for bit, level in enumerate(code_bits(code, spec["bits"])):
            lines.append(f"vtrim{bit} TRIM{bit} 0 dc {logic if level else 0}")
            pins.append(f"TRIM{bit}")
        lines.append(f"xref VDDI 0 IOUT {' '.join(pins)} {spec['subckt']}")

    lines += ["", ".control", "set num_threads=1", "op",
              "let iout_ua = i(vout) * 1e6",
              "let iref_ua = (-i(vsup) - i(vmi)) * 1e6",
              "let temp_c = v(tsense)",
              "print iout_ua iref_ua temp_c"]
    if transient:
        lines += [f"tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n",
                  "let iout_tr = i(vout) * 1e6",
                  "wrdata wave.txt iout_tr"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, transient=False):
    """Run one deck in its own folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed in {folder} (exit {result.returncode})")
    values = parse_prints(result.stdout, ["iout_ua", "iref_ua", "temp_c"])
    if transient:
        values["wave"] = read_waveform(folder / "wave.txt")
    return values


class Runner:
    """Runs decks at most PARALLEL at a time, each in a folder of its own."""

    def __init__(self, parallel=PARALLEL):
        self.pool = ThreadPoolExecutor(max_workers=parallel)

    def op(self, candidate, name, corner, temp, vddi, logic, code):
        folder = BUILD / candidate / name
        text = deck(candidate, corner, temp, vddi, logic, code)
        return self.pool.submit(self._checked, folder, text, temp, False)

    def startup(self, candidate, name, corner, temp, vddi, logic, code):
        folder = BUILD / candidate / name
        text = deck(candidate, corner, temp, vddi, logic, code, transient=True)
        return self.pool.submit(self._checked, folder, text, temp, True)

    @staticmethod
    def _checked(folder, text, temp, transient):
        values = simulate(folder, text, transient)
        if abs(values["temp_c"] - temp) > 0.01:
            raise StudyError(f"{folder} ran at {values['temp_c']} C instead of {temp} C")
        return values


# ---------------------------------------------------------------- study
def at(corner, temp=None):
    entry = dict(corner)
    if temp is not None:
        entry["temp"] = temp
    return entry


def study(candidate, runner, corners):
    spec = CANDIDATES[candidate]
    bits = spec["bits"]
    codes = list(range(2 ** bits))
    result = {"kind": spec["kind"], "bits": bits}

    # untrimmed, every corner
    untrimmed = {name: runner.op(candidate, f"untrimmed/{name}", corner, corner["temp"],
                                 corner["vdd"] - HEADER_DROP, corner["vdd"], None)
                 for name, corner in corners.items()}

    # every code at 27 C and 1.20 V, per process
    sweeps = {}
    for process, source in SEARCH_FROM.items():
        corner = at(corners[source], SEARCH_TEMP)
        sweeps[process] = {code: runner.op(candidate, f"search/{process}/{code:03d}", corner,
                                           SEARCH_TEMP, SEARCH_VDDI, SEARCH_VDDI, code)
                           for code in codes}

    result["untrimmed_ua"] = {name: future.result()["iout_ua"]
                              for name, future in untrimmed.items()}

    held, steps, ranges = {}, {}, {}
    for process, futures in sweeps.items():
        readings = {code: future.result()["iout_ua"] for code, future in futures.items()}
        try:
            code, at_end = search(readings.__getitem__, codes, TARGET_UA)
        except TrimError as error:
            raise StudyError(f"{candidate}, {process}: {error}") from None
        held[process] = {"code": code, "at_end": at_end, "iout_ua": readings[code]}
        series = [readings[code] for code in codes]
        steps[process] = max(abs(b - a) / min(a, b) for a, b in zip(series, series[1:]))
        ranges[process] = [min(series), max(series)]
        print(f"{candidate}: {process} code {code}{' at end of range' if at_end else ''}")
    result["search"] = held
    result["largest_step"] = steps
    result["range_ua"] = ranges

    # held code, every corner of that process
    heldruns = {name: runner.op(candidate, f"held/{name}", corner, corner["temp"],
                                corner["vdd"] - HEADER_DROP, corner["vdd"],
                                held[corner["process"]]["code"])
                for name, corner in corners.items()}
    supply = {vddi: runner.op(candidate, f"supply/{vddi:.2f}", at(corners["tt"], SEARCH_TEMP),
                              SEARCH_TEMP, vddi, SEARCH_VDDI, held["tt"]["code"])
              for vddi in (SUPPLY_LOW, SUPPLY_HIGH)}

    # start-up from VDDI at 0 V
    startups = {}
    for name, corner in corners.items():
        for label, code in (("0", 0), ("max", codes[-1]),
                            ("held", held[corner["process"]]["code"])):
            startups[(name, label)] = runner.startup(
                candidate, f"startup/{name}/{label}", corner, corner["temp"],
                corner["vdd"] - HEADER_DROP, corner["vdd"], code)
    finals = {}
    for name, corner in corners.items():
        for label, code in (("0", 0), ("max", codes[-1])):
            finals[(name, label)] = runner.op(candidate, f"final/{name}/{label}", corner,
                                              corner["temp"], corner["vdd"] - HEADER_DROP,
                                              corner["vdd"], code)

    held_values = {name: future.result() for name, future in heldruns.items()}
    result["held_ua"] = {name: values["iout_ua"] for name, values in held_values.items()}
    result["supply_current_ua"] = {name: values["iref_ua"] for name, values in held_values.items()}
    result["supply_ua"] = {f"{vddi:.2f}": future.result()["iout_ua"]
                           for vddi, future in supply.items()}
    result["supply_change"] = result["supply_ua"][f"{SUPPLY_HIGH:.2f}"] / \
        result["supply_ua"][f"{SUPPLY_LOW:.2f}"] - 1

    current = result["held_ua"]
    result["ratio_hot"] = current["ff_hot"] / current["ss_hot"]
    result["ratio_85"] = current["ff_85"] / current["ss_85"]
    result["ratio_binding"] = max(current[name] for name in BINDING) / current["ss_hot"]
    result["ratio_hot_untrimmed"] = result["untrimmed_ua"]["ff_hot"] / result["untrimmed_ua"]["ss_hot"]

    settle = {}
    for (name, label), future in startups.items():
        values = future.result()
        if label == "held":
            final = current[name]
        else:
            final = finals[(name, label)].result()["iout_ua"]
        times, wave = values["wave"]
        time = settle_time(times, wave, final)
        settle.setdefault(name, {})[label] = None if time is None else time * 1e9
    result["startup_ns"] = settle
    return result


# ---------------------------------------------------------------- output
def toml_value(value):
    if value is None:
        return '"not settled"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.5g}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f'"{value}"'


def quoted(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else f'"{key}"'


def write_results(results, corners, path=RESULTS):
    lines = ["# Generated by sizing/reference.py; do not edit.",
             "# Currents in uA, start-up in ns after the VDDI ramp starts.",
             "",
             f"target_ua   = {toml_value(TARGET_UA)}",
             f"search_vddi = {toml_value(SEARCH_VDDI)}",
             f"search_temp = {toml_value(SEARCH_TEMP)}",
             f"header_drop = {toml_value(HEADER_DROP)}",
             f"corners     = {toml_value(list(corners))}"]
    for candidate, result in results.items():
        lines += ["", f"[{candidate}]"]
        for key in ("kind", "bits", "ratio_hot", "ratio_85", "ratio_binding",
                    "ratio_hot_untrimmed", "supply_change"):
            lines.append(f"{key:19} = {toml_value(result[key])}")
        for table in ("untrimmed_ua", "held_ua", "supply_current_ua", "supply_ua",
                      "largest_step", "range_ua"):
            lines += ["", f"[{candidate}.{table}]"]
            for key, value in result[table].items():
                lines.append(f"{quoted(key):10} = {toml_value(value)}")
        for process, entry in result["search"].items():
            lines += ["", f"[{candidate}.search.{process}]"]
            for key, value in entry.items():
                lines.append(f"{key:7} = {toml_value(value)}")
        for name, times in result["startup_ns"].items():
            lines += ["", f"[{candidate}.startup_ns.{name}]"]
            for key, value in times.items():
                lines.append(f"{key:4} = {toml_value(value)}")
    path.write_text("\n".join(lines) + "\n")


def show(value, width=7, digits=1):
    if value is None:
        return f"{'>200':>{width}}"
    return f"{value:>{width}.{digits}f}"


def print_table(results, corners):
    names = list(corners)
    print()
    print(f"{'':22}" + "".join(f"{name:>9}" for name in names))
    for candidate, result in results.items():
        print(f"{candidate} ({result['kind']}, {result['bits']} bits)")
        rows = [("I_out untrimmed, uA", result["untrimmed_ua"], 1),
                ("I_out held code, uA", result["held_ua"], 1),
                ("reference supply, uA", result["supply_current_ua"], 1)]
        for label, values, digits in rows:
            print(f"  {label:20}" + "".join(f"  {show(values[name], digits=digits)}" for name in names))
        for label in ("0", "max", "held"):
            times = [result["startup_ns"][name][label] for name in names]
            print(f"  {'start-up ns, ' + label:20}" + "".join(f"  {show(time)}" for time in times))
        codes = ", ".join(f"{process} {entry['code']}{'*' if entry['at_end'] else ''}"
                          for process, entry in result["search"].items())
        steps = max(result["largest_step"].values())
        print(f"  codes {codes}; largest step {steps:.2%}")
        print(f"  held ratio ff_hot/ss_hot {result['ratio_hot']:.4f}, ff_85/ss_85 "
              f"{result['ratio_85']:.4f}, binding max/ss_hot {result['ratio_binding']:.4f}, "
              f"untrimmed ff_hot/ss_hot {result['ratio_hot_untrimmed']:.4f}")
        print(f"  I_out at VDDI {SUPPLY_LOW} and {SUPPLY_HIGH} V: "
              f"{result['supply_ua'][f'{SUPPLY_LOW:.2f}']:.2f} and "
              f"{result['supply_ua'][f'{SUPPLY_HIGH:.2f}']:.2f} uA "
              f"({result['supply_change']:+.2%})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner, trim and start-up study of the bias references.")
    parser.add_argument("candidates", nargs="*", default=list(CANDIDATES),
                        help="candidates to run (all when none is given)")
    parser.add_argument("--no-write", action="store_true",
                        help="print the table without rewriting the results file")
    args = parser.parse_args(argv)
    unknown = [name for name in args.candidates if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown candidate {', '.join(unknown)}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the path")

    corners = all_corners()
    runner = Runner()
    try:
        results = {name: study(name, runner, corners) for name in args.candidates}
    finally:
        runner.pool.shutdown(cancel_futures=True)
    print_table(results, corners)
    if not args.no_write:
        if set(args.candidates) != set(CANDIDATES):
            raise StudyError("the results file holds every candidate, so run them all to write it")
        write_results(results, corners)
        print(f"\nwrote {RESULTS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"reference.py: {error}")
