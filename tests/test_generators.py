# ------------------------------------------------------------------------
# test_generators.py : parameter checks of the rfcells generators
# ------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def read_cases():
    """The case table, read with tclsh so the Tcl list is parsed as Tcl."""
    script = (
        "source tests/cases/generator_cases.tcl\n"
        "foreach {n g p e} $generator_cases { puts [join [list $n $e] \\t] }\n"
        "foreach {n r g p e} $rule_cases { puts [join [list $n $e] \\t] }\n"
    )
    text = subprocess.run(["tclsh"], input=script, text=True, cwd=ROOT,
                          capture_output=True, check=True).stdout
    return [tuple(line.split("\t", 1)) for line in text.splitlines()]


CASES = read_cases()


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    out = tmp_path_factory.mktemp("generators") / "outcomes.tsv"
    run = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
         "tests/generator_cases.tcl"],
        cwd=ROOT, env={**os.environ, "CASES_OUT": str(out)},
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    table = {}
    for line in out.read_text().splitlines():
        name, outcome, left, message = line.split("\t", 3)
        table[name] = (outcome, left == "1", message)
    return table


def test_case_table_is_complete():
    names = [name for name, _ in CASES]
    assert len(names) == len(set(names))
    assert any(expect == "draws" for _, expect in CASES)
    assert any(expect != "draws" for _, expect in CASES)


@pytest.mark.parametrize("name,expect", CASES, ids=[c[0] for c in CASES])
def test_generator_case(outcomes, name, expect):
    outcome, left, message = outcomes[name]
    if expect == "draws":
        assert outcome == "drew", message
        assert left
    else:
        assert outcome == "error", f"drew where '{expect}' was expected"
        assert re.search(re.escape(expect), message), message
        assert not left, "a rejected call left a cell behind"
