# ------------------------------------------------------------------------
# switch.py : power switch header and its driver in ngspice
# ------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, all_corners, header  # noqa: E402
import layout_caps  # noqa: E402
import spice_io  # noqa: E402
from spice_io import toml_value  # noqa: E402

BUILD   = ROOT / "build" / "switch"
RESULTS = ROOT / "sizing" / "switch_results.toml"
RULES   = ROOT / "layout" / "rules.tcl"

# ---------------------------------------------------------------- sizes
# Every device is written finger by finger. The header's dummies have all
# their terminals on VDD, so they appear in the layout only.
# The header keeps the 3.6 mm of the first sizing in fingers of the
# widest width that the pfet generator draws within latch-up reach.
HEADER = {"device": "pfet_01v8_hvt", "w": 27.09, "l": 0.15, "fingers": 134, "dummies": 1}

# The second inverter's pfet is on whenever the block is off, so its
# leakage never counts, and it is standard-threshold to raise the gate
# within 10 ns at ss and -20 C. The devices that are off while the block
# is off (inv1_p, inv2_n) are the low-leakage ones.
# The discharge nfet shares the header's gate and pulls VDDI to 0 V while
# the block is off. Left to its own leakage VDDI stays at 0.2 to 0.5 V for
# microseconds, and the reference's start-up kick, which comes from VDDI's
# step, is then too weak to start it before the pre-charge ends.
CHAIN = {
    "inv1_n":    {"device": "nfet_01v8",     "w": 1.0, "l": 0.15, "fingers": 2, "dummies": 0},
    "inv1_p":    {"device": "pfet_01v8_hvt", "w": 2.0, "l": 0.15, "fingers": 2, "dummies": 0},
    "inv2_n":    {"device": "nfet_01v8",     "w": 4.0, "l": 0.15, "fingers": 2, "dummies": 0},
    "inv2_p":    {"device": "pfet_01v8",     "w": 4.0, "l": 0.15, "fingers": 8, "dummies": 0},
    "discharge": {"device": "nfet_01v8",     "w": 5.0, "l": 0.15, "fingers": 2, "dummies": 0},
}

# ---------------------------------------------------------------- conditions
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot", "ss_cold", "ff_85")

LOAD_ON_MA   = 2.5
LOAD_STEP_MA = 2.2
OFF_LOAD_OHM = 1e6
DECAP_PF     = 200.0
EDGE_PS      = 100.0
FALL_NS      = 5.0
RISE_NS      = 205.0
STOP_NS      = 305.0
STEP_PS      = 10.0
MAX_STEP_PS  = 20.0
OFF_NS       = 1000.0
AC_HZ        = 1e6
SETTLE_BAND  = 0.01
PARALLEL     = 3

# Budgets: name, figure, limit, corners judged
BUDGETS = (
    ("header drop",        "drop_mv",      30.0, ("ss_cold",)),
    ("gate capacitance",   "cgate_pf",     10.0, CORNERS),
    ("chain delay on",     "delay_on_ns",  10.0, CORNERS),
    ("chain delay off",    "delay_off_ns", 10.0, CORNERS),
    ("off current",        "idd_off_ua",    0.2, ("ff_hot",)),
)


class SwitchError(Exception):
    pass


# ---------------------------------------------------------------- size checks
def device_rules(path=RULES):
    """Finger limits of each device from the rules file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SwitchError(f"cannot read {path}: {error}") from None
    limits = {}
    for name, body in re.findall(r"^\s*(\w+)\s+\{layer\s+\w+\s+([^}]*)\}", text, re.M):
        words = body.split()
        fields = dict(zip(words[::2], words[1::2]))
        try:
            limits[name] = {key: float(fields[key]) for key in ("wmin", "wmax", "lmin", "lmax")}
        except (KeyError, ValueError):
            raise SwitchError(f"garbled device limits for {name} in {path}") from None
    if not limits:
        raise SwitchError(f"no device limits in {path}")
    return limits


def check_sizes(header_size, chain, limits):
    for name, size in [("header", header_size), *chain.items()]:
        device = size["device"]
        if device not in limits:
            raise SwitchError(f"{name}: device {device} has no limits in the rules")
        bounds = limits[device]
        widest = min(bounds["wmax"], finger_max(device))
        if not bounds["wmin"] <= size["w"] <= widest:
            raise SwitchError(f"{name}: finger width {size['w']} outside "
                              f"{bounds['wmin']:g} to {widest:g} um")
        if not bounds["lmin"] <= size["l"] <= bounds["lmax"]:
            raise SwitchError(f"{name}: length {size['l']} outside "
                              f"{bounds['lmin']:g} to {bounds['lmax']:g} um")
        for key, least in (("fingers", 1), ("dummies", 0)):
            count = size[key]
            if isinstance(count, bool) or not isinstance(count, int) or count < least:
                raise SwitchError(f"{name}: {key} {count!r} is not an integer of {least} or more")
        if size["dummies"] and size["fingers"] % 2:
            raise SwitchError(f"{name}: {size['fingers']} fingers cannot take dummies, "
                              "because the count must be even")
    if header_size["dummies"] < 1:
        raise SwitchError("header: dummies must be drawn")


# ---------------------------------------------------------------- measurements
def _waveform(times, wave):
    return spice_io.checked_waveform(times, wave, SwitchError)


def _finite(name, value):
    return spice_io.finite(name, value, SwitchError)


def crossing(times, wave, level, direction, after=0.0):
    """First time at or after `after` at which wave passes level, or None."""
    times, wave = _waveform(times, wave)
    level = _finite("level", level)
    after = _finite("start time", after)
    if direction not in ("rising", "falling"):
        raise SwitchError(f"direction {direction!r} is neither rising nor falling")
    sign = 1.0 if direction == "rising" else -1.0
    above = sign * (wave - level) >= 0
    for k in range(1, len(times)):
        if times[k] < after or above[k - 1] or not above[k]:
            continue
        fraction = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
        time = times[k - 1] + fraction * (times[k] - times[k - 1])
        if time >= after:
            return float(time)
    return None


def edge_delay(times, source, target, low, high, source_direction, target_direction, after=0.0):
    """From source 10 % into its edge to target 90 % into its own, or None."""
    low, high = _finite("low rail", low), _finite("high rail", high)
    if high <= low:
        raise SwitchError(f"rails {low} and {high} are not in order")
    swing = high - low

    def point(fraction, direction):
        return low + fraction * swing if direction == "rising" else high - fraction * swing

    start = crossing(times, source, point(0.1, source_direction), source_direction, after)
    if start is None:
        return None
    end = crossing(times, target, point(0.9, target_direction), target_direction, start)
    return None if end is None else end - start


def settle_time(times, wave, final, start, band=SETTLE_BAND):
    """Time from start until wave stays within band of final, or None."""
    final = _finite("final value", final)
    if final == 0:
        raise SwitchError("final value is zero, so a relative band has no width")
    return spice_io.settle_time(times, wave, final, band * abs(final), SwitchError, start)


def charge(times, current, start, stop):
    """Charge carried by current between start and stop."""
    times, current = _waveform(times, current)
    start, stop = _finite("start time", start), _finite("stop time", stop)
    if not times[0] <= start < stop <= times[-1]:
        raise SwitchError(f"window {start} to {stop} lies outside the waveform")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, times, current), grid))


def gate_capacitance(values):
    """Larger of the on and off gate capacitance, pF."""
    on, off = values["cgate_on_pf"], values["cgate_off_pf"]
    if not on > 0 or not off > 0:
        raise SwitchError(f"gate capacitance on {on} pF or off {off} pF is not positive")
    return max(on, off)


# ---------------------------------------------------------------- ngspice output
def parse_prints(text, names):
    """Values of `name = value` lines for every name asked for."""
    return spice_io.parse_prints(text, names, SwitchError)


def read_waveform(path, names):
    """Columns of a wrdata file with vector names, as name -> array."""
    return spice_io.read_waveform(path, names, SwitchError)


# ---------------------------------------------------------------- decks
def generator_of(device):
    return "nfet" if device.startswith("nfet") else "pfet"


def library_params(size):
    well = " well VDD" if size["device"].startswith("pfet") else ""
    return (f"device {size['device']} w {size['w']:g} l {size['l']:g} "
            f"nf {size['fingers']} dummies {size['dummies']}{well}")


def finger_max(device):
    """Widest finger, um, that the library draws for the device."""
    text = layout_caps.library(f"puts [rfcells::finger_max {generator_of(device)} {device}]")
    try:
        return float(text)
    except ValueError:
        raise SwitchError(f"finger_max of {device} read {text!r}") from None


def finger_shares(size):
    """ad, as, pd, ps of each active finger as the library's row draws it."""
    text = layout_caps.library(
        f"foreach finger [rfcells::finger_geometry {generator_of(size['device'])} "
        f"{{{library_params(size)}}}] {{\n"
        "    if {![dict get $finger dummy]} {\n"
        "        puts [join [lmap key {ad as pd ps} {dict get $finger $key}]]\n"
        "    }\n"
        "}")
    shares = [tuple(float(v) for v in line.split()) for line in text.splitlines()]
    if len(shares) != size["fingers"] or any(len(s) != 4 for s in shares):
        raise SwitchError(f"the library gave {len(shares)} fingers for {library_params(size)}")
    return shares


def finger_lines(name, size, drain, gate, source, bulk):
    """One instance per finger, drain and source sides swapped by finger,
    each with its drain and source geometry from the library. A swapped
    finger's drain terminal lies on the source net, so it takes the
    source side's geometry."""
    model = f"sky130_fd_pr__{size['device']}"
    lines = []
    for i, (ad, as_, pd, ps) in enumerate(finger_shares(size)):
        left, right = (source, drain) if i % 2 else (drain, source)
        if i % 2:
            ad, as_, pd, ps = as_, ad, ps, pd
        lines.append(f"x{name}_{i} {left} {gate} {right} {bulk} {model} "
                     f"w={size['w']:g} l={size['l']:g} nf=1 "
                     f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")
    return lines


def switch_lines(suffix="", gate=None):
    """Header and chain on VDD, from PWR_N to VDDI, or the header alone on a given gate."""
    vddi, own_gate = f"vddi{suffix}", f"gate{suffix}"
    lines = []
    if gate is None:
        chain = f"vdd_chain{suffix}"
        lines.append(f"vchain{suffix} vdd {chain} dc 0")
        lines += finger_lines(f"i1n{suffix}", CHAIN["inv1_n"], f"nb{suffix}", "pwr_n", "0", "0")
        lines += finger_lines(f"i1p{suffix}", CHAIN["inv1_p"], f"nb{suffix}", "pwr_n", chain, chain)
        lines += finger_lines(f"i2n{suffix}", CHAIN["inv2_n"], f"drive{suffix}", f"nb{suffix}", "0", "0")
        lines += finger_lines(f"i2p{suffix}", CHAIN["inv2_p"], f"drive{suffix}", f"nb{suffix}",
                              chain, chain)
        lines += finger_lines(f"dis{suffix}", CHAIN["discharge"], vddi, f"drive{suffix}", "0", "0")
        lines.append(f"vgm{suffix} drive{suffix} {own_gate} dc 0")
        gate = own_gate
    lines.append(f"vhdr{suffix} vdd src{suffix} dc 0")
    lines.append(f"vwell{suffix} vdd well{suffix} dc 0")
    lines += finger_lines(f"hdr{suffix}", HEADER, vddi, gate, f"src{suffix}", f"well{suffix}")
    return lines


def deck_head(title, corner):
    return [title, header(corner).rstrip(), "",
            "vvdd vdd 0 dc {vdd}", "btemp temp_c 0 v=temper"]


def static_deck(corner):
    """Drop at 2.5 mA through the chain, gate capacitance on and off."""
    vdd = corner["vdd"]
    lines = deck_head("switch static", corner)
    lines += ["vpwr pwr_n 0 dc 0"]
    lines += switch_lines()
    lines += [f"iload vddi 0 dc {LOAD_ON_MA}m", f"cdec vddi 0 {DECAP_PF}p", ""]

    # header alone with its gate on an ideal source, on and off
    lines += ["vgon gate_on 0 dc 0 ac 1"]
    lines += switch_lines("_on", "gate_on")
    lines += [f"ion vddi_on 0 dc {LOAD_ON_MA}m", f"cdon vddi_on 0 {DECAP_PF}p"]
    lines += [f"vgoff gate_off 0 dc {vdd} ac 1"]
    lines += switch_lines("_off", "gate_off")
    lines += [f"roff vddi_off 0 {OFF_LOAD_OHM:g}", f"cdoff vddi_off 0 {DECAP_PF}p", ""]

    omega = 2 * math.pi * AC_HZ
    lines += [".control", "set num_threads=1", "op",
              "let temp_op = v(temp_c)",
              "let drop_mv = (v(vdd) - v(vddi)) * 1e3",
              "let idd_chain_on_ua = i(vchain) * 1e6",
              "print temp_op drop_mv idd_chain_on_ua",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let cgate_on_pf = imag(-i(vgon)) / {omega:.9g} * 1e12",
              f"let cgate_off_pf = imag(-i(vgoff)) / {omega:.9g} * 1e12",
              "print cgate_on_pf cgate_off_pf",
              ".endc", ".end", ""]
    return "\n".join(lines)


def enable_deck(corner):
    """PWR_N falls, then rises, with the 2.2 mA resistive load on VDDI."""
    vdd = corner["vdd"]
    width = RISE_NS - FALL_NS - EDGE_PS / 1e3
    lines = deck_head("switch enable", corner)
    lines += [f"vpwr pwr_n 0 dc {vdd:g} pulse({vdd:g} 0 {FALL_NS}n {EDGE_PS}p {EDGE_PS}p "
              f"{width:g}n {2 * STOP_NS:g}n)"]
    lines += switch_lines()
    lines += [f"rload vddi 0 {vdd / (LOAD_STEP_MA * 1e-3):.4f}", f"cdec vddi 0 {DECAP_PF}p", ""]
    lines += [".control", "set num_threads=1",
              "alter vpwr dc = 0",
              "op",
              "let temp_op = v(temp_c)",
              "let vddi_final = v(vddi)",
              "print temp_op vddi_final",
              f"alter vpwr dc = {vdd:g}",
              f"tran {STEP_PS}p {STOP_NS}n 0 {MAX_STEP_PS}p",
              "let temp_tran = v(temp_c)[0]",
              "let inrush_ma = -vecmin(i(vvdd)) * 1e3",
              "print temp_tran inrush_ma",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata enable.txt v(pwr_n) v(gate) v(vddi) i(vgm)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def off_deck(corner):
    """PWR_N high for 1 us from VDDI at 0 V, with the LNA's leakage as load."""
    lines = deck_head("switch off", corner)
    lines += ["vpwr pwr_n 0 dc {vdd}"]
    lines += switch_lines()
    lines += [f"rleak vddi 0 {OFF_LOAD_OHM:g}", f"cdec vddi 0 {DECAP_PF}p",
              ".ic v(vddi)=0", ""]
    lines += [".control", "set num_threads=1",
              f"tran 1n {OFF_NS}n",
              "let last = length(time) - 1",
              "let temp_tran = v(temp_c)[last]",
              "let idd_off_ua = -i(vvdd)[last] * 1e6",
              "let idd_header_ua = (i(vhdr)[last] + i(vwell)[last]) * 1e6",
              "let idd_chain_ua = i(vchain)[last] * 1e6",
              "let vddi_off_v = v(vddi)[last]",
              "print temp_tran idd_off_ua idd_header_ua idd_chain_ua vddi_off_v",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs
def run_static(name, corner):
    names = ["temp_op", "drop_mv", "idd_chain_on_ua", "cgate_on_pf", "cgate_off_pf"]
    values = spice_io.simulate(BUILD / name, "static", static_deck(corner), names, SwitchError)
    spice_io.check_temp(values["temp_op"], corner["temp"], f"{name} static", SwitchError)
    return values


def run_enable(name, corner):
    folder = BUILD / name
    values = spice_io.simulate(folder, "enable", enable_deck(corner),
                               ["temp_op", "vddi_final", "temp_tran", "inrush_ma"], SwitchError)
    spice_io.check_temp(values["temp_op"], corner["temp"], f"{name} enable op", SwitchError)
    spice_io.check_temp(values["temp_tran"], corner["temp"], f"{name} enable transient",
                        SwitchError)
    waves = read_waveform(folder / "enable.txt", ["time", "v(pwr_n)", "v(gate)", "v(vddi)", "i(vgm)"])
    vdd = corner["vdd"]
    times = waves["time"]
    fall_mid = crossing(times, waves["v(pwr_n)"], vdd / 2, "falling")
    if fall_mid is None:
        raise SwitchError(f"{name}: PWR_N never fell in the transient")
    rise_mid = crossing(times, waves["v(pwr_n)"], vdd / 2, "rising", fall_mid)
    if rise_mid is None:
        raise SwitchError(f"{name}: PWR_N never rose again in the transient")
    on_times, on_vddi = times[times <= rise_mid], waves["v(vddi)"][times <= rise_mid]
    values["delay_on_ns"] = edge_delay(times, waves["v(pwr_n)"], waves["v(gate)"], 0.0, vdd,
                                       "falling", "falling")
    values["delay_off_ns"] = edge_delay(times, waves["v(pwr_n)"], waves["v(gate)"], 0.0, vdd,
                                        "rising", "rising", fall_mid + 1e-9)
    values["t_on_ns"] = settle_time(on_times, on_vddi, values["vddi_final"], fall_mid)
    # Gate charge of the whole on edge, taken to the rising edge of PWR_N
    # because VDDI keeps coupling charge into the gate while it settles.
    gate_q = -charge(times, waves["i(vgm)"], fall_mid - 1e-9, rise_mid)
    values["cgate_charge_pf"] = gate_q / vdd * 1e12
    for key in ("delay_on_ns", "delay_off_ns", "t_on_ns"):
        if values[key] is not None:
            values[key] *= 1e9
    return values


def run_off(name, corner):
    names = ["temp_tran", "idd_off_ua", "idd_header_ua", "idd_chain_ua", "vddi_off_v"]
    values = spice_io.simulate(BUILD / name, "off", off_deck(corner), names, SwitchError)
    spice_io.check_temp(values["temp_tran"], corner["temp"], f"{name} off", SwitchError)
    return values


def run_all(names, table, parallel=PARALLEL):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {(name, kind): pool.submit(runner, name, table[name])
                   for name in names
                   for kind, runner in (("static", run_static), ("enable", run_enable),
                                        ("off", run_off))}
        results = {name: {} for name in names}
        for (name, kind), future in futures.items():
            results[name].update(future.result())
    for values in results.values():
        values["cgate_pf"] = gate_capacitance(values)
    return results


# ---------------------------------------------------------------- budgets
def judge(results):
    """Budget lines as (name, corner, figure, limit, met)."""
    lines = []
    for label, key, limit, names in BUDGETS:
        for name in names:
            if name not in results:
                continue
            value = results[name][key]
            met = value is not None and value <= limit
            lines.append((label, name, value, limit, met))
    return lines


# ---------------------------------------------------------------- output
FIGURES = (
    ("drop_mv",         "header drop at 2.5 mA, mV"),
    ("cgate_pf",        "gate capacitance, larger of on and off, pF (AC at 1 MHz)"),
    ("cgate_on_pf",     "gate capacitance with the header on, pF"),
    ("cgate_off_pf",    "gate capacitance with the header off, pF"),
    ("cgate_charge_pf", "gate charge of the on edge over VDD, pF"),
    ("delay_on_ns",     "PWR_N falling 10 % to gate falling 90 %, ns"),
    ("delay_off_ns",    "PWR_N rising 10 % to gate rising 90 %, ns"),
    ("t_on_ns",         "PWR_N falling 50 % to VDDI within 1 % of final, 2.2 mA load, ns"),
    ("vddi_final",      "VDDI final value with the 2.2 mA load, V"),
    ("inrush_ma",       "peak VDD current in the enable transient, mA"),
    ("idd_off_ua",      "VDD current after 1 us off, uA"),
    ("idd_header_ua",   "of which through the header, uA"),
    ("idd_chain_ua",    "of which through the chain, uA"),
    ("vddi_off_v",      "VDDI after 1 us off from 0 V, V"),
    ("idd_chain_on_ua", "chain current with the block on, uA"),
)


def write_results(results, path=RESULTS):
    lines = ["# Generated by sizing/switch.py; do not edit.",
             "# Sizes in um. Figures per corner, units in the key names.",
             "",
             f"load_on_ma   = {toml_value(LOAD_ON_MA)}",
             f"load_step_ma = {toml_value(LOAD_STEP_MA)}",
             f"decap_pf     = {toml_value(DECAP_PF)}",
             f"off_load_ohm = {toml_value(OFF_LOAD_OHM)}",
             f"edge_ps      = {toml_value(EDGE_PS)}",
             f"settle_band  = {toml_value(SETTLE_BAND)}",
             "", "[header]"]
    for key, value in HEADER.items():
        lines.append(f"{key:8} = {toml_value(value)}")
    for name, size in CHAIN.items():
        lines += ["", f"[{name}]"]
        for key, value in size.items():
            lines.append(f"{key:8} = {toml_value(value)}")
    for key, about in FIGURES:
        lines += ["", f"# {about}", f"[{key}]"]
        for name, values in results.items():
            lines.append(f"{name:8} = {toml_value(values[key])}")
    path.write_text("\n".join(lines) + "\n")


def show(value, digits):
    return f"{'never':>9}" if value is None else f"{value:>9.{digits}f}"


def print_table(results):
    rows = (("drop at 2.5 mA, mV", "drop_mv", 1),
            ("gate cap, pF", "cgate_pf", 2),
            ("gate charge / VDD, pF", "cgate_charge_pf", 2),
            ("delay on 10-90, ns", "delay_on_ns", 2),
            ("delay off 10-90, ns", "delay_off_ns", 2),
            ("turn-on to 1 %, ns", "t_on_ns", 1),
            ("inrush peak, mA", "inrush_ma", 0),
            ("off current, nA", "idd_off_na", 2),
            ("VDDI after 1 us off, mV", "vddi_off_mv", 3))
    names = list(results)
    print(f"{'':24}" + "".join(f"{name:>9}" for name in names))
    for label, key, digits in rows:
        if key == "vddi_off_mv":
            values = [results[name]["vddi_off_v"] * 1e3 for name in names]
        elif key == "idd_off_na":
            values = [results[name]["idd_off_ua"] * 1e3 for name in names]
        else:
            values = [results[name][key] for name in names]
        print(f"{label:24}" + "".join(show(value, digits) for value in values))


def print_sizes():
    size = HEADER
    print(f"header  {size['device']}: {size['fingers']} x {size['w']:g} um, L {size['l']:g} um, "
          f"{size['dummies']} dummy per side")
    for name, size in CHAIN.items():
        print(f"{name:9} {size['device']}: {size['fingers']} x {size['w']:g} um, L {size['l']:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size check of the power switch header and its driver.")
    parser.add_argument("corners", nargs="*", default=list(CORNERS),
                        help="corners to run (the six of the table when none is given)")
    parser.add_argument("--no-write", action="store_true",
                        help="print the table without rewriting the results file")
    args = parser.parse_args(argv)
    table = all_corners()
    unknown = [name for name in args.corners if name not in table]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    if shutil.which("ngspice") is None:
        raise SwitchError("ngspice is not on the path")
    check_sizes(HEADER, CHAIN, device_rules())

    results = run_all(args.corners, table)
    print_sizes()
    print()
    print_table(results)
    print()
    missed = 0
    for label, name, value, limit, met in judge(results):
        figure = "never" if value is None else f"{value:.4g}"
        print(f"{'met   ' if met else 'MISSED'} {label} at {name}: {figure} against {limit:g}")
        missed += not met
    if not args.no_write:
        if list(args.corners) != list(CORNERS):
            raise SwitchError("the results file holds the six corners, so run them all to write it")
        write_results(results)
        print(f"\nwrote {RESULTS.relative_to(ROOT)}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SwitchError as error:
        sys.exit(f"switch.py: {error}")
