# ------------------------------------------------------------------------
# test_junction.py : junction capacitance fit, its file and its range
# ------------------------------------------------------------------------

import math
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import corners       # noqa: E402
import fit_junction  # noqa: E402
import junction      # noqa: E402
from junction import JunctionFileError, JunctionRangeError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NFET  = "nfet_01v8_lvt"
PFET  = "pfet_01v8_lvt"

# A library inner finger of 5 um
W, AD, PD = 5.0, 0.7, 5.28


@pytest.fixture(scope="module")
def fit():
    return junction.load()


def committed():
    return tomllib.loads(junction.RESULTS.read_text())


def rebuilt(change):
    """The committed fit with change(table) applied, read through the API."""
    table = committed()
    change(table)
    return junction.Junctions(table, junction.RESULTS)


# ---------------------------------------------------------------- committed file
def test_file_holds_every_device_and_corner(fit):
    assert set(fit.fits) == set(fit_junction.DEVICES)
    for device in fit_junction.DEVICES:
        assert list(fit.fits[device]) == list(corners.all_corners())


def test_file_check_within_its_limit():
    check = committed()["check"]
    errors = [check[device][corner][key] for device in fit_junction.DEVICES
              for corner in corners.all_corners() for key in fit_junction.CHECKS]
    assert len(errors) == 5 * len(corners.all_corners()) * len(fit_junction.CHECKS)
    assert max(abs(error) for error in errors) <= fit_junction.CHECK_LIMIT


# ---------------------------------------------------------------- range
@pytest.mark.parametrize("arguments, name", [
    ((NFET, "tt", W, AD, PD, -0.001), "v_reverse"),
    ((NFET, "tt", W, AD, PD, 1.301), "v_reverse"),
    ((PFET, "ss_hot", W, AD, PD, 1.301), "v_reverse"),
    ((NFET, "tt", W, AD, PD, math.nan), "v_reverse"),
    ((NFET, "tt", W, AD, PD, True), "v_reverse"),
    ((NFET, "nokit", W, AD, PD, 0.5), "corner"),
    ((NFET, "fs", W, AD, PD, 0.5), "corner"),
    (("nfet_g5v0d10v5", "tt", W, AD, PD, 0.5), "device"),
    ((NFET, "tt", W, AD, W - 0.001, 0.5), "pd ="),
    ((NFET, "tt", W, -0.001, PD, 0.5), "ad ="),
    ((NFET, "tt", 0.0, AD, PD, 0.5), "w ="),
])
def test_just_past_a_limit(fit, arguments, name):
    with pytest.raises(JunctionRangeError, match=name):
        fit.capacitance(*arguments)


def test_terminal_other_than_drain_or_source(fit):
    with pytest.raises(JunctionRangeError, match="terminal"):
        fit.capacitance(NFET, "tt", W, AD, PD, 0.5, "bulk")


def test_range_ends_accepted(fit):
    for volt in (0.0, 1.3):
        for terminal in ("drain", "source"):
            assert 0 < fit.capacitance(PFET, "ff_hot", W, AD, PD, volt, terminal) < 10e-15
    assert fit.capacitance(NFET, "tt", W, 0.0, W, 0.5) > 0


def test_range_error_is_a_value_error():
    # core.py turns every ValueError of a device model into a BiasError
    assert issubclass(JunctionRangeError, ValueError)


# ---------------------------------------------------------------- bad files
@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "does not begin"),
    ("not_generated", "does not begin"),
    ("garbled", "garbled"),
    ("cut_short", "garbled"),
    ("negative", "edge_cj0"),
])
def test_bad_file(tmp_path, case, message):
    text = junction.RESULTS.read_text()
    path = tmp_path / "junction_results.toml"
    if case == "empty":
        path.write_text("")
    elif case == "not_generated":
        path.write_text(text.split("\n", 1)[1])
    elif case == "garbled":
        path.write_text(junction.GENERATOR + "\n" + (CASES / "junction_garbled.toml").read_text())
    elif case == "cut_short":
        lines = text.splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif case == "negative":
        path.write_text(text.replace("edge_cj0        = 0.179529", "edge_cj0        = -0.179529", 1))
        assert path.read_text() != text
    with pytest.raises(JunctionFileError, match=message):
        junction.load(path)


def test_case_file_alone_is_refused():
    with pytest.raises(JunctionFileError, match="fit_junction"):
        junction.load(CASES / "junction_garbled.toml")


# ---------------------------------------------------------------- hand calculation
def card(cj, tcj, pb, tpb, m, volt, delta=27.0 - 30.0):
    """BSIM4 reverse-bias junction capacitance with tempMod 0, in the card's units."""
    return cj * (1 + tcj * delta) / (1 + volt / (pb - tpb * delta)) ** m


# The kit's tt cards (models_fet.spice, tnom 30 C). cjs and the sidewalls
# are scaled by sw_func_nsd_pw_cj (1 at tt) or sw_func_psd_nw_cj
# (7.408e-4 / 7.3802e-4 at tt), and the junction width of nfet_01v8_lvt
# is short of w by twice dwc (26 nm).
HAND = {
    NFET: {"area":      card(1.210e-3,     7.92e-4,   0.7477,  1.2287e-3, 0.42197, 0.5),
           "perimeter": card(3.230311e-11, 1e-5,      0.1,     0.0,       1e-3,    0.5),
           "edge":      card(1.795291e-10, 0.0,       0.79644, 0.0,       0.8,     0.5),
           "loss":      0.052},
    PFET: {"area":      card(7.682e-4,     1.2407e-3, 0.6587,  1.671e-3,  0.3362,  0.5),
           "perimeter": card(9.160237e-11, 3.7357e-4, 0.7418,  1.246e-3,  0.2659,  0.5),
           "edge":      card(2.391550e-10, 2e-12,     1.4338,  0.0,       0.9274,  0.5),
           "loss":      0.0},
}
SCALE = {NFET: 1.0, PFET: 7.408e-4 / 7.3802e-4}


@pytest.mark.parametrize("device", [NFET, PFET])
def test_tt_against_the_card(fit, device):
    values = fit.coefficients(device, "tt", 0.5)
    # F/m2 to fF/um2 and F/m to fF/um
    hand = {"area": HAND[device]["area"] * SCALE[device] * 1e3,
            "perimeter": HAND[device]["perimeter"] * SCALE[device] * 1e9,
            "edge": HAND[device]["edge"] * SCALE[device] * 1e9}
    for term, value in hand.items():
        assert values[term] * 1e15 == pytest.approx(value, rel=0.005, abs=0), term
    assert values["loss"] == pytest.approx(HAND[device]["loss"], abs=0.002)


def test_library_finger_by_hand(fit):
    """nfet_01v8_lvt inner finger of 5 um at tt and 0.5 V, about 1.29 fF."""
    c = fit.coefficients(NFET, "tt", 0.5)
    hand = c["area"] * AD + c["perimeter"] * (PD - W + 0.052) + c["edge"] * (W - 0.052)
    assert fit.capacitance(NFET, "tt", W, AD, PD, 0.5) == pytest.approx(hand, rel=1e-9, abs=0)
    assert hand * 1e15 == pytest.approx(1.29, rel=0.01, abs=0)


# ---------------------------------------------------------------- fit helpers
def test_power_form_recovers_its_parameters():
    grid = np.array(fit_junction.volts())
    form = fit_junction.power_form(grid, 1.2 / (1 + grid / 0.75) ** 0.42, "synthetic")
    assert form["cj0"] == pytest.approx(1.2, rel=1e-6)
    assert form["pb"] == pytest.approx(0.75, rel=1e-4)
    assert form["m"] == pytest.approx(0.42, rel=1e-4)


def test_power_form_refuses_another_shape():
    grid = np.array(fit_junction.volts())
    with pytest.raises(fit_junction.JunctionRunError, match="form"):
        fit_junction.power_form(grid, np.where(grid < 0.6, 1.0, 0.8), "step")


def test_unprinted_figure_fails():
    with pytest.raises(fit_junction.JunctionRunError, match="q_off_inner"):
        fit_junction.spice_io.parse_prints("temp_tran = 27\nq_on_inner = 1e-16\n",
                                           ["temp_tran", "q_on_inner", "q_off_inner"],
                                           fit_junction.JunctionRunError)


# ---------------------------------------------------------------- against ngspice
@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    build = tmp_path_factory.mktemp("junction")
    tt = corners.all_corners()["tt"]
    return {device: fit_junction.check_charges(device, "tt", tt, build) for device in (NFET, PFET)}


@pytest.mark.parametrize("device", [NFET, PFET])
def test_fit_against_transient_charges(fit, charges, device):
    errors = fit_junction.check_errors(fit, device, "tt", charges[device])
    assert max(abs(error) for error in errors.values()) <= fit_junction.CHECK_LIMIT, errors


def swap_area_and_perimeter(table):
    for corner in table[NFET].values():
        for row in corner.values():
            for part in ("cj0", "pb", "m"):
                row[f"area_{part}"], row[f"perimeter_{part}"] = \
                    row[f"perimeter_{part}"], row[f"area_{part}"]


def double(term):
    def change(table):
        for corner in table[NFET].values():
            for row in corner.values():
                row[f"{term}_cj0"] *= 2
    return change


@pytest.mark.parametrize("change, key", [
    (swap_area_and_perimeter, "on_inner"),
    (double("area"), "on_inner"),
    (double("perimeter"), "on_strip"),
    (double("edge"), "off_plain"),
], ids=["swap", "area", "perimeter", "edge"])
def test_check_catches_a_wrong_fit(charges, change, key):
    errors = fit_junction.check_errors(rebuilt(change), NFET, "tt", charges[NFET])
    assert abs(errors[key]) > 10 * fit_junction.CHECK_LIMIT, errors


def test_fresh_fit_matches_the_file(fit, tmp_path):
    fresh = fit_junction.fit_one(NFET, "tt", corners.all_corners()["tt"], tmp_path)["drain"]
    row = committed()[NFET]["tt"]["drain"]
    for term in fit_junction.TERMS:
        for part in ("cj0", "pb", "m"):
            assert fresh["fits"][term][part] == pytest.approx(row[f"{term}_{part}"], rel=1e-4,
                                                              abs=1e-6)
    assert fresh["loss"] == pytest.approx(row["loss"], abs=1e-5)
