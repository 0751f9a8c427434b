# ------------------------------------------------------------------------
# guard_ring_cases.py : test layouts for the guard-ring rule
# ------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "nwell": (64, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

DBU          = 0.001
TAP_WIDTH    = 0.3
IMPLANT_OVER = 0.125
TAP_SPACING  = 0.27
GRID         = 0.005


def transistor(implant, right=0.5):
    """Diffusion, gate poly and implant of one device centred on the origin."""
    shapes = [("diff", (-0.5, -0.3, right, 0.3)),
              ("poly", (-0.075, -0.5, 0.075, 0.5))]
    if implant:
        shapes.append((implant, (-0.5 - IMPLANT_OVER, -0.3 - IMPLANT_OVER,
                                 right + IMPLANT_OVER, 0.3 + IMPLANT_OVER)))
    return shapes


DEVICES = {
    "nfet":         transistor("nsdm"),
    "pfet":         transistor("psdm") + [("nwell", (-0.8, -0.8, 0.8, 0.8))],
    "nfet_long":    transistor("nsdm", right=2.0),
    "nfet_on_ring": transistor("nsdm", right=1.35),
    "bare":         transistor(None),
}


def band(x, y, inner, outer):
    """Bottom, top, left and right boxes of a square frame around (x, y)."""
    return [(x - outer, y - outer, x + outer, y - inner),
            (x - outer, y + inner, x + outer, y + outer),
            (x - outer, y - inner, x - inner, y + inner),
            (x + inner, y - inner, x + outer, y + inner)]


def ring(implant, x=0.0, y=0.0, half=1.5, gap=0.0):
    """Tap ring with its implant frame; a gap opens the top side at x."""
    inner = half - TAP_WIDTH
    bottom, top, left, right = band(x, y, inner, half)
    taps = [bottom, left, right]
    if gap:
        taps += [(top[0], top[1], x - gap / 2, top[3]),
                 (x + gap / 2, top[1], top[2], top[3])]
    else:
        taps.append(top)
    frame = band(x, y, inner - IMPLANT_OVER, half + IMPLANT_OVER)
    return [("tap", box) for box in taps] + [(implant, box) for box in frame]


def well_band(x, y, inner, outer):
    """An n-well frame around (x, y)."""
    return [("nwell", box) for box in band(x, y, inner, outer)]


def draw(layout, cell, shapes):
    for name, box in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(*box))


def write(folder, name, devices=(), shapes=()):
    """Write folder/name.gds with top cell name and return its path."""
    # Devices go into placed subcells so that the rule has to flatten.
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    cells = {}
    for kind, x, y in devices:
        if kind not in cells:
            cells[kind] = layout.create_cell(kind)
            draw(layout, cells[kind], DEVICES[kind])
        top.insert(db.DCellInstArray(cells[kind].cell_index(), db.DTrans(db.DVector(x, y))))
    draw(layout, top, shapes)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# ---------------------------------------------------------------- nfet rings
def nfet_in_p_ring(folder):
    return write(folder, "nfet_in_p_ring", [("nfet", 0, 0)], ring("psdm"))


def nfet_in_p_ring_gap(folder):
    return write(folder, "nfet_in_p_ring_gap", [("nfet", 0, 0)],
                 ring("psdm", gap=TAP_SPACING + 0.01))


def nfet_in_p_ring_grid_gap(folder):
    return write(folder, "nfet_in_p_ring_grid_gap", [("nfet", 0, 0)],
                 ring("psdm", gap=GRID))


def nfet_in_n_ring(folder):
    return write(folder, "nfet_in_n_ring", [("nfet", 0, 0)], ring("nsdm"))


def nfet_in_n_ring_in_well(folder):
    return write(folder, "nfet_in_n_ring_in_well", [("nfet", 0, 0)],
                 ring("nsdm") + well_band(0, 0, 1.0, 1.8))


def nfet_in_p_ring_in_well(folder):
    return write(folder, "nfet_in_p_ring_in_well", [("nfet", 0, 0)],
                 ring("psdm") + well_band(0, 0, 1.0, 1.8))


def nfet_no_ring(folder):
    return write(folder, "nfet_no_ring", [("nfet", 0, 0)])


def nfet_across_ring(folder):
    return write(folder, "nfet_across_ring", [("nfet_long", 0, 0)], ring("psdm"))


def nfet_onto_ring(folder):
    return write(folder, "nfet_onto_ring", [("nfet_on_ring", 0, 0)], ring("psdm"))


def two_nfets_ringed_left(folder):
    return write(folder, "two_nfets_ringed_left", [("nfet", -3, 0), ("nfet", 3, 0)],
                 ring("psdm", x=-3))


def two_nfets_ringed_right(folder):
    return write(folder, "two_nfets_ringed_right", [("nfet", -3, 0), ("nfet", 3, 0)],
                 ring("psdm", x=3))


def bare_diffusion_in_p_ring(folder):
    return write(folder, "bare_diffusion_in_p_ring", [("bare", 0, 0)], ring("psdm"))


# ---------------------------------------------------------------- pfet rings
def pfet_in_n_ring(folder):
    return write(folder, "pfet_in_n_ring", [("pfet", 0, 0)],
                 ring("nsdm") + [("nwell", (-2.0, -2.0, 2.0, 2.0))])


def pfet_in_p_ring(folder):
    return write(folder, "pfet_in_p_ring", [("pfet", 0, 0)],
                 ring("psdm") + [("nwell", (-2.0, -2.0, 2.0, 2.0))])


def pfet_ring_other_well(folder):
    return write(folder, "pfet_ring_other_well", [("pfet", 0, 0)],
                 ring("nsdm", half=3.0) + well_band(0, 0, 2.4, 3.4))


def pfet_ring_outside_well(folder):
    return write(folder, "pfet_ring_outside_well", [("pfet", 0, 0)], ring("nsdm"))


# ---------------------------------------------------------------- unusable files
def empty_top(folder):
    return write(folder, "empty_top")


def no_cell(folder):
    path = Path(folder) / "no_cell.gds"
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return path


def two_tops(folder):
    path = Path(folder) / "two_tops.gds"
    layout = db.Layout()
    layout.dbu = DBU
    for name, x in (("first", 0), ("second", 5)):
        cell = layout.create_cell(name)
        draw(layout, cell, [(layer, (x + x0, y0, x + x1, y1))
                            for layer, (x0, y0, x1, y1) in DEVICES["nfet"]])
    layout.write(str(path))
    return path


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def truncated(folder):
    path  = write(folder, "truncated", [("nfet", 0, 0)], ring("psdm"))
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    return path


def missing(folder):
    return Path(folder) / "missing.gds"
