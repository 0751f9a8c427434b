# ------------------------------------------------------------------------
# write_params.py : types out design/lna_params.tcl from the study
# ------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import feed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESULT = ROOT / "sizing" / "result.toml"
SWITCH = ROOT / "sizing" / "switch_results.toml"
BIAS = ROOT / "sizing" / "reference" / "bias.spice"
BIAS_TOP = "lna_bias_path"
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
PARAMS = ROOT / "design" / "lna_params.tcl"
RES_MIN_LENGTH = 1.0
DUMMIES = 2
DROP_UNITS = 8
VCAS_FEEDS = 2
REPLICA_NARROWEST = 0.42


class ParamsError(Exception):
    pass


def feedback_resistor(ohms, resistor):
    """Parallel 1.41 um res_high_po units, each at least 1 um long."""
    for units in range(1, 9):
        length = (ohms * units - resistor["r_head"]) / resistor["r_per_um"]
        if length >= RES_MIN_LENGTH:
            return units, round(length, 2)
    raise ParamsError(f"no res_high_po array gives {ohms:g} ohm")


def drop_string(ohms, resistor, units=DROP_UNITS):
    """Equal 1.41 um res_high_po units in series, whose sum is ohms."""
    length = (ohms / units - resistor["r_head"]) / resistor["r_per_um"]
    if length < RES_MIN_LENGTH:
        raise ParamsError(f"{units} units cannot give {ohms:g} ohm at {RES_MIN_LENGTH} um "
                          f"or more each")
    return round(length, 2)


def replicas(result):
    """Fingers of the RFOUT and VCAS replicas at M1's and M2's current
    densities, and the drop, from one copy of the reference's output unit."""
    s, tt = result["sizes"], result["predicted"]["tt"]
    try:
        share = feed.ratio_at(feed.load(), "tt", tt["vddi"] - tt["vcas"])
    except feed.FeedError as error:
        raise ParamsError(str(error)) from None
    unit = tt["iout_ua"] * 1e-6 / s["units"]
    density = unit / (tt["ids_ma"] * 1e-3)
    widths = {"m1_w": round(s["nf1"] * s["wf1"] * density, 2),
              "m2_w": round(s["nf2"] * s["wf2"] * density, 2),
              "vcas_w": round(s["nf2"] * s["wf2"] * density * VCAS_FEEDS * share, 2)}
    for key, width in widths.items():
        if width < REPLICA_NARROWEST:
            raise ParamsError(f"replica {key} of {width:g} um is narrower than "
                              f"{REPLICA_NARROWEST} um")
    return widths, s["vdrop"] / (unit * VCAS_FEEDS * share)


def capacitor_array(cc_pf, unit_pf):
    count = round(cc_pf / unit_pf)
    if count < 1 or abs(count * unit_pf - cc_pf) > 0.01 * cc_pf:
        raise ParamsError(f"{cc_pf:g} pF is not a whole number of {unit_pf:g} pF units")
    columns = 4 if count % 4 == 0 else 2 if count % 2 == 0 else 1
    return count // columns, columns


def read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from None


def subcircuits(text):
    """Each .subckt of a SPICE text: its ports and its element lines."""
    circuits, current = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            circuits[current] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            circuits[current]["elements"].append(words)
    return circuits


def flatten(circuits, name, nets, prefix=""):
    """Kit devices of one subcircuit, inner nets and names prefixed by the path."""
    circuit = circuits[name]
    binding = dict(zip(circuit["ports"], nets))
    def net(node):
        return binding.get(node, node if node in ("0",) else f"{prefix}{node}")
    devices = []
    for words in circuit["elements"]:
        model_at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")
                         or w in circuits), None)
        if model_at is None or not words[0].lower().startswith("x"):
            raise ParamsError(f"{name}: {' '.join(words)} is not a kit device or subcircuit")
        model, nodes = words[model_at], [net(n) for n in words[1:model_at]]
        if model in circuits:
            devices += flatten(circuits, model, nodes, f"{prefix}{words[0][1:]}_")
            continue
        values = {}
        for pair in words[model_at + 1:]:
            key, _, value = pair.partition("=")
            values[key.lower()] = value
        if values.pop("nf", "1") != "1":
            raise ParamsError(f"{name}: {words[0]} has more than one finger in one instance")
        model = model[len("sky130_fd_pr__"):]
        if model == "res_high_po":
            # the library's resistors carry their width in the model's name
            width = float(values.pop("w"))
            if width not in RES_WIDTHS:
                raise ParamsError(f"{name}: {words[0]} is {width:g} um wide, not a library width")
            model = f"res_high_po_{width:.2f}".replace(".", "p")
        flat = [item for pair in values.items() for item in pair]
        devices.append((f"{prefix}{words[0][1:]}", nodes, model, flat))
    return devices


MIRRORED = re.compile(r"^m[ir]\d+$")


def bias_entry(load, path=BIAS):
    """The bias path, flattened from its subcircuits, one device a record.

    The mirror input (mi) and the pre-charge replica (mr) are one finger
    each of M3's width and length, which the sizing study sets, so they
    take those from the load and not from the bias study's copy.
    """
    try:
        circuits = subcircuits(Path(path).read_text())
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error.strerror}") from None
    if BIAS_TOP not in circuits:
        raise ParamsError(f"{path} has no subcircuit {BIAS_TOP}")
    devices = flatten(circuits, BIAS_TOP, circuits[BIAS_TOP]["ports"])
    for index, (name, nodes, model, values) in enumerate(devices):
        if MIRRORED.match(name):
            devices[index] = (name, nodes, model, ["w", f"{load['w']:g}", "l", f"{load['l']:g}"])
    records = [f"{{{name} {{{' '.join(nodes)}}} {model} {{{' '.join(values)}}}}}"
               for name, nodes, model, values in devices]
    return "\n        " + "\n        ".join(records) + "\n    "


def shunt_entry(sizes, resistor):
    """The MIM shunt at M1's gate in whole units of Cc's size, if any."""
    units = round(sizes.get("cshunt_pf", 0.0) / resistor["cap_unit_pf"])
    if units == 0:
        return []
    columns = 2 if units % 2 == 0 else 1
    side = resistor["cap_side"]
    return [("cshunt", f"w {side:g} l {side:g} rows {units // columns} columns {columns}")]


def switch_entries(switch):
    """The header in its own n-well on VDD, the driver's four devices and the discharge nfet."""
    entries = []
    for name in ("header", "inv1_n", "inv1_p", "inv2_n", "inv2_p", "discharge"):
        d = switch[name]
        well = " well VDD" if d["device"].startswith("pfet") else ""
        entries.append((name, f"device {d['device']} w {d['w']:g} l {d['l']:g} "
                              f"nf {d['fingers']} dummies {d['dummies']}{well}"))
    return entries


def params_text(result, switch):
    s = result["sizes"]
    resistor = result["resistor"]
    units, length = feedback_resistor(s["rf_ohm"], resistor)
    rows, columns = capacitor_array(s["cc_pf"], resistor["cap_unit_pf"])
    nf_ref = round(s["nf3"] / s["ratio"])
    if nf_ref * s["ratio"] != s["nf3"]:
        raise ParamsError(f"M3's {s['nf3']} fingers are not {s['ratio']} times a whole number")
    side = resistor["cap_side"]
    widths, drop_ohm = replicas(result)
    entries = [
        ("m1", f"device nfet_01v8_lvt w {s['wf1']:g} l {s['l1']:g} nf {s['nf1']} dummies {DUMMIES}"),
        ("m2", f"device nfet_01v8_lvt w {s['wf2']:g} l {s['l2']:g} nf {s['nf2']} dummies {DUMMIES}"),
        ("load", f"device pfet_01v8_lvt w {s['wf3']:g} l {s['l3']:g} nf {nf_ref} "
                 f"ratio {s['ratio']} dummies {DUMMIES}"),
        ("rf", f"w {resistor['width']:g} l {length:g} units {units} connect parallel "
               f"dummies 1 body VSS"),
        ("cc", f"w {side:g} l {side:g} rows {rows} columns {columns}"),
    ] + shunt_entry(s, resistor) + [
        ("replica", f"m1_w {widths['m1_w']:g} m1_l {s['l1']:g} "
                    f"m2_w {widths['m2_w']:g} m2_l {s['l2']:g} vcas_w {widths['vcas_w']:g}"),
        ("drop", f"w {resistor['width']:g} l {drop_string(drop_ohm, resistor):g} "
                 f"units {DROP_UNITS}"),
        ("trim", f"reference {result['candidate']} bits {result['bits']} "
                 f"target_ma {result['itarget_ma']:.4f} units {s['units']}"),
    ] + switch_entries(switch) + \
        [("bias_path", bias_entry({"w": s["wf3"], "l": s["l3"]}))]
    width = max(len(name) for name, _ in entries)
    lines = [
        "# " + "-" * 72,
        "# lna_params.tcl : device sizes of the wake-up LNA",
        "# " + "-" * 72,
        "# Generated by sizing/write_params.py from sizing/result.toml and",
        "# sizing/switch_results.toml; do not edit.",
        "",
        "set lna_params {",
    ]
    lines += [f"    {name:<{width}} {{{body}}}" for name, body in entries]
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv):
    out = Path(argv[0]) if argv else PARAMS
    text = params_text(read(RESULT), read(SWITCH))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
