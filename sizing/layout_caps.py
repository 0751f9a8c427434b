# ------------------------------------------------------------------------
# layout_caps.py : capacitance that the layout adds to the core's nodes
# ------------------------------------------------------------------------
# The rows' drain and source geometry comes from the library's region
# widths, their wiring from the library's extracted table, the coupling
# capacitor's bottom plate from the mim_cap generator's metal 3 plate and
# Magic's metal 3 coefficients, and the routes between parts from fixed
# allowances until the extracted block gives its own.

import functools
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import core
import junction
import passives
import write_params

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "layout" / "rfcells.tcl"
TABLE = ROOT / "layout" / "row_wiring.tsv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"

# routes between the rows, RF and the pins, F
ROUTE_GATE = 30e-15
ROUTE_OUT = 40e-15

DUMMIES = 2
COLUMNS = ("generator", "device", "dummies", "variant", "w", "l", "terminal",
           "fixed_ff", "finger_ff", "output_ff")
FEMTO = 1e-15
ATTO = 1e-18


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- library
def library(script):
    """Output of a Tcl script run in tclsh after the library is sourced."""
    text = f"source {{{LIBRARY}}}\n{script}\n"
    run = subprocess.run(["tclsh", "/dev/stdin"], input=text, capture_output=True, text=True)
    if run.returncode != 0:
        raise LayoutError(f"the library refused: {run.stderr.strip()[-300:]}")
    return run.stdout.strip()


@functools.cache
def region_widths():
    """Width of a region between two fingers and of an end region, um."""
    words = library("puts [rfcells::region_widths]\nputs [rules::get grid]").split()
    try:
        sd, outer, grid = (float(word) for word in words)
    except ValueError:
        raise LayoutError(f"region widths read {' '.join(words)!r}") from None
    return sd * grid, outer * grid


def inner_finger(w):
    """ad (um2) and pd (um) of one side of a finger between two others.

    Magic gives each of the two fingers half of the region's area and half
    of its whole perimeter, the edges along the gates included.
    """
    sd, _ = region_widths()
    return sd * w / 2, sd + w


@functools.cache
def mim_plate(w, l, rows, columns):
    """Area (um2) and perimeter (um) of the mim_cap array's metal 3 plate."""
    words = library(f"puts [rfcells::mim_plate {{w {w:g} l {l:g} rows {rows} "
                    f"columns {columns}}}]").split()
    try:
        x0, y0, x1, y1 = (float(word) for word in words)
    except ValueError:
        raise LayoutError(f"mim_plate read {' '.join(words)!r}") from None
    return (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))


# ---------------------------------------------------------------- metal 3 to substrate
@functools.cache
def metal3_coefficients(tech=TECH):
    """Area (aF/um2) and edge (aF/um) capacitance of metal 3 to the substrate.

    Read from the first ngspice extraction style of Magic's technology
    file, the one Magic's extract uses by default.
    """
    try:
        text = Path(tech).read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"cannot read {tech}: {error.strerror}") from None
    start = re.search(r"^\s*style\s+ngspice\b", text, re.M)
    if not start:
        raise LayoutError(f"{tech} has no ngspice extraction style")
    body = text[start.end():]
    values = {}
    for kind in ("defaultareacap", "defaultperimeter"):
        found = re.search(rf"^\s*{kind}\s+allm3\s+metal3\s+([0-9.]+)\s*$", body, re.M)
        if not found:
            raise LayoutError(f"{tech} gives no {kind} for metal 3")
        values[kind] = float(found.group(1))
    return values["defaultareacap"], values["defaultperimeter"]


def bottom_plate(w, l, rows, columns):
    """Capacitance of the coupling capacitor's bottom plate to the substrate, F."""
    area, perimeter = mim_plate(w, l, rows, columns)
    per_area, per_edge = metal3_coefficients()
    return (area * per_area + perimeter * per_edge) * ATTO


# ---------------------------------------------------------------- wiring table
class Wiring:
    """The library's wiring table: capacitance of a row's terminal to the rest."""

    def __init__(self, path=None):
        self.path = Path(path or TABLE)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise LayoutError(f"cannot read {self.path}: {error.strerror}") from None
        self.grids = {}
        header = None
        for number, line in enumerate(text.splitlines(), 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split("\t")
            if header is None:
                header = fields
                if tuple(header) != COLUMNS:
                    raise LayoutError(f"{self.path}: header {line!r} is not the table's")
                continue
            if len(fields) != len(COLUMNS):
                raise LayoutError(f"{self.path}:{number}: {len(fields)} fields")
            row = dict(zip(COLUMNS, fields))
            try:
                key = (row["generator"], row["device"], int(row["dummies"]), row["variant"])
                point = (float(row["w"]), float(row["l"]), row["terminal"])
                values = tuple(float(row[name]) for name in ("fixed_ff", "finger_ff", "output_ff"))
            except ValueError:
                raise LayoutError(f"{self.path}:{number}: {line!r} is not a table row") from None
            if not all(math.isfinite(v) for v in values):
                raise LayoutError(f"{self.path}:{number}: a value is not finite")
            self.grids.setdefault(key, {})[point] = values
        if not self.grids:
            raise LayoutError(f"{self.path} holds no rows")

    def row(self, generator, device, w, l, nf, terminal, dummies=DUMMIES):
        """Terminal capacitance of a row of nf fingers, F, interpolated
        bilinearly in w and l as the library interpolates it. A finger count
        between whole numbers, as the search moves, takes the even rows."""
        odd = abs(nf - round(nf)) < 1e-9 and round(nf) % 2
        variant = "odd" if odd else "even"
        key = (generator, device, dummies, variant)
        if key not in self.grids:
            raise LayoutError(f"the wiring table has no rows for {' '.join(map(str, key))}")
        grid = self.grids[key]
        widths = sorted({p[0] for p in grid})
        lengths = sorted({p[1] for p in grid})
        (w0, w1, tw), (l0, l1, tl) = (self._bracket(name, value, points)
                                      for name, value, points in (("w", w, widths),
                                                                  ("l", l, lengths)))
        coefficients = []
        for index in (0, 1):
            corners = []
            for point in ((w0, l0), (w0, l1), (w1, l0), (w1, l1)):
                if (*point, terminal) not in grid:
                    raise LayoutError(f"the wiring table has no {terminal} at w {point[0]:g} "
                                      f"l {point[1]:g} for {' '.join(map(str, key))}")
                corners.append(grid[(*point, terminal)][index])
            c00, c01, c10, c11 = corners
            coefficients.append((1 - tw) * ((1 - tl) * c00 + tl * c01)
                                + tw * ((1 - tl) * c10 + tl * c11))
        fixed, finger = coefficients
        return (fixed + finger * nf) * FEMTO

    @staticmethod
    def _bracket(name, value, points):
        if not points[0] - 1e-9 <= value <= points[-1] + 1e-9:
            raise LayoutError(f"{name} = {value:g} um lies outside the wiring table's range "
                              f"{points[0]:g} to {points[-1]:g} um")
        upper = 1
        while upper < len(points) - 1 and points[upper] < value - 1e-9:
            upper += 1
        low, high = points[upper - 1], points[upper]
        return low, high, (value - low) / (high - low)


@functools.cache
def wiring():
    return Wiring()


# ---------------------------------------------------------------- node capacitances
@dataclass
class NodeCaps:
    """Capacitance to AC ground that the layout adds at each node of the core, F."""
    rfin: float
    gate: float
    x: float
    out: float
    shares: dict


@functools.cache
def junctions():
    return junction.load()


def node_caps(sizes, corner, point, cap_unit, table=None):
    """The layout's capacitance at RFIN, M1's gate, the cascode node and RFOUT.

    Every finger of M1, M2 and M3 lies between two others, because each
    row has dummies at both ends, so each side is half an inner region.
    """
    fits = junctions()
    table = table or wiring()

    def finger_junction(device, w, nf, v_reverse, terminal):
        ad, pd = inner_finger(w)
        return nf * fits.capacitance(device, corner, w, ad, pd, v_reverse, terminal)

    shares = {
        "x_junction": finger_junction(core.NFET, sizes.wf1, sizes.nf1, point.vx, "drain")
        + finger_junction(core.NFET, sizes.wf2, sizes.nf2, point.vx, "source"),
        "x_wiring": table.row("nfet", core.NFET, sizes.wf1, sizes.l1, sizes.nf1, "D")
        + table.row("nfet", core.NFET, sizes.wf2, sizes.l2, sizes.nf2, "S"),
        "out_junction": finger_junction(core.NFET, sizes.wf2, sizes.nf2, point.vout, "drain")
        + finger_junction(core.PFET, sizes.wf3, sizes.nf3, point.vddi - point.vout, "drain"),
        "out_wiring": table.row("nfet", core.NFET, sizes.wf2, sizes.l2, sizes.nf2, "D")
        + table.row("pfet", core.PFET, sizes.wf3, sizes.l3, sizes.nf3, "D"),
        "out_route": ROUTE_OUT,
        "gate_wiring": table.row("nfet", core.NFET, sizes.wf1, sizes.l1, sizes.nf1, "G"),
        "gate_route": ROUTE_GATE,
        "rfin_plate": plate(sizes.cc, cap_unit),
    }
    return NodeCaps(
        rfin=shares["rfin_plate"],
        gate=shares["gate_wiring"] + shares["gate_route"],
        x=shares["x_junction"] + shares["x_wiring"],
        out=shares["out_junction"] + shares["out_wiring"] + shares["out_route"],
        shares=shares)


def plate(cc, cap_unit, side=None):
    """Bottom plate of a coupling capacitor of cc, F.

    On the grid of whole units the array is the one write_params lays out.
    Between whole units, as the search moves, it is interpolated between
    arrays of four columns.
    """
    side = side or passives.CAP_SIDE
    count = cc / cap_unit
    if abs(count - round(count)) < 1e-6:
        rows, columns = write_params.capacitor_array(round(count) * cap_unit * 1e12,
                                                     cap_unit * 1e12)
        return bottom_plate(side, side, rows, columns)
    rows = count / 4
    low = max(1, math.floor(rows))
    c_low = bottom_plate(side, side, low, 4)
    c_high = bottom_plate(side, side, low + 1, 4)
    return c_low + (rows - low) * (c_high - c_low)
