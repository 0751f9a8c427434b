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


def run_bench(tmp_path, source, parameters=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "sequencer_tb"
    options = [f"-Psequencer_tb.{name}={value}" for name, value in parameters]
    subprocess.run(["iverilog", "-g2012", "-Wall", *options, "-o", str(binary), str(source), str(BENCH)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("parameters", [(), (("N_PRE", 3), ("N_READY", 7))])
def test_sequencer_meets_its_timing(tmp_path, parameters):
    completed = run_bench(tmp_path, SOURCE, parameters)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "checks passed" in completed.stdout
    assert "FAIL" not in completed.stdout


def test_testbench_refuses_parameters_it_cannot_test(tmp_path):
    completed = run_bench(tmp_path, SOURCE, (("N_PRE", 2), ("N_READY", 4)))
    assert completed.returncode != 0
    assert "N_PRE" in completed.stdout + completed.stderr


def test_testbench_catches_stuck_precharge(tmp_path):
    patch = ROOT / "tests/faults/stuck_precharge.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(SOURCE, copy / "rtl/sequencer.v")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    completed = run_bench(tmp_path, copy / "rtl/sequencer.v")
    assert completed.returncode != 0
    assert "FAIL" in completed.stdout
