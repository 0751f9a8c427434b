# ------------------------------------------------------------------------
# guard_ring.py : closed guard-ring rule for SKY130 layouts
# ------------------------------------------------------------------------

import sys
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

# Every GDS stream opens with a HEADER record, type 0x0002 after the length.
# Without this test KLayout would also read OASIS, CIF or DXF files.
GDS_HEADER = b"\x00\x02"

USAGE = "usage: python3 rules/guard_ring.py FILE.gds [FILE.gds ...]"


class CheckError(Exception):
    """A file the rule cannot check."""


def read_top(path):
    """The layout of one GDS file and its single top cell, flattened."""
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot be read ({error.strerror})")
    if len(head) < 4 or head[2:4] != GDS_HEADER:
        raise CheckError("is not a GDS stream")

    # Any reader error must end in exit 2, an uncaught one would exit 1.
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot be read ({str(error).strip()})")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"has {len(tops)} top cells, one is needed")

    # The layout in memory is a copy of the file, so it is flattened in place.
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    """The merged shapes of one layer of the flattened top cell."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


def centre(layout, polygon):
    """Bounding-box centre of a polygon as text in um."""
    box = polygon.bbox()
    x = (box.left + box.right) / 2 * layout.dbu
    y = (box.bottom + box.top) / 2 * layout.dbu
    return f"({x:.3f}, {y:.3f})"


def lies_inside(shape, other):
    """True when the one-polygon region lies wholly inside other."""
    return not shape.inside(other).is_empty()


def pfet_finding(shape, where, nwell, ntap):
    """The finding for one pfet diffusion, or None when it is ringed."""
    own_ring = ntap & nwell.covering(shape)
    if lies_inside(shape, own_ring.holes()):
        return None
    if lies_inside(shape, ntap.holes()):
        return (f"pfet diffusion at {where} um is not inside a closed n+ tap ring in its "
                f"own n-well (the n+ ring around it lies in another n-well)")
    return f"pfet diffusion at {where} um is not inside a closed n+ tap ring"


def check(layout, top):
    """Findings, nfet count and pfet count of one flattened top cell."""
    diff, tap, poly, nwell, nsdm, psdm = (
        region(layout, top, name)
        for name in ("diff", "tap", "poly", "nwell", "nsdm", "psdm"))

    # Transistor diffusions
    gate    = diff & poly
    devices = diff.interacting(gate)
    if devices.is_empty():
        raise CheckError(f"cell {top.name} has no transistor diffusion")

    # Taps and p+ ring holes
    ptap    = (tap & psdm) - nwell
    ntap    = (tap & nsdm) & nwell
    p_holes = ptap.holes()

    # Classify and test each diffusion
    findings = []
    nfets = pfets = 0
    for polygon in devices.each():
        shape = db.Region(polygon)
        where = centre(layout, polygon)
        if lies_inside(shape, nwell) and lies_inside(shape, psdm):
            pfets  += 1
            message = pfet_finding(shape, where, nwell, ntap)
        elif not shape.outside(nwell).is_empty() and lies_inside(shape, nsdm):
            nfets  += 1
            message = None
            if not lies_inside(shape, p_holes):
                message = f"nfet diffusion at {where} um is not inside a closed p+ tap ring"
        else:
            # A diffusion under a gate that fits neither definition would
            # otherwise go unchecked, so it is reported instead of skipped.
            message = (f"diffusion at {where} um touches a gate but is neither an nfet nor "
                       f"a pfet diffusion (n-well or implant cover is missing or partial)")
        if message:
            findings.append((polygon.bbox().center(), message))

    # Findings are sorted by place, so the order of shapes in the file does not matter.
    findings.sort(key=lambda item: (item[0].x, item[0].y))
    return [message for _, message in findings], nfets, pfets


def main(arguments):
    # Line buffering keeps findings and errors in order in a shared log.
    sys.stdout.reconfigure(line_buffering=True)

    if not arguments:
        print(USAGE, file=sys.stderr)
        return 2

    status = 0
    for name in arguments:
        try:
            layout, top = read_top(Path(name))
            findings, nfets, pfets = check(layout, top)
        except CheckError as error:
            print(f"guard_ring: {name}: {error}", file=sys.stderr)
            status = 2
            continue

        for message in findings:
            print(f"guard_ring: {top.name}: {message}")
        if findings:
            status = max(status, 1)
        else:
            print(f"guard_ring: {top.name}: {nfets} nfet and {pfets} pfet diffusions, "
                  f"all inside closed rings")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
