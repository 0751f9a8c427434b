# ------------------------------------------------------------------------
# harness.py : the sized core in ngspice, against the study's model
# ------------------------------------------------------------------------
# The harness holds the core's kit devices at the chosen sizes, biased by
# an ideal current into the load mirror's input device and an ideal VCAS.
# The ideal sources belong to this harness only; the block has none.

import re
import subprocess
from pathlib import Path

import core
import corners
import layout_caps
import passives
import write_params

ROOT = Path(__file__).resolve().parent.parent
CHECK_FREQS = (0.4e9, 0.7e9, 0.95e9)


class HarnessError(Exception):
    pass


def device_lines(prefix, count, drain, gate, source, bulk, model, wf, l):
    """Fingers with the drain and source geometry of an inner finger of a row."""
    ad, pd = layout_caps.inner_finger(wf)
    return [f"x{prefix}_{i} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={wf:g} l={l:g}"
            f" ad={ad:.6g} as={ad:.6g} pd={pd:.6g} ps={pd:.6g}"
            for i in range(count)]


def layout_lines(sizes, caps, fit):
    """The layout's wiring, routes and bottom plate as capacitors, and the
    MIM shunt at M1's gate as kit units. The junctions are in the fingers'
    own geometry, so the kit's models give them."""
    shares = caps.shares
    lines = [
        f"cwire_in in 0 {shares['rfin_plate']:.6e}",
        f"cwire_g g 0 {shares['gate_wiring'] + shares['gate_route']:.6e}",
        f"cwire_x x 0 {shares['x_wiring']:.6e}",
        f"cwire_out out 0 {shares['out_wiring'] + shares['out_route']:.6e}",
    ]
    units = round(sizes.cshunt / fit["c_unit"])
    side = passives.CAP_SIDE
    lines += [f"xcs{i} g 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
              for i in range(units)]
    return lines


def passive_lines(sizes, fit):
    """RF as parallel 1.41 um res_high_po units, Cc as 29 um MIM units.

    The units are those that write_params lays out for the block, from the
    tt fit of head and body resistance, so the harness holds the resistor
    and capacitor that the model uses.
    """
    units, r_l = write_params.feedback_resistor(sizes.rf, fit)
    cap_units = max(1, round(sizes.cc / fit["c_unit"]))
    side = passives.CAP_SIDE
    lines = [f"xrf{i} out g 0 {passives.RES_MODEL} l={r_l:.3f}" for i in range(units)]
    lines += [f"xcc{i} g in sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"
              for i in range(cap_units)]
    return lines


def deck(sizes, corner_name, ids, mirror_factor, fit, caps, vcas):
    corner = corners.all_corners()[corner_name]
    iref = ids / (sizes.ratio * mirror_factor)
    nf_ref = max(1, round(sizes.nf3 / sizes.ratio))
    lines = ["sized core harness", corners.header(corner).rstrip()]
    lines += [
        f"vsup vddi 0 dc {{vdd - {core.HEADER_DROP}}}",
        "vs src 0 dc 0 ac 1",
        f"rs src in {core.RS}",
        f"vcas cas 0 dc {vcas:.5f}",
        f"iref pg 0 dc {iref:.6e}",
        "cpg pg vddi 1",
        f"cl out 0 {core.CLOAD}",
        "btemp temp_c 0 v=temper",
    ]
    lines += passive_lines(sizes, fit)
    lines += layout_lines(sizes, caps, fit)
    lines += device_lines("m1", sizes.nf1, "x", "g", "0", "0", core.NFET, sizes.wf1, sizes.l1)
    lines += device_lines("m2", sizes.nf2, "out", "cas", "x", "0", core.NFET, sizes.wf2, sizes.l2)
    lines += device_lines("m3", sizes.nf3, "out", "pg", "vddi", "vddi", core.PFET, sizes.wf3, sizes.l3)
    lines += device_lines("mr", nf_ref, "pg", "pg", "vddi", "vddi", core.PFET, sizes.wf3, sizes.l3)
    probes = []
    for name, model in (("m1", core.NFET), ("m2", core.NFET), ("m3", core.PFET)):
        for value in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"):
            probes.append(f"@m.x{name}_0.msky130_fd_pr__{model}[{value}]")
    freqs = " ".join(f"{f:g}" for f in CHECK_FREQS)
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let temp_op = v(temp_c)",
        "print temp_op v(out) v(x)",
        "print " + " ".join(probes),
        f"ac lin 12 {core.BAND[0]:g} {core.BAND[-1]:g}",
        "let s21_db = db(2 * v(out))",
        "let s11_db = db(2 * v(in) - 1)",
        "print frequency s21_db",
        "print frequency s11_db",
        f"noise v(out) vs lin 12 {core.BAND[0]:g} {core.BAND[-1]:g}",
        "setplot noise1",
        f"let f = 1 + (inoise_spectrum^2 - 4*1.380649e-23*(op1.temp_op+273.15)*{core.RS})"
        f" / (4*1.380649e-23*{core.T0}*{core.RS})",
        "let nf_db = 10*log10(f)",
        "print frequency nf_db",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, sizes):
    scalars = {}
    for key, value in re.findall(r"^(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            scalars[key] = float(value)
        except ValueError:
            pass
    tables = {}
    for name, body in re.findall(r"Index\s+frequency\s+(\w+)\s*\n-+\n((?:\d+\s+\S+\s+\S+\s*\n)+)",
                                 text):
        tables[name] = [tuple(float(v) for v in line.split()[1:3])
                        for line in body.strip().splitlines()]
    for name in ("s21_db", "s11_db", "nf_db"):
        if not tables.get(name):
            raise HarnessError(f"no {name} table in the ngspice output")
    counts = {"m1": sizes.nf1, "m2": sizes.nf2, "m3": sizes.nf3}
    result = {"temp_c": scalars.get("temp_op"), "vout": scalars.get("v(out)"),
              "vx": scalars.get("v(x)")}
    for name, count in counts.items():
        model = core.PFET if name == "m3" else core.NFET
        values = {}
        for value in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"):
            key = f"@m.x{name}_0.msky130_fd_pr__{model}[{value}]"
            if key not in scalars:
                raise HarnessError(f"ngspice printed no {key}")
            values[value] = scalars[key]
        # the gate's whole capacitance, overlaps included, as the model fits it
        values["cgg"] += values.pop("cgso") + values.pop("cgdo") + values.pop("cgbo")
        for value, number in values.items():
            result[f"{name}_{value}"] = abs(number) * count
    if any(result[k] is None for k in ("temp_c", "vout", "vx")):
        raise HarnessError("ngspice printed no temperature or node voltage")
    for name in ("s21_db", "s11_db", "nf_db"):
        picked = {}
        for target in CHECK_FREQS:
            match = [v for f, v in tables[name] if abs(f - target) < 1e6]
            if not match:
                raise HarnessError(f"no {name} at {target:g} Hz")
            picked[target] = match[0]
        result[name] = picked
    return result


def run(sizes, corner_name, ids, mirror_factor, fit, caps, vcas, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"harness_{corner_name}.sp"
    path.write_text(deck(sizes, corner_name, ids, mirror_factor, fit, caps, vcas))
    out = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"harness_{corner_name}.log").write_text(out.stdout + out.stderr)
    if out.returncode != 0:
        raise HarnessError(f"ngspice failed at {corner_name}")
    return parse(out.stdout, sizes)
