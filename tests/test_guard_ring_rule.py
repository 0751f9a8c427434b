# ------------------------------------------------------------------------
# test_guard_ring_rule.py : cases of the closed guard-ring rule
# ------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
RULE  = ROOT / "rules" / "guard_ring.py"
SPEC  = importlib.util.spec_from_file_location(
    "guard_ring_cases", ROOT / "tests" / "cases" / "guard_ring_cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

NOT_P_RINGED = "nfet diffusion at (0.000, 0.000) um is not inside a closed p+ tap ring"
NOT_N_RINGED = "pfet diffusion at (0.000, 0.000) um is not inside a closed n+ tap ring"

# name, exit code, expected line after "guard_ring: CELL: " (codes 0 and 1)
# or the start of the text after "guard_ring: FILE: " (code 2)
CASES = [
    ("nfet_in_p_ring",           0, "1 nfet and 0 pfet diffusions, all inside closed rings"),
    ("nfet_in_p_ring_gap",       1, NOT_P_RINGED),
    ("nfet_in_p_ring_grid_gap",  1, NOT_P_RINGED),
    ("nfet_in_n_ring",           1, NOT_P_RINGED),
    ("nfet_in_n_ring_in_well",   1, NOT_P_RINGED),
    ("nfet_in_p_ring_in_well",   1, NOT_P_RINGED),
    ("nfet_no_ring",             1, NOT_P_RINGED),
    ("nfet_across_ring",         1, "nfet diffusion at (0.750, 0.000) um is not inside a closed p+ tap ring"),
    ("nfet_onto_ring",           1, "nfet diffusion at (0.425, 0.000) um is not inside a closed p+ tap ring"),
    ("two_nfets_ringed_left",    1, "nfet diffusion at (3.000, 0.000) um is not inside a closed p+ tap ring"),
    ("two_nfets_ringed_right",   1, "nfet diffusion at (-3.000, 0.000) um is not inside a closed p+ tap ring"),
    ("bare_diffusion_in_p_ring", 1, "diffusion at (0.000, 0.000) um touches a gate but is neither an nfet nor a pfet diffusion (n-well or implant cover is missing or partial)"),
    ("pfet_in_n_ring",           0, "0 nfet and 1 pfet diffusions, all inside closed rings"),
    ("pfet_in_p_ring",           1, NOT_N_RINGED),
    ("pfet_ring_other_well",     1, NOT_N_RINGED + " in its own n-well (the n+ ring around it lies in another n-well)"),
    ("pfet_ring_outside_well",   1, NOT_N_RINGED),
    ("empty_top",                2, "cell empty_top has no transistor diffusion"),
    ("no_cell",                  2, "has 0 top cells, one is needed"),
    ("two_tops",                 2, "has 2 top cells, one is needed"),
    ("garbled",                  2, "is not a GDS stream"),
    ("truncated",                2, "cannot be read ("),
    ("missing",                  2, "cannot be read ("),
]


def run_rule(*paths):
    return subprocess.Popen([sys.executable, str(RULE), *map(str, paths)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process):
    stdout, stderr = process.communicate(timeout=60)
    return process.returncode, stdout, stderr


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    paths  = {name: getattr(cases, name)(folder) for name, _, _ in CASES}

    # All runs start before any is awaited, which keeps the file fast.
    running = {name: run_rule(path) for name, path in paths.items()}
    return {name: (paths[name], *finish(process)) for name, process in running.items()}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("guard_ring_files")


def test_case_table_is_complete():
    names = [name for name, _, _ in CASES]
    assert len(names) == len(set(names))
    assert {code for _, code, _ in CASES} == {0, 1, 2}


@pytest.mark.parametrize("name,code,text", CASES, ids=[case[0] for case in CASES])
def test_guard_ring_case(outcomes, name, code, text):
    path, returncode, stdout, stderr = outcomes[name]
    assert returncode == code, stdout + stderr
    if code < 2:
        assert stderr == ""
        assert stdout.splitlines() == [f"guard_ring: {name}: {text}"]
    else:
        assert stdout == ""
        lines = stderr.splitlines()
        assert len(lines) == 1, stderr
        assert lines[0].startswith(f"guard_ring: {path}: {text}"), stderr


def test_no_arguments():
    returncode, stdout, stderr = finish(run_rule())
    assert returncode == 2
    assert stdout == ""
    assert stderr.startswith("usage: ")


def test_clean_and_failing_files(folder):
    clean, failing = cases.nfet_in_p_ring(folder), cases.nfet_no_ring(folder)
    returncode, stdout, stderr = finish(run_rule(clean, failing))
    assert returncode == 1, stdout + stderr
    assert stdout.splitlines() == [
        "guard_ring: nfet_in_p_ring: 1 nfet and 0 pfet diffusions, all inside closed rings",
        f"guard_ring: nfet_no_ring: {NOT_P_RINGED}",
    ]


def test_clean_and_missing_files(folder):
    clean, absent = cases.pfet_in_n_ring(folder), cases.missing(folder)
    returncode, stdout, stderr = finish(run_rule(clean, absent))
    assert returncode == 2, stdout + stderr
    assert stdout.splitlines() == [
        "guard_ring: pfet_in_n_ring: 0 nfet and 1 pfet diffusions, all inside closed rings"]
    assert stderr.startswith(f"guard_ring: {absent}: cannot be read (")


def test_clean_files_pass_together(folder):
    files = [cases.nfet_in_p_ring(folder), cases.pfet_in_n_ring(folder)]
    returncode, stdout, stderr = finish(run_rule(*files))
    assert returncode == 0, stdout + stderr
    assert len(stdout.splitlines()) == 2
