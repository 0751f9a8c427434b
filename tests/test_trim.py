# ------------------------------------------------------------------------
# test_trim.py : trim code search
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from trim import TrimError, search  # noqa: E402

RISING = [40.0, 44.0, 48.5, 52.0, 55.5, 60.0]


def reader(values):
    return lambda code: values[code]


def test_target_past_highest_code_stops_at_end():
    assert search(reader(RISING), range(6), 60.5) == (5, True)


def test_target_just_inside_picks_interior_code():
    assert search(reader(RISING), range(6), 57.7) == (4, False)


def test_target_past_lowest_code_stops_at_start():
    assert search(reader(RISING), range(6), 39.9) == (0, True)


def test_rising_and_falling_current_pick_the_same_reading():
    falling = list(reversed(RISING))
    assert search(reader(RISING), range(6), 49.0) == (2, False)
    assert search(reader(falling), range(6), 49.0) == (3, False)


def test_tie_takes_the_lower_current():
    assert search(reader([49.0, 51.0]), range(2), 50.0) == (0, True)
    assert search(reader([51.0, 49.0]), range(2), 50.0) == (1, True)


def test_codes_beyond_zero_keep_their_numbers():
    values = {8: 45.0, 9: 50.2, 10: 55.0}
    assert search(values.__getitem__, [8, 9, 10], 50.0) == (9, False)


def test_every_code_far_below_raises():
    with pytest.raises(TrimError, match="farther than 10%"):
        search(reader([30.0, 33.0, 36.0, 39.0]), range(4), 50.0)


def test_far_limit_is_relative_to_target():
    assert search(reader([44.9, 45.1]), range(2), 50.0) == (1, True)
    with pytest.raises(TrimError):
        search(reader([44.0, 44.9]), range(2), 50.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "50", True])
def test_non_number_reading_raises(bad):
    values = [45.0, bad, 55.0]
    with pytest.raises(TrimError, match="code 1"):
        search(reader(values), range(3), 50.0)


def test_failing_read_raises():
    def read(code):
        if code == 2:
            raise RuntimeError("ngspice stopped")
        return 50.0

    with pytest.raises(TrimError, match="reading code 2 failed: ngspice stopped"):
        search(read, range(4), 50.0)


def test_empty_range_and_bad_target_raise():
    with pytest.raises(TrimError):
        search(reader(RISING), [], 50.0)
    with pytest.raises(TrimError):
        search(reader(RISING), range(6), math.nan)
