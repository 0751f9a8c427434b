# ------------------------------------------------------------------------
# test_enable_report.py : per-corner enable table from sign-off run folders
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import enable_report  # noqa: E402

RUNS = enable_report.RUNS
POST = {"t_on_ns": 51.4, "t_ready_ns": 320.2, "ref_start_ns": 41.8,
        **{f"t_on_{start}_{phase}_ns": 50.0 for start, phase in RUNS},
        **{f"pre_width_{start}_{phase}_ns": 100.1 if phase == "before" else 119.9
           for start, phase in RUNS},
        **{f"pre_residue_{start}_{phase}_mv": -0.8 for start, phase in RUNS},
        "t_on_vddi0_after_ns": 51.4}


def post_text(figures=POST, name=None, value=None):
    """Figures as the post script prints them, with `name` left out or, given a value, replaced."""
    lines = []
    for key, figure in figures.items():
        if key != name:
            lines.append(f"{key} = {figure:.4f}\n")
        elif value is not None:
            lines.append(f"{key} = {value}\n")
    return "".join(lines)


def make_run(spec, corner, code=46, supply_code=None, post=None, **changes):
    folder = spec / "enable" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"trim_code = {code:.10e}\ntemp_c = 27\nsettled_mv = 38\n")
    (folder / "post.log").write_text(post if post is not None else post_text({**POST, **changes}))
    supply = spec / "supply" / enable_report.process_corner(corner)
    if not supply.exists():
        supply.mkdir(parents=True)
        (supply / "run.log").write_text(f"trim_code = {supply_code if supply_code is not None else code:.10e}\n")


def test_table_names_each_run_and_the_latest(tmp_path):
    make_run(tmp_path, "tt")
    make_run(tmp_path, "tt_temp_-20", t_on_ns=70.0, t_on_off1u_before_ns=70.0)
    text = enable_report.render(enable_report.collect(tmp_path), "test run")
    assert "   * - tt\n     - 27\n     - 46\n     - 51.4\n     - vddi0 after\n     - 320.2\n" in text
    assert "     - 100.1 / 119.9\n     - -0.80\n" in text
    assert "latest t_on_ns is 70.0 ns, at tt at -20 from start off1u with EN before the clock edge" in text


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)])
def test_worst_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "ff_hot", t_on_ns=first, ref_start_ns=second)
    make_run(tmp_path, "ss_hot", code=62, t_on_ns=second, ref_start_ns=first)
    rows = enable_report.collect(tmp_path)
    assert enable_report.worst(rows, "t_on_ns") == (("ss_hot" if second > first else "ff_hot"), 80.0)
    assert enable_report.worst(rows, "ref_start_ns") == (("ff_hot" if second > first else "ss_hot"), 80.0)


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)])
def test_latest_start_and_phase_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "tt", t_on_offop_before_ns=first, t_on_off100n_after_ns=second)
    [(_, figures)] = enable_report.collect(tmp_path)
    expected = ("off100n", "after") if second > first else ("offop", "before")
    assert enable_report.latest_run(figures) == (*expected, 80.0)


@pytest.mark.parametrize("first, second", [(-3.0, 2.5), (2.5, -3.0)])
def test_largest_residue_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "tt", pre_residue_vddi0_before_mv=first, pre_residue_off1u_after_mv=second)
    [(_, figures)] = enable_report.collect(tmp_path)
    assert enable_report.largest_residue(figures) == -3.0


@pytest.mark.parametrize("first, second", [(0.0, 130.0), (130.0, 0.0)])
def test_pre_widths_in_both_orders(tmp_path, first, second):
    make_run(tmp_path, "tt", pre_width_offop_after_ns=first, pre_width_off1u_before_ns=second)
    [(_, figures)] = enable_report.collect(tmp_path)
    assert enable_report.pre_widths(figures) == (0.0, 130.0)


def test_code_differing_from_supply_fails(tmp_path):
    make_run(tmp_path, "ss_hot", code=62, supply_code=61)
    with pytest.raises(enable_report.ReportError, match="differs"):
        enable_report.collect(tmp_path)


def test_code_held_across_temperature(tmp_path):
    make_run(tmp_path, "ss_hot", code=62)
    make_run(tmp_path, "ss_hot_temp_-20", code=61)
    with pytest.raises(enable_report.ReportError, match="ss_hot_temp_-20"):
        enable_report.collect(tmp_path)


@pytest.mark.parametrize("post", ["", "t_on_ns = abc\n", "t_on_ns = nan\n",
                                  post_text(name="t_on_off1u_after_ns"),
                                  post_text(name="pre_width_offop_before_ns"),
                                  post_text(name="t_ready_ns"),
                                  post_text(name="t_on_off100n_before_ns", value="abc"),
                                  post_text(name="pre_residue_vddi0_after_mv", value="nan")])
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
    make_run(tmp_path, "tt", post=post_text({k: v for k, v in POST.items() if "residue" not in k}))
    text = enable_report.render(enable_report.collect(tmp_path), "run")
    assert "     - none\n" in text
