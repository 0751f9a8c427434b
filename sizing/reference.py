# ------------------------------------------------------------------------
# reference.py : corner, trim and start-up study of bias references
# ------------------------------------------------------------------------

import argparse
import hashlib
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, all_corners, header  # noqa: E402
import spice_io  # noqa: E402
from trim import TrimError, search  # noqa: E402

NETLISTS = ROOT / "sizing" / "reference"
BUILD = ROOT / "build" / "reference"
RESULTS = ROOT / "sizing" / "reference_results.toml"
MISMATCH = ROOT / "sizing" / "mismatch_results.toml"

# ---------------------------------------------------------------- setup
CANDIDATES = {
    "cgm":   {"file": "cgm.spice",   "subckt": "ref_cgm",   "bits": 7,
              "kind": "constant-gm"},
    "rdef":  {"file": "rdef.spice",  "subckt": "ref_rdef",  "bits": 7,
              "kind": "resistor-defined"},
    "tflat": {"file": "tflat.spice", "subckt": "ref_tflat", "bits": 6,
              "kind": "temperature-flat"},
}
CHOSEN = "cgm"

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

# slow VDDI ramp, chosen candidate only
SLOW_RAMP_NS = 1000.0
SLOW_STOP_NS = 1500.0
SLOW_STEP_NS = 0.5
SLOW_AT      = ("tt", "ss_cold")

# IOUT sweep of the output sink, held code
SWEEP_LOW   = 0.25
SWEEP_HIGH  = 0.90
SWEEP_STEP  = 0.01
SWEEP_SHOWN = (0.25, 0.35, 0.90)
SWEEP_TABLE = ("tt", "ss_cold", "ff_hot")

# Mirror input of the LNA bias, a diode-connected pfet_01v8_lvt to VDDI
# with 4 um fingers of L = 1.0 um, four of them in the block.
MIRROR_FINGERS = 4
MIRROR_WIDTH   = 4.0
MIRROR_LENGTH  = 1.0

# Corner of each process at which its code is searched
SEARCH_FROM = {"tt": "tt", "ss": "ss_trim", "ff": "ff_trim"}
ROOM_OF = ("tt", "ss", "ff")

# Trim room rule. Each way from the held code the trim must still reach
# ROOM_SIGMAS sigma of the load mirror and the reference together, plus
# one step. The reference's sigma is read from sizing/mismatch_results.toml.
SIGMA_MIRROR = 0.035
ROOM_SIGMAS  = 3
STEP_LIMIT   = 0.015

BINDING = ("tt", "ss_hot", "ff_cold", "ff_hot")


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- limits
def netlist_digest(candidate=CHOSEN):
    """First 16 hex digits of the sha256 of a candidate's netlist, comments left out."""
    path = NETLISTS / CANDIDATES[candidate]["file"]
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    devices = "\n".join(line.rstrip() for line in lines if line.strip() and not line.startswith("*"))
    return hashlib.sha256(devices.encode()).hexdigest()[:16]


def committed_sigma(path=MISMATCH):
    """The chosen reference's own output sigma as last written by sizing/mismatch.py."""
    try:
        entry = tomllib.loads(Path(path).read_text())["reference"]
        sigma, candidate, netlist = entry["sigma"], entry["candidate"], entry["netlist"]
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is garbled ({error})") from None
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path} holds no reference {error}") from None
    if candidate != CHOSEN or netlist != netlist_digest(CHOSEN):
        raise StudyError(f"{path} holds the sigma of another reference netlist; "
                         "rerun sizing/mismatch.py")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) \
            or not math.isfinite(sigma) or not 0 < sigma < 1:
        raise StudyError(f"{path} holds reference sigma {sigma!r}")
    return float(sigma)


def room_needed(sigma_ref=None):
    """Fraction of the held current the trim must reach below and above it."""
    if sigma_ref is None:
        sigma_ref = committed_sigma()
    return ROOM_SIGMAS * math.hypot(SIGMA_MIRROR, sigma_ref) + STEP_LIMIT


# Design limits of the chosen candidate. The start-up limit keeps 5 ns of
# the 50 ns budget as margin. The trim room limit is a rule and is worked
# out when the checks run.
LIMITS = {
    "startup_ns":        ("max", 45.0),
    "startup_end_error": ("max", SETTLE_BAND),
    "ratio_hot":         ("max", 1.025),
    "supply_change":     ("max", 0.02),
    "largest_step":      ("max", STEP_LIMIT),
    "trim_room":         ("min", room_needed),
    "sweep_spread":      ("max", 0.01),
    "supply_current_ua": ("max", 45.0),
}


# ---------------------------------------------------------------- parsing
def parse_prints(text, names):
    """Values of `name = value` lines for every name asked for."""
    return spice_io.parse_prints(text, names, StudyError)


def _checked_wave(times, current):
    return spice_io.checked_waveform(times, current, StudyError)


def _checked_final(final):
    if isinstance(final, bool) or not isinstance(final, (int, float)) \
            or not math.isfinite(final) or final <= 0:
        raise StudyError(f"final current {final!r} is not a positive number")
    return float(final)


def settle_time(times, current, final, band=SETTLE_BAND):
    """Time after which the current stays within band of final, or None."""
    times, current = _checked_wave(times, current)
    final = _checked_final(final)
    outside = np.nonzero(np.abs(current - final) > band * final)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None
    return float(times[last + 1])


def end_error(times, current, final):
    """Relative distance of the last sample of a start-up from the DC current."""
    _, current = _checked_wave(times, current)
    final = _checked_final(final)
    return float(abs(current[-1] - final) / final)


def sweep_figures(volts, current, low=SWEEP_LOW, high=SWEEP_HIGH, shown=SWEEP_SHOWN):
    """Spread max/min - 1 of the sink current from low to high, and its value at each shown voltage."""
    volts, current = _checked_wave(volts, current)
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise StudyError(f"sweep covers {volts[0]:g} to {volts[-1]:g} V, not {low:g} to {high:g} V")
    inside = current[(volts >= low - 1e-9) & (volts <= high + 1e-9)]
    if np.any(inside <= 0):
        raise StudyError("sink current is not positive across the sweep")
    spread = float(inside.max() / inside.min() - 1)
    values = []
    for volt in shown:
        if not low - 1e-9 <= volt <= high + 1e-9:
            raise StudyError(f"{volt:g} V lies outside the sweep")
        values.append(float(np.interp(volt, volts, current)))
    return spread, values


def trim_room(series, held):
    """Fractions of the held current left below and above it within the trim range."""
    series = np.asarray(series, dtype=float)
    if series.ndim != 1 or len(series) < 2 or not np.all(np.isfinite(series)):
        raise StudyError("trim readings are empty or not finite")
    held = _checked_final(held)
    return [float(1 - series.min() / held), float(series.max() / held - 1)]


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


# ---------------------------------------------------------------- checks
def checks(result, limits=LIMITS):
    """Each design limit with the worst value it applies to and whether it holds."""
    try:
        startup = [time for times in result["startup_ns"].values() for time in times.values()]
        figures = {
            "startup_ns":        math.inf if None in startup else max(startup),
            "startup_end_error": result["startup_end_error"],
            "ratio_hot":         result["ratio_hot"],
            "supply_change":     abs(result["supply_change"]),
            "largest_step":      max(result["largest_step"].values()),
            "trim_room":         min(min(result["room"][process]) for process in ROOM_OF),
            "sweep_spread":      max(result["sweep_spread"].values()),
            "supply_current_ua": max(result["supply_current_ua"].values()),
        }
    except KeyError as error:
        raise StudyError(f"the result holds no {error.args[0]} to check") from None
    except (TypeError, ValueError) as error:
        raise StudyError(f"a figure to check is garbled: {error}") from None
    table = {}
    for name, (sense, limit) in limits.items():
        if callable(limit):
            limit = limit()
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise StudyError(f"check {name} has no number but {value!r}")
        held = value <= limit if sense == "max" else value >= limit
        table[name] = {"value": float(value), "limit": float(limit), "pass": bool(held)}
    return table


# ---------------------------------------------------------------- decks
def mirror_lines(fingers=MIRROR_FINGERS):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise StudyError(f"mirror finger count {fingers!r} is not a positive integer")
    return [f"xmi{finger + 1} mg mg ms VDDI sky130_fd_pr__pfet_01v8_lvt "
            f"w={MIRROR_WIDTH:g} l={MIRROR_LENGTH:g} nf=1" for finger in range(fingers)]


def deck(candidate, corner, temp, vddi, logic, code, transient=False, slow=False,
         sweep=False, fingers=MIRROR_FINGERS):
    """Deck of one run; code None selects the untrimmed form.

    A transient starts VDDI from 0 V, a sweep holds IOUT at a source in
    place of the mirror input and steps it.
    """
    spec = CANDIDATES[candidate]
    lines = [f"reference {candidate}", header(corner, temp=temp, vdd=logic).rstrip(),
             f".include {NETLISTS / spec['file']}", ""]

    ramp, stop, step = (SLOW_RAMP_NS, SLOW_STOP_NS, SLOW_STEP_NS) if slow \
        else (RAMP_NS, STOP_NS, STEP_NS)
    if transient:
        lines.append(f"vsup VDDI 0 dc 0 pwl(0 0 {ramp:g}n {vddi})")
    else:
        lines.append(f"vsup VDDI 0 dc {vddi}")
    lines.append("btemp tsense 0 v=temper")
    lines.append("vout mg IOUT dc 0")
    if sweep:
        lines.append(f"vio mg 0 dc {SWEEP_LOW:g}")
    else:
        lines.append("vmi VDDI ms dc 0")
        lines += mirror_lines(fingers)

    if code is None:
        lines.append(f"xref VDDI 0 IOUT {spec['subckt']}_mid")
    else:
        pins = []
        for bit, level in enumerate(code_bits(code, spec["bits"])):
            lines.append(f"vtrim{bit} TRIM{bit} 0 dc {logic if level else 0}")
            pins.append(f"TRIM{bit}")
        lines.append(f"xref VDDI 0 IOUT {' '.join(pins)} {spec['subckt']}")

    supply = "-i(vsup)" if sweep else "(-i(vsup) - i(vmi))"
    lines += ["", ".control", "set num_threads=1", "op",
              "let iout_ua = i(vout) * 1e6",
              f"let iref_ua = {supply} * 1e6",
              "let iout_v = v(IOUT)",
              "let temp_c = v(tsense)",
              "print iout_ua iref_ua iout_v temp_c"]
    if transient:
        lines += [f"tran {step:g}n {stop:g}n 0 {step:g}n",
                  "let iout_tr = i(vout) * 1e6",
                  "wrdata wave.txt iout_tr"]
    if sweep:
        lines += [f"dc vio {SWEEP_LOW:g} {SWEEP_HIGH:g} {SWEEP_STEP:g}",
                  "let isink = i(vout) * 1e6",
                  "wrdata wave.txt isink"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, wave=False):
    """Run one deck in its own folder and return its figures."""
    (folder / "wave.txt").unlink(missing_ok=True)
    values = spice_io.simulate(folder, "run", text, ["iout_ua", "iref_ua", "iout_v", "temp_c"],
                               StudyError)
    if wave:
        values["wave"] = read_waveform(folder / "wave.txt")
    return values


class Runner:
    """Runs decks at most PARALLEL at a time, each in a folder of its own."""

    def __init__(self, parallel=PARALLEL, fingers=MIRROR_FINGERS, build=BUILD):
        self.pool = ThreadPoolExecutor(max_workers=parallel)
        self.fingers = fingers
        self.build = build

    def op(self, candidate, name, corner, temp, vddi, logic, code):
        text = deck(candidate, corner, temp, vddi, logic, code, fingers=self.fingers)
        return self._submit(candidate, name, text, temp, False)

    def startup(self, candidate, name, corner, temp, vddi, logic, code, slow=False):
        text = deck(candidate, corner, temp, vddi, logic, code, transient=True, slow=slow,
                    fingers=self.fingers)
        return self._submit(candidate, name, text, temp, True)

    def sweep(self, candidate, name, corner, temp, vddi, logic, code):
        text = deck(candidate, corner, temp, vddi, logic, code, sweep=True)
        return self._submit(candidate, name, text, temp, True)

    def _submit(self, candidate, name, text, temp, wave):
        return self.pool.submit(self._checked, self.build / candidate / name, text, temp, wave)

    @staticmethod
    def _checked(folder, text, temp, wave):
        values = simulate(folder, text, wave)
        spice_io.check_temp(values["temp_c"], temp, str(folder), StudyError)
        return values


# ---------------------------------------------------------------- study
def at(corner, temp=None):
    entry = dict(corner)
    if temp is not None:
        entry["temp"] = temp
    return entry


def in_block(corner):
    return corner["temp"], corner["vdd"] - HEADER_DROP, corner["vdd"]


def study(candidate, runner, corners):
    spec = CANDIDATES[candidate]
    bits = spec["bits"]
    codes = list(range(2 ** bits))
    result = {"kind": spec["kind"], "bits": bits}
    if candidate == CHOSEN:
        result["sigma_ref"] = committed_sigma()

    # untrimmed, every corner
    untrimmed = {name: runner.op(candidate, f"untrimmed/{name}", corner, *in_block(corner), None)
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

    held, steps, ranges, room = {}, {}, {}, {}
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
        room[process] = trim_room(series, readings[code])
        print(f"{candidate}: {process} code {code}{' at end of range' if at_end else ''}")
    result["search"] = held
    result["largest_step"] = steps
    result["range_ua"] = ranges
    result["room"] = room

    def code_of(corner):
        return held[corner["process"]]["code"]

    # held code, every corner of that process
    heldruns = {name: runner.op(candidate, f"held/{name}", corner, *in_block(corner), code_of(corner))
                for name, corner in corners.items()}
    supply = {vddi: runner.op(candidate, f"supply/{vddi:.2f}", at(corners["tt"], SEARCH_TEMP),
                              SEARCH_TEMP, vddi, SEARCH_VDDI, held["tt"]["code"])
              for vddi in (SUPPLY_LOW, SUPPLY_HIGH)}
    sinks = {name: runner.sweep(candidate, f"sweep/{name}", corner, *in_block(corner), code_of(corner))
             for name, corner in corners.items()}

    # start-up from VDDI at 0 V
    labels = {"0": lambda corner: 0, "max": lambda corner: codes[-1], "held": code_of}
    startups = {(name, label): runner.startup(candidate, f"startup/{name}/{label}", corner,
                                              *in_block(corner), pick(corner))
                for name, corner in corners.items() for label, pick in labels.items()}
    slow = {}
    if candidate == CHOSEN:
        slow = {(name, label): runner.startup(candidate, f"slow/{name}/{label}", corners[name],
                                              *in_block(corners[name]), pick(corners[name]),
                                              slow=True)
                for name in SLOW_AT for label, pick in labels.items()}
    finals = {(name, label): runner.op(candidate, f"final/{name}/{label}", corner,
                                       *in_block(corner), labels[label](corner))
              for name, corner in corners.items() for label in ("0", "max")}

    held_values = {name: future.result() for name, future in heldruns.items()}
    result["held_ua"] = {name: values["iout_ua"] for name, values in held_values.items()}
    result["iout_v"] = {name: values["iout_v"] for name, values in held_values.items()}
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

    result["sweep_spread"], result["sweep_ua"] = {}, {}
    for name, future in sinks.items():
        spread, values = sweep_figures(*future.result()["wave"])
        result["sweep_spread"][name] = spread
        result["sweep_ua"][name] = values

    def final_of(name, label):
        if label == "held":
            return current[name]
        return finals[(name, label)].result()["iout_ua"]

    ends = {}
    for table, runs in (("startup_ns", startups), ("slow_startup_ns", slow)):
        if not runs:
            continue
        settle = {}
        for (name, label), future in runs.items():
            times, wave = future.result()["wave"]
            final = final_of(name, label)
            time = settle_time(times, wave, final)
            settle.setdefault(name, {})[label] = None if time is None else time * 1e9
            ends[f"{table}/{name}/{label}"] = end_error(times, wave, final)
        result[table] = settle
    worst = max(ends, key=ends.get)
    result["startup_end_error"] = ends[worst]
    result["startup_end_worst"] = worst

    if candidate == CHOSEN:
        limits = dict(LIMITS, trim_room=("min", room_needed(result["sigma_ref"])))
        result["checks"] = checks(result, limits)
    return result


# ---------------------------------------------------------------- output
def toml_value(value):
    return spice_io.toml_value(value, missing="not settled")


def quoted(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else f'"{key}"'


SCALARS = ("kind", "bits", "sigma_ref", "ratio_hot", "ratio_85", "ratio_binding", "ratio_hot_untrimmed",
           "supply_change", "startup_end_error", "startup_end_worst")
TABLES = ("untrimmed_ua", "held_ua", "iout_v", "supply_current_ua", "supply_ua",
          "largest_step", "range_ua", "room", "sweep_spread", "sweep_ua", "checks")
NESTED = ("search", "startup_ns", "slow_startup_ns")


def write_results(results, corners, path=RESULTS):
    lines = ["# Generated by sizing/reference.py; do not edit.",
             "# Currents in uA, voltages in V, start-up in ns after the VDDI ramp starts.",
             f"# Mirror input: {MIRROR_FINGERS} pfet_01v8_lvt fingers of {MIRROR_WIDTH:g} um, "
             f"L = {MIRROR_LENGTH:g} um. Sweep: held code, IOUT at {SWEEP_LOW:g} to "
             f"{SWEEP_HIGH:g} V, sweep_ua at {', '.join(f'{volt:g}' for volt in SWEEP_SHOWN)} V.",
             "",
             f"target_ua   = {toml_value(TARGET_UA)}",
             f"search_vddi = {toml_value(SEARCH_VDDI)}",
             f"search_temp = {toml_value(SEARCH_TEMP)}",
             f"header_drop = {toml_value(HEADER_DROP)}",
             f"corners     = {toml_value(list(corners))}"]
    for candidate, result in results.items():
        lines += ["", f"[{candidate}]"]
        for key in SCALARS:
            if key in result:
                lines.append(f"{key:19} = {toml_value(result[key])}")
        for table in TABLES:
            if table not in result:
                continue
            lines += ["", f"[{candidate}.{table}]"]
            width = max(len(quoted(key)) for key in result[table])
            for key, value in result[table].items():
                lines.append(f"{quoted(key):{max(width, 10)}} = {toml_value(value)}")
        for table in NESTED:
            for name, entry in result.get(table, {}).items():
                lines += ["", f"[{candidate}.{table}.{name}]"]
                width = max(len(quoted(key)) for key in entry)
                for key, value in entry.items():
                    lines.append(f"{quoted(key):{width}} = {toml_value(value)}")
    path.write_text("\n".join(lines) + "\n")


def show(value, width=7, digits=1):
    if value is None:
        return f"{'>' + format(STOP_NS, 'g'):>{width}}"
    return f"{value:>{width}.{digits}f}"


def print_table(results, corners):
    names = list(corners)
    print()
    print(f"{'':22}" + "".join(f"{name:>9}" for name in names))
    for candidate, result in results.items():
        print(f"{candidate} ({result['kind']}, {result['bits']} bits)")
        rows = [("I_out untrimmed, uA", result["untrimmed_ua"], 1),
                ("I_out held code, uA", result["held_ua"], 1),
                ("IOUT held code, V", result["iout_v"], 3),
                ("reference supply, uA", result["supply_current_ua"], 1),
                ("sink spread, %", {name: 100 * value for name, value in result["sweep_spread"].items()}, 2)]
        for label, values, digits in rows:
            print(f"  {label:20}" + "".join(f"  {show(values[name], digits=digits)}" for name in names))
        for label in ("0", "max", "held"):
            times = [result["startup_ns"][name][label] for name in names]
            print(f"  {'start-up ns, ' + label:20}" + "".join(f"  {show(time)}" for time in times))
        codes = ", ".join(f"{process} {entry['code']}{'*' if entry['at_end'] else ''}"
                          for process, entry in result["search"].items())
        steps = max(result["largest_step"].values())
        print(f"  codes {codes}; largest step {steps:.2%}")
        for process, (low, high) in result["range_ua"].items():
            below, above = result["room"][process]
            print(f"  range {process} {low:.1f} to {high:.1f} uA, held "
                  f"{result['search'][process]['iout_ua']:.1f} uA with {below:.0%} below "
                  f"and {above:.0%} above")
        print(f"  held ratio ff_hot/ss_hot {result['ratio_hot']:.4f}, ff_85/ss_85 "
              f"{result['ratio_85']:.4f}, binding max/ss_hot {result['ratio_binding']:.4f}, "
              f"untrimmed ff_hot/ss_hot {result['ratio_hot_untrimmed']:.4f}")
        print(f"  I_out at VDDI {SUPPLY_LOW} and {SUPPLY_HIGH} V: "
              f"{result['supply_ua'][f'{SUPPLY_LOW:.2f}']:.2f} and "
              f"{result['supply_ua'][f'{SUPPLY_HIGH:.2f}']:.2f} uA "
              f"({result['supply_change']:+.2%})")
        for name in SWEEP_TABLE:
            values = ", ".join(f"{current:.2f} uA at {volt:g} V"
                               for volt, current in zip(SWEEP_SHOWN, result["sweep_ua"][name]))
            print(f"  sink at {name}: {values}")
        for name, times in result.get("slow_startup_ns", {}).items():
            print(f"  {SLOW_RAMP_NS:g} ns ramp at {name}: " + ", ".join(
                f"code {label} within 2 % at {show(time, width=1)} ns" for label, time in times.items()))
        if "sigma_ref" in result:
            print(f"  own output sigma {result['sigma_ref']:.2%}, trim room needed "
                  f"{room_needed(result['sigma_ref']):.1%} each way")
        print(f"  start-up end against DC: worst {result['startup_end_error']:.3%} "
              f"({result['startup_end_worst']})")
        for name, entry in result.get("checks", {}).items():
            verdict = "pass" if entry["pass"] else "FAIL"
            print(f"  check {name:18} {entry['value']:.5g} against {entry['limit']:g}: {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corner, trim and start-up study of the bias references.")
    parser.add_argument("candidates", nargs="*", default=list(CANDIDATES),
                        help="candidates to run (all when none is given)")
    parser.add_argument("--no-write", action="store_true",
                        help="print the table without rewriting the results file")
    parser.add_argument("--parallel", type=int, default=PARALLEL,
                        help=f"ngspice runs at once (default {PARALLEL})")
    parser.add_argument("--mirror-fingers", type=int, default=MIRROR_FINGERS,
                        help=f"4 um fingers of the mirror input stand-in (the block has {MIRROR_FINGERS}); "
                             "other counts run in their own build folder and write no results")
    args = parser.parse_args(argv)
    unknown = [name for name in args.candidates if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown candidate {', '.join(unknown)}")
    if args.mirror_fingers < 1:
        parser.error("--mirror-fingers must be 1 or more")
    if args.parallel < 1:
        parser.error("--parallel must be 1 or more")
    if args.mirror_fingers != MIRROR_FINGERS and not args.no_write:
        parser.error("a stand-in other than the block's mirror input needs --no-write")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the path")

    corners = all_corners()
    build = BUILD if args.mirror_fingers == MIRROR_FINGERS else BUILD / f"mirror{args.mirror_fingers}"
    runner = Runner(parallel=args.parallel, fingers=args.mirror_fingers, build=build)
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
    failed = [name for name, entry in results.get(CHOSEN, {}).get("checks", {}).items()
              if not entry["pass"]]
    if failed:
        raise StudyError(f"{CHOSEN} misses {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        sys.exit(f"reference.py: {error}")
