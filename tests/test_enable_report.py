# ------------------------------------------------------------------------
# test_enable_report.py : per-corner enable table from sign-off run folders
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import enable_report  # noqa: E402

POST = {"t_on_before_ns": 50.0, "t_on_after_ns": 51.4, "t_on_ns": 51.4, "t_ready_ns": 320.2,
        "ref_start_ns": 41.8, "pre_width_before_ns": 100.1, "pre_width_after_ns": 119.9,
        "pre_residue_before_mv": -3.0, "pre_residue_after_mv": -2.9}


def make_run(spec, corner, code=46, supply_code=None, t_on=None, ref=None, post=None):
    folder = spec / "enable" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"trim_code = {code:.10e}\ntemp_c = 27\nsettled_mv = 38\n")
    figures = dict(POST)
    if t_on is not None:
        figures["t_on_ns"] = t_on
    if ref is not None:
        figures["ref_start_ns"] = ref
    text = post if post is not None else "".join(f"{k} = {v:.4f}\n" for k, v in figures.items())
    (folder / "post.log").write_text(text)
    supply = spec / "supply" / enable_report.process_corner(corner)
    if not supply.exists():
        supply.mkdir(parents=True)
        (supply / "run.log").write_text(f"trim_code = {supply_code if supply_code is not None else code:.10e}\n")


def test_table_names_each_run_and_the_latest(tmp_path):
    make_run(tmp_path, "tt")
    make_run(tmp_path, "tt_temp_-20", t_on=70.0)
    rows = enable_report.collect(tmp_path)
    text = enable_report.render(rows, "test run")
    assert "tt at -20" in text
    assert "latest t_on_ns is 70.0 ns, at tt at -20" in text


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)])
def test_worst_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "ff_hot", t_on=first, ref=second)
    make_run(tmp_path, "ss_hot", code=62, t_on=second, ref=first)
    rows = enable_report.collect(tmp_path)
    assert enable_report.worst(rows, "t_on_ns") == (("ss_hot" if second > first else "ff_hot"), 80.0)
    assert enable_report.worst(rows, "ref_start_ns") == (("ff_hot" if second > first else "ss_hot"), 80.0)


def test_code_differing_from_supply_fails(tmp_path):
    make_run(tmp_path, "ss_hot", code=62, supply_code=61)
    with pytest.raises(enable_report.ReportError, match="differs"):
        enable_report.collect(tmp_path)


def test_code_held_across_temperature(tmp_path):
    make_run(tmp_path, "ss_hot", code=62)
    make_run(tmp_path, "ss_hot_temp_-20", code=61)
    with pytest.raises(enable_report.ReportError, match="ss_hot_temp_-20"):
        enable_report.collect(tmp_path)


@pytest.mark.parametrize("post", ["", "t_on_ns = abc\n", "t_on_ns = nan\n"])
def test_missing_or_garbled_post_fails(tmp_path, post):
    make_run(tmp_path, "tt", post=post)
    with pytest.raises(enable_report.ReportError):
        enable_report.collect(tmp_path)


def test_missing_supply_run_fails(tmp_path):
    make_run(tmp_path, "tt")
    (tmp_path / "supply/tt/run.log").unlink()
    with pytest.raises(enable_report.ReportError, match="missing"):
        enable_report.collect(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(enable_report.ReportError):
        enable_report.collect(tmp_path)
    (tmp_path / "enable").mkdir()
    with pytest.raises(enable_report.ReportError):
        enable_report.collect(tmp_path)
    assert enable_report.main([str(tmp_path), "--run", "x", "--output", str(tmp_path / "out.rst")]) == 1


def test_stuck_precharge_has_no_residue(tmp_path):
    post = "".join(f"{k} = {v:.4f}\n" for k, v in POST.items() if "residue" not in k)
    make_run(tmp_path, "tt", post=post)
    text = enable_report.render(enable_report.collect(tmp_path), "run")
    assert "none / none" in text
