# ------------------------------------------------------------------------
# test_sequencer.py : Icarus testbench of the enable sequencer
# ------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl/sequencer.v"
BENCH = ROOT / "rtl/tb/sequencer_tb.v"
START = ROOT / "rtl/tb/sequencer_start_tb.v"


def run_bench(tmp_path, source, parameters=(), bench=BENCH):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / bench.stem
    options = [f"-P{bench.stem}.{name}={value}" for name, value in parameters]
    subprocess.run(["iverilog", "-g2012", "-Wall", *options, "-o", str(binary), str(source), str(bench)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("bench", [BENCH, START], ids=["reset", "no_reset_edge"])
@pytest.mark.parametrize("parameters", [(), (("N_PRE", 3), ("N_BOOST", 2), ("N_READY", 7)),
                                        (("N_PRE", 3), ("N_BOOST", 1), ("N_READY", 7))])
def test_sequencer_meets_its_timing(tmp_path, parameters, bench):
    completed = run_bench(tmp_path, SOURCE, parameters, bench)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "checks passed" in completed.stdout
    assert "FAIL" not in completed.stdout


def test_testbench_refuses_parameters_it_cannot_test(tmp_path):
    completed = run_bench(tmp_path, SOURCE, (("N_PRE", 2), ("N_BOOST", 1), ("N_READY", 4)))
    assert completed.returncode != 0
    assert "N_PRE" in completed.stdout + completed.stderr


# ---------------------------------------------------------------- refused parameters
# N_BOOST must lie from 1 to N_PRE - 1 (N_PRE = 5 here).
BOOST_CASES = [(0, True), (1, False), (4, False), (5, True), (6, True)]


@pytest.mark.parametrize("n_boost, refused", BOOST_CASES)
def test_icarus_refuses_boost_not_below_pre(tmp_path, n_boost, refused):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    completed = subprocess.run(["iverilog", "-g2012", "-Wall", f"-P{BENCH.stem}.N_BOOST={n_boost}",
                                "-o", str(tmp_path / "bench"), str(SOURCE), str(BENCH)],
                               capture_output=True, text=True, timeout=120)
    if refused:
        assert completed.returncode != 0
        assert "N_BOOST" in completed.stdout + completed.stderr
    else:
        assert completed.returncode == 0, completed.stdout + completed.stderr


@pytest.mark.parametrize("n_boost, refused", BOOST_CASES)
def test_verilator_refuses_boost_not_below_pre(tmp_path, n_boost, refused):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    completed = subprocess.run(["verilator", "--lint-only", "-Wall", f"-GN_BOOST={n_boost}", str(SOURCE)],
                               cwd=tmp_path, capture_output=True, text=True, timeout=120)
    if refused:
        assert completed.returncode != 0
        assert "N_BOOST" in completed.stdout + completed.stderr
    else:
        assert completed.returncode == 0, completed.stdout + completed.stderr


@pytest.mark.parametrize("bench", [BENCH, START], ids=["reset", "no_reset_edge"])
def test_testbench_catches_stuck_precharge(tmp_path, bench):
    patch = ROOT / "tests/faults/stuck_precharge.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(SOURCE, copy / "rtl/sequencer.v")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    completed = run_bench(tmp_path, copy / "rtl/sequencer.v", bench=bench)
    assert completed.returncode != 0
    assert "FAIL" in completed.stdout
