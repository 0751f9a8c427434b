# ------------------------------------------------------------------------
# test_trim_room.py : the trim search keeps room past the process corners
# ------------------------------------------------------------------------

import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_room  # noqa: E402

NETLIST = """.subckt lna_core VDDI VSS RFIN RFOUT PBIAS VCAS
Xm2_M0 RFOUT VCAS X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xm3_M0 RFOUT PBIAS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=4 l=0.66
Xm3_M1 RFOUT PBIAS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=4 l=0.66
Xm3_M2 RFOUT PBIAS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=4 l=0.66
Xm3_M3 RFOUT PBIAS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=4 l=0.66
Xrf_R0 RFOUT G1 VSS sky130_fd_pr__res_high_po_1p41 l=1.2
.ends lna_core
"""


# ---------------------------------------------------------------- netlist scaling
@pytest.mark.parametrize("scale, count", [(0.5, 2), (1.5, 6), (1.0, 4)])
def test_scaling_keeps_every_other_line_and_numbers_the_fingers(scale, count):
    text, change = trim_room.scaled_netlist(NETLIST, scale)
    fingers = [line for line in text.splitlines() if line.startswith("Xm3_M")]
    assert [line.split()[0] for line in fingers] == [f"Xm3_M{i}" for i in range(count)]
    assert change == pytest.approx(count / 4 - 1)
    assert "Xm2_M0" in text and "Xrf_R0" in text


def test_scaling_refuses_a_netlist_without_m3():
    with pytest.raises(trim_room.RoomError, match="no Xm3_M"):
        trim_room.scaled_netlist(NETLIST.replace("Xm3_", "Xm4_"), 0.94)


def test_scaling_refuses_to_leave_no_finger():
    with pytest.raises(trim_room.RoomError, match="leaves no M3 finger"):
        trim_room.scaled_netlist(NETLIST, 0.1)


@pytest.mark.parametrize("text, message", [
    ("trim_code = 12\ntrim_at_end = 0\n", "0 values of trim_miss"),
    ("trim_code = 12\ntrim_at_end = 0\ntrim_miss = x\n", "not a number"),
    ("trim_code = 12\ntrim_code = 13\ntrim_at_end = 0\ntrim_miss = 0.01\n", "2 values of trim_code"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(trim_room.RoomError, match=message):
        trim_room.readings(text)


# ---------------------------------------------------------------- the block's search
# A ratio 3 sigma low at ss needs that much more reference current where ss
# already needs the most, and 3 sigma high at ff that much less where ff
# needs the least. Sigma is the study's estimate for mirror and reference
# together.
def three_sigma():
    result = tomllib.loads((ROOT / "sizing" / "result.toml").read_text())
    return 3 * math.hypot(result["budget"]["mirror_sigma"], result["reference_sigma"])


def test_ports_are_read_from_the_netlist():
    assert trim_room.block_ports(".subckt lna VDD VSS RFIN\n") == ["VDD", "VSS", "RFIN"]
    with pytest.raises(trim_room.RoomError, match="no subcircuit lna"):
        trim_room.block_ports(".subckt other A\n")


@pytest.mark.parametrize("corner, sense", [("ss_trim", -1), ("ff_trim", 1)])
def test_search_lands_inside_the_range_with_the_ratio_moved_three_sigma(tmp_path, corner, sense):
    spread = three_sigma()
    values = trim_room.run(corner, 1 + sense * spread, tmp_path)
    assert abs(values["change"]) == pytest.approx(spread, abs=0.01)
    assert values["trim_at_end"] == 0, values
    assert 0 < values["trim_code"] < trim_room.last_code()


def test_search_flags_the_end_when_the_ratio_moves_past_the_range(tmp_path):
    values = trim_room.run("ss_trim", 0.70, tmp_path)
    assert values["trim_at_end"] == 1
    assert values["trim_code"] == trim_room.last_code()
