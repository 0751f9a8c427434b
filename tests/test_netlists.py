# ------------------------------------------------------------------------
# test_netlists.py : committed test-cell netlists match their generator
# ------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def committed(name):
    """The netlist as committed, since make build rewrites the work tree."""
    return subprocess.run(["git", "show", f"HEAD:netlist/{name}"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout


def test_committed_netlists_are_current(tmp_path):
    subprocess.run(["tclsh", "netlist/testcells.tcl", str(tmp_path)], cwd=ROOT, check=True)
    subprocess.run(["tclsh", "netlist/lna.tcl", str(tmp_path)], cwd=ROOT, check=True)
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    listed = subprocess.run(["git", "ls-tree", "--name-only", "HEAD", "netlist/"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    assert written == sorted(Path(name).name for name in listed if name.endswith(".spice"))
    for name in written + ["lna_trim.inc"]:
        assert (tmp_path / name).read_text() == committed(name), name


def test_block_writer_refuses_a_parameter_file_without_an_entry(tmp_path):
    params = tmp_path / "params.tcl"
    params.write_text("set lna_params {m1 {device nfet_01v8_lvt w 4 l 0.15 nf 4 dummies 2}}\n")
    run = subprocess.run(["tclsh", "netlist/lna.tcl", str(tmp_path), str(params)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "has no entry" in run.stderr
    assert not (tmp_path / "lna.spice").exists()
