# ------------------------------------------------------------------------
# bias.py : LNA bias path, filter, pre-charge and VCAS in ngspice
# ------------------------------------------------------------------------

import argparse
import hashlib
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, all_corners, header  # noqa: E402
import spice_io  # noqa: E402
from spice_io import toml_value  # noqa: E402
from trim import TrimError, search  # noqa: E402

BUILD     = ROOT / "build" / "bias"
RESULTS   = ROOT / "sizing" / "bias_results.toml"
NETLIST   = ROOT / "sizing" / "reference" / "bias.spice"
CGM       = ROOT / "sizing" / "reference" / "cgm.spice"
PARAMS    = ROOT / "design" / "lna_params.tcl"

# ---------------------------------------------------------------- sizes
# Every device is written one instance per finger or unit.
REPLICA_FACTOR = 10

RB = {"w": 0.35, "l": 40.0, "units": 10}
CB = {"side": 29.0, "units": 2}

# Replica current mirror. Copies of the pfet branch that feeds the
# reference's output diode drive a self-biased low-voltage cascode mirror
# of minimum-length units, whose outputs number REPLICA_FACTOR times the
# reference's output units over the copies, times the diode units (70 over
# 4 from 4 copies for 7 output units). The units are short so that the
# copies' 40 uA charge the mirror's gates within some 10 ns of the
# reference's start-up; with 0.25 um units the mirror took some 40 ns at ss
# and -20 C, most of BOOST.
STAGE = {
    "copies":      4,
    "diode":       4,
    "unit":        {"device": "nfet_01v8_lvt", "w": 8.0, "l": 0.15},
    "cascode":     {"device": "nfet_01v8_lvt", "w": 8.0, "l": 0.15},
    "bias":        {"w": 0.69, "l": 5.0, "units": 1},
    "drop":        {"w": 0.69, "l": 5.0, "units": 2},
    "gate_switch": {"device": "nfet_01v8_lvt", "w": 4.0, "l": 0.15, "fingers": 2},
    "gate_pfet":   {"device": "pfet_01v8_lvt", "w": 4.0, "l": 0.35, "fingers": 2},
    "feed_pfet":   {"device": "pfet_01v8",     "w": 4.0, "l": 0.15, "fingers": 2},
    "inv_n":       {"device": "nfet_01v8",     "w": 1.0, "l": 0.15, "fingers": 1},
    "inv_p":       {"device": "pfet_01v8",     "w": 2.0, "l": 0.15, "fingers": 1},
}

# The replica joins the mirror input at mg, which equals PBIAS when PRE is
# low, so the replica switch leaks into a low-impedance node after PRE, and
# the switch across RB carries the pre-charge into PBIAS. Both open on PRE
# and PRE_N, and the replica's current stops one inverter later on PRE_D.
# The dummy on PBIAS takes back most of the charge of the RB switch's nfet.
# The RB switch's pfet is lvt: at ff and -20 C the filter node sits near
# 0.58 V, where a standard pfet is off and the nfet has about 0.1 V of
# overdrive, and with PRE at 1.20 V the node was still 105 mV high at the
# end of PRE in the enable bench. An lvt pfet in the replica switch as
# well leaks 0.56 mV into PBIAS at ff_hot, so that one stays standard.
# The VCAS tap switch is a long lvt device because a standard one cannot
# close at ss and -20 C, and a short lvt one leaks 3 mV into VCAS at ff_hot.
SWITCHES = {
    "rb_n":     {"device": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "fingers": 2},
    "rb_p":     {"device": "pfet_01v8_lvt", "w": 5.0, "l": 0.35, "fingers": 2},
    "rb_dummy": {"device": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "fingers": 1},
    "rep_n":    {"device": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "fingers": 4},
    "rep_p":    {"device": "pfet_01v8",     "w": 5.0, "l": 0.15, "fingers": 2},
    "inv1_n":   {"device": "nfet_01v8",     "w": 1.0, "l": 0.15, "fingers": 1},
    "inv1_p":   {"device": "pfet_01v8",     "w": 2.0, "l": 0.15, "fingers": 1},
    "inv2_n":   {"device": "nfet_01v8",     "w": 1.0, "l": 0.15, "fingers": 1},
    "inv2_p":   {"device": "pfet_01v8",     "w": 2.0, "l": 0.15, "fingers": 1},
    "pre_tap":  {"device": "pfet_01v8_lvt", "w": 5.0, "l": 0.8,  "fingers": 12},
    "pre_b":    {"device": "nfet_01v8",     "w": 5.0, "l": 0.15, "fingers": 4},
}

STARTUP_RESET = {"device": "nfet_01v8", "w": 1.0, "l": 0.5}

# Amplifier that holds the mirror input's drain at the RFOUT replica. Its
# nfet pair takes the input's drain and the replica, and its output drives
# the mirror's gate; the tail is one output unit of the reference.
# Once PRE opens the switch across RB, the mirror's gate mg and its drain
# md are both high-impedance nodes and the loop has two poles below its
# crossing, so it oscillated near 270 MHz at tt and ff. A Miller capacitor
# of about 76 fF across the mirror input, from md to mg through a 4.9 kohm
# resistor, splits the two poles (sizing/loop_margin.py). While PRE is
# high the capacitor adds its Miller multiple to CB and slows the
# pre-charge's second phase, so it is kept to the least that leaves some
# 55 degrees of margin; 0.2 pF gave 70 degrees and 2.6 mV more residue on
# the filter node at ff_hot.
AMPLIFIER = {
    "pair":         {"device": "nfet_01v8_lvt", "w": 4.0, "l": 0.5},
    "load":         {"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.5},
    "compensation": {"side": 6.0, "units": 1},
    "zero":         {"w": 0.35, "l": 4.0, "units": 1},
}

# VCAS replica: a finger at M2's density fed by two copies of the
# reference's pfet units, on a res_high_po drop, filtered to VCAS by the
# same units as RB into a MIM bypass. While PRE is high the filter is
# shorted, and while BOOST is high a replica of four times the current on a
# quarter of the drop charges VCAS. That replica is fed by mirror-input
# fingers on the 10x replica's gate, so that it does not load the
# reference's mirror gate, which doubled the reference's start-up when
# eight wide reference units fed it. The feed sits 0.16 to 0.3 V below
# VDDI and so runs in triode at ss; four fingers put VCAS within about
# 60 mV of its final value at every corner when PRE falls.
VCAS_FILTER    = {"w": 0.35, "l": 40.0, "units": 13}
VCAS_CAP       = {"side": 29.0, "units": 2}
VCAS_FEEDS     = 2
VCAS_PRE       = 4
VCAS_PRE_FEED  = 4
VCAS_SWITCHES = {
    "join_n":   {"device": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "fingers": 1},
    "join_p":   {"device": "pfet_01v8_lvt", "w": 5.0, "l": 0.35, "fingers": 1},
    "filter_n": {"device": "nfet_01v8_lvt", "w": 5.0, "l": 0.15, "fingers": 1},
    "filter_p": {"device": "pfet_01v8_lvt", "w": 5.0, "l": 0.35, "fingers": 2},
}
NARROWEST = 0.42

# ---------------------------------------------------------------- conditions
HEADER_DROP   = 0.02
RAMP_NS       = 10.0
PRE_NS        = 100.0
BOOST_NS      = 60.0
EDGE_PS       = 100.0
STOP_NS       = 300.0
STEP_PS       = 50.0
STEP_AFTER_NS = 20.0
SOURCE_OHM    = 50.0
LOAD_FF       = 200.0
AC_START      = 100.0
AC_STOP       = 1e8
PARALLEL      = 3

# Code search of each process at 27 C and VDD 1.20 V with PRE low, on M3's
# current against the parameter file's target, as a production test would
SEARCH_FROM = {"tt": "tt", "ss": "ss_trim", "ff": "ff_trim"}
SEARCH_TEMP = 27.0
SEARCH_VDD  = 1.20

PBIAS_BAND_MV = 3.0
IM3_BAND      = 0.01
VCAS_BAND_MV  = 3.0

# Budgets: name, figure, limit, sense, corners judged (None for every one)
BUDGETS = (
    ("filter RB CB",               "rbcb_us",       1.6, "min", None),
    ("PBIAS error at 100 ns",      "pbias_err_mv",  3.0, "abs", None),
    ("M3 current error at 100 ns", "im3_err_pct",   1.0, "abs", None),
    ("VCAS error at 100 ns",       "vcas_err_mv",   3.0, "abs", None),
    ("PBIAS step at PRE fall",     "step_mv",       1.0, "abs", None),
    ("M3 current error after PRE", "im3_after_pct", 1.0, "abs", None),
    ("switch leakage on PBIAS",    "leak_mv",       0.5, "abs", ("ff_hot",)),
)


class BiasError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def read_params(path=PARAMS):
    """Entries of the block's parameter file as name -> {key: value}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error}") from None
    entries = {}
    for name, body in re.findall(r"^\s*(\w+)\s+\{([^{}]*)\}\s*$", text, re.M):
        words = body.split()
        if len(words) % 2:
            raise BiasError(f"entry {name} of {path} has a key without a value")
        fields = {}
        for key, value in zip(words[::2], words[1::2]):
            try:
                fields[key] = int(value) if re.fullmatch(r"-?\d+", value) else float(value)
            except ValueError:
                fields[key] = value
        entries[name] = fields
    needed = {"m1": ("w", "l", "nf"), "m2": ("w", "l", "nf"),
              "load": ("device", "w", "l", "nf", "ratio"),
              "rf": ("w", "l", "units"), "cc": ("w", "l", "rows", "columns"),
              "replica": ("m1_w", "m1_l", "m2_w", "m2_l", "vcas_w"),
              "drop": ("w", "l", "units"), "trim": ("reference", "bits", "target_ma", "units")}
    for name, keys in needed.items():
        if name not in entries:
            raise BiasError(f"{path} has no entry {name}")
        missing = [key for key in keys if key not in entries[name]]
        if missing:
            raise BiasError(f"entry {name} of {path} has no {', '.join(missing)}")
    if entries["load"]["device"] != "pfet_01v8_lvt":
        raise BiasError(f"load device {entries['load']['device']} is not pfet_01v8_lvt")
    for key in ("m1_w", "m2_w", "vcas_w"):
        if not entries["replica"][key] >= NARROWEST:
            raise BiasError(f"replica {key} {entries['replica'][key]} um is below "
                            f"{NARROWEST} um")
    if not (isinstance(entries["trim"]["units"], int) and entries["trim"]["units"] >= 1):
        raise BiasError(f"reference output units {entries['trim']['units']!r} "
                        f"is not a whole number of one or more")
    if not (isinstance(entries["drop"]["units"], int) and entries["drop"]["units"] >= 1
            and entries["drop"]["units"] % VCAS_PRE == 0):
        raise BiasError(f"drop units {entries['drop']['units']!r} are not a whole "
                        f"multiple of {VCAS_PRE}, the pre-charge replica's share")
    return entries


# ---------------------------------------------------------------- reference copy
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")


def reference_block(text, name="ref_cgm"):
    """Port list and body lines of one subcircuit of a reference netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\s+{name}\s*$", text,
                      re.M | re.S | re.I)
    if not match:
        raise BiasError(f"no subcircuit {name} in the reference netlist")
    ports = match.group(1).split()
    if ports[:3] != ["VDDI", "VSS", "IOUT"]:
        raise BiasError(f"{name} ports start {ports[:3]}, not VDDI VSS IOUT")
    trims = ports[3:]
    if not trims or trims != [f"TRIM{k}" for k in range(len(trims))]:
        raise BiasError(f"{name} trim ports {trims} are not TRIM0 upwards")
    return ports, match.group(2).rstrip("\n").splitlines()


def parse_devices(body):
    return [match.groups() for match in map(DEVICE.match, (line.strip() for line in body))
            if match]


def alike(devices, fields):
    return len({tuple(device[k] for k in fields) for device in devices}) == 1


def one_per_finger(devices):
    for device in devices:
        if not re.search(r"\bnf=1\b", device[6]) or re.search(r"\bm=", device[6]):
            raise BiasError(f"{device[0]} of the reference is not one instance per finger")


def output_stage(body):
    """Cascodes on IOUT, the units below them, and the pfet branch feeding their diode."""
    devices = parse_devices(body)
    cascodes = [device for device in devices if device[1] == "IOUT"]
    if not cascodes:
        raise BiasError("no device of the reference drives IOUT")
    sources = {device[3] for device in cascodes}
    units = [device for device in devices if device[1] in sources]
    if len(units) != len(cascodes):
        raise BiasError(f"the reference has {len(cascodes)} cascodes on IOUT "
                        f"but {len(units)} units below them")
    one_per_finger(units + cascodes)
    if not alike(units, (2, 3, 4, 5, 6)) or not alike(cascodes, (2, 4, 5, 6)):
        raise BiasError("the reference's IOUT units are not all alike")
    diode = units[0][2]
    inputs = [device for device in devices
              if device[2] == diode and device not in units and "nfet" in device[5]]
    if len(inputs) != 1 or inputs[0][5:] != units[0][5:]:
        raise BiasError(f"the output diode on {diode} is not one device like the IOUT units")
    feeds = [device for device in devices if device[1] == diode and "pfet" in device[5]]
    feed_sources = {device[3] for device in feeds}
    supplies = [device for device in devices if device[1] in feed_sources]
    if not feeds or not supplies or len(feed_sources) != 1 \
            or not alike(feeds, (2, 4, 5, 6)) or not alike(supplies, (2, 3, 4, 5, 6)):
        raise BiasError(f"no single cascoded pfet branch feeds the output diode {diode}")
    one_per_finger(feeds + supplies)
    return {"cascodes": cascodes, "units": units, "feeds": feeds, "supplies": supplies}


def reference_copy(text, source=CGM, units=None):
    """ref_cgm_pre: ref_cgm with the pre-charge current IREP and the copies the bias path uses.

    IREP sinks ten times IOUT while the copy's PRE port is high (BOOST in the
    bias path). Ten more output units like
    the reference's own would load its output diode tenfold and delay its
    start-up by hundreds of nanoseconds, so the replica's current comes from
    a mirror of its own (see STAGE). RREP and VREP each source one copy of
    the cascoded pfet branch that feeds the output diode, and OTAIL sinks
    one output unit. KICK drives a second start-up capacitor like the one
    on VDDI, and RESET high holds the start-up node at ground.
    """
    ports, body = reference_block(text)
    stage = output_stage(body)
    if units is not None:
        body = output_units(body, stage, units)
    outputs = replica_outputs(len(stage["units"]) if units is None else units)
    kick = startup_capacitor(body)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    relative = Path(source).resolve().relative_to(ROOT) if Path(source).is_absolute() else source
    _, _, _, ground, bulk, _, _ = stage["units"][0]
    lines = [f"* Copy of ref_cgm from {relative} (sha256 {digest})",
             "* with PRE, IREP and the bias path's copies added"
             + (f", and {units} output units." if units is not None else "."),
             f".subckt ref_cgm_pre {' '.join(ports)} PRE IREP RREP VREP OTAIL KICK RESET"]
    lines += body

    # The capacitor on VDDI kicks the start-up node only as far as VDDI
    # steps, which is little after a short off time. KICK steps from 0 V to
    # the full logic level at every enable, and RESET clears the node of
    # the charge that VDDI's fall couples onto it while the block is off.
    _, _, node, model, size = kick
    lines += ["", "* start-up kick and reset"]
    lines.append(f"xu5k KICK {node} {model} {size}")
    lines.append(f"xu6 {node} RESET {ground} {bulk} sky130_fd_pr__{STARTUP_RESET['device']} "
                 f"w={STARTUP_RESET['w']:g} l={STARTUP_RESET['l']:g} nf=1")
    lines += ["", "* pre-charge feed"]
    for copy in range(STAGE["copies"]):
        for i, (_, _, gate, node, well, model, size) in enumerate(stage["supplies"]):
            lines.append(f"xpf{copy}_{i} pfa{copy} {gate} {node} {well} {model} {size}")
        for i, (_, _, _, _, well, model, size) in enumerate(stage["feeds"]):
            lines.append(f"xpc{copy}_{i} pg pfg pfa{copy} {well} {model} {size}")
    cascode_bias, supply = stage["feeds"][0][2], stage["supplies"][0][3]
    lines += ["", "* pre-charge switch on the feed cascodes"]
    lines += finger_lines("pfn", STAGE["gate_switch"], "pfg", "PRE", cascode_bias, bulk)
    lines += finger_lines("pfp", STAGE["feed_pfet"], "pfg", "pn", cascode_bias, supply)
    lines += finger_lines("pfu", STAGE["feed_pfet"], "pfg", "PRE", supply, supply)

    lines += ["", "* pre-charge mirror"]
    lines += string_lines("pr", STAGE["bias"]["units"], "pg", "py", STAGE["bias"], ground)
    lines += string_lines("pt", STAGE["drop"]["units"], "py", "pc", STAGE["drop"], ground)
    diode = STAGE["diode"]
    lines += finger_lines("pdq", dict(STAGE["cascode"], fingers=diode), "pc", "pg", "pz", bulk)
    lines += finger_lines("pdu", dict(STAGE["unit"], fingers=diode), "pz", "py", ground, bulk)
    lines += finger_lines("pmq", dict(STAGE["cascode"], fingers=outputs), "IREP", "pq", "pms", bulk)
    lines += finger_lines("pmu", dict(STAGE["unit"], fingers=outputs), "pms", "py", ground, bulk)

    lines += ["", "* pre-charge switch on the output cascodes"]
    lines += finger_lines("pin", STAGE["inv_n"], "pn", "PRE", ground, bulk)
    lines += finger_lines("pip", STAGE["inv_p"], "pn", "PRE", "VDDI", "VDDI")
    lines += finger_lines("psn", STAGE["gate_switch"], "pq", "PRE", "pg", bulk)
    lines += finger_lines("psp", STAGE["gate_pfet"], "pq", "pn", "pg", "VDDI")
    lines += finger_lines("psg", STAGE["gate_switch"], "pq", "pn", ground, bulk)

    lines += ["", "* RFOUT replica feed"]
    for i, (_, _, gate, node, well, model, size) in enumerate(stage["supplies"]):
        lines.append(f"xrfs{i} rfa {gate} {node} {well} {model} {size}")
    for i, (_, _, gate, _, well, model, size) in enumerate(stage["feeds"]):
        lines.append(f"xrfc{i} RREP {gate} rfa {well} {model} {size}")

    # VCAS sits within about 0.15 V of VDDI at ss, which leaves no room for
    # a cascode, so these feeds are the units alone.
    lines += ["", "* VCAS replica feed"]
    for copy in range(VCAS_FEEDS):
        for i, (_, _, gate, node, well, model, size) in enumerate(stage["supplies"]):
            lines.append(f"xvf{copy}_{i} VREP {gate} {node} {well} {model} {size}")

    (_, _, qgate, _, qbulk, qmodel, qsize), = stage["cascodes"][:1]
    (_, _, ugate, _, ubulk, umodel, usize), = stage["units"][:1]
    lines += ["", "* amplifier tail"]
    lines.append(f"xtq OTAIL {qgate} ots {qbulk} {qmodel} {qsize}")
    lines.append(f"xtu ots {ugate} {ground} {ubulk} {umodel} {usize}")
    lines.append(".ends ref_cgm_pre")
    return "\n".join(lines), ports[3:]


def replica_outputs(units):
    """Output units of the replica mirror for a reference of `units` output units."""
    outputs = REPLICA_FACTOR * units * STAGE["diode"] / STAGE["copies"]
    if outputs != int(outputs):
        raise BiasError(f"{REPLICA_FACTOR} times {units} output units is no whole number of "
                        f"replica mirror units from {STAGE['copies']} copies into "
                        f"{STAGE['diode']} diode units")
    return int(outputs)


def startup_capacitor(body):
    """The reference's one start-up capacitor, from VDDI to the start-up node."""
    caps = [line.split() for line in body
            if "cap_mim_m3_1" in line and not line.lstrip().startswith("*")]
    if len(caps) != 1 or caps[0][1] != "VDDI" or len(caps[0]) < 4:
        raise BiasError("the reference has no single start-up capacitor from VDDI")
    name, top, node, model, *size = caps[0]
    return name, top, node, model, " ".join(size)


def output_units(body, stage, units):
    """The reference's body with its output units and their cascodes repeated units times."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise BiasError(f"output units {units!r} is not a whole number of one or more")
    drawn = {device[0] for device in stage["units"] + stage["cascodes"]}
    kept = [line for line in body if not line.split() or line.split()[0] not in drawn]
    (_, udrain, ugate, usource, ubulk, umodel, usize), = stage["units"][:1]
    (_, qdrain, qgate, qsource, qbulk, qmodel, qsize), = stage["cascodes"][:1]
    kept.append("* output units, as many as the bias path's current needs")
    for k in range(units):
        kept.append(f"xo{k + 1} {udrain} {ugate} {usource} {ubulk} {umodel} {usize}")
    for k in range(units):
        kept.append(f"xq{k + 1} {qdrain} {qgate} {qsource} {qbulk} {qmodel} {qsize}")
    return kept


# ---------------------------------------------------------------- netlist
def finger_lines(name, size, drain, gate, source, bulk):
    model = f"sky130_fd_pr__{size['device']}"
    return [f"x{name}{i} {drain} {gate} {source} {bulk} {model} "
            f"w={size['w']:g} l={size['l']:g} nf=1" for i in range(size["fingers"])]


def string_lines(name, count, start, end, size, body="VSS"):
    """Series res_high_po units from start to end."""
    nodes = [start] + [f"{name}{i}" for i in range(1, count)] + [end]
    return [f"x{name}{i} {nodes[i]} {nodes[i + 1]} {body} sky130_fd_pr__res_high_po "
            f"w={size['w']:g} l={size['l']:g}" for i in range(count)]


def cap_lines(name, count, top, bottom, side):
    return [f"x{name}{i} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
            for i in range(count)]


def bias_subckt(params, trims, name="lna_bias_path", precharge=True):
    load, replica, drop = params["load"], params["replica"], params["drop"]
    mirror = {"device": load["device"], "w": load["w"], "l": load["l"], "fingers": load["nf"]}
    pre_replica = dict(mirror, fingers=REPLICA_FACTOR * load["nf"])
    m1r = {"device": "nfet_01v8_lvt", "w": replica["m1_w"], "l": replica["m1_l"], "fingers": 1}
    m2r = {"device": "nfet_01v8_lvt", "w": replica["m2_w"], "l": replica["m2_l"], "fingers": 1}
    m2v = {"device": "nfet_01v8_lvt", "w": replica["vcas_w"], "l": replica["m2_l"], "fingers": 1}
    unit = {"w": drop["w"], "l": drop["l"]}
    pins = " ".join(trims)
    lines = [f".subckt {name} VDDI VSS PBIAS VCAS PRE BOOST PWR_N {pins}"]

    lines += ["", "* reference"]
    if precharge:
        lines.append(f"xref VDDI VSS md {pins} boost_d rep rrep vrep otail PRE PWR_N ref_cgm_pre")
    else:
        lines.append(f"xref VDDI VSS md {pins} VSS nirep rrep vrep otail VSS VSS ref_cgm_pre")

    # The amplifier holds the input's drain md at the replica of RFOUT, so
    # the input sees M3's source-drain voltage and the reference sinks its
    # current at about 0.6 V.
    lines += ["", "* mirror input"]
    lines += finger_lines("mi", mirror, "md", "mg", "VDDI", "VDDI")

    lines += ["", "* RFOUT replica, M2's and M1's fingers at their current densities"]
    lines += finger_lines("rr2_", m2r, "rrep", "VCAS", "rrx", "VSS")
    lines += finger_lines("rr1_", m1r, "rrx", "rrep", "VSS", "VSS")

    lines += ["", "* amplifier"]
    pair = dict(AMPLIFIER["pair"], fingers=1)
    active = dict(AMPLIFIER["load"], fingers=1)
    lines += finger_lines("oa", pair, "oa", "md", "otail", "VSS")
    lines += finger_lines("ob", pair, "mg", "rrep", "otail", "VSS")
    lines += finger_lines("ola", active, "oa", "oa", "VDDI", "VDDI")
    lines += finger_lines("olb", active, "mg", "oa", "VDDI", "VDDI")
    lines += string_lines("rz", AMPLIFIER["zero"]["units"], "mg", "mgz", AMPLIFIER["zero"])
    lines += cap_lines("cc", AMPLIFIER["compensation"]["units"], "mgz", "md",
                       AMPLIFIER["compensation"]["side"])

    lines += ["", "* filter"]
    lines += string_lines("rb", RB["units"], "mg", "PBIAS", RB)
    lines += cap_lines("cb", CB["units"], "PBIAS", "VDDI", CB["side"])

    if precharge:
        lines += ["", "* PRE_N on VDDI"]
        lines += finger_lines("i1n", SWITCHES["inv1_n"], "pre_n", "PRE", "VSS", "VSS")
        lines += finger_lines("i1p", SWITCHES["inv1_p"], "pre_n", "PRE", "VDDI", "VDDI")

        # The replicas drive the filter node and VCAS while BOOST is high.
        # The switches across RB and the VCAS filter stay closed until PRE
        # falls, so the mirror input and the 1x VCAS replica set the final
        # values and the replicas' mismatch does not stay on the nodes.
        lines += ["", "* BOOST_N and BOOST_D on VDDI"]
        lines += finger_lines("b1n", SWITCHES["inv1_n"], "boost_n", "BOOST", "VSS", "VSS")
        lines += finger_lines("b1p", SWITCHES["inv1_p"], "boost_n", "BOOST", "VDDI", "VDDI")
        lines += finger_lines("b2n", SWITCHES["inv2_n"], "boost_d", "boost_n", "VSS", "VSS")
        lines += finger_lines("b2p", SWITCHES["inv2_p"], "boost_d", "boost_n", "VDDI", "VDDI")

        lines += ["", "* switch across RB"]
        lines += finger_lines("sbn", SWITCHES["rb_n"], "mg", "PRE", "PBIAS", "VSS")
        lines += finger_lines("sbp", SWITCHES["rb_p"], "mg", "pre_n", "PBIAS", "VDDI")
        lines += finger_lines("sbd", SWITCHES["rb_dummy"], "PBIAS", "pre_n", "PBIAS", "VSS")

        lines += ["", "* replica"]
        lines += finger_lines("mr", pre_replica, "rep", "rep", "VDDI", "VDDI")
        lines += finger_lines("srn", SWITCHES["rep_n"], "rep", "BOOST", "mg", "VSS")
        lines += finger_lines("srp", SWITCHES["rep_p"], "rep", "boost_n", "mg", "VDDI")

    lines += ["", "* VCAS replica, a finger at M2's density on the drop"]
    lines += finger_lines("vr", m2v, "vrep", "vrep", "vdr", "VSS")
    lines += string_lines("rd", drop["units"], "vdr", "VSS", unit)

    lines += ["", "* VCAS filter and bypass"]
    lines += string_lines("rvf", VCAS_FILTER["units"], "vrep", "VCAS", VCAS_FILTER)
    lines += cap_lines("cv", VCAS_CAP["units"], "VCAS", "VSS", VCAS_CAP["side"])

    if precharge:
        lines += ["", "* VCAS pre-charge replica on a quarter of the drop, fed from the 10x replica"]
        lines += finger_lines("vpf", dict(mirror, fingers=VCAS_PRE_FEED), "vpre", "rep", "VDDI",
                              "VDDI")
        lines += finger_lines("vq", dict(m2v, fingers=VCAS_PRE), "vpre", "vpre", "vqd", "VSS")
        lines += string_lines("rq", drop["units"] // VCAS_PRE, "vqd", "VSS", unit)
        lines += finger_lines("sjn", VCAS_SWITCHES["join_n"], "vpre", "BOOST", "vrep", "VSS")
        lines += finger_lines("sjp", VCAS_SWITCHES["join_p"], "vpre", "boost_n", "vrep", "VDDI")

        lines += ["", "* switch across the VCAS filter"]
        lines += finger_lines("sfn", VCAS_SWITCHES["filter_n"], "vrep", "PRE", "VCAS", "VSS")
        lines += finger_lines("sfp", VCAS_SWITCHES["filter_p"], "vrep", "pre_n", "VCAS", "VDDI")

    lines += ["", f".ends {name}"]
    return "\n".join(lines)


def netlist_text(params, cgm_text, source=CGM):
    """The committed bias.spice: the reference copy and the bias path."""
    copy, trims = reference_copy(cgm_text, source, params["trim"]["units"])
    if len(trims) != params["trim"]["bits"]:
        raise BiasError(f"ref_cgm has {len(trims)} trim bits but the parameter file "
                        f"asks for {params['trim']['bits']}")
    lines = ["* " + "-" * 72,
             "* bias.spice : LNA bias path with its pre-charge",
             "* " + "-" * 72,
             "* Generated by sizing/bias.py from design/lna_params.tcl and",
             "* sizing/reference/cgm.spice; do not edit.",
             "",
             copy, "",
             bias_subckt(params, trims), ""]
    return "\n".join(lines)


def bare_text(params, cgm_text):
    """The bias path without its pre-charge switches and replicas, for the leakage check.

    The reference copy is the same as the bias path's, with PRE held low."""
    copy, trims = reference_copy(cgm_text, units=params["trim"]["units"])
    return copy + "\n\n" + bias_subckt(params, trims, "lna_bias_bare", precharge=False) + "\n"


# ---------------------------------------------------------------- decks
def core_lines(params):
    """M3, M2 and M1 with RF and Cc, as the core holds them."""
    m1, m2, load, rf, cc = (params[key] for key in ("m1", "m2", "load", "rf", "cc"))
    m3 = {"device": load["device"], "w": load["w"], "l": load["l"],
          "fingers": load["nf"] * load["ratio"]}
    lines = ["vm3 VDDI s3 dc 0"]
    lines += finger_lines("m3_", m3, "RFOUT", "PBIAS", "s3", "VDDI")
    lines += finger_lines("m2_", {"device": "nfet_01v8_lvt", "w": m2["w"], "l": m2["l"],
                                  "fingers": m2["nf"]}, "RFOUT", "VCAS", "x", "0")
    lines += finger_lines("m1_", {"device": "nfet_01v8_lvt", "w": m1["w"], "l": m1["l"],
                                  "fingers": m1["nf"]}, "x", "g", "0", "0")
    lines += [f"xrf{i} RFOUT g 0 sky130_fd_pr__res_high_po w={rf['w']:g} l={rf['l']:g}"
              for i in range(rf["units"])]
    lines += [f"xcc{i} g rfin sky130_fd_pr__cap_mim_m3_1 w={cc['w']:g} l={cc['l']:g}"
              for i in range(cc["rows"] * cc["columns"])]
    lines += [f"rsrc rfin 0 {SOURCE_OHM:g}", f"cload RFOUT 0 {LOAD_FF:g}f"]
    return lines


def trim_lines(code, bits, level, probe=None):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** bits:
        raise BiasError(f"code {code!r} does not fit {bits} bits")
    lines = []
    for bit in range(bits):
        high = (code >> bit) & 1
        ac = " ac 1" if bit == probe else ""
        lines.append(f"vtrim{bit} TRIM{bit} 0 dc {level if high else 0:g}{ac}")
    return lines


def probe_bit(code, bits):
    """Lowest set trim bit, whose AC signal moves IOUT most, or bit 0 for code 0."""
    for bit in range(bits):
        if (code >> bit) & 1:
            return bit
    return 0


def deck(corner, params, code, netlist, kind="enable"):
    """Enable transient and filter AC on the bias path, or the leakage op on its bare form."""
    bits = params["trim"]["bits"]
    vdd = corner["vdd"]
    vddi = vdd - HEADER_DROP
    subckt = "lna_bias_path" if kind == "enable" else "lna_bias_bare"
    lines = [f"bias path {kind}", header(corner).rstrip()]
    lines += [f".include {path}" for path in netlist]
    lines += ["",
              f"vsup VDDI 0 dc {vddi:g} pwl(0 0 {RAMP_NS:g}n {vddi:g})",
              f"vpre PRE 0 dc 0 pwl(0 {vdd:g} {PRE_NS:g}n {vdd:g} "
              f"{PRE_NS + EDGE_PS / 1e3:g}n 0)",
              f"vboost BOOST 0 dc 0 pwl(0 {vdd:g} {BOOST_NS:g}n {vdd:g} "
              f"{BOOST_NS + EDGE_PS / 1e3:g}n 0)",
              "btemp tsense 0 v=temper"]
    probe = probe_bit(code, bits) if kind == "enable" else None
    lines += trim_lines(code, bits, vdd, probe)
    pins = " ".join(f"TRIM{bit}" for bit in range(bits))
    lines += [f"xbias VDDI 0 PBIAS VCAS PRE BOOST {pins} {subckt}", ""]
    lines += core_lines(params)
    lines += ["", ".control", "set num_threads=1", "op",
              "let temp_op = v(tsense)",
              "let pbias_final = v(PBIAS)",
              "let vcas_final = v(VCAS)",
              "let im3_final = i(vm3)",
              "let isup_final = -i(vsup)",
              "let rfout_final = v(RFOUT)",
              "print temp_op pbias_final vcas_final im3_final isup_final rfout_final"]
    if kind == "enable":
        # PRE held high, to separate the replica's ratio error from settling
        lines += [f"alter vpre dc = {vdd:g}", "op",
                  "let pbias_held = v(PBIAS)", "let im3_held = i(vm3)",
                  "print pbias_held im3_held", "alter vpre dc = 0"]
        lines += [f"tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p",
                  "let temp_tran = v(tsense)[length(time) - 1]",
                  "print temp_tran",
                  "let pbias = v(PBIAS)", "let vcas = v(VCAS)",
                  "let im3 = i(vm3)", "let isup = -i(vsup)",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata tran.txt pbias vcas im3 isup",
                  f"ac dec 20 {AC_START:g} {AC_STOP:g}",
                  "let gain = mag(v(PBIAS) / v(xbias.mg))",
                  "wrdata ac.txt gain"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def search_deck(corner, params, netlist):
    """M3's current at every trim code, PRE low, in one ngspice run."""
    bits = params["trim"]["bits"]
    lines = ["bias path code search",
             header(corner, temp=SEARCH_TEMP, vdd=SEARCH_VDD).rstrip()]
    lines += [f".include {path}" for path in netlist]
    lines += ["", f"vsup VDDI 0 dc {SEARCH_VDD - HEADER_DROP:g}", "vpre PRE 0 dc 0",
              "vboost BOOST 0 dc 0",
              "btemp tsense 0 v=temper"]
    lines += trim_lines(0, bits, SEARCH_VDD)
    pins = " ".join(f"TRIM{bit}" for bit in range(bits))
    lines += [f"xbias VDDI 0 PBIAS VCAS PRE BOOST {pins} lna_bias_path", ""]
    lines += core_lines(params)
    lines += ["", ".control", "set num_threads=1"]
    for code in range(2 ** bits):
        for bit in range(bits):
            lines.append(f"alter vtrim{bit} dc = {SEARCH_VDD if (code >> bit) & 1 else 0:g}")
        lines += ["op", f"let im3_code{code} = i(vm3)", f"print im3_code{code}"]
    lines += ["let temp_search = v(tsense)", "print temp_search", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurements
def _finite(name, value):
    return spice_io.finite(name, value, BiasError)


def _waveform(times, wave):
    return spice_io.checked_waveform(times, wave, BiasError)


def value_at(times, wave, time):
    """Wave at one time, interpolated, which must lie inside the waveform."""
    times, wave = _waveform(times, wave)
    time = _finite("time", time)
    if not times[0] <= time <= times[-1]:
        raise BiasError(f"time {time:g} lies outside the waveform ({times[0]:g} to {times[-1]:g})")
    return float(np.interp(time, times, wave))


def error_at(times, wave, final, time):
    """Wave minus its final value at one time."""
    return value_at(times, wave, time) - _finite("final value", final)


def settle_time(times, wave, final, tolerance, start=0.0, stop=None):
    """Time from start after which wave stays within tolerance of final up to stop, or None."""
    return spice_io.settle_time(times, wave, final, tolerance, BiasError, start, stop)


def worst_error(times, wave, final, start, stop):
    """Deviation from final of largest size between start and stop, with its sign."""
    times, wave = _waveform(times, wave)
    final = _finite("final value", final)
    start, stop = _finite("start time", start), _finite("stop time", stop)
    window = (times >= start) & (times <= stop)
    if stop <= start or not window.any():
        raise BiasError(f"waveform holds no sample from {start:g} to {stop:g}")
    errors = wave[window] - final
    return float(errors[np.argmax(np.abs(errors))])


def step(times, wave, edge, after):
    """Change of wave from the edge to a time after it."""
    after = _finite("delay after the edge", after)
    if after <= 0:
        raise BiasError(f"delay after the edge {after:g} is not positive")
    return value_at(times, wave, edge + after) - value_at(times, wave, edge)


def corner_frequency(freqs, gain):
    """Frequency at which gain first falls 3 dB below its value at the lowest frequency, or None."""
    freqs, gain = _waveform(freqs, gain)
    if freqs[0] <= 0:
        raise BiasError("frequencies are not positive")
    if gain[0] <= 0:
        raise BiasError("gain at the lowest frequency is not positive")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        return None
    k = below[0]
    fraction = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
    logf = math.log(freqs[k - 1]) + fraction * (math.log(freqs[k]) - math.log(freqs[k - 1]))
    return math.exp(logf)


# ---------------------------------------------------------------- ngspice output
def parse_prints(text, names):
    """Values of `name = value` lines for every name asked for."""
    return spice_io.parse_prints(text, names, BiasError)


def read_waveform(path, names):
    """Columns of a wrdata file with vector names, as name -> array."""
    return spice_io.read_waveform(path, names, BiasError)


# ---------------------------------------------------------------- runs
OP_NAMES = ["temp_op", "pbias_final", "vcas_final", "im3_final", "isup_final", "rfout_final"]


def measure_enable(values, waves, gains):
    """Figures of one corner from the op values, the transient and the filter AC."""
    times = waves["time"]
    pre = PRE_NS * 1e-9
    pbias, vcas, im3 = waves["pbias"], waves["vcas"], waves["im3"]
    final_p, final_v, final_i = values["pbias_final"], values["vcas_final"], values["im3_final"]
    figures = {
        "pbias_final_v": final_p,
        "vcas_final_v":  final_v,
        "im3_final_ma":  final_i * 1e3,
        "bias_ua":       (values["isup_final"] - final_i) * 1e6,
        "pbias_err_mv":  error_at(times, pbias, final_p, pre) * 1e3,
        "im3_err_pct":   error_at(times, im3, final_i, pre) / final_i * 100,
        "vcas_err_mv":   error_at(times, vcas, final_v, pre) * 1e3,
        "step_mv":       step(times, pbias, pre, STEP_AFTER_NS * 1e-9) * 1e3,
        "held_err_mv":   (values["pbias_held"] - final_p) * 1e3,
        "held_err_pct":  (values["im3_held"] / final_i - 1) * 100,
    }
    for key, wave, final, band in (("t_pbias_ns", pbias, final_p, PBIAS_BAND_MV * 1e-3),
                                   ("t_im3_ns", im3, final_i, IM3_BAND * abs(final_i)),
                                   ("t_vcas_ns", vcas, final_v, VCAS_BAND_MV * 1e-3)):
        time = settle_time(times, wave, final, band, stop=pre)
        figures[key] = None if time is None else time * 1e9
    after = pre + STEP_AFTER_NS * 1e-9
    figures["pbias_after_mv"] = worst_error(times, pbias, final_p, after, times[-1]) * 1e3
    figures["im3_after_pct"] = worst_error(times, im3, final_i, after, times[-1]) / final_i * 100
    during = value_at(times, waves["isup"] - im3, pre - 1e-9)
    figures["pre_extra_ua"] = during * 1e6 - figures["bias_ua"]
    corner = corner_frequency(gains["frequency"], gains["gain"])
    figures["corner_khz"] = None if corner is None else corner / 1e3
    figures["rbcb_us"] = None if corner is None else 1e6 / (2 * math.pi * corner)
    return figures


def run_corner(name, corner, params, code, netlists):
    folder = BUILD / name
    text = deck(corner, params, code, [netlists["path"]], "enable")
    values = spice_io.simulate(folder, "enable", text,
                               OP_NAMES + ["pbias_held", "im3_held", "temp_tran"], BiasError)
    spice_io.check_temp(values["temp_op"], corner["temp"], f"{name} enable op", BiasError)
    spice_io.check_temp(values["temp_tran"], corner["temp"], f"{name} enable transient",
                        BiasError)
    waves = read_waveform(folder / "tran.txt", ["time", "pbias", "vcas", "im3", "isup"])
    gains = read_waveform(folder / "ac.txt", ["frequency", "gain"])
    figures = measure_enable(values, waves, gains)

    text = deck(corner, params, code, [netlists["cgm"], netlists["bare"]], "bare")
    bare = spice_io.simulate(folder, "bare", text, OP_NAMES, BiasError)
    spice_io.check_temp(bare["temp_op"], corner["temp"], f"{name} bare op", BiasError)
    figures["leak_mv"] = (values["pbias_final"] - bare["pbias_final"]) * 1e3
    figures["leak_vcas_mv"] = (values["vcas_final"] - bare["vcas_final"]) * 1e3
    figures["code"] = code
    return figures


def run_search(process, corner, params, netlists):
    """Held code of one process and M3's current at it."""
    bits = params["trim"]["bits"]
    codes = list(range(2 ** bits))
    names = [f"im3_code{code}" for code in codes] + ["temp_search"]
    values = spice_io.simulate(BUILD / "search" / process, "search",
                               search_deck(corner, params, [netlists["path"]]), names, BiasError)
    spice_io.check_temp(values["temp_search"], SEARCH_TEMP, f"code search of {process}",
                        BiasError)
    target = params["trim"]["target_ma"] * 1e-3
    try:
        code, at_end = search(lambda code: values[f"im3_code{code}"], codes, target)
    except TrimError as error:
        raise BiasError(f"code search of {process}: {error}") from None
    return {"code": code, "at_end": at_end, "im3_ma": values[f"im3_code{code}"] * 1e3}


def run_all(names, table, params, netlists, parallel=PARALLEL):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        searches = {process: pool.submit(run_search, process, table[source], params, netlists)
                    for process, source in SEARCH_FROM.items()}
        held = {process: future.result() for process, future in searches.items()}
        for name in names:
            if table[name]["process"] not in held:
                raise BiasError(f"no code search for process {table[name]['process']} of {name}")
        futures = {name: pool.submit(run_corner, name, table[name], params,
                                     held[table[name]["process"]]["code"], netlists)
                   for name in names}
        return held, {name: future.result() for name, future in futures.items()}


# ---------------------------------------------------------------- budgets
def judge(results):
    """Budget lines as (label, corner, figure, limit, met)."""
    lines = []
    for label, key, limit, sense, names in BUDGETS:
        for name in names or results:
            if name not in results:
                continue
            value = results[name][key]
            if value is None:
                met = False
            elif sense == "min":
                met = value >= limit
            else:
                met = abs(value) <= limit
            lines.append((label, name, value, limit, met))
    return lines


# ---------------------------------------------------------------- output
FIGURES = (
    ("code",          "trim code held for the corner's process"),
    ("pbias_final_v", "PBIAS final value with PRE low, V"),
    ("vcas_final_v",  "VCAS final value, V"),
    ("im3_final_ma",  "M3 final current, mA"),
    ("bias_ua",       "bias path supply current with PRE low, uA"),
    ("pbias_err_mv",  "PBIAS minus final at 100 ns, mV"),
    ("im3_err_pct",   "M3 current error at 100 ns, %"),
    ("held_err_mv",   "PBIAS minus final with PRE held high, mV"),
    ("held_err_pct",  "M3 current error with PRE held high, %"),
    ("t_pbias_ns",    "VDDI ramp start to PBIAS within 3 mV up to the PRE fall, ns"),
    ("t_im3_ns",      "VDDI ramp start to M3 current within 1 % up to the PRE fall, ns"),
    ("vcas_err_mv",   "VCAS minus final at 100 ns, mV"),
    ("t_vcas_ns",     "VDDI ramp start to VCAS within 3 mV up to the PRE fall, ns"),
    ("pre_extra_ua",  "extra supply current at the end of PRE, uA"),
    ("step_mv",       "PBIAS change from the PRE fall to 20 ns after it, mV"),
    ("pbias_after_mv", "largest PBIAS error from 20 ns after the PRE fall to 300 ns, mV"),
    ("im3_after_pct", "largest M3 current error from 20 ns after the PRE fall to 300 ns, %"),
    ("leak_mv",       "PBIAS shift by the pre-charge parts with PRE low, mV"),
    ("leak_vcas_mv",  "VCAS shift by the pre-charge parts with PRE low, mV"),
    ("corner_khz",    "filter corner from the mirror input to PBIAS, kHz"),
    ("rbcb_us",       "filter time constant, us"),
)


def sizes_table(params):
    load, replica, drop = params["load"], params["replica"], params["drop"]
    rows = [
        ("mirror",   {"device": load["device"], "w": load["w"], "l": load["l"],
                      "fingers": load["nf"]}),
        ("replica",  {"device": load["device"], "w": load["w"], "l": load["l"],
                      "fingers": REPLICA_FACTOR * load["nf"]}),
        ("rb",       {"device": "res_high_po", "w": RB["w"], "l": RB["l"], "units": RB["units"]}),
        ("cb",       {"device": "cap_mim_m3_1", "w": CB["side"], "l": CB["side"],
                      "units": CB["units"]}),
        ("rfout_replica", {"device": "nfet_01v8_lvt", "m1_w": replica["m1_w"],
                           "m1_l": replica["m1_l"], "m2_w": replica["m2_w"],
                           "m2_l": replica["m2_l"]}),
        ("drop",     {"device": "res_high_po", "w": drop["w"], "l": drop["l"],
                      "units": drop["units"], "pre_units": drop["units"] // VCAS_PRE}),
        ("vcas_filter", {"device": "res_high_po", **VCAS_FILTER}),
        ("vcas_cap", {"device": "cap_mim_m3_1", "w": VCAS_CAP["side"], "l": VCAS_CAP["side"],
                      "units": VCAS_CAP["units"]}),
        ("vcas_pre", {"copies": VCAS_PRE, "feed_fingers": VCAS_PRE_FEED}),
        ("amplifier_pair", dict(AMPLIFIER["pair"])),
        ("amplifier_load", dict(AMPLIFIER["load"])),
        ("amplifier_compensation", {"device": "cap_mim_m3_1", **AMPLIFIER["compensation"]}),
        ("amplifier_zero", {"device": "res_high_po", **AMPLIFIER["zero"]}),
    ]
    rows += [(name, dict(size)) for name, size in SWITCHES.items()]
    rows += [(f"vcas_{name}", dict(size)) for name, size in VCAS_SWITCHES.items()]
    rows.append(("stage", {"copies": STAGE["copies"], "diode": STAGE["diode"],
                           "outputs": replica_outputs(params["trim"]["units"])}))
    rows += [(f"stage_{key}", dict(value)) for key, value in STAGE.items()
             if isinstance(value, dict)]
    return rows


def write_results(results, held, params, path=RESULTS):
    load = params["load"]
    lines = ["# Generated by sizing/bias.py; do not edit.",
             "# Sizes in um. Figures per corner, units in the key names.",
             "",
             f"mirror_fingers = {load['nf']}",
             f"mirror_length  = {toml_value(float(load['l']))}",
             f"ratio          = {load['ratio']}",
             f"output_units   = {params['trim']['units']}",
             f"target_ma      = {toml_value(float(params['trim']['target_ma']))}",
             f"header_drop    = {toml_value(HEADER_DROP)}",
             f"ramp_ns        = {toml_value(RAMP_NS)}",
             f"pre_ns         = {toml_value(PRE_NS)}"]
    for process, entry in held.items():
        lines += ["", f"[search.{process}]"]
        for key, value in entry.items():
            lines.append(f"{key:7} = {toml_value(value)}")
    for name, size in sizes_table(params):
        lines += ["", f"[sizes.{name}]"]
        for key, value in size.items():
            lines.append(f"{key:8} = {toml_value(value)}")
    for key, about in FIGURES:
        lines += ["", f"# {about}", f"[{key}]"]
        for name, values in results.items():
            lines.append(f"{name:8} = {toml_value(values[key])}")
    Path(path).write_text("\n".join(lines) + "\n")


def show(value, digits):
    return f"{'never':>9}" if value is None else f"{value:>9.{digits}f}"


def print_table(results):
    rows = (("trim code", "code", 0),
            ("PBIAS final, V", "pbias_final_v", 4),
            ("M3 final, mA", "im3_final_ma", 3),
            ("PBIAS err 100 ns, mV", "pbias_err_mv", 2),
            ("M3 err 100 ns, %", "im3_err_pct", 2),
            ("PBIAS in 3 mV, ns", "t_pbias_ns", 1),
            ("M3 in 1 %, ns", "t_im3_ns", 1),
            ("VCAS err 100 ns, mV", "vcas_err_mv", 2),
            ("VCAS in 3 mV, ns", "t_vcas_ns", 1),
            ("extra during PRE, uA", "pre_extra_ua", 0),
            ("step at PRE fall, mV", "step_mv", 3),
            ("PBIAS err after, mV", "pbias_after_mv", 2),
            ("M3 err after, %", "im3_after_pct", 2),
            ("PBIAS held err, mV", "held_err_mv", 2),
            ("leakage shift, mV", "leak_mv", 3),
            ("filter corner, kHz", "corner_khz", 1),
            ("RB CB, us", "rbcb_us", 2),
            ("bias path, uA", "bias_ua", 1))
    names = list(results)
    print(f"{'':24}" + "".join(f"{name:>9}" for name in names))
    for label, key, digits in rows:
        values = [results[name][key] for name in names]
        print(f"{label:24}" + "".join(show(value, digits) for value in values))


def write_netlists(params, folder=BUILD):
    """The bias path and its bare form in the build folder, for the runs."""
    try:
        cgm_text = CGM.read_text()
    except OSError as error:
        raise BiasError(f"cannot read {CGM}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist_text(params, cgm_text)
    path = folder / "bias.spice"
    path.write_text(text)
    bare = folder / "bias_bare.spice"
    bare.write_text(bare_text(params, cgm_text))
    return {"path": path, "bare": bare, "cgm": CGM, "text": text}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias path of the LNA at every corner.")
    parser.add_argument("corners", nargs="*", help="corners to run (every one when none is given)")
    parser.add_argument("--no-write", action="store_true",
                        help="print the table without rewriting the results and the netlist")
    parser.add_argument("--netlist-only", action="store_true",
                        help="rewrite the netlist from the parameter file and run nothing")
    args = parser.parse_args(argv)
    if args.netlist_only:
        NETLIST.write_text(write_netlists(read_params())["text"])
        print(f"wrote {NETLIST.relative_to(ROOT)}")
        return 0
    table = all_corners()
    names = args.corners or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    if shutil.which("ngspice") is None:
        raise BiasError("ngspice is not on the path")

    params = read_params()
    netlists = write_netlists(params)
    held, results = run_all(names, table, params, netlists)
    for process, entry in held.items():
        print(f"code {process}: {entry['code']}{' at end of range' if entry['at_end'] else ''}, "
              f"M3 {entry['im3_ma']:.4f} mA")
    print_table(results)
    print()
    missed = 0
    for label, name, value, limit, met in judge(results):
        figure = "never" if value is None else f"{value:.4g}"
        print(f"{'met   ' if met else 'MISSED'} {label} at {name}: {figure} against {limit:g}")
        missed += not met
    if not args.no_write:
        if names != list(table):
            raise BiasError("the results file holds every corner, so run them all to write it")
        NETLIST.write_text(netlists["text"])
        write_results(results, held, params)
        print(f"\nwrote {NETLIST.relative_to(ROOT)} and {RESULTS.relative_to(ROOT)}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BiasError as error:
        sys.exit(f"bias.py: {error}")
