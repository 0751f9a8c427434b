# ------------------------------------------------------------------------
# test_cosim.py : d_cosim hazards of the enable bench and their mends
# ------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SEQUENCER = ROOT / "build/cosim/sequencer_cosim.so"
HIGH = 1.2


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def measures(text, names):
    """Each named measure of an ngspice log; a missing or garbled one fails."""
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        assert match, f"no measure {name} in the log:\n{text[-2000:]}"
        values[name] = float(match.group(1))
    return values


def ngspice(deck, cwd, preload=None):
    env = dict(os.environ)
    if preload:
        env["LD_PRELOAD"] = str(preload)
    completed = subprocess.run(["ngspice", "-b", deck.name], cwd=cwd, env=env,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return completed.stdout


@pytest.fixture(scope="module")
def filler(tmp_path_factory):
    need("gcc")
    folder = tmp_path_factory.mktemp("filler")
    library = folder / "fill_realloc.so"
    subprocess.run(["gcc", "-O2", "-shared", "-fPIC", "-o", str(library),
                    str(CASES / "fill_realloc.c"), "-ldl"], check=True)
    return library


@pytest.fixture(scope="module")
def one_flop(tmp_path_factory):
    need("ngspice", "verilator")
    folder = tmp_path_factory.mktemp("one_flop")
    for name in ("one_flop.v", "one_flop.sp"):
        shutil.copy(CASES / name, folder / name)
    completed = subprocess.run(["ngspice", "-b", "vlnggen", "one_flop.v"], cwd=folder,
                               capture_output=True, text=True, timeout=600)
    assert (folder / "one_flop.so").is_file(), completed.stdout + completed.stderr
    return folder


@pytest.fixture(scope="module")
def bridge(tmp_path_factory):
    need("ngspice")
    if not SEQUENCER.is_file():
        pytest.fail(f"{SEQUENCER} is missing; run make cosim")
    folder = tmp_path_factory.mktemp("bridge")
    shutil.copy(SEQUENCER, folder / SEQUENCER.name)
    deck = (CASES / "sequencer_bridge.sp").read_text()
    for sync in (0, 1):
        text, count = re.subn(r"^\.param sync=1 ", f".param sync={sync} ", deck, flags=re.MULTILINE)
        assert count == 1, "sequencer_bridge.sp has no sync parameter line"
        (folder / f"bridge_{sync}.sp").write_text(text)
    return folder


EDGES = [f"{what}_{phase}" for phase in ("before", "after")
         for what in ("pwr_n_off", "pre_high", "boost_high", "ready_high")]


# ---------------------------------------------------------------- reset
def test_clear_held_low_from_time_zero_leaves_the_flop_set(one_flop):
    """The hazard of design review L2: no falling edge, so no clear."""
    values = measures(ngspice(one_flop / "one_flop.sp", one_flop), ["q_from_zero"])
    assert values["q_from_zero"] > 0.9 * HIGH


def test_clear_falling_after_start_clears_the_flop(one_flop):
    values = measures(ngspice(one_flop / "one_flop.sp", one_flop), ["q_falling"])
    assert values["q_falling"] < 0.1 * HIGH


# ---------------------------------------------------------------- bridge
def test_bridge_passes_every_edge(bridge):
    for sync in (0, 1):
        values = measures(ngspice(bridge / f"bridge_{sync}.sp", bridge), EDGES)
        low = [name for name, value in values.items() if value < 0.9 * HIGH]
        assert not low, f"sync={sync}: {low} never high"


def test_unsynchronised_bridge_drops_an_edge_in_filled_memory(bridge, filler):
    """The bench as it was: d_cosim's unwritten event memory reads ONE, so
    a first rise of an output is taken for no change and never sent."""
    values = measures(ngspice(bridge / "bridge_0.sp", bridge, filler), EDGES)
    assert any(value < 0.1 * HIGH for value in values.values()), values


def test_synchronised_bridge_keeps_every_edge_in_filled_memory(bridge, filler):
    values = measures(ngspice(bridge / "bridge_1.sp", bridge, filler), EDGES)
    low = [name for name, value in values.items() if value < 0.9 * HIGH]
    assert not low, f"{low} never high"


def test_one_flop_reads_the_same_in_filled_memory(one_flop, filler):
    values = measures(ngspice(one_flop / "one_flop.sp", one_flop, filler),
                      ["q_from_zero", "q_falling"])
    assert values["q_from_zero"] > 0.9 * HIGH
    assert values["q_falling"] < 0.1 * HIGH


def test_garbled_log_fails():
    with pytest.raises(AssertionError):
        measures("pre_high_before = 1.2\n", EDGES)
    with pytest.raises(ValueError):
        measures("pre_high_before = high\n", ["pre_high_before"])
