# ------------------------------------------------------------------------
# test_trim_sweep.py : full code sweep deck and its judgement
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_sweep  # noqa: E402

DECK = """* run
xdut VDD 0 lna
.control
search
.endc
.control
bench
.endc
.end
"""


def test_sweep_replaces_both_control_blocks():
    text = trim_sweep.sweep_deck(DECK, bits=2)
    assert "search" not in text and "bench" not in text
    assert "foreach code 0 1 2 3" in text
    assert text.count(".control") == 1
    assert "alterparam trim1 = $&bit" in text


@pytest.mark.parametrize("deck", [DECK.replace(".control\nbench\n.endc\n", ""), DECK + ".control\nx\n.endc\n"])
def test_sweep_refuses_an_unknown_deck(deck):
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.sweep_deck(deck)


def test_readings_and_judgement():
    log = "\n".join(f"sweep {code} {1.0 + 0.01 * code:.6e}" for code in range(4))
    currents = trim_sweep.readings(log, bits=2)
    figures = trim_sweep.judge(currents, 1.014)
    assert figures["nearest"] == 1
    assert figures["falling"] == 0
    assert figures["least_step"] == pytest.approx(0.01)


@pytest.mark.parametrize("currents, nearest", [([1.0, 1.02, 1.01, 1.03], 2), ([1.0, 1.01, 1.02, 1.03], 1)])
def test_falling_step_is_counted_and_ties_go_low(currents, nearest):
    figures = trim_sweep.judge(currents, 1.015)
    assert figures["nearest"] == nearest
    assert figures["falling"] == (1 if currents[2] < currents[1] else 0)


@pytest.mark.parametrize("log", ["sweep 0 1.0\nsweep 1 1.1\nsweep 2 1.2\n",
                                 "sweep 0 1.0\nsweep 1 x\nsweep 2 1.2\nsweep 3 1.3\n",
                                 "sweep 0 1.0 extra\n"])
def test_missing_or_garbled_readings_fail(log):
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.readings(log, bits=2)


def test_target_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.param lna_trim_target_ma=2.1281\n")
    assert trim_sweep.target_ma(path) == pytest.approx(2.1281)
    path.write_text("* cells\n")
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.target_ma(path)
