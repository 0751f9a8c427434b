# ------------------------------------------------------------------------
# ekv.py : inversion-coefficient model of the lvt devices
# ------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np

PARAMS = Path(__file__).resolve().parent / "ekv_params.toml"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# Keys of a corner table. CELL arrays run over (wf, l), BIAS arrays over
# (wf, l, vds), and the POLYS ones add an axis of polynomial coefficients.
CELL_VALUES   = ("n", "n_weak", "ispec", "iccrit", "vt0")
CELL_POLYS    = ("vdsat", "noise")
BIAS_VALUES   = ("ic_high",)
BIAS_POLYS    = ("gm", "vgs", "gds", "cgg", "cgd")


class FitError(Exception):
    """A parameter file that is missing, empty or garbled."""


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def gm_id_formula(ic, n, ut, iccrit):
    """gm/Id of the EKV charge form with a velocity-saturation term."""
    return 1.0 / (n * ut * (0.5 + np.sqrt(0.25 + ic * (1.0 + ic / iccrit))))


def pinch(ic, iccrit):
    """(Vgs - Vt0) / (n UT) that belongs to gm_id_formula.

    It is the integral of Id/(gm n UT) over ln(IC), in closed form. Without
    velocity saturation it is 2q + ln q of the charge form (q the normalised
    inversion charge), and it tends to ln(IC) in weak inversion."""
    c = 1.0 / iccrit
    root = np.sqrt(0.25 + ic + c * ic * ic)
    saturation = (np.log1p(2 * math.sqrt(c) * root + 2 * c * ic)
                  - math.log1p(math.sqrt(c))) / (2 * math.sqrt(c))
    return np.log(ic) + root - 0.5 * np.log(root + ic + 0.5) + saturation - 0.5


def horner(coefficients, x):
    """A polynomial, highest power first, at x."""
    value = 0.0
    for c in coefficients:
        value = value * x + c
    return value


def scaled(ic, ic_min, ic_max):
    """ln(IC) mapped onto -1 to 1 over the fitted range, the polynomial variable."""
    centre = 0.5 * math.log(ic_min * ic_max)
    return (np.log(ic) - centre) / (0.5 * math.log(ic_max / ic_min))


def bracket(grid, value, name, log=True):
    """Index and weight of the grid interval holding value."""
    if not grid[0] <= value <= grid[-1]:
        raise ValueError(f"{name} = {value:g} lies outside the fitted range "
                         f"{grid[0]:g} to {grid[-1]:g}")
    index = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
    low, high = grid[index], grid[index + 1]
    if log:
        weight = math.log(value / low) / math.log(high / low)
    else:
        weight = (value - low) / (high - low)
    return index, weight


class Model:
    def __init__(self, table, source):
        self.source = source
        self.devices = {}
        self._cells = {}
        try:
            for device, entry in table.items():
                if device == "meta":
                    continue
                self.devices[device] = self._device(entry)
            self.ic_min = float(table["meta"]["ic_min"])
            self.ic_max = float(table["meta"]["ic_max"])
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"{source} is garbled ({error})") from None
        if not self.devices:
            raise FitError(f"{source} holds no device")

    @staticmethod
    def _device(entry):
        widths  = np.array(entry["widths"], dtype=float)
        lengths = np.array(entry["lengths"], dtype=float)
        vds     = np.array(entry["vds"], dtype=float)
        grid    = (len(widths), len(lengths))
        corners = {}
        for name, values in entry.items():
            if not isinstance(values, dict):
                continue
            corner = {"temp": float(values["temp"])}
            for key in CELL_VALUES + CELL_POLYS + BIAS_VALUES + BIAS_POLYS:
                array = np.array(values[key], dtype=float)
                lead = grid if key in CELL_VALUES + CELL_POLYS else grid + (len(vds),)
                if array.shape[:len(lead)] != lead or not np.all(np.isfinite(array)):
                    raise ValueError(f"{name}.{key} has shape {array.shape}")
                corner[key] = array
            corners[name] = corner
        if not corners or np.any(np.diff(widths) <= 0) or np.any(np.diff(lengths) <= 0):
            raise ValueError("no corner or unsorted grid")
        return {"widths": widths, "lengths": lengths, "vds": vds, "corners": corners}

    # --------------------------------------------------------------------
    # Interpolation
    # --------------------------------------------------------------------

    def _corner(self, device, corner):
        if device not in self.devices:
            raise ValueError(f"device {device!r} is not in {self.source.name}")
        entry = self.devices[device]
        if corner not in entry["corners"]:
            raise ValueError(f"corner {corner!r} is not in {self.source.name}")
        return entry, entry["corners"][corner]

    def _cell(self, device, corner, wf, l):
        """Parameters at one finger width and length, bilinear in log W, log L.

        The optimiser asks for the same few geometries thousands of times, so
        each is kept once made."""
        key = (device, corner, wf, l)
        if key not in self._cells:
            if len(self._cells) > 20000:
                self._cells.clear()
            self._cells[key] = self._make_cell(device, corner, wf, l)
        return self._cells[key]

    def _make_cell(self, device, corner, wf, l):
        entry, table = self._corner(device, corner)
        i, a = bracket(entry["widths"], wf, "wf")
        j, b = bracket(entry["lengths"], l, "l")
        weights = ((i, j, (1 - a) * (1 - b)), (i + 1, j, a * (1 - b)),
                   (i, j + 1, (1 - a) * b), (i + 1, j + 1, a * b))
        cell = {"temp": table["temp"], "vds": entry["vds"]}
        for key, array in table.items():
            if key == "temp":
                continue
            if key in ("ispec", "iccrit"):
                cell[key] = math.exp(sum(w * math.log(array[p, q]) for p, q, w in weights))
            else:
                cell[key] = sum(w * array[p, q] for p, q, w in weights)
            if key in CELL_POLYS + BIAS_POLYS:
                cell[key] = cell[key].tolist()
        return cell

    # --------------------------------------------------------------------
    # Interface
    # --------------------------------------------------------------------

    def vds_range(self, device):
        """Least and greatest |Vds| of the sweeps, V."""
        if device not in self.devices:
            raise ValueError(f"device {device!r} is not in {self.source.name}")
        vds = self.devices[device]["vds"]
        return float(vds[0]), float(vds[-1])

    def gm_id(self, device, corner, wf, l, ic):
        """gm/Id (1/V) of the EKV formula at one inversion coefficient."""
        if not ic > 0:
            raise ValueError(f"ic = {ic} must be positive")
        cell = self._cell(device, corner, wf, l)
        ut = thermal_voltage(cell["temp"])
        return float(gm_id_formula(ic, cell["n"], ut, cell["iccrit"]))

    def op(self, device, corner, wf, l, nf, ids, vds):
        """Operating point of nf fingers at drain current ids and |Vds| vds.

        cgs is cgg - cgd, the gate's capacitance to source and bulk together.
        gamma refers the drain noise to gm (S_id = 4 k T gamma gm). n is the
        slope factor of the gm/Id formula over the fitted range, n_weak the
        one of deep weak inversion."""
        if not nf > 0:
            raise ValueError(f"nf = {nf} must be positive")
        if not ids > 0:
            raise ValueError(f"ids = {ids} must be positive")
        cell = self._cell(device, corner, wf, l)
        k, t = bracket(cell["vds"], vds, "vds", log=False)

        # Inversion coefficient and its fitted range at this |Vds|
        ispec = cell["ispec"] * nf
        ic = ids / ispec
        ic_high = (1 - t) * cell["ic_high"][k] + t * cell["ic_high"][k + 1]
        if not self.ic_min <= ic <= ic_high:
            raise ValueError(f"ids = {ids:g} A gives IC = {ic:.3g}, outside the fitted "
                             f"range {self.ic_min:.3g} to {ic_high:.3g} at vds = {vds:g} V")

        # Polynomials of the two nearest |Vds|, linear between them
        z = float(scaled(ic, self.ic_min, self.ic_max))

        def poly(key):
            rows = cell[key]
            return (1 - t) * horner(rows[k], z) + t * horner(rows[k + 1], z)

        ut = thermal_voltage(cell["temp"])
        n, iccrit = cell["n"], cell["iccrit"]
        width = wf * nf

        gm_id = float(gm_id_formula(ic, n, ut, iccrit)) * math.exp(poly("gm"))
        gm = gm_id * ids
        cgg = math.exp(poly("cgg")) * width * 1e-15
        cgd = math.exp(poly("cgd")) * width * 1e-15
        noise = math.exp(horner(cell["noise"], z))
        return {
            "ic":    ic,
            "n":     n,
            "n_weak": cell["n_weak"],
            "ispec": ispec,
            "vgs":   cell["vt0"] + n * ut * float(pinch(ic, iccrit)) + poly("vgs"),
            "vdsat": horner(cell["vdsat"], z),
            "gm":    gm,
            "gds":   ids * math.exp(-poly("gds")),
            "gm_id": gm_id,
            "cgg":   cgg,
            "cgs":   cgg - cgd,
            "cgd":   cgd,
            "gamma": noise / gm_id,
            "ut":    ut,
        }


def load(path=PARAMS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise FitError(f"{path} is empty")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path} is garbled ({error})") from None
    return Model(table, path)
