# ------------------------------------------------------------------------
# test_bias.py : measurements and netlist of the LNA bias path
# ------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import bias  # noqa: E402
from bias import (BiasError, corner_frequency, error_at, judge,  # noqa: E402
                  output_stage, parse_prints, read_params, read_waveform, reference_block,
                  reference_copy, settle_time, step, value_at, worst_error)

TIMES = np.arange(0.0, 10.0, 1.0)
FINAL = 0.4

# A small reference in the form of ref_cgm: a cascoded pfet branch feeds
# the output diode, and two cascoded units sink at IOUT.
REFERENCE = """\
.subckt ref_cgm VDDI VSS IOUT TRIM0 TRIM1
xp1 a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1
xp2 a1 vp VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 nf=1
xc1 vo vpc a1 VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
xd  od vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1
xqd vo vlc od VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1
xo1 o vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1
xo2 o vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1
xq1 IOUT vlc o VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xq2 IOUT vlc o VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1
xu5 VDDI x sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
.ends ref_cgm
"""

PARAMS = """\
set lna_params {
    m1   {device nfet_01v8_lvt w 4 l 0.15 nf 262 dummies 2}
    m2   {device nfet_01v8_lvt w 4 l 0.15 nf 52 dummies 2}
    load {device pfet_01v8_lvt w 4 l 1 nf 4 ratio 47 dummies 2}
    rf   {w 1.41 l 2.66 units 2 connect parallel dummies 1 body VSS}
    cc   {w 29 l 29 rows 6 columns 4}
    replica {m1_w 3.9 m1_l 0.15 m2_w 0.51 m2_l 0.15 vcas_w 1.02}
    drop {w 1.41 l 10.9 units 8}
    trim {reference cgm bits 2 target_ma 2.1455 units 6}
}
"""


# ---------------------------------------------------------------- value and error at a time
def test_value_is_interpolated():
    wave = [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    assert value_at(TIMES, wave, 2.25) == pytest.approx(0.25)


def test_error_at_has_both_signs():
    assert error_at(TIMES, [0.41] * 10, FINAL, 5.0) == pytest.approx(0.01)
    assert error_at(TIMES, [0.39] * 10, FINAL, 5.0) == pytest.approx(-0.01)


def test_time_just_past_the_end_fails():
    assert value_at(TIMES, TIMES, 9.0) == pytest.approx(9.0)
    with pytest.raises(BiasError, match="outside the waveform"):
        value_at(TIMES, TIMES, 9.0001)


# ---------------------------------------------------------------- settling
def test_settle_just_past_tolerance_counts_as_outside():
    wave = [1, 1, 1, FINAL + 0.0031, FINAL, FINAL, FINAL, FINAL, FINAL, FINAL]
    assert settle_time(TIMES, wave, FINAL, 0.003) == pytest.approx(3.0 + 0.1 / 3.1, rel=1e-3)


def test_settle_just_inside_tolerance_counts_as_settled():
    wave = [1, 1, 1, FINAL + 0.0029, FINAL, FINAL, FINAL, FINAL, FINAL, FINAL]
    assert settle_time(TIMES, wave, FINAL, 0.003) < 3.0


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_takes_the_last_excursion_either_side(sign):
    wave = np.full(10, FINAL)
    wave[1] = FINAL + sign * 0.05
    wave[6] = FINAL - sign * 0.05
    time = settle_time(TIMES, wave, FINAL, 0.003)
    assert 6.0 < time < 7.0


def test_settle_never_reached_is_none():
    wave = FINAL + 0.1 * np.exp(-TIMES / 20)
    assert settle_time(TIMES, wave, FINAL, 0.003) is None


def test_settle_ignores_what_follows_the_stop_time():
    wave = np.full(10, FINAL)
    wave[:3] = 1.0
    wave[8] = FINAL + 0.01
    assert settle_time(TIMES, wave, FINAL, 0.003) is not None
    assert settle_time(TIMES, wave, FINAL, 0.003, stop=7.0) < 3.0
    assert settle_time(TIMES, wave, FINAL, 0.003, stop=8.0) is None


@pytest.mark.parametrize("times, wave, tolerance", [
    ([], [], 0.003),
    (TIMES, TIMES[:-1], 0.003),
    (TIMES, [math.nan] * 10, 0.003),
    (TIMES[::-1], TIMES, 0.003),
    (TIMES, TIMES, 0.0),
    (TIMES, TIMES, math.inf),
])
def test_settle_rejects_bad_input(times, wave, tolerance):
    with pytest.raises(BiasError):
        settle_time(times, wave, FINAL, tolerance)


# ---------------------------------------------------------------- worst error and step
@pytest.mark.parametrize("first, second, worst", [(0.02, -0.01, 0.02), (-0.01, 0.02, 0.02),
                                                  (-0.02, 0.01, -0.02), (0.01, -0.02, -0.02)])
def test_worst_error_keeps_the_larger_in_either_order(first, second, worst):
    wave = np.full(10, FINAL)
    wave[3], wave[6] = FINAL + first, FINAL + second
    assert worst_error(TIMES, wave, FINAL, 2.0, 9.0) == pytest.approx(worst)


def test_worst_error_outside_the_window_is_ignored():
    wave = np.full(10, FINAL)
    wave[1] = FINAL + 0.5
    assert worst_error(TIMES, wave, FINAL, 2.0, 9.0) == pytest.approx(0.0)


def test_worst_error_of_an_empty_window_fails():
    with pytest.raises(BiasError, match="no sample"):
        worst_error(TIMES, TIMES, FINAL, 9.5, 9.9)


@pytest.mark.parametrize("jump", [0.002, -0.002])
def test_step_has_the_sign_of_the_jump(jump):
    wave = np.where(TIMES < 5, FINAL, FINAL + jump)
    assert step(TIMES, wave, 4.0, 2.0) == pytest.approx(jump)


def test_step_with_no_delay_fails():
    with pytest.raises(BiasError, match="not positive"):
        step(TIMES, TIMES, 4.0, 0.0)


# ---------------------------------------------------------------- filter corner
FREQS = np.logspace(2, 8, 121)


def test_corner_of_a_first_order_filter():
    gain = 1 / np.abs(1 + 1j * FREQS / 50e3)
    assert corner_frequency(FREQS, gain) == pytest.approx(50e3, rel=0.01)


def test_corner_just_past_the_sweep_is_none():
    gain = 1 / np.abs(1 + 1j * FREQS / 1.05e8)
    assert corner_frequency(FREQS, gain) is None


def test_corner_takes_the_first_fall():
    gain = np.ones_like(FREQS)
    gain[60:] = 0.5
    gain[90:] = 1.0
    assert corner_frequency(FREQS, gain) < FREQS[60]


def test_corner_of_a_dead_gain_fails():
    with pytest.raises(BiasError, match="not positive"):
        corner_frequency(FREQS, np.zeros_like(FREQS))


# ---------------------------------------------------------------- budgets
def results(**figures):
    base = {"rbcb_us": 2.0, "pbias_err_mv": 0.5, "im3_err_pct": 0.2, "vcas_err_mv": 0.5,
            "step_mv": 0.3, "im3_after_pct": 0.3, "leak_mv": 0.1}
    base.update(figures)
    return {"ff_hot": base}


def missed(lines):
    return {label for label, _, _, _, met in lines if not met}


@pytest.mark.parametrize("key, inside, outside", [
    ("pbias_err_mv", 2.99, 3.01), ("pbias_err_mv", -2.99, -3.01),
    ("im3_err_pct", 0.99, 1.01), ("im3_err_pct", -0.99, -1.01),
    ("step_mv", -0.99, -1.01), ("leak_mv", 0.49, 0.51), ("vcas_err_mv", 2.99, 3.01),
])
def test_budget_just_past_each_limit(key, inside, outside):
    assert not missed(judge(results(**{key: inside})))
    assert missed(judge(results(**{key: outside})))


def test_time_constant_is_a_least_value():
    assert not missed(judge(results(rbcb_us=1.61)))
    assert missed(judge(results(rbcb_us=1.59))) == {"filter RB CB"}


def test_figure_that_never_came_is_missed():
    assert missed(judge(results(rbcb_us=None))) == {"filter RB CB"}


def test_leakage_is_judged_at_ff_hot_only():
    table = {"tt": dict(results(leak_mv=5.0)["ff_hot"]), **results()}
    assert not missed(judge(table))


# ---------------------------------------------------------------- ngspice output
def test_prints_are_read():
    text = "temp_op = 7.000000e+01\npbias_final = 4.01e-01\n"
    assert parse_prints(text, ["temp_op", "pbias_final"]) == {"temp_op": 70.0,
                                                              "pbias_final": 0.401}


def test_missing_print_fails():
    with pytest.raises(BiasError, match="printed no pbias_final"):
        parse_prints("temp_op = 27\n", ["temp_op", "pbias_final"])


def test_garbled_print_fails():
    with pytest.raises(BiasError, match="garbled"):
        parse_prints("temp_op = 2x7\n", ["temp_op"])


def test_waveform_is_read(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time pbias\n 0 1.0\n 1e-9 0.5\n 2e-9 0.4\n")
    waves = read_waveform(path, ["time", "pbias"])
    assert list(waves["pbias"]) == [1.0, 0.5, 0.4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vcas\n 0 1\n 1 1\n", "no column pbias"),
    (" time pbias\n 0 1\n 1 x\n", "garbled"),
    (" time pbias\n 0 1\n 1\n", "garbled|ragged"),
    (" time pbias\n 0 1\n", "no data"),
    (" time pbias\n 1 1\n 0 1\n", "not increasing"),
])
def test_bad_waveform_fails(tmp_path, text, message):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(BiasError, match=message):
        read_waveform(path, ["time", "pbias"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(BiasError, match="cannot read"):
        read_waveform(tmp_path / "none.txt", ["time"])


# ---------------------------------------------------------------- inputs
def test_parameter_file_is_read(tmp_path):
    path = tmp_path / "lna_params.tcl"
    path.write_text(PARAMS)
    params = read_params(path)
    assert params["load"]["nf"] == 4 and params["replica"]["m2_w"] == 0.51
    assert params["drop"]["units"] == 8 and params["trim"]["units"] == 6


def test_parameter_file_without_an_entry_fails(tmp_path):
    path = tmp_path / "lna_params.tcl"
    path.write_text(PARAMS.replace("    drop {w 1.41 l 10.9 units 8}\n", ""))
    with pytest.raises(BiasError, match="no entry drop"):
        read_params(path)


def test_garbled_parameter_entry_fails(tmp_path):
    path = tmp_path / "lna_params.tcl"
    path.write_text(PARAMS.replace("ratio 47", "ratio"))
    with pytest.raises(BiasError, match="key without a value"):
        read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BiasError, match="cannot read"):
        read_params(tmp_path / "none.tcl")


@pytest.mark.parametrize("entry, old, new, message", [
    ("replica", "m2_w 0.51", "m2_w 0.41", "below 0.42"),
    ("drop", "units 8", "units 10", "multiple of 4"),
    ("replica", "vcas_w 1.02", "vcas_w 0.41", "below 0.42"),
    ("trim", "units 6", "units 0", "one or more"),
])
def test_parameter_just_past_its_limit_fails(tmp_path, entry, old, new, message):
    path = tmp_path / "params.tcl"
    line = next(line for line in PARAMS.splitlines() if line.strip().startswith(entry + " "))
    path.write_text(PARAMS.replace(line, line.replace(old, new)))
    with pytest.raises(BiasError, match=message):
        read_params(path)


def test_parameter_at_its_limit_is_read(tmp_path):
    path = tmp_path / "params.tcl"
    path.write_text(PARAMS.replace("m2_w 0.51", "m2_w 0.42").replace("units 8}", "units 12}"))
    params = read_params(path)
    assert params["replica"]["m2_w"] == 0.42 and params["drop"]["units"] == 12


# ---------------------------------------------------------------- reference copy
def test_output_stage_is_found():
    _, body = reference_block(REFERENCE)
    stage = output_stage(body)
    assert [d[0] for d in stage["units"]] == ["xo1", "xo2"]
    assert [d[0] for d in stage["feeds"]] == ["xc1"]
    assert [d[0] for d in stage["supplies"]] == ["xp1", "xp2"]


def test_copy_keeps_the_reference_and_adds_its_ports():
    text, trims = reference_copy(REFERENCE, "cgm.spice")
    assert trims == ["TRIM0", "TRIM1"]
    assert ".subckt ref_cgm_pre VDDI VSS IOUT TRIM0 TRIM1 PRE IREP RREP VREP OTAIL KICK RESET" in text
    for line in REFERENCE.splitlines()[1:-1]:
        assert line in text
    assert text.count("xrfs") == 2 and text.count("xrfc") == 1
    assert text.count(" VREP vp VDDI ") == 2 * bias.VCAS_FEEDS
    assert "xu5k KICK x sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5" in text
    assert "xu6 x RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1" in text
    assert "vpa" not in text and "VPRE" not in text


# 10 times the output current, from 4 copies of the 10 uA feed into 4
# diode units: 10 x 2 x 4 / 4 = 20 outputs for the 2 units of REFERENCE.
@pytest.mark.parametrize("units, outputs", [(None, 20), (1, 10), (7, 70)])
def test_replica_mirror_is_ten_times_the_output(units, outputs):
    text, _ = reference_copy(REFERENCE, "cgm.spice", units)
    diode = len(re.findall(r"^xpdu\d+ ", text, re.M))
    assert diode == bias.STAGE["diode"]
    assert text.count(" IREP pq pms ") == outputs
    assert len(re.findall(r"^xpmu\d+ pms py VSS ", text, re.M)) == outputs


def test_replica_mirror_that_is_no_whole_number_fails(monkeypatch):
    monkeypatch.setitem(bias.STAGE, "copies", 3)
    with pytest.raises(BiasError, match="no whole number"):
        reference_copy(REFERENCE, "cgm.spice", 2)


@pytest.mark.parametrize("units", [1, 3, 7])
def test_copy_repeats_the_output_units(units):
    text, _ = reference_copy(REFERENCE, "cgm.spice", units)
    assert len(re.findall(r"^xo\d+ o vo VSS VSS ", text, re.M)) == units
    assert len(re.findall(r"^xq\d+ IOUT vlc o VSS ", text, re.M)) == units


@pytest.mark.parametrize("units", [0, -1, 2.5, True])
def test_copy_refuses_output_units_that_are_not_whole(units):
    with pytest.raises(BiasError, match="output units"):
        reference_copy(REFERENCE, "cgm.spice", units)


@pytest.mark.parametrize("old, new, message", [
    ("xo2 o vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16", "xo2 o vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8",
     "not all alike"),
    ("xq2 IOUT vlc o", "xq2 IOUT2 vlc o", "2 units below"),
    ("w=16 l=0.5 nf=1\nxu5", "w=16 l=0.5 nf=1 m=2\nxu5", "one instance per finger"),
    ("xd  od vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16", "xd  od vo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8",
     "output diode"),
    ("xc1 vo vpc", "xc1 vx vpc", "no single cascoded pfet branch"),
    ("IOUT TRIM0 TRIM1", "IOUT TRIM1 TRIM0", "not TRIM0 upwards"),
    (".subckt ref_cgm ", ".subckt ref_other ", "no subcircuit ref_cgm"),
    ("xu5 VDDI x", "xu5 VDD x", "no single start-up capacitor"),
    ("xu5 VDDI x sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5\n",
     "xu5 VDDI x sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5\nxu7 VDDI x sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n",
     "no single start-up capacitor"),
])
def test_garbled_reference_fails(old, new, message):
    assert old in REFERENCE
    with pytest.raises(BiasError, match=message):
        reference_copy(REFERENCE.replace(old, new), "cgm.spice")


def test_committed_netlist_matches_its_generator():
    text = bias.netlist_text(read_params(), bias.CGM.read_text())
    assert bias.NETLIST.read_text() == text, "rerun sizing/bias.py"
