# ------------------------------------------------------------------------
# opcheck.py : schematic operating point against the sizing model
# ------------------------------------------------------------------------
# Each corner's deck holds the block's schematic netlist on, with the code
# searched by its own trim include at 27 C and 1.20 V and held, and prints
# VCAS, M1's drain, RFOUT, VDDI and each core device's Vdsat from one finger.
# The headroom past |Vdsat| plus 50 mV is then set beside the estimate.

import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402
import records  # noqa: E402
import spice_io  # noqa: E402

ROOT      = corners.ROOT
BUILD     = ROOT / "build" / "opcheck"
NETLIST   = ROOT / "netlist" / "lna.spice"
TRIM      = ROOT / "netlist" / "lna_trim.inc"
ESTIMATE  = ROOT / "sizing" / "estimate.toml"
RESULTS   = ROOT / "sizing" / "opcheck.toml"
CORNERS   = ("tt", "ss_hot", "ff_cold", "ff_hot", "ss_cold", "tt_85", "ss_85", "ff_85")
TOLERANCE = 0.010
MARGIN    = 0.05
PARALLEL  = 2

PROBES = {
    "m1": "@m.xdut.xcore.xm1_m0.msky130_fd_pr__nfet_01v8_lvt[vdsat]",
    "m2": "@m.xdut.xcore.xm2_m0.msky130_fd_pr__nfet_01v8_lvt[vdsat]",
    "m3": "@m.xdut.xcore.xm3_m0.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
}
NAMES = ["temp_c", "vcas", "vx", "vout", "vddi", "vdsat_m1", "vdsat_m2", "vdsat_m3"]


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- decks
def block_ports(text):
    """Port list of the top subcircuit lna."""
    match = re.search(r"^\.subckt\s+lna\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CheckError("the netlist has no subcircuit lna")
    return match.group(1).split()


def deck(corner, ports):
    nodes = {"VDD": "VDD", "VSS": "0", "RFIN": "RFIN", "RFOUT": "RFOUT", "PWR_N": "0",
             "PRE": "0", "BOOST": "0"}
    pins = [nodes.get(port, port) for port in ports]
    lines = ["block operating point", corners.header(corner).rstrip(),
             f".include {NETLIST}", f"xdut {' '.join(pins)} lna",
             "vsup VDD 0 dc {vdd}", "rs RFIN 0 50", "cl RFOUT 0 200f",
             f".include {TRIM}",
             ".control", "op",
             "let temp_c = v(lna_temp)",
             "let vcas = v(xdut.vcas)",
             "let vx = v(xdut.xcore.x)",
             "let vout = v(rfout)",
             "let vddi = v(xdut.vddi)"]
    lines += [f"let vdsat_{device} = abs({probe})" for device, probe in PROBES.items()]
    lines += ["print " + " ".join(NAMES), ".endc", ".end", ""]
    return "\n".join(lines)


def run(name, corner, ports, folder=BUILD):
    values = spice_io.simulate(Path(folder) / name, "op", deck(corner, ports), NAMES, CheckError)
    spice_io.check_temp(values["temp_c"], corner["temp"], name, CheckError)
    return values


# ---------------------------------------------------------------- comparison
def headroom(values):
    """Each device's |Vds| past |Vdsat| plus 50 mV, V."""
    return {"m1": values["vx"] - values["vdsat_m1"] - MARGIN,
            "m2": values["vout"] - values["vx"] - values["vdsat_m2"] - MARGIN,
            "m3": values["vddi"] - values["vout"] - values["vdsat_m3"] - MARGIN}


def compare(schematic, estimate, tolerance=TOLERANCE):
    """Rows of schematic against model at one corner, and the misses past tolerance.

    schematic holds the printed values; estimate the model's bias (vcas, vx,
    vout, vddi in V) and headroom in mV."""
    try:
        model = {"vcas": estimate["bias"]["vcas"], "vx": estimate["bias"]["vx"],
                 "vout": estimate["bias"]["vout"],
                 **{f"margin_{d}": estimate["headroom_mv"][d] * 1e-3 for d in ("m1", "m2", "m3")}}
        margins = headroom(schematic)
        spice = {"vcas": schematic["vcas"], "vx": schematic["vx"], "vout": schematic["vout"],
                 **{f"margin_{d}": margins[d] for d in ("m1", "m2", "m3")}}
    except KeyError as error:
        raise CheckError(f"no {error.args[0]} to compare") from None
    rows, misses = {}, []
    for key, value in model.items():
        difference = spice[key] - value
        rows[key] = {"model": value, "schematic": spice[key], "difference": difference}
        if abs(difference) > tolerance:
            misses.append(key)
    return rows, misses


def main():
    try:
        estimate = tomllib.loads(ESTIMATE.read_text())
        ports = block_ports(NETLIST.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(str(error)) from None
    every = corners.all_corners()
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(run, name, every[name], ports) for name in CORNERS}
        values = {name: future.result() for name, future in futures.items()}
    table, misses = {}, {}
    for name in CORNERS:
        model = {"bias": estimate["bias"][name], "headroom_mv": estimate["headroom_mv"][name]}
        table[name], misses[name] = compare(values[name], model)
    RESULTS.write_text(records.dumps({"tolerance_v": TOLERANCE, "misses": misses,
                                      "corners": table}, [
        "opcheck.toml : schematic operating point against the sizing model",
        "Generated by sizing/opcheck.py from netlist/lna.spice and sizing/estimate.toml;"
        " do not edit.",
        "Voltages and headroom in V; difference is schematic - model.",
    ]))
    for name in CORNERS:
        print(name, " ".join(f"{key} {row['difference'] * 1e3:+.1f}"
                             for key, row in table[name].items()),
              "misses: " + (", ".join(misses[name]) or "none"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        sys.exit(f"opcheck.py: {error}")
