# ------------------------------------------------------------------------
# test_reference.py : measurements of the bias reference study
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import reference  # noqa: E402
from reference import (StudyError, checks, code_bits, end_error, parse_prints,  # noqa: E402
                       settle_time, sweep_figures, trim_room)

TIMES = np.arange(0.0, 10.0, 1.0)


# ---------------------------------------------------------------- settling
def test_settle_just_past_band_counts_as_outside():
    wave = [0, 0, 0, 102.1, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0]
    assert settle_time(TIMES, wave, 100.0) == 4.0


def test_settle_just_inside_band_counts_as_settled():
    wave = [0, 0, 0, 101.9, 100.0, 100.0, 100.0, 100.0, 100.0, 100.0]
    assert settle_time(TIMES, wave, 100.0) == 3.0


def test_settle_takes_the_last_excursion_above_or_below():
    above = [0, 105, 100, 100, 97, 100, 100, 100, 100, 100]
    below = [0, 95, 100, 100, 103, 100, 100, 100, 100, 100]
    assert settle_time(TIMES, above, 100.0) == 5.0
    assert settle_time(TIMES, below, 100.0) == 5.0


def test_settle_outside_at_the_end_is_none():
    wave = [0, 50, 80, 90, 95, 96, 97, 97.5, 97.8, 97.9]
    assert settle_time(TIMES, wave, 100.0) is None


@pytest.mark.parametrize("times, wave, final", [
    ([], [], 100.0),
    (TIMES, TIMES[:-1], 100.0),
    (TIMES, [math.nan] * 10, 100.0),
    (TIMES[::-1], TIMES, 100.0),
    (TIMES, TIMES, 0.0),
    (TIMES, TIMES, math.nan),
])
def test_settle_rejects_bad_waveforms(times, wave, final):
    with pytest.raises(StudyError):
        settle_time(times, wave, final)


# ---------------------------------------------------------------- start-up end
def test_end_error_reads_the_last_sample_above_or_below():
    assert end_error(TIMES, [0] * 9 + [102.0], 100.0) == pytest.approx(0.02)
    assert end_error(TIMES, [0] * 9 + [98.0], 100.0) == pytest.approx(0.02)
    assert end_error(TIMES, [100.0] * 9 + [0.0], 100.0) == pytest.approx(1.0)


@pytest.mark.parametrize("times, wave, final", [
    ([], [], 100.0),
    (TIMES, [math.nan] * 10, 100.0),
    (TIMES, TIMES, -1.0),
    (TIMES, TIMES, None),
])
def test_end_error_rejects_bad_input(times, wave, final):
    with pytest.raises(StudyError):
        end_error(times, wave, final)


# ---------------------------------------------------------------- sink sweep
VOLTS = np.round(np.arange(0.20, 0.9001, 0.01), 2)


def test_sweep_spread_counts_only_the_window():
    current = np.where(VOLTS < 0.25, 40.0, 50.0)
    current[-1] = 50.5
    spread, values = sweep_figures(VOLTS, current)
    assert spread == pytest.approx(0.01)
    assert values == pytest.approx([50.0, 50.0, 50.5])


def test_sweep_spread_takes_low_and_high_in_either_place():
    volts = [0.25, 0.5, 0.9]
    assert sweep_figures(volts, [49.0, 49.5, 50.0])[0] == pytest.approx(1 / 49)
    assert sweep_figures(volts, [50.0, 49.5, 49.0])[0] == pytest.approx(1 / 49)


def test_sweep_values_are_interpolated():
    spread, values = sweep_figures([0.25, 0.45, 0.9], [50.0, 52.0, 52.0])
    assert values == pytest.approx([50.0, 51.0, 52.0])
    assert spread == pytest.approx(0.04)


@pytest.mark.parametrize("volts, current", [
    ([0.3, 0.9], [50.0, 50.0]),
    ([0.25, 0.8], [50.0, 50.0]),
    ([0.25, 0.9], [0.0, 50.0]),
    ([0.25, 0.9], [math.nan, 50.0]),
    ([0.9, 0.25], [50.0, 50.0]),
    ([0.25], [50.0]),
])
def test_sweep_rejects_short_or_garbled_input(volts, current):
    with pytest.raises(StudyError):
        sweep_figures(volts, current)


# ---------------------------------------------------------------- trim room
def test_trim_room_below_and_above_the_held_current():
    assert trim_room([45.0, 50.0, 55.0], 50.0) == pytest.approx([0.1, 0.1])
    assert trim_room([55.0, 50.0, 45.0], 50.0) == pytest.approx([0.1, 0.1])


def test_trim_room_rejects_garbled_readings():
    with pytest.raises(StudyError):
        trim_room([45.0, math.nan], 50.0)
    with pytest.raises(StudyError):
        trim_room([45.0, 55.0], 0.0)


# ---------------------------------------------------------------- trim room rule
def test_room_needed_by_hand():
    # 3 sigma of 3.5 % and 4 % together is 15.94 %, plus a 1.5 % step
    assert reference.room_needed(0.04) == pytest.approx(3 * math.hypot(0.035, 0.04) + 0.015)
    assert reference.room_needed(0.04) == pytest.approx(0.17445, abs=1e-5)
    assert reference.room_needed(0.0) == pytest.approx(0.12)


def mismatch_file(tmp_path, **changes):
    entry = {"candidate": '"cgm"', "netlist": f'"{reference.netlist_digest()}"',
             "code": "32", "sigma": "0.031"}
    entry.update(changes)
    path = tmp_path / "mismatch.toml"
    path.write_text("[reference]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items()))
    return path


def test_netlist_digest_skips_comments(tmp_path, monkeypatch):
    monkeypatch.setattr(reference, "NETLISTS", tmp_path)
    path = tmp_path / "cgm.spice"
    path.write_text("* first\nxp1 a vp VDDI VDDI pfet w=1 l=1\n")
    first = reference.netlist_digest("cgm")
    path.write_text("* second\n\nxp1 a vp VDDI VDDI pfet w=1 l=1\n")
    assert reference.netlist_digest("cgm") == first
    path.write_text("* first\nxp1 a vp VDDI VDDI pfet w=2 l=1\n")
    assert reference.netlist_digest("cgm") != first
    path.unlink()
    with pytest.raises(StudyError, match="cannot read"):
        reference.netlist_digest("cgm")


def test_committed_sigma_is_read(tmp_path):
    assert reference.committed_sigma(mismatch_file(tmp_path)) == 0.031


def test_committed_file_belongs_to_the_netlist():
    sigma = reference.committed_sigma()
    assert 0 < sigma < 1
    assert reference.room_needed() == reference.room_needed(sigma)


@pytest.mark.parametrize("changes, message", [
    ({"netlist": '"0123456789abcdef"'}, "another reference netlist"),
    ({"candidate": '"rdef"'}, "another reference netlist"),
    ({"sigma": '"0.031"'}, "reference sigma"),
    ({"sigma": "0.0"}, "reference sigma"),
    ({"sigma": "nan"}, "reference sigma"),
    ({"sigma": "1.5"}, "reference sigma"),
])
def test_committed_sigma_refuses_a_wrong_entry(tmp_path, changes, message):
    with pytest.raises(StudyError, match=message):
        reference.committed_sigma(mismatch_file(tmp_path, **changes))


def test_committed_sigma_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        reference.committed_sigma(tmp_path / "absent.toml")
    path = mismatch_file(tmp_path)
    path.write_text(path.read_text().replace("sigma = 0.031", "sigma = "))
    with pytest.raises(StudyError, match="garbled"):
        reference.committed_sigma(path)
    path.write_text("[reference]\ncandidate = \"cgm\"\n")
    with pytest.raises(StudyError, match="holds no reference"):
        reference.committed_sigma(path)


# ---------------------------------------------------------------- design checks
SIGMA = 0.03
ROOM = reference.room_needed(SIGMA)
LIMITS = dict(reference.LIMITS, trim_room=("min", ROOM))


def passing_result():
    return {"startup_ns": {"tt": {"0": 30.0, "max": 31.0, "held": 32.0},
                           "ss_cold": {"0": 40.0, "max": 41.0, "held": 42.0}},
            "startup_end_error": 0.001,
            "ratio_hot": 1.02,
            "supply_change": 0.01,
            "largest_step": {"tt": 0.012, "ss": 0.013, "ff": 0.011},
            "room": {"tt": [0.25, 0.25], "ss": [0.4, 0.16], "ff": [0.16, 0.6]},
            "sweep_spread": {"tt": 0.006, "ss_cold": 0.007},
            "supply_current_ua": {"tt": 36.0, "ff_85": 42.0}}


def failing(result, limits=LIMITS):
    return [name for name, entry in checks(result, limits).items() if not entry["pass"]]


def test_passing_result_passes_every_check():
    assert ROOM == pytest.approx(0.15329, abs=1e-5)
    assert failing(passing_result()) == []


@pytest.mark.parametrize("path, value, name", [
    (("startup_ns", "ss_cold", "held"), 45.01, "startup_ns"),
    (("startup_end_error",), 0.0201, "startup_end_error"),
    (("ratio_hot",), 1.0251, "ratio_hot"),
    (("supply_change",), -0.0201, "supply_change"),
    (("largest_step", "ff"), 0.0151, "largest_step"),
    (("room", "ff"), [ROOM - 1e-4, 0.5], "trim_room"),
    (("room", "ss"), [0.5, ROOM - 1e-4], "trim_room"),
    (("room", "tt"), [ROOM - 1e-4, 0.3], "trim_room"),
    (("sweep_spread", "tt"), 0.0101, "sweep_spread"),
    (("supply_current_ua", "tt"), 45.01, "supply_current_ua"),
])
def test_value_just_past_each_limit_fails(path, value, name):
    result = passing_result()
    node = result
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    assert failing(result) == [name]


def test_values_at_the_limits_pass():
    result = passing_result()
    result["startup_ns"]["tt"]["0"] = 45.0
    result["ratio_hot"] = 1.025
    result["room"]["ss"] = [ROOM, ROOM]
    assert failing(result) == []


def test_worst_corner_is_found_in_either_order():
    for first, second in ((46.0, 30.0), (30.0, 46.0)):
        result = passing_result()
        result["startup_ns"]["tt"]["0"] = first
        result["startup_ns"]["ss_cold"]["0"] = second
        assert checks(result, LIMITS)["startup_ns"]["value"] == 46.0


def test_least_room_is_found_in_either_order():
    for first, second in (([0.17, 0.3], [0.3, 0.18]), ([0.3, 0.18], [0.17, 0.3])):
        result = passing_result()
        result["room"]["ss"] = [0.4, 0.3]
        result["room"]["tt"], result["room"]["ff"] = first, second
        assert checks(result, LIMITS)["trim_room"]["value"] == 0.17


def test_rule_limit_is_worked_out_when_checked():
    limits = dict(LIMITS, trim_room=("min", lambda: 0.2))
    entry = checks(passing_result(), limits)["trim_room"]
    assert entry == {"value": 0.16, "limit": 0.2, "pass": False}
    entry = checks(passing_result())["trim_room"]
    assert entry["limit"] == pytest.approx(reference.room_needed(reference.committed_sigma()))


def test_unsettled_start_up_fails():
    result = passing_result()
    result["startup_ns"]["tt"]["max"] = None
    assert checks(result, LIMITS)["startup_ns"]["pass"] is False


def test_missing_or_garbled_figure_raises():
    result = passing_result()
    del result["sweep_spread"]
    with pytest.raises(StudyError, match="no sweep_spread"):
        checks(result, LIMITS)
    result = passing_result()
    del result["room"]["tt"]
    with pytest.raises(StudyError, match="no tt"):
        checks(result, LIMITS)
    result = passing_result()
    result["ratio_hot"] = "1.02"
    with pytest.raises(StudyError, match="ratio_hot"):
        checks(result, LIMITS)
    result = passing_result()
    result["largest_step"] = {}
    with pytest.raises(StudyError, match="garbled"):
        checks(result, LIMITS)


# ---------------------------------------------------------------- ngspice output
LOG = """
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
iout_ua = 5.012345e+01
iref_ua = 3.210000e+01
iout_v = 2.500000e-01
temp_c = 7.000000e+01
"""


def test_prints_are_read():
    values = parse_prints(LOG, ["iout_ua", "iref_ua", "iout_v", "temp_c"])
    assert values == {"iout_ua": 50.12345, "iref_ua": 32.1, "iout_v": 0.25, "temp_c": 70.0}


def test_missing_print_raises():
    with pytest.raises(StudyError, match="no iout_ua"):
        parse_prints(LOG.replace("iout_ua", "iout"), ["iout_ua", "temp_c"])


def test_garbled_print_raises():
    with pytest.raises(StudyError, match="garbled value for iout_ua"):
        parse_prints(LOG.replace("5.012345e+01", "5.01e+0x"), ["iout_ua"])


def test_non_finite_print_raises():
    with pytest.raises(StudyError, match="non-finite iout_ua"):
        parse_prints(LOG.replace("5.012345e+01", "nan"), ["iout_ua"])


def test_empty_waveform_file_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(StudyError):
        reference.read_waveform(path)
    with pytest.raises(StudyError):
        reference.read_waveform(tmp_path / "absent.txt")


# ---------------------------------------------------------------- decks
def test_code_bits_are_least_significant_first():
    assert code_bits(37, 6) == [1, 0, 1, 0, 0, 1]
    assert code_bits(63, 6) == [1] * 6
    with pytest.raises(StudyError):
        code_bits(64, 6)
    with pytest.raises(StudyError):
        code_bits(-1, 6)


def test_deck_drives_each_trim_bit_and_prints_its_temperature():
    corner = {"process": "ss", "vdd": 1.14, "temp": 70.0, "res": "high", "cap": "high"}
    text = reference.deck("cgm", corner, 70.0, 1.12, 1.14, 5)
    assert "vtrim0 TRIM0 0 dc 1.14" in text
    assert "vtrim1 TRIM1 0 dc 0" in text
    assert "vtrim2 TRIM2 0 dc 1.14" in text
    assert "vtrim6 TRIM6 0 dc 0" in text
    assert "TRIM6 ref_cgm" in text
    assert "v=temper" in text and ".temp 70.0" in text
    assert "set num_threads=1" in text


def test_deck_holds_the_mirror_input_with_its_fingers():
    corner = {"process": "ss", "vdd": 1.14, "temp": -20.0}
    text = reference.deck("cgm", corner, -20.0, 1.12, 1.14, 5)
    assert text.count("sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1") == reference.MIRROR_FINGERS
    text = reference.deck("cgm", corner, -20.0, 1.12, 1.14, 5, fingers=8)
    assert "xmi8 mg mg ms VDDI" in text
    with pytest.raises(StudyError):
        reference.mirror_lines(0)


def test_sweep_deck_steps_iout_without_the_mirror_input():
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0}
    text = reference.deck("cgm", corner, 27.0, 1.18, 1.2, 37, sweep=True)
    assert "dc vio 0.25 0.9 0.01" in text and "xmi" not in text
    assert "let iref_ua = -i(vsup) * 1e6" in text


def test_slow_deck_ramps_vddi_over_a_microsecond():
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0}
    text = reference.deck("cgm", corner, 27.0, 1.18, 1.2, 37, transient=True, slow=True)
    assert "pwl(0 0 1000n 1.18)" in text and "tran 0.5n 1500n" in text


def test_untrimmed_deck_uses_the_mid_code_form():
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0}
    text = reference.deck("rdef", corner, 27.0, 1.18, 1.2, None)
    assert "ref_rdef_mid" in text and "vtrim" not in text


# ---------------------------------------------------------------- results file
def test_results_file_reads_back(tmp_path):
    import tomllib

    corners = {"tt": {}, "ss_hot": {}}
    result = {"kind": "constant-gm", "bits": 6, "ratio_hot": 1.0165, "ratio_85": 1.02,
              "ratio_binding": 1.0165, "ratio_hot_untrimmed": 1.5, "supply_change": 0.01,
              "startup_end_error": 0.002, "startup_end_worst": "startup_ns/tt/0",
              "untrimmed_ua": {"tt": 48.0, "ss_hot": 44.6},
              "iout_v": {"tt": 0.26, "ss_hot": 0.15},
              "held_ua": {"tt": 50.0, "ss_hot": 54.8},
              "supply_current_ua": {"tt": 32.3, "ss_hot": 34.8},
              "supply_ua": {"1.12": 49.75, "1.24": 50.26},
              "largest_step": {"tt": 0.011}, "range_ua": {"tt": [38.4, 63.2]},
              "room": {"tt": [0.23, 0.26]},
              "sweep_spread": {"tt": 0.006}, "sweep_ua": {"tt": [49.8, 49.9, 50.1]},
              "checks": {"ratio_hot": {"value": 1.0165, "limit": 1.025, "pass": True}},
              "search": {"tt": {"code": 37, "at_end": False, "iout_ua": 50.0}},
              "startup_ns": {"tt": {"0": 40.8, "max": None, "held": 37.1}},
              "slow_startup_ns": {"tt": {"0": 900.5, "max": 950.0, "held": 930.0}}}
    path = tmp_path / "results.toml"
    reference.write_results({"cgm": result}, corners, path)
    text = path.read_text()
    assert text.startswith("# Generated by sizing/reference.py; do not edit.")
    table = tomllib.loads(text)["cgm"]
    assert table["supply_ua"]["1.12"] == 49.75
    assert table["search"]["tt"]["code"] == 37
    assert table["startup_ns"]["tt"]["max"] == "not settled"
    assert table["slow_startup_ns"]["tt"]["0"] == 900.5
    assert table["sweep_ua"]["tt"] == [49.8, 49.9, 50.1]
    assert table["checks"]["ratio_hot"] == {"value": 1.0165, "limit": 1.025, "pass": True}
