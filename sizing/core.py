# ------------------------------------------------------------------------
# core.py : small-signal and noise model of the LNA core
# ------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
CLOAD = 200e-15
BAND = np.linspace(0.4e9, 0.95e9, 12)
HEADER_DROP = 0.02
VDS_LOW = 0.1

# Rise of M2's Vgs per volt of source-to-bulk voltage, and gmb over gm.
# ngspice gives 0.09 to 0.12 for nfet_01v8_lvt at the cascode's current
# density over the four corners; the weak-inversion slope factor would
# overstate it about fourfold.
BODY = 0.11

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

@dataclass(frozen=True)
class Sizes:
    """Device sizes of the core, in um, ohm and F."""
    wf1: float
    nf1: int
    l1: float
    wf2: float
    nf2: int
    l2: float
    wf3: float
    nf3: int
    l3: float
    ratio: float
    rf: float
    cc: float
    vdrop: float
    cshunt: float = 0.0
    kcas: float = 0.0
    units: float = 5.0

    def halved_input(self):
        return replace(self, nf1=max(1, self.nf1 // 2))

    @property
    def nin(self):
        """Fingers of the load mirror's input, each one of M3's unit."""
        return self.nf3 / self.ratio


@dataclass
class Bias:
    """Operating point of the core at one corner and branch current."""
    ids: float
    vddi: float
    vout: float
    vx: float
    vcas: float
    m1: dict
    m2: dict
    m3: dict
    margins: dict


@dataclass
class Response:
    freqs: np.ndarray
    zin: np.ndarray
    s11_db: np.ndarray
    s21_db: np.ndarray
    nf_db: np.ndarray
    shares: dict


class BiasError(Exception):
    pass


# ---------------------------------------------------------------- operating point
def bias(model, corner, vdd, sizes, ids, vx, strict=True):
    """Node voltages and small-signal values at branch current ids.

    M1's drain sits at vx, the drop under the VCAS replica, because the
    replica is a finger of M2's unit at M2's current density with its
    source on that drop. RFOUT sits at Vgs of M1 because RF carries no DC
    current. A stack that leaves a device with less |Vds| than the fit
    holds is an error, unless strict is false: the search then reads the
    devices at the fit's edge and lets the negative headroom steer it back.
    """
    vddi = vdd - HEADER_DROP
    try:
        m1 = model.op(NFET, corner, sizes.wf1, sizes.l1, sizes.nf1, ids, max(vx, VDS_LOW))
        vout = m1["vgs"]
        if strict and (vx < VDS_LOW or vout - vx < VDS_LOW or vddi - vout < VDS_LOW):
            raise BiasError(f"stack out of the fitted range at {corner}: "
                            f"vx {vx:.3f}, vout {vout:.3f}")
        m2 = model.op(NFET, corner, sizes.wf2, sizes.l2, sizes.nf2, ids,
                      max(vout - vx, VDS_LOW))
        m3 = model.op(PFET, corner, sizes.wf3, sizes.l3, sizes.nf3, ids,
                      max(vddi - vout, VDS_LOW))
    except ValueError as error:
        raise BiasError(f"{corner}: {error}") from None
    margins = {
        "m1": vx - m1["vdsat"] - 0.05,
        "m2": vout - vx - m2["vdsat"] - 0.05,
        "m3": vddi - vout - m3["vdsat"] - 0.05,
    }
    vcas = vx + m2["vgs"] + BODY * vx
    return Bias(ids, vddi, vout, vx, vcas, m1, m2, m3, margins)


def divider_drain(model, corner, vdd, sizes, ids):
    """M1's drain voltage under a VCAS that is kcas of VDDI, a divider.

    M2's Vgs rises with its source voltage through the body effect, so the
    cascode node is solved to 1e-10 V; a looser solve makes the search's
    cost noisy on the scale of its finite differences.
    """
    vddi = vdd - HEADER_DROP
    vx = 0.25
    try:
        for _ in range(200):
            m1 = model.op(NFET, corner, sizes.wf1, sizes.l1, sizes.nf1, ids, max(vx, VDS_LOW))
            vout = m1["vgs"]
            m2 = model.op(NFET, corner, sizes.wf2, sizes.l2, sizes.nf2, ids,
                          max(vout - vx, VDS_LOW))
            vx_new = sizes.kcas * vddi - m2["vgs"] - BODY * vx
            if abs(vx_new - vx) < 1e-10:
                return vx_new
            vx = 0.5 * vx + 0.5 * vx_new
    except ValueError as error:
        raise BiasError(f"{corner}: {error}") from None
    raise BiasError(f"cascode node did not settle at {corner}")


def mirror_factor(model, corner, sizes, iref, vsd_out):
    """M3's current over ratio times the input current of a diode-connected input.

    Such an input sits at its own Vsg while M3 sees VDDI - RFOUT. The
    difference moves M3's current through its output conductance, taken
    midway between the two and within the fit. The block's own input sees
    M3's source-drain voltage and has a factor of one; this one serves the
    comparison with a diode input.
    """
    nf_ref = sizes.nf3 / sizes.ratio
    out_current = iref * sizes.ratio
    try:
        vsg = model.op(PFET, corner, sizes.wf3, sizes.l3, nf_ref, iref, 0.5)["vgs"]
        high = model.vds_range(PFET)[1]
        middle = min(max(0.5 * (vsg + vsd_out), VDS_LOW), high)
        out = model.op(PFET, corner, sizes.wf3, sizes.l3, sizes.nf3, out_current, middle)
    except ValueError as error:
        raise BiasError(f"{corner}: {error}") from None
    return 1.0 + out["gds"] / out_current * (vsd_out - vsg)


# ---------------------------------------------------------------- small signal
def _stamp(matrix, a, b, y):
    for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if i is not None and j is not None:
            matrix[..., i, j] += sign * y


def response(point, sizes, passives, temp, caps, freqs=BAND):
    """Zin, S11, S21 and noise figure over freqs.

    Nodes: 0 RFIN, 1 gate of M1, 2 cascode node, 3 RFOUT. The gates of M2
    and M3 are AC ground (the VCAS bypass and the bias filter). caps holds
    the layout's capacitance at each node (layout_caps.NodeCaps).
    """
    w = 2 * np.pi * np.asarray(freqs)[:, None, None]
    m1, m2, m3 = point.m1, point.m2, point.m3
    rf = sizes.rf * passives["r_factor"]
    cc = sizes.cc * passives["c_factor"]
    nodes = 4
    y = np.zeros((len(freqs), nodes, nodes), dtype=complex)
    jw = 1j * w
    # coupling capacitor and feedback resistor
    _stamp(y, 0, 1, jw[:, 0, 0] * cc)
    _stamp(y, 1, 3, 1.0 / rf)
    # M1: gate 1, drain 2, source ground
    _stamp(y, 1, None, jw[:, 0, 0] * (m1["cgg"] - m1["cgd"]))
    _stamp(y, 1, 2, jw[:, 0, 0] * m1["cgd"])
    y[:, 2, 1] += m1["gm"]
    _stamp(y, 2, None, m1["gds"])
    # M2: drain 3, source 2, gate ground; the body adds gmb
    gms2 = m2["gm"] * (1.0 + BODY)
    y[:, 3, 2] -= gms2
    y[:, 2, 2] += gms2
    _stamp(y, 3, 2, m2["gds"])
    _stamp(y, 2, None, jw[:, 0, 0] * (m2["cgg"] - m2["cgd"]))
    _stamp(y, 3, None, jw[:, 0, 0] * m2["cgd"])
    # M3 and the load
    _stamp(y, 3, None, m3["gds"] + jw[:, 0, 0] * (m3["cgd"] + CLOAD))
    # the layout: junctions, row wiring, routes and Cc's bottom plate, and
    # the MIM shunt at M1's gate
    _stamp(y, 0, None, jw[:, 0, 0] * caps.rfin)
    _stamp(y, 1, None, jw[:, 0, 0] * (caps.gate + sizes.cshunt * passives["c_factor"]))
    _stamp(y, 2, None, jw[:, 0, 0] * caps.x)
    _stamp(y, 3, None, jw[:, 0, 0] * caps.out)

    # input impedance without the source
    zin = np.linalg.inv(y)[:, 0, 0]
    s11 = (zin - RS) / (zin + RS)

    # with the source resistor
    ys = y.copy()
    ys[:, 0, 0] += 1.0 / RS
    z = np.linalg.inv(ys)
    h = z[:, 3, 0] / RS
    s21 = 2 * h

    kt = K_BOLTZMANN * (temp + 273.15)
    sources = {
        "m1": (2, None, 4 * kt * m1["gamma"] * m1["gm"]),
        "m2": (3, 2, 4 * kt * m2["gamma"] * m2["gm"]),
        "m3": (3, None, 4 * kt * m3["gamma"] * m3["gm"]),
        "rf": (1, 3, 4 * kt / rf),
    }
    source_noise = 4 * K_BOLTZMANN * T0 / RS * np.abs(z[:, 3, 0]) ** 2
    shares = {}
    for name, (a, b, density) in sources.items():
        transfer = z[:, 3, a] - (z[:, 3, b] if b is not None else 0)
        shares[name] = density * np.abs(transfer) ** 2 / source_noise
    factor = 1 + sum(shares.values())
    return Response(np.asarray(freqs), zin, 20 * np.log10(np.abs(s11)),
                    20 * np.log10(np.abs(s21)), 10 * np.log10(factor), shares)
