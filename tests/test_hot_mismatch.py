# ------------------------------------------------------------------------
# test_hot_mismatch.py : hot-corner mismatch figures
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import hot_mismatch  # noqa: E402

NOMINAL = {"idd_on_ma": 2.400, "trim_error": 0.0}


def row(idd, error=0.0, nf=4.9, s11=-11.0, s21=18.0, code=20):
    return {"idd_on_ma": idd, "trim_error": error, "nf_max_db": nf, "s11_max_db": s11,
            "s21_min_db": s21, "trim_code": code}


# ---------------------------------------------------------------- drift
def test_drift_by_hand():
    # the search read 1 % high at 27 C, and the hot current is 2 % above nominal
    sample = row(2.400 * 1.02, error=0.01)
    assert hot_mismatch.drift(sample, NOMINAL) == pytest.approx(1.02 / 1.01 - 1)


def test_drift_of_the_nominal_run_is_zero():
    assert hot_mismatch.drift(dict(NOMINAL), NOMINAL) == pytest.approx(0.0)


def test_drift_refuses_a_reading_with_no_current():
    with pytest.raises(hot_mismatch.SampleError):
        hot_mismatch.drift(row(2.4, error=-1.0), NOMINAL)


@pytest.mark.parametrize("drifted, within", [(1.0199, True), (1.0201, False),
                                             (0.9801, True), (0.9799, False)])
def test_drift_just_past_its_budget_either_way(drifted, within):
    rows = [row(2.400), row(2.400 * drifted)]
    assert hot_mismatch.summary(rows, NOMINAL)["drift_within_budget"] is within


# ---------------------------------------------------------------- picks
@pytest.mark.parametrize("order", [(4.8, 5.1), (5.1, 4.8)])
def test_worst_noise_figure_in_either_order(order):
    rows = [row(2.4, nf=order[0]), row(2.4, nf=order[1])]
    assert hot_mismatch.summary(rows, NOMINAL)["nf_max_db"] == 5.1


@pytest.mark.parametrize("order", [(17.0, 18.5), (18.5, 17.0)])
def test_least_gain_in_either_order(order):
    rows = [row(2.4, s21=order[0]), row(2.4, s21=order[1])]
    assert hot_mismatch.summary(rows, NOMINAL)["s21_min_db"] == 17.0


def test_no_samples_fail():
    with pytest.raises(hot_mismatch.SampleError):
        hot_mismatch.summary([], NOMINAL)


# ---------------------------------------------------------------- logs
def test_log_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("trim_code = 20\nnf_max_db = 4.95\nnf_max_db = 4.97\n")
    assert hot_mismatch.read_log(path, ("trim_code", "nf_max_db")) == {"trim_code": 20.0,
                                                                       "nf_max_db": 4.97}


@pytest.mark.parametrize("text, message", [
    ("trim_code = 20\n", "printed no nf_max_db"),
    ("trim_code = 20\nnf_max_db = soon\n", "garbled"),
    ("trim_code = 20\nnf_max_db = nan\n", "non-finite"),
])
def test_bad_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(hot_mismatch.SampleError, match=message):
        hot_mismatch.read_log(path, ("trim_code", "nf_max_db"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(hot_mismatch.SampleError, match="cannot read"):
        hot_mismatch.read_log(tmp_path / "run.log", ("trim_code",))


def test_run_folders_in_sample_order(tmp_path):
    for name in ("ss_hot", "ss_hot_sample_10", "ss_hot_sample_2", "ss_hot_temp_85"):
        (tmp_path / name).mkdir()
    nominal, samples = hot_mismatch.run_folders(tmp_path, "ss_hot")
    assert nominal.name == "ss_hot"
    assert [path.name for path in samples] == ["ss_hot_sample_2", "ss_hot_sample_10"]


def test_run_folders_without_samples_fail(tmp_path):
    (tmp_path / "ss_hot").mkdir()
    with pytest.raises(hot_mismatch.SampleError, match="no runs"):
        hot_mismatch.run_folders(tmp_path, "ss_hot")


def test_measure_lines_are_read_without_their_place(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("s11_max_db          =  -1.533278e+01 at=  9.471138e+08\n")
    assert hot_mismatch.read_log(path, ("s11_max_db",)) == {"s11_max_db": -15.33278}
