# ------------------------------------------------------------------------
# test_layout_caps.py : the sizing model's layout capacitance
# ------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import core          # noqa: E402
import layout_caps   # noqa: E402
import optimise      # noqa: E402

TABLE = ROOT / "layout" / "row_wiring.tsv"


def library_wiring(generator, params):
    """The library's own finger_wiring, terminal -> row fF."""
    text = layout_caps.library(
        f"foreach {{terminal value}} [rfcells::finger_wiring {generator} {{{params}}}] "
        "{puts \"$terminal [dict get $value row]\"}")
    return {line.split()[0]: float(line.split()[1]) for line in text.splitlines()}


# ---------------------------------------------------------------- geometry
def test_inner_finger_is_the_library_finger_between_two_others():
    text = layout_caps.library(
        "puts [lindex [rfcells::finger_geometry nfet "
        "{device nfet_01v8_lvt w 4.15 l 0.15 nf 8 dummies 2}] 4]")
    words = text.split()
    finger = dict(zip(words[::2], words[1::2]))
    ad, pd = layout_caps.inner_finger(4.15)
    assert finger["dummy"] == "0"
    for key, value in (("ad", ad), ("as", ad), ("pd", pd), ("ps", pd)):
        assert float(finger[key]) == pytest.approx(value, rel=1e-6)


def test_inner_finger_matches_magic_as_the_probe_found_it():
    ad, pd = layout_caps.inner_finger(4.0)
    assert ad == pytest.approx(0.14 * 4.0)
    assert pd == pytest.approx(4.0 + 0.28)


# ---------------------------------------------------------------- wiring table
@pytest.mark.parametrize("generator, device, w, l, nf", [
    ("nfet", "nfet_01v8_lvt", 4.15, 0.15, 216),
    ("nfet", "nfet_01v8_lvt", 2.7, 0.21, 40),
    ("pfet", "pfet_01v8_lvt", 3.3, 0.47, 120),
])
def test_wiring_equals_the_library_interpolation(generator, device, w, l, nf):
    well = " well VDDI" if generator == "pfet" else ""
    params = f"device {device} w {w:g} l {l:g} nf {nf} dummies 2{well}"
    expected = library_wiring(generator, params)
    table = layout_caps.Wiring(TABLE)
    for terminal in ("D", "G", "S"):
        value = table.row(generator, device, w, l, nf, terminal) / 1e-15
        assert value == pytest.approx(expected[terminal], rel=2e-3), terminal


def test_wiring_refuses_a_length_just_past_the_table():
    table = layout_caps.Wiring(TABLE)
    table.row("pfet", "pfet_01v8_lvt", 4.0, 1.0, 10, "D")
    with pytest.raises(layout_caps.LayoutError, match="outside the wiring table"):
        table.row("pfet", "pfet_01v8_lvt", 4.0, 1.01, 10, "D")
    with pytest.raises(layout_caps.LayoutError, match="outside the wiring table"):
        table.row("pfet", "pfet_01v8_lvt", 4.0, 0.34, 10, "D")


def test_wiring_refuses_a_row_the_table_has_not(tmp_path):
    table = layout_caps.Wiring(TABLE)
    with pytest.raises(layout_caps.LayoutError, match="no rows"):
        table.row("nfet", "nokit_nfet", 4.0, 0.15, 10, "D")


@pytest.mark.parametrize("text, message", [
    ("", "holds no rows"),
    ("# only a comment\n", "holds no rows"),
    ("generator\tdevice\n", "is not the table's"),
    ("\t".join(layout_caps.COLUMNS) + "\nnfet\tnfet_01v8_lvt\t2\teven\t4\t0.15\tD\tx\t1\t0\n",
     "is not a table row"),
    ("\t".join(layout_caps.COLUMNS) + "\nnfet\tnfet_01v8_lvt\t2\teven\t4\n", "fields"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.tsv"
    path.write_text(text)
    with pytest.raises(layout_caps.LayoutError, match=message):
        layout_caps.Wiring(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(layout_caps.LayoutError, match="cannot read"):
        layout_caps.Wiring(tmp_path / "missing.tsv")


# ---------------------------------------------------------------- bottom plate
def test_bottom_plate_of_the_step_3_array_against_a_hand_calculation():
    """24 units of 29 um in 6 rows and 4 columns on one metal 3 plate.

    The plate reaches 0.14 um past the units on three sides and 1.14 um on
    the tab side, with 0.84 um between units: 118.8 by 179.48 um. At
    12.37 aF/um2 and 40.99 aF/um that is 263.8 + 24.5 = 288.2 fF.
    """
    area = 118.8 * 179.48
    perimeter = 2 * (118.8 + 179.48)
    hand = (area * 12.37 + perimeter * 40.99) * 1e-18
    assert layout_caps.bottom_plate(29, 29, 6, 4) == pytest.approx(hand, rel=1e-4)
    assert hand == pytest.approx(288.2e-15, rel=1e-3)


def test_plate_between_units_lies_between_whole_arrays():
    unit = 1.7e-12
    low = layout_caps.plate(24 * unit, unit)
    high = layout_caps.plate(28 * unit, unit)
    middle = layout_caps.plate(26.3 * unit, unit)
    assert low < middle < high


@pytest.mark.parametrize("text, message", [
    ("tech\nend\n", "no ngspice extraction style"),
    ("style ngspice\n defaultareacap allm3 metal3 12.37\n", "no defaultperimeter"),
])
def test_metal3_coefficients_fail_on_a_garbled_tech_file(tmp_path, text, message):
    path = tmp_path / "nokit.tech"
    path.write_text(text)
    with pytest.raises(layout_caps.LayoutError, match=message):
        layout_caps.metal3_coefficients(path)


def test_metal3_coefficients_are_the_first_style_of_the_kit():
    assert layout_caps.metal3_coefficients() == (12.37, 40.99)


# ---------------------------------------------------------------- node capacitance
def test_node_caps_add_the_route_allowances_and_the_plate():
    sizes = core.Sizes(wf1=4, nf1=100, l1=0.15, wf2=4, nf2=20, l2=0.15, wf3=4, nf3=80,
                       l3=0.66, ratio=40, rf=500, cc=24 * 1.7e-12, vdrop=0.2)
    point = core.Bias(ids=2e-3, vddi=1.18, vout=0.6, vx=0.3, vcas=0.9, m1={}, m2={}, m3={},
                      margins={})
    caps = layout_caps.node_caps(sizes, "tt", point, 1.7e-12)
    shares = caps.shares
    assert caps.out == pytest.approx(shares["out_junction"] + shares["out_wiring"] + 40e-15)
    assert caps.gate == pytest.approx(shares["gate_wiring"] + 30e-15)
    assert caps.rfin == pytest.approx(layout_caps.bottom_plate(29, 29, 6, 4))
    # M1's drain side and M2's source side share X, each nf inner fingers
    fits = layout_caps.junctions()
    ad, pd = layout_caps.inner_finger(4)
    x_junction = 100 * fits.capacitance(core.NFET, "tt", 4, ad, pd, 0.3, "drain") \
        + 20 * fits.capacitance(core.NFET, "tt", 4, ad, pd, 0.3, "source")
    assert shares["x_junction"] == pytest.approx(x_junction)


# ---------------------------------------------------------------- trim room
def fake_context(trim_range):
    return optimise.Context(model=None, corners={}, passives={}, reference={}, step=0.0,
                            pelgrom={}, cap_unit=1.7e-12, trim_range=trim_range)


def constant_output(ctx, sizes, name, target):
    return 0, 0, 50e-6, None


@pytest.mark.parametrize("low, high", [(40e-6, 60e-6), (45e-6, 52e-6)])
def test_trim_room_is_the_spare_current_on_each_side(monkeypatch, low, high):
    monkeypatch.setattr(optimise, "branch_current", constant_output)
    room = optimise.trim_room(fake_context({p: (low, high) for p in ("tt", "ss", "ff")}),
                              None, 2e-3, 5)
    for spare in room.values():
        assert spare == pytest.approx((1 - low / 50e-6, high / 50e-6 - 1))


def test_trim_range_scales_with_the_output_units(monkeypatch):
    monkeypatch.setattr(optimise, "branch_current", constant_output)
    room = optimise.trim_room(fake_context({p: (40e-6, 60e-6) for p in ("tt", "ss", "ff")}),
                              None, 2e-3, 6)
    for spare in room.values():
        assert spare == pytest.approx((1 - 48e-6 / 50e-6, 72e-6 / 50e-6 - 1))


def test_room_needed_is_three_sigma_of_both_and_a_step():
    ctx = fake_context({})
    ctx.step, ctx.reference_sigma = 0.0125, 0.04
    assert optimise.room_needed(ctx, 0.03) == pytest.approx(3 * 0.05 + 0.0125)
    ctx.room_rule = "fixed"
    assert optimise.room_needed(ctx, 0.03) == pytest.approx(0.06 + 0.0125)


def test_trim_room_just_short_of_the_need_is_penalised(monkeypatch):
    monkeypatch.setattr(optimise, "branch_current", constant_output)
    ctx = fake_context({})
    ctx.step, ctx.reference_sigma = 0.0125, 0.04
    need = optimise.room_needed(ctx, 0.03)
    edge = 50e-6 * (1 - need)
    ctx.trim_range = {p: (edge * 0.999, 80e-6) for p in ("tt", "ss", "ff")}
    inside = optimise.trim_room(ctx, None, 2e-3, 5)
    ctx.trim_range = {p: (edge * 1.001, 80e-6) for p in ("tt", "ss", "ff")}
    outside = optimise.trim_room(ctx, None, 2e-3, 5)
    assert all(s[0] > need for s in inside.values())
    assert all(s[0] < need for s in outside.values())
