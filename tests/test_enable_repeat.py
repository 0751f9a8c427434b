# ------------------------------------------------------------------------
# test_enable_repeat.py : tally and report of repeated enable runs
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import enable_repeat  # noqa: E402

BASE = {name: 100.0 for name in enable_repeat.FIGURES}


def result(notes=(), **changes):
    return ({**BASE, **changes}, list(notes))


def test_folder_names_differ_in_length():
    lengths = {len(enable_repeat.folder_name(index)) for index in range(20)}
    assert len(lengths) == 20


def test_identical_runs_give_one_set():
    count, misses, distinct = enable_repeat.tally([result(), result(), result()])
    assert (count, misses, len(distinct)) == (3, 0, 1)


@pytest.mark.parametrize("order", [0, 1])
def test_a_different_run_is_counted_in_either_order(order):
    runs = [result(), result(pre_width_off100n_after_ns=0.0)]
    if order:
        runs.reverse()
    count, misses, distinct = enable_repeat.tally(runs)
    assert (count, misses, len(distinct)) == (2, 0, 2)
    assert sorted(distinct.values()) == [1, 1]


def test_a_difference_below_the_printed_digits_is_one_set():
    _, _, distinct = enable_repeat.tally([result(), result(t_on_off1u_before_ns=100.00001)])
    assert len(distinct) == 1


def test_a_run_with_a_note_is_a_miss():
    runs = [result(), result(notes=["offop before: PRE did not pulse"], t_on_offop_before_ns=400.0)]
    count, misses, distinct = enable_repeat.tally(runs)
    assert (count, misses, len(distinct)) == (2, 1, 2)


def test_report_names_the_run_and_counts():
    runs = [result(), result(), result(notes=["x"], t_on_off1u_after_ns=400.0)]
    text = enable_repeat.report("mended", "ff_cold", "commit abc", runs)
    assert "commit abc" in text
    assert "1 of 3 runs" in text
    assert "gave 2\ndistinct sets" in text
    assert "   * - Runs\n     - 2\n     - 1\n" in text
    assert "   * - t_on_off1u_after_ns\n     - 100.0000\n     - 400.0000\n" in text


def test_figures_cover_every_start_and_phase():
    for start in enable_repeat.enable_post.STARTS:
        for phase in enable_repeat.enable_post.PHASES:
            for stem in ("t_on", "pre_width", "t_ready"):
                assert f"{stem}_{start}_{phase}_ns" in enable_repeat.FIGURES


def test_figures_are_those_the_post_script_prints(tmp_path, monkeypatch):
    figures = {"t_on_ns": 40.0, "final_db": 0.0, "t_ready_ns": 320.0, "ref_start_ns": 30.0,
               "pre_width_ns": 100.0, "vddi_en_v": 0.0, "boost_ns": 60.0}
    runs = {(start, phase): (figures, []) for start in enable_repeat.enable_post.STARTS
            for phase in enable_repeat.enable_post.PHASES}
    monkeypatch.setattr(enable_repeat.enable_post, "measure", lambda folder: runs)
    values, notes = enable_repeat.figures_of(tmp_path)
    assert values["t_on_off1u_after_ns"] == 40.0
    assert notes == []


def test_missing_figure_fails(tmp_path, monkeypatch):
    short = [(name, 1.0) for name in enable_repeat.FIGURES[:-1]]
    monkeypatch.setattr(enable_repeat.enable_post, "measure", lambda folder: {})
    monkeypatch.setattr(enable_repeat.enable_post, "summary", lambda runs: (short, []))
    with pytest.raises(enable_repeat.RepeatError):
        enable_repeat.figures_of(tmp_path)


def test_missing_source_fails(tmp_path, capsys):
    status = enable_repeat.main([str(tmp_path), "--label", "x", "--run", "y", "--analyse-only"])
    assert status == 1
    assert "run.sp is missing" in capsys.readouterr().err
