# ------------------------------------------------------------------------
# test_mismatch.py : Pelgrom fit, mirror sigma and the results file
# ------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import corners   # noqa: E402
import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402

KNOWN = {"a_vt": 7.5e-3, "a_beta": 0.012}


def synthetic_rows(coefficients):
    """One row per pair of PAIRS, its sigma the exact one of coefficients."""
    rows = []
    for index, (wf, l, nf, iref) in enumerate(mismatch.PAIRS):
        row = {"wf": wf, "l": l, "nf": nf, "iref": iref, "area": wf * nf * l,
               "gm_id": 3.0 + 0.7 * index}
        row["sigma"] = mismatch.pair_sigma(coefficients, row)
        row["a_vt_drawn"] = 9e-3
        row["sensitivity"] = 0.7
        rows.append(row)
    return rows


def results_text(tmp_path):
    rows = synthetic_rows(KNOWN)
    table = mismatch.residuals(KNOWN, rows)
    bias = {"candidate": "cgm", "corner": "tt", "temp": 27.0, "vddi": 1.2,
            "code": mismatch.REFERENCE_CODE, "seeds": list(mismatch.SEEDS),
            "mean": 48e-6, "sigma": 0.09}
    path = tmp_path / "written.toml"
    mismatch.write(table, KNOWN, bias, path)
    return path.read_text()


def saved(tmp_path, text):
    path = tmp_path / "results.toml"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- results file
def test_committed_file_loads():
    table = mismatch.load()
    assert table["fit"]["a_vt"] > 0
    assert len(table["pair"]) == len(mismatch.PAIRS)
    assert table["reference"]["code"] == mismatch.REFERENCE_CODE
    assert 0 < table["reference"]["sigma"] < 1


def test_written_file_reads_back(tmp_path):
    table = mismatch.load(saved(tmp_path, results_text(tmp_path)))
    assert table["fit"]["a_vt"] == KNOWN["a_vt"]
    assert table["fit"]["a_beta"] == KNOWN["a_beta"]
    assert table["reference"]["mean"] == 48e-6


def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.load(tmp_path / "absent.toml")


def test_file_cut_short_fails(tmp_path):
    text = results_text(tmp_path)
    cut = text[:text.index("[reference]") + len("[refer")]
    with pytest.raises(MismatchError, match="garbled"):
        mismatch.load(saved(tmp_path, cut))


def test_file_without_generator_line_fails(tmp_path):
    text = results_text(tmp_path).split("\n", 1)[1]
    with pytest.raises(MismatchError, match="does not begin"):
        mismatch.load(saved(tmp_path, text))


def test_file_without_a_vt_fails(tmp_path):
    text = results_text(tmp_path).replace("a_vt           =", "a_vt_old       =")
    with pytest.raises(MismatchError, match="a_vt"):
        mismatch.load(saved(tmp_path, text))


def test_file_with_text_for_sigma_fails(tmp_path):
    text = results_text(tmp_path).replace("sigma     = 0.09", 'sigma     = "0.09"')
    with pytest.raises(MismatchError, match="reference.sigma"):
        mismatch.load(saved(tmp_path, text))


def test_file_of_other_pairs_fails(tmp_path):
    text = results_text(tmp_path).replace("l           = 0.35", "l           = 0.36", 1)
    with pytest.raises(MismatchError, match="other pairs"):
        mismatch.load(saved(tmp_path, text))


def test_file_of_other_seeds_fails(tmp_path):
    text = results_text(tmp_path).replace("seeds = [1, 2,", "seeds = [2,", 1)
    with pytest.raises(MismatchError, match="other seeds"):
        mismatch.load(saved(tmp_path, text))


# ---------------------------------------------------------------- fit
def test_fit_recovers_both_coefficients():
    found = mismatch.fit(synthetic_rows(KNOWN))
    assert found["a_vt"] == pytest.approx(KNOWN["a_vt"], rel=1e-9)
    assert found["a_beta"] == pytest.approx(KNOWN["a_beta"], rel=1e-9)


def test_fit_recovers_a_vt_alone():
    known = {"a_vt": 9e-3, "a_beta": 0.0}
    found = mismatch.fit(synthetic_rows(known))
    assert found["a_vt"] == pytest.approx(known["a_vt"], rel=1e-9)
    assert found["a_beta"] == pytest.approx(0.0, abs=1e-6)


def test_fit_drops_a_negative_term():
    # sigma falling faster than gm/Id would call for a negative A_beta^2
    rows = synthetic_rows({"a_vt": 9e-3, "a_beta": 0.0})
    for row in rows:
        row["sigma"] *= math.sqrt(1 - 4 / row["gm_id"] ** 2)
    found = mismatch.fit(rows)
    assert found["a_beta"] == 0.0
    assert found["a_vt"] > 0


def test_fit_of_one_row_fails():
    with pytest.raises(MismatchError, match="two or more"):
        mismatch.fit(synthetic_rows(KNOWN)[:1])


def test_fit_of_zero_sigma_fails():
    rows = synthetic_rows(KNOWN)
    rows[3]["sigma"] = 0.0
    with pytest.raises(MismatchError, match="non-positive"):
        mismatch.fit(rows)


def test_fit_of_row_without_gm_id_fails():
    rows = synthetic_rows(KNOWN)
    del rows[2]["gm_id"]
    with pytest.raises(MismatchError, match="garbled"):
        mismatch.fit(rows)


# ---------------------------------------------------------------- mirror sigma
def test_mirror_sigma_of_equal_sides_by_hand():
    # 5 mV um on 4 um2 gives 2.5 mV per side, 3.54 mV between them, 3.54 % at gm/Id 10
    sigma = mismatch.mirror_sigma({"a_vt": 5e-3, "a_beta": 0.0}, 10.0, 4.0, 4.0, 1.0)
    assert sigma == pytest.approx(0.035355, rel=1e-4)


def test_mirror_sigma_of_unequal_sides_by_hand():
    # input 2 x 0.5 um: 4 mV and 1 %; output 8 x 0.5 um: 2 mV and 0.5 %; gm/Id 10
    expected = math.sqrt(0.04 ** 2 + 0.01 ** 2 + 0.02 ** 2 + 0.005 ** 2)
    sigma = mismatch.mirror_sigma({"a_vt": 4e-3, "a_beta": 0.01}, 10.0, 2.0, 8.0, 0.5)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma == pytest.approx(0.046098, rel=1e-4)


# ---------------------------------------------------------------- residual check
def strong_table(first, second):
    return [{"residual": 0.40, "strong": False},
            {"residual": first, "strong": True},
            {"residual": second, "strong": True}]


@pytest.mark.parametrize("first, second", [(0.12, -0.14), (-0.14, 0.12)])
def test_worst_strong_takes_the_larger_miss(first, second):
    assert mismatch.worst_strong(strong_table(first, second)) == -0.14


def test_worst_strong_without_strong_pairs_fails():
    with pytest.raises(MismatchError, match="no strong"):
        mismatch.worst_strong([{"residual": 0.1, "strong": False}])


@pytest.mark.parametrize("miss, expected", [(0.151, True), (0.149, False),
                                             (-0.151, True), (-0.149, False)])
def test_miss_limit_edges(miss, expected):
    assert mismatch.misses_strong(strong_table(0.0, miss)) is expected


def test_strong_flag_follows_current_per_finger():
    table = mismatch.residuals(KNOWN, synthetic_rows(KNOWN))
    strong = [row["iref"] / row["nf"] >= 70e-6 for row in table]
    assert [row["strong"] for row in table] == strong
    assert sum(strong) == 8


# ---------------------------------------------------------------- statistics and decks
def test_relative_sigma_by_hand():
    assert mismatch.relative_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2)


@pytest.mark.parametrize("values", [[1.0], [1.0, 0.0], [1.0, float("nan")]])
def test_relative_sigma_refuses_bad_samples(values):
    with pytest.raises(MismatchError):
        mismatch.relative_sigma(values)


def test_mismatch_switch_and_seed_set():
    text = mismatch.deck(7, 5.0, 0.35, 2, 140e-6)
    assert ".param MC_MM_SWITCH=1\n.option seed=7\n" in text
    assert "MC_MM_SWITCH=0" not in text
    assert "eo od 0 pg 0 1" in text


def test_nominal_deck_keeps_switch_off():
    text = mismatch.deck(7, 5.0, 0.35, 2, 140e-6, mismatch=False)
    assert ".param MC_MM_SWITCH=0" in text
    assert "seed" not in text


def test_deck_without_switch_line_fails():
    header = corners.header(corners.all_corners()["tt"]).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    with pytest.raises(MismatchError, match="MC_MM_SWITCH"):
        mismatch.with_mismatch(header, 1)
