# ------------------------------------------------------------------------
# test_opcheck.py : schematic operating point against the model
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import opcheck  # noqa: E402

SCHEMATIC = {"vcas": 0.900, "vx": 0.200, "vout": 0.600, "vddi": 1.180,
             "vdsat_m1": 0.080, "vdsat_m2": 0.120, "vdsat_m3": 0.300}
MODEL = {"bias": {"vcas": 0.900, "vx": 0.200, "vout": 0.600},
         "headroom_mv": {"m1": 70.0, "m2": 230.0, "m3": 230.0}}


def test_headroom_by_hand():
    margins = opcheck.headroom(SCHEMATIC)
    assert margins["m1"] == pytest.approx(0.200 - 0.080 - 0.05)
    assert margins["m2"] == pytest.approx(0.600 - 0.200 - 0.120 - 0.05)
    assert margins["m3"] == pytest.approx(1.180 - 0.600 - 0.300 - 0.05)


def test_equal_figures_miss_nothing():
    rows, misses = opcheck.compare(SCHEMATIC, MODEL)
    assert misses == []
    assert rows["margin_m2"]["difference"] == pytest.approx(0.0)


@pytest.mark.parametrize("shift, missed", [(0.0099, False), (0.0101, True),
                                           (-0.0099, False), (-0.0101, True)])
def test_vcas_just_past_the_tolerance_either_way(shift, missed):
    schematic = dict(SCHEMATIC, vcas=SCHEMATIC["vcas"] + shift)
    _, misses = opcheck.compare(schematic, MODEL)
    assert ("vcas" in misses) is missed


def test_headroom_just_past_the_tolerance_is_a_miss():
    schematic = dict(SCHEMATIC, vdsat_m3=SCHEMATIC["vdsat_m3"] + 0.0101)
    _, misses = opcheck.compare(schematic, MODEL)
    assert misses == ["margin_m3"]


def test_a_missing_figure_fails():
    schematic = {key: value for key, value in SCHEMATIC.items() if key != "vdsat_m2"}
    with pytest.raises(opcheck.CheckError, match="vdsat_m2"):
        opcheck.compare(schematic, MODEL)


def test_garbled_ngspice_output_fails():
    with pytest.raises(opcheck.CheckError):
        opcheck.spice_io.parse_prints("vcas = 0.9\nvx = nonsense\n", opcheck.NAMES,
                                      opcheck.CheckError)


def test_ports_are_read_and_a_missing_block_fails():
    assert opcheck.block_ports(".subckt lna VDD VSS RFIN\n.ends lna\n") == ["VDD", "VSS", "RFIN"]
    with pytest.raises(opcheck.CheckError, match="no subcircuit"):
        opcheck.block_ports(".subckt other A B\n.ends\n")
