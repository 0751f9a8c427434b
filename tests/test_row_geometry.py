# ------------------------------------------------------------------------
# test_row_geometry.py : finger geometry and wiring table of the rows
# ------------------------------------------------------------------------

import math
import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
CASES = ROOT / "tests" / "cases"

# Magic's internal unit after a GDS read, um
UNIT = 0.005

# the (*ndiff,nsd) and (*pdiff,*psd) resist classes of the kit's tech file,
# as positions among the area and perimeter pairs of a node line
DIFFUSION_CLASS = {"n": 4, "p": 5}

GEOMETRY_CELLS = ["tc_nfet_large", "tc_mirror_min", "tc_pfet_header"]
WIRING_CELLS = ["tc_nfet_large", "tc_mirror_load"]


def tcl(script, tmp_path):
    """Runs a tclsh script with the library loaded; returns the finished process."""
    path = tmp_path / "script.tcl"
    path.write_text("source layout/rfcells.tcl\nsource layout/cells/testcells.tcl\n" + script)
    return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def spec(cell, tmp_path):
    run = tcl(f"set spec [dict get $testcells {cell}]\n"
              "puts [dict get $spec generator]\nputs [dict get $spec params]\n", tmp_path)
    assert run.returncode == 0, run.stderr
    generator, params = run.stdout.splitlines()
    return generator, params


def geometry(generator, params, tmp_path):
    """finger_geometry as a list of dicts, left to right."""
    run = tcl(f"foreach f [rfcells::finger_geometry {generator} {{{params}}}] {{ puts $f }}\n", tmp_path)
    assert run.returncode == 0, run.stderr
    fingers = []
    for line in run.stdout.splitlines():
        words = line.split()
        fingers.append(dict(zip(words[::2], words[1::2])))
    return fingers


def wiring(generator, params, tmp_path, table=None):
    """finger_wiring printed as lines of terminal, row fF and finger fF."""
    extra = f" {table}" if table else ""
    return tcl(f"dict for {{terminal value}} [rfcells::finger_wiring {generator} {{{params}}}{extra}] {{\n"
               "    puts \"$terminal [dict get $value row] [dict get $value finger]\"\n}\n", tmp_path)


def wiring_values(run):
    return {terminal: (float(row), float(finger))
            for terminal, row, finger in (line.split() for line in run.stdout.splitlines())}


@pytest.fixture(scope="module")
def layout():
    """The test cells' GDS, drawn by make layout."""
    run = subprocess.run(["make", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def magic_ext(layout, tmp_path_factory):
    """Each geometry cell extracted by Magic as signoff does, as .ext text."""
    out = tmp_path_factory.mktemp("ext")
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tests/row_extract.tcl"],
        cwd=ROOT, env={**os.environ, "ROW_OUT": str(out), "ROW_CELLS": " ".join(GEOMETRY_CELLS)},
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return {cell: (out / f"{cell}_flat.ext").read_text() for cell in GEOMETRY_CELLS}


def ext_devices(text):
    """Magic's devices, left to right: gate, w in um, and terminals as (net, um2, um)."""
    devices = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        words = re.findall(r'"[^"]*"|\S+', line)
        x = int(words[3])
        width = int(re.search(r"\bw=(\d+)", line)[1]) * UNIT
        quoted = [i for i, word in enumerate(words) if word.startswith('"')]
        gate = words[quoted[1]].strip('"')
        terminals = []
        first = quoted[1] + 3
        for net, _, attrs in zip(words[first::3], words[first + 1::3], words[first + 2::3]):
            if attrs == "0":
                continue
            area, perimeter = (int(v) for v in attrs.split(","))
            terminals.append((net.strip('"'), area * UNIT * UNIT, perimeter * UNIT))
        devices.append((x, gate, width, terminals))
    return [device[1:] for device in sorted(devices)]


def ext_diffusion(text, kind):
    """Each node's diffusion area and perimeter, um2 and um."""
    totals = {}
    for line in text.splitlines():
        if line.startswith("node "):
            words = re.findall(r'"[^"]*"|\S+', line)
            pairs = words[7:]
            position = DIFFUSION_CLASS[kind]
            totals[words[1].strip('"')] = (int(pairs[2 * position]) * UNIT * UNIT,
                                          int(pairs[2 * position + 1]) * UNIT)
    return totals


# Magic's values and the procedure's are both exact on the 0.005 um grid, so
# the geometry is held to 0.1 %, well inside the 1 % that LVS allows sizes.
GEOMETRY_TOLERANCE = 0.001


def close(a, b, tolerance=GEOMETRY_TOLERANCE):
    return math.isclose(float(a), float(b), rel_tol=tolerance, abs_tol=1e-9)


# ---------------------------------------------------------------- geometry
@pytest.mark.parametrize("cell", GEOMETRY_CELLS)
def test_active_fingers_match_magic(cell, magic_ext, tmp_path):
    generator, params = spec(cell, tmp_path)
    fingers = geometry(generator, params, tmp_path)
    devices = ext_devices(magic_ext[cell])
    assert len(devices) == len(fingers)
    width = float(re.search(r"\bw (\S+)", params)[1])
    for position, (finger, (gate, drawn_width, terminals)) in enumerate(zip(fingers, devices)):
        assert close(drawn_width, width), f"{cell} finger {position}: w {drawn_width}"
        if finger["dummy"] == "1":
            continue
        assert gate == finger["gate"], f"{cell} finger {position}"
        wanted = sorted([(finger["drain"], float(finger["ad"]), float(finger["pd"])),
                         (finger["source"], float(finger["as"]), float(finger["ps"]))])
        found = sorted(terminals)
        assert [net for net, _, _ in found] == [net for net, _, _ in wanted], f"{cell} finger {position}"
        for (net, area, perimeter), (_, ext_area, ext_perimeter) in zip(wanted, found):
            assert close(area, ext_area), f"{cell} finger {position} {net}: {area} against {ext_area} um2"
            assert close(perimeter, ext_perimeter), f"{cell} finger {position} {net}: {perimeter} against {ext_perimeter} um"


@pytest.mark.parametrize("cell", GEOMETRY_CELLS)
def test_net_totals_with_dummies_match_magic(cell, magic_ext, tmp_path):
    """Magic gives a shorted dummy one terminal, so dummies are checked through each net's whole diffusion."""
    generator, params = spec(cell, tmp_path)
    kind = "n" if generator.startswith("n") else "p"
    totals = defaultdict(lambda: [0.0, 0.0])
    for finger in geometry(generator, params, tmp_path):
        for net, area, perimeter in ((finger["drain"], "ad", "pd"), (finger["source"], "as", "ps")):
            totals[net][0] += float(finger[area])
            totals[net][1] += float(finger[perimeter])
    drawn = ext_diffusion(magic_ext[cell], kind)
    assert set(totals) <= set(drawn)
    for net, (area, perimeter) in totals.items():
        assert close(area, drawn[net][0]), f"{cell} {net}: {area} against {drawn[net][0]} um2"
        assert close(perimeter, drawn[net][1]), f"{cell} {net}: {perimeter} against {drawn[net][1]} um"


def test_one_finger_alone_has_two_end_regions(tmp_path):
    finger, = geometry("pfet", "device pfet_01v8_lvt w 6 l 0.75 nf 1 dummies 0 well VDDI", tmp_path)
    assert (finger["ad"], finger["as"], finger["pd"], finger["ps"]) == ("1.59", "1.59", "12.53", "12.53")


def test_width_above_finger_max_follows_the_row_plan(tmp_path):
    fingers = geometry("pfet", "device pfet_01v8_hvt w 100 l 0.15 nf 2 dummies 1 well VDD", tmp_path)
    assert [f["ad"] for f in fingers if f["dummy"] == "0"] == ["14", "14"]
    run = wiring("pfet", "device pfet_01v8_hvt w 100 l 0.15 nf 2 dummies 1 well VDD", tmp_path)
    assert run.returncode != 0
    assert "parameter w = 100 is above the maximum 27.09" in run.stderr


@pytest.mark.parametrize("call,message", [
    ("rfcells::finger_geometry nfet {device nokit_nfet w 1 l 0.15 nf 2 dummies 0}",
     "parameter device = 'nokit_nfet' is not a known n-channel device"),
    ("rfcells::finger_wiring pfet {device nokit_pfet w 1 l 0.35 nf 2 dummies 0 well VDD}",
     "parameter device = 'nokit_pfet' is not a known p-channel device"),
    ("rfcells::finger_geometry res_array {w 0.35 l 1 units 1 connect series dummies 0 body VSS}",
     "generator 'res_array' is not nfet, nfet_pair, pfet or pfet_mirror"),
    ("rfcells::finger_wiring nfet_triple {device nfet_01v8_lvt w 1 l 0.15 nf 2 dummies 0}",
     "generator 'nfet_triple' is not nfet, nfet_pair, pfet or pfet_mirror"),
])
def test_unknown_generator_or_device_is_refused(call, message, tmp_path):
    run = tcl(f"{call}\n", tmp_path)
    assert run.returncode != 0
    assert message in run.stderr


# ---------------------------------------------------------------- wiring table
@pytest.fixture(scope="module")
def signoff_extracted(layout, tmp_path_factory):
    """The wiring cells as signoff's pex extracts them."""
    out = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/rfcells.toml", *WIRING_CELLS, "--to", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return {cell: (out / f"{cell}.spice").read_text() for cell in WIRING_CELLS}


def wiring_per_net(text):
    totals = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            a, b, farads = words[1], words[2], float(words[3])
            if a != b:
                totals[a] += farads * 1e15
                totals[b] += farads * 1e15
    return totals


def test_table_was_not_filled_from_the_check_rows():
    """The table's header names its finger counts, which must differ from the cells'."""
    drawn = {}
    for line in (ROOT / "layout" / "row_wiring.tsv").read_text().splitlines():
        match = re.match(r"#\s+(\w+): (.+)", line)
        if match:
            drawn[match[1]] = re.findall(r"[\d/]+", match[2])
    assert "24" not in drawn["nfet"]
    assert "2/20" not in drawn["pfet_mirror"]
    assert drawn["nfet"] and drawn["pfet_mirror"]


@pytest.mark.parametrize("cell", WIRING_CELLS)
def test_table_matches_a_second_extraction(cell, signoff_extracted, tmp_path):
    """tc_nfet_large has 24 fingers and tc_mirror_load 2 and 40; the table was filled from other counts."""
    generator, params = spec(cell, tmp_path)
    run = wiring(generator, params, tmp_path)
    assert run.returncode == 0, run.stderr
    table = wiring_values(run)
    extracted = wiring_per_net(signoff_extracted[cell])
    assert len(table) >= 3
    for terminal, (value, _) in table.items():
        assert close(value, extracted[terminal], 0.03), \
            f"{cell} {terminal}: table {value} fF against extraction {extracted[terminal]:.4g} fF"


def test_table_names_its_generator():
    head = (ROOT / "layout" / "row_wiring.tsv").read_text().splitlines()[:2]
    assert "Generated by layout/wiring_table.tcl" in head[1]


@pytest.mark.parametrize("table,message", [
    ("missing.tsv", "cannot be read"),
    ("row_wiring_garbled.tsv", "holds 'abc' where a number belongs"),
    ("row_wiring_no_header.tsv", "has no header line"),
    ("row_wiring_incomplete.tsv", "lacks w 2 l 0.25 G"),
    ("row_wiring_short.tsv", "has 9 fields, not 10"),
])
def test_bad_table_is_refused(table, message, tmp_path):
    path = CASES / table if table != "missing.tsv" else tmp_path / table
    run = wiring("nfet", "device nfet_01v8_lvt w 2 l 0.15 nf 4 dummies 0", tmp_path, path)
    assert run.returncode != 0
    assert message in run.stderr


def test_case_table_interpolates_between_its_points(tmp_path):
    """The good rows of the case table give exact bilinear values."""
    run = wiring("nfet", "device nfet_01v8_lvt w 3 l 0.2 nf 4 dummies 0", tmp_path, CASES / "row_wiring_good.tsv")
    assert run.returncode == 0, run.stderr
    row, finger = wiring_values(run)["D"]
    # fixed 1.5 and finger 0.75 at the middle of the four points
    assert close(row, 1.5 + 0.75 * 4, 1e-6)
    assert close(finger, (1.5 + 0.75 * 4) / 4, 1e-3)


@pytest.mark.parametrize("params,message", [
    ("device nfet_01v8_lvt w 2 l 0.305 nf 4 dummies 0", "l = 0.305 um lies outside the table's range 0.15 to 0.25 um"),
    ("device nfet_01v8_lvt w 4.005 l 0.15 nf 4 dummies 0", "w = 4.005 um lies outside the table's range 2 to 4 um"),
    ("device nfet_01v8_lvt w 2 l 0.15 nf 4 dummies 4", "has no rows for nfet nfet_01v8_lvt with 4 dummies"),
])
def test_point_outside_case_table_is_refused(params, message, tmp_path):
    run = wiring("nfet", params, tmp_path, CASES / "row_wiring_good.tsv")
    assert run.returncode != 0
    assert message in run.stderr


def test_point_just_outside_committed_table_is_refused(tmp_path):
    run = wiring("pfet_mirror", "device pfet_01v8_lvt w 4 l 1.005 nf 4 ratio 38 dummies 2 well VDDI", tmp_path)
    assert run.returncode != 0
    assert "l = 1.005 um lies outside the table's range 0.35 to 1 um" in run.stderr
