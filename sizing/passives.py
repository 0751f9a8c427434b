# ------------------------------------------------------------------------
# passives.py : corner factors of res_high_po and cap_mim_m3_1
# ------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import corners

ROOT = Path(__file__).resolve().parent.parent

# The feedback resistor's unit and a coupling-capacitor unit as the library
# draws them. Factors are taken against tt at 27 C.
RES_MODEL = "sky130_fd_pr__res_high_po_1p41"
RES_WIDTH = 1.41
RES_UNIT = f"{RES_MODEL} l=3.3"
RES_LONG = f"{RES_MODEL} l=6.6"
CAP_SIDE = 29.0
CAP_UNIT = f"sky130_fd_pr__cap_mim_m3_1 w={CAP_SIDE:g} l={CAP_SIDE:g}"


class PassiveError(Exception):
    pass


def deck(corner):
    return f"""passive corner factors
{corners.header(corner)}
xr a 0 0 {RES_UNIT}
va a 0 dc 0.1
xr2 b 0 0 {RES_LONG}
vb b 0 dc 0.1
xc t 0 {CAP_UNIT}
vc t 0 dc 0 ac 1
.control
set num_threads=1
op
let r_unit = 0.1 / (-i(va))
let r_long = 0.1 / (-i(vb))
print r_unit r_long
ac lin 1 1e8 1e8
let c_unit = mag(i(vc)) / (2 * pi * 1e8)
print c_unit
.endc
.end
"""


def parse(text):
    values = dict(re.findall(r"^(r_unit|r_long|c_unit) = (\S+)", text, re.M))
    try:
        return float(values["r_unit"]), float(values["r_long"]), float(values["c_unit"])
    except (KeyError, ValueError):
        raise PassiveError("ngspice printed no r_unit, r_long or c_unit") from None


def measure(names=None, folder=None):
    """Unit resistance and capacitance at each corner, and factors against tt."""
    folder = Path(folder or ROOT / "build" / "sizing" / "passives")
    folder.mkdir(parents=True, exist_ok=True)
    table = corners.all_corners()
    names = names or list(table)
    units = {}
    for name in ["tt"] + [n for n in names if n != "tt"]:
        path = folder / f"{name}.sp"
        path.write_text(deck(table[name]))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             cwd=folder)
        if run.returncode != 0:
            raise PassiveError(f"ngspice failed at {name}: {run.stderr[-400:]}")
        units[name] = parse(run.stdout)
    r0, r0_long, c0 = units["tt"]
    per_um = (r0_long - r0) / 3.3
    table = {name: {"r_unit": r, "c_unit": c, "r_factor": r / r0, "c_factor": c / c0}
             for name, (r, _, c) in units.items() if name in names}
    table["tt"].update({"r_head": r0 - 3.3 * per_um, "r_per_um": per_um})
    return table


def resistor_length(ohms, fit):
    """Length of one 1.41 um res_high_po unit of this value at tt."""
    return (ohms - fit["r_head"]) / fit["r_per_um"]


if __name__ == "__main__":
    for name, row in measure(sys.argv[1:] or None).items():
        print(f"{name:8s} r {row['r_factor']:.4f}  c {row['c_factor']:.4f}")
