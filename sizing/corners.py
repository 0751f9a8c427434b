# ------------------------------------------------------------------------
# corners.py : corner table and ngspice model headers for the studies
# ------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Corners that the studies use besides the specification's. The 85 C ones
# serve the stretch rows, ss_cold the enable time at -20 C, and the two
# trim corners the code search at 27 C and 1.20 V of each process.
EXTRA = {
    "ss_trim": {"process": "ss", "vdd": 1.20, "temp": 27,  "res": "high", "cap": "high"},
    "ff_trim": {"process": "ff", "vdd": 1.20, "temp": 27,  "res": "low",  "cap": "low"},
    "ss_85":   {"process": "ss", "vdd": 1.14, "temp": 85,  "res": "high", "cap": "high"},
    "ff_85":   {"process": "ff", "vdd": 1.26, "temp": 85,  "res": "low",  "cap": "low"},
    "tt_85":   {"process": "tt", "vdd": 1.20, "temp": 85,  "res": "nom",  "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -20, "res": "high", "cap": "high"},
}

RESCAP = {"nom": "typical", "low": "low", "high": "high"}


class CornerError(Exception):
    pass


def spec_corners(path=LIMITS):
    """Corners of the specification, in file order, as name -> dict."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read corners from {path}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        corners[entry["name"]] = {
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "nom"),
            "cap": entry.get("cap", "nom"),
        }
    if not corners:
        raise CornerError(f"no [[corner]] in {path}")
    return corners


def all_corners(path=LIMITS):
    corners = spec_corners(path)
    corners.update(EXTRA)
    return corners


def header(corner, temp=None, vdd=None):
    """Model lines for one corner, composed as the sign-off tool composes them."""
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if res not in RESCAP or cap not in RESCAP:
        raise CornerError(f"unknown resistor or capacitor corner {res}/{cap}")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"
