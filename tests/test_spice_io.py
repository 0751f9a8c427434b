# ------------------------------------------------------------------------
# test_spice_io.py : shared ngspice run and output helpers
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import spice_io  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIMES = np.arange(0.0, 10.0, 1.0)
FINAL = 0.4
BAND  = 0.003


class RunError(Exception):
    pass


# ---------------------------------------------------------------- runs
def test_run_returns_its_prints_and_keeps_deck_and_log(tmp_path):
    values = spice_io.simulate(tmp_path, "rc", (CASES / "spice_io_rc.sp").read_text(),
                               ["temp_c", "out_end"], RunError)
    assert values["temp_c"] == pytest.approx(27.0)
    assert values["out_end"] == pytest.approx(1 - math.exp(-10), abs=1e-4)
    assert (tmp_path / "rc.sp").exists() and "out_end" in (tmp_path / "rc.out").read_text()


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(RunError, match=r"ngspice failed on .*bad\.sp \(exit [1-9]"):
        spice_io.simulate(tmp_path, "bad", (CASES / "spice_io_no_subckt.sp").read_text(),
                          ["out_v"], RunError)


def test_run_without_a_print_asked_for_fails(tmp_path):
    with pytest.raises(RunError, match="printed no vcas_final"):
        spice_io.simulate(tmp_path, "rc", (CASES / "spice_io_rc.sp").read_text(),
                          ["temp_c", "vcas_final"], RunError)


def test_run_waveform_settles_at_ln_100_time_constants(tmp_path):
    spice_io.simulate(tmp_path, "rc", (CASES / "spice_io_rc.sp").read_text(), ["temp_c"],
                      RunError)
    waves = spice_io.read_waveform(tmp_path / "wave.txt", ["time", "out"], RunError)
    settle = spice_io.settle_time(waves["time"], waves["out"], 1.0, 0.01, RunError)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("value", [27.0099, 26.9901])
def test_temperature_inside_its_tolerance_passes(value):
    spice_io.check_temp(value, 27.0, "tt op", RunError)


@pytest.mark.parametrize("value", [27.0101, 26.9899])
def test_temperature_just_past_its_tolerance_fails(value):
    with pytest.raises(RunError, match="tt op ran at"):
        spice_io.check_temp(value, 27.0, "tt op", RunError)


# ---------------------------------------------------------------- ngspice output
def test_prints_are_read():
    text = "Doing analysis at TEMP = 27.000000\ntemp_c = 2.7e+01\nout_end = 9.9e-01\n"
    assert spice_io.parse_prints(text, ["temp_c", "out_end"], RunError) == {
        "temp_c": 27.0, "out_end": 0.99}


@pytest.mark.parametrize("text, message", [
    ("temp_c = 27\n", "printed no out_end"),
    ("temp_c = 27\nout_end = 9.9e-0x\n", "garbled value for out_end"),
    ("temp_c = 27\nout_end = nan\n", "non-finite out_end"),
])
def test_missing_or_garbled_print_fails(text, message):
    with pytest.raises(RunError, match=message):
        spice_io.parse_prints(text, ["temp_c", "out_end"], RunError)


def test_waveform_columns_are_read_by_name():
    waves = spice_io.read_waveform(CASES / "spice_io_wave.txt", ["time", "im3"], RunError)
    assert list(waves) == ["time", "im3"]
    assert list(waves["im3"]) == pytest.approx([0.0, 1e-3, 2e-3])


@pytest.mark.parametrize("name, columns, message", [
    ("spice_io_absent.txt", ["time"], "cannot read waveform"),
    ("spice_io_wave_garbled.txt", ["time", "pbias"], "garbled waveform"),
    ("spice_io_wave.txt", ["time", "vcas"], "no column vcas"),
])
def test_missing_or_garbled_waveform_fails(name, columns, message):
    with pytest.raises(RunError, match=message):
        spice_io.read_waveform(CASES / name, columns, RunError)


# ---------------------------------------------------------------- checks
@pytest.mark.parametrize("value", [True, "0.4", None, math.nan, math.inf])
def test_value_that_is_not_a_finite_number_fails(value):
    with pytest.raises(RunError, match="not a finite number"):
        spice_io.finite("final value", value, RunError)


@pytest.mark.parametrize("times, wave, message", [
    ([0.0], [1.0], "empty"),
    (TIMES, TIMES[:-1], "differ in length"),
    (TIMES, [math.nan] * 10, "non-finite"),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], "not increasing"),
])
def test_bad_waveform_fails(times, wave, message):
    with pytest.raises(RunError, match=message):
        spice_io.checked_waveform(times, wave, RunError)


# ---------------------------------------------------------------- settling
def settled(excursion):
    wave = np.full(10, FINAL)
    wave[:3] = 1.0
    wave[3] = FINAL + excursion
    return wave


def test_settle_just_past_the_band_counts_as_outside():
    time = spice_io.settle_time(TIMES, settled(1.01 * BAND), FINAL, BAND, RunError)
    assert time == pytest.approx(3.0 + 0.01 / 1.01)


def test_settle_just_inside_the_band_counts_as_settled():
    time = spice_io.settle_time(TIMES, settled(0.99 * BAND), FINAL, BAND, RunError)
    assert time == pytest.approx(2.0 + (1.0 - FINAL - BAND) / (1.0 - FINAL - 0.99 * BAND))


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_takes_the_last_excursion_in_either_order(sign):
    wave = np.full(10, FINAL)
    wave[1] = FINAL + sign * 0.05
    wave[6] = FINAL - sign * 0.05
    assert spice_io.settle_time(TIMES, wave, FINAL, BAND, RunError) == pytest.approx(6.94)


def test_settle_counts_from_start_and_ignores_what_follows_stop():
    wave = settled(0.0)
    wave[9] = FINAL + 0.01
    assert spice_io.settle_time(TIMES, wave, FINAL, BAND, RunError) is None
    time = spice_io.settle_time(TIMES, wave, FINAL, BAND, RunError, start=1.0, stop=7.0)
    assert time == pytest.approx(2.0 + 0.597 / 0.6 - 1.0)


def test_settle_inside_from_the_start_is_zero():
    assert spice_io.settle_time(TIMES, settled(0.0), FINAL, BAND, RunError, start=4.0) == 0.0


@pytest.mark.parametrize("tolerance, start, stop", [
    (0.0, 0.0, None), (-BAND, 0.0, None), (math.inf, 0.0, None),
    (BAND, math.nan, None), (BAND, 9.5, None), (BAND, 4.0, 3.0),
])
def test_settle_rejects_a_bad_band_or_window(tolerance, start, stop):
    with pytest.raises(RunError):
        spice_io.settle_time(TIMES, settled(0.0), FINAL, tolerance, RunError, start, stop)


# ---------------------------------------------------------------- results files
@pytest.mark.parametrize("value, text", [
    (None, '"never"'), (True, "true"), (7, "7"), (0.123456, "0.12346"), ("ff_hot", '"ff_hot"'),
    ([1, None], '[1, "never"]'), ({"pass": False, "value": 1.5}, "{ pass = false, value = 1.5 }"),
])
def test_values_are_written_as_toml(value, text):
    assert spice_io.toml_value(value) == text


def test_missing_value_takes_the_word_given_at_every_depth():
    assert spice_io.toml_value({"max": [None]}, missing="not settled") == \
        '{ max = ["not settled"] }'
