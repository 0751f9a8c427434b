# ------------------------------------------------------------------------
# test_switch.py : measurements of the power switch study
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import switch  # noqa: E402
from switch import (SwitchError, charge, check_sizes, crossing, device_rules, finger_max,  # noqa: E402
                    edge_delay, finger_lines, gate_capacitance, judge, parse_prints,
                    read_waveform, settle_time)

TIMES = np.arange(0.0, 10.0, 1.0)
RAMP_UP = np.array([0.0, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.0, 1.0, 1.0])
RAMP_DOWN = 1.0 - RAMP_UP


# ---------------------------------------------------------------- crossings
def test_rising_crossing_is_interpolated():
    assert crossing(TIMES, RAMP_UP, 0.5, "rising") == pytest.approx(3.5)


def test_falling_crossing_is_interpolated():
    assert crossing(TIMES, RAMP_DOWN, 0.9, "falling") == pytest.approx(1.5)


def test_crossing_in_the_other_direction_is_ignored():
    assert crossing(TIMES, RAMP_UP, 0.5, "falling") is None
    assert crossing(TIMES, RAMP_DOWN, 0.5, "rising") is None


def test_level_just_past_the_peak_is_never_crossed():
    assert crossing(TIMES, RAMP_UP, 1.0, "rising") == pytest.approx(6.0)
    assert crossing(TIMES, RAMP_UP, 1.0001, "rising") is None


def test_crossing_before_the_start_time_is_skipped():
    pulse = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert crossing(TIMES, pulse, 0.5, "rising") == pytest.approx(0.5)
    assert crossing(TIMES, pulse, 0.5, "rising", after=0.6) == pytest.approx(4.5)


@pytest.mark.parametrize("times, wave", [
    ([], []),
    (TIMES, RAMP_UP[:-1]),
    (TIMES, [math.nan] * 10),
    (TIMES[::-1], RAMP_UP),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
])
def test_crossing_rejects_bad_waveforms(times, wave):
    with pytest.raises(SwitchError):
        crossing(times, wave, 0.5, "rising")


def test_crossing_rejects_unknown_direction():
    with pytest.raises(SwitchError, match="neither rising nor falling"):
        crossing(TIMES, RAMP_UP, 0.5, "up")


# ---------------------------------------------------------------- edge delay
def test_falling_edge_delay_runs_from_10_to_90_percent():
    source = np.array([1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    target = np.array([1.0, 1.0, 1.0, 1.0, 0.6, 0.2, 0.0, 0.0, 0.0, 0.0])
    # source 0.9 at 1.1, target 0.1 at 5.5
    assert edge_delay(TIMES, source, target, 0.0, 1.0, "falling", "falling") == pytest.approx(4.4)


def test_rising_edge_delay_runs_from_10_to_90_percent():
    source = np.array([0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    target = np.array([0.0, 0.0, 0.0, 0.0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2])
    # source 0.12 at 1.1, target 1.08 at 4.8
    assert edge_delay(TIMES, source, target, 0.0, 1.2, "rising", "rising") == pytest.approx(3.7)


def test_target_just_short_of_90_percent_has_no_delay():
    source = np.array([1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    short = np.array([1.0, 1.0, 0.5, 0.1001, 0.1001, 0.1001, 0.1001, 0.1001, 0.1001, 0.1001])
    past = short.copy()
    past[-1] = 0.0999
    assert edge_delay(TIMES, source, short, 0.0, 1.0, "falling", "falling") is None
    assert edge_delay(TIMES, source, past, 0.0, 1.0, "falling", "falling") > 0


def test_source_that_never_moves_has_no_delay():
    flat = np.ones(10)
    assert edge_delay(TIMES, flat, RAMP_DOWN, 0.0, 1.0, "falling", "falling") is None


def test_target_edge_before_the_source_edge_is_not_counted():
    source = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    assert edge_delay(TIMES, source, RAMP_DOWN, 0.0, 1.0, "falling", "falling") is None


def test_edge_delay_rejects_rails_out_of_order():
    with pytest.raises(SwitchError, match="not in order"):
        edge_delay(TIMES, RAMP_DOWN, RAMP_DOWN, 1.0, 0.0, "falling", "falling")


# ---------------------------------------------------------------- settling
def settled(value_at_four):
    return np.array([0.0, 0.3, 0.7, 0.95, value_at_four, 1.0, 1.0, 1.0, 1.0, 1.0])


def test_settle_just_past_band_counts_as_outside():
    assert settle_time(TIMES, settled(1.0101), 1.0, 0.0) == pytest.approx(4.0 + 0.0001 / 0.0101)


def test_settle_just_inside_band_counts_as_settled():
    assert settle_time(TIMES, settled(1.0099), 1.0, 0.0) == pytest.approx(3.0 + 0.04 / 0.0599)


def test_settle_takes_the_last_excursion_above_or_below():
    above_last = np.array([0.0, 0.5, 0.97, 1.0, 1.03, 1.0, 1.0, 1.0, 1.0, 1.0])
    below_last = np.array([0.0, 1.5, 1.03, 1.0, 0.97, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settle_time(TIMES, above_last, 1.0, 0.0) == pytest.approx(4.0 + 2 / 3)
    assert settle_time(TIMES, below_last, 1.0, 0.0) == pytest.approx(4.0 + 2 / 3)


def test_settle_counts_from_the_start_time():
    assert settle_time(TIMES, settled(1.0), 1.0, 2.0) == pytest.approx(3.0 + 0.04 / 0.05 - 2.0)


def test_settle_already_inside_at_start_is_zero():
    assert settle_time(TIMES, settled(1.0), 1.0, 5.0) == 0.0


def test_settle_outside_at_the_end_is_none():
    creeping = np.array([0.0, 0.5, 0.8, 0.9, 0.95, 0.97, 0.98, 0.985, 0.988, 0.9899])
    assert settle_time(TIMES, creeping, 1.0, 0.0) is None


def test_settle_works_for_a_falling_wave():
    falling = 2.0 - settled(1.0101)
    assert settle_time(TIMES, falling, 1.0, 0.0) == pytest.approx(4.0 + 0.0001 / 0.0101)


@pytest.mark.parametrize("final, start", [(0.0, 0.0), (math.nan, 0.0), (1.0, 12.0), (1.0, None)])
def test_settle_rejects_bad_final_or_start(final, start):
    with pytest.raises(SwitchError):
        settle_time(TIMES, settled(1.0), final, start)


# ---------------------------------------------------------------- charge
def test_charge_of_a_constant_current():
    assert charge(TIMES, np.full(10, -2e-3), 1.0, 4.0) == pytest.approx(-6e-3)


def test_charge_window_between_samples_is_interpolated():
    current = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert charge(TIMES, current, 1.5, 3.5) == pytest.approx(0.375 + 1.0 + 0.375)


def test_charge_window_outside_the_waveform_raises():
    with pytest.raises(SwitchError, match="outside the waveform"):
        charge(TIMES, np.ones(10), 5.0, 9.5)
    with pytest.raises(SwitchError, match="outside the waveform"):
        charge(TIMES, np.ones(10), 4.0, 4.0)


def test_gate_capacitance_takes_the_larger_in_either_order():
    assert gate_capacitance({"cgate_on_pf": 4.7, "cgate_off_pf": 2.2}) == 4.7
    assert gate_capacitance({"cgate_on_pf": 2.2, "cgate_off_pf": 4.7}) == 4.7


def test_gate_capacitance_that_is_not_positive_raises():
    with pytest.raises(SwitchError, match="not positive"):
        gate_capacitance({"cgate_on_pf": 4.7, "cgate_off_pf": -0.1})


# ---------------------------------------------------------------- ngspice output
LOG = """
Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
temp_op = -2.000000e+01
drop_mv = 2.069800e+01
"""


def test_prints_are_read():
    assert parse_prints(LOG, ["temp_op", "drop_mv"]) == {"temp_op": -20.0, "drop_mv": 20.698}


def test_missing_print_raises():
    with pytest.raises(SwitchError, match="no drop_mv"):
        parse_prints(LOG.replace("drop_mv", "drop"), ["temp_op", "drop_mv"])


def test_garbled_print_raises():
    with pytest.raises(SwitchError, match="garbled value for drop_mv"):
        parse_prints(LOG.replace("2.069800e+01", "2.06x8e+01"), ["drop_mv"])


def test_non_finite_print_raises():
    with pytest.raises(SwitchError, match="non-finite drop_mv"):
        parse_prints(LOG.replace("2.069800e+01", "nan"), ["drop_mv"])


WAVE = (" time            v(pwr_n)        v(gate)\n"
        " 0.00000000e+00  1.20000000e+00  1.20000000e+00\n"
        " 1.00000000e-10  6.00000000e-01  1.20000000e+00\n"
        " 2.00000000e-10  0.00000000e+00  1.10000000e+00\n")


def test_waveform_columns_are_read_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WAVE)
    waves = read_waveform(path, ["time", "v(gate)"])
    assert list(waves["v(gate)"]) == [1.2, 1.2, 1.1]
    assert waves["time"][-1] == pytest.approx(2e-10)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (WAVE.replace("v(gate)", "v(drive)"), "no column v\\(gate\\)"),
    (WAVE.replace("1.10000000e+00", "1.1O000000e+00"), "garbled"),
    (WAVE.rsplit("  1.10000000e+00", 1)[0] + "\n", "garbled"),
    (WAVE.splitlines()[0] + "\n" + WAVE.splitlines()[1] + "\n", "no data"),
    (WAVE.replace("2.00000000e-10", "1.00000000e-10"), "not increasing"),
])
def test_bad_waveform_file_raises(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SwitchError, match=message):
        read_waveform(path, ["time", "v(pwr_n)", "v(gate)"])


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(SwitchError, match="cannot read waveform"):
        read_waveform(tmp_path / "absent.txt", ["time"])


# ---------------------------------------------------------------- sizes and decks
LIMITS = {"pfet_01v8_hvt": {"wmin": 0.42, "wmax": 100.0, "lmin": 0.15, "lmax": 100.0},
          "nfet_01v8":     {"wmin": 0.42, "wmax": 100.0, "lmin": 0.15, "lmax": 100.0}}
HEADER = {"device": "pfet_01v8_hvt", "w": 27.09, "l": 0.15, "fingers": 36, "dummies": 1}
CHAIN = {"inv_n": {"device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1, "dummies": 0}}


def test_rules_file_gives_the_header_finger_limit():
    assert device_rules()["pfet_01v8_hvt"]["wmax"] == 100


def test_missing_or_garbled_rules_file_raises(tmp_path):
    with pytest.raises(SwitchError, match="cannot read"):
        device_rules(tmp_path / "absent.tcl")
    garbled = tmp_path / "rules.tcl"
    garbled.write_text("nfet_01v8 {layer nfet wmin 0.42 wmax x lmin 0.15 lmax 100 kind n}\n")
    with pytest.raises(SwitchError, match="garbled device limits for nfet_01v8"):
        device_rules(garbled)
    garbled.write_text("array set value {grid 0.005}\n")
    with pytest.raises(SwitchError, match="no device limits"):
        device_rules(garbled)


def test_header_at_the_widest_finger_passes():
    check_sizes(HEADER, CHAIN, LIMITS)


def test_widest_finger_is_the_library_latch_up_width():
    assert finger_max("pfet_01v8_hvt") == pytest.approx(27.09)
    assert finger_max("nfet_01v8") == pytest.approx(27.18)


@pytest.mark.parametrize("change, message", [
    ({"w": 27.1}, "finger width"),
    ({"w": 100.0}, "finger width"),
    ({"l": 0.149}, "length"),
    ({"fingers": 35}, "must be even"),
    ({"dummies": 0}, "dummies must be drawn"),
    ({"fingers": 36.0}, "not an integer"),
    ({"device": "pfet_01v8_xyz"}, "no limits"),
])
def test_header_size_just_past_a_rule_raises(change, message):
    with pytest.raises(SwitchError, match=message):
        check_sizes({**HEADER, **change}, CHAIN, LIMITS)


def test_chain_finger_below_the_least_width_raises():
    chain = {"inv_n": {**CHAIN["inv_n"], "w": 0.41}}
    with pytest.raises(SwitchError, match="inv_n: finger width"):
        check_sizes(HEADER, chain, LIMITS)


def test_every_finger_is_its_own_instance():
    lines = finger_lines("hdr", HEADER, "vddi", "gate", "src", "well")
    assert len(lines) == 36
    assert all(" nf=1" in line and " m=" not in line for line in lines)
    assert lines[0].split()[1:5] == ["vddi", "gate", "src", "well"]
    assert lines[1].split()[1:5] == ["src", "gate", "vddi", "well"]


def test_a_swapped_finger_takes_the_geometry_of_the_side_on_its_drain():
    """Two fingers without dummies: the ends are source, the middle drain.
    The second finger's drain terminal is on the source net, so its ad is
    the end region's (0.265 um x W) and its as the shared one's."""
    lines = finger_lines("inv", {**CHAIN["inv_n"], "fingers": 2}, "d", "g", "s", "b")
    first = dict(word.split("=") for word in lines[0].split() if "=" in word)
    second = dict(word.split("=") for word in lines[1].split() if "=" in word)
    assert (float(first["ad"]), float(first["as"])) == pytest.approx((0.14, 0.265))
    assert (float(second["ad"]), float(second["as"])) == pytest.approx((0.265, 0.14))
    assert (float(second["pd"]), float(second["ps"])) == pytest.approx((2.53, 1.28))


def test_chosen_sizes_pass_the_rules():
    check_sizes(switch.HEADER, switch.CHAIN, device_rules())


def test_decks_run_one_thread():
    corner = {"process": "tt", "vdd": 1.2, "temp": 27, "res": "nom", "cap": "nom"}
    for deck in (switch.static_deck, switch.enable_deck, switch.off_deck):
        assert "set num_threads=1" in deck(corner)


# ---------------------------------------------------------------- budgets
def test_budget_just_past_its_limit_is_missed():
    figures = {"drop_mv": 30.01, "cgate_pf": 10.0, "delay_on_ns": None, "delay_off_ns": 9.99,
               "idd_off_ua": 0.2}
    lines = {(label, name): met for label, name, _, _, met in judge({"ss_cold": figures,
                                                                    "ff_hot": figures})}
    assert lines[("header drop", "ss_cold")] is False
    assert lines[("gate capacitance", "ss_cold")] is True
    assert lines[("chain delay on", "ff_hot")] is False
    assert lines[("chain delay off", "ff_hot")] is True
    assert lines[("off current", "ff_hot")] is True
    assert ("header drop", "ff_hot") not in lines
