# ------------------------------------------------------------------------
# test_ekv.py : EKV device model against its file and ngspice points
# ------------------------------------------------------------------------

import csv
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import ekv      # noqa: E402
import fit_ekv  # noqa: E402

CASES  = ROOT / "tests" / "cases"
NFET   = "nfet_01v8_lvt"
PFET   = "pfet_01v8_lvt"
UT_27C = 0.0258649          # k (27 C) / q in V


@pytest.fixture(scope="module")
def model():
    return ekv.load()


def cell_value(device, corner, key, width_index, length_index):
    table = tomllib.loads(ekv.PARAMS.read_text())
    return table[device][corner][key][width_index][length_index]


# ---------------------------------------------------------------- gm/Id formula
def test_weak_inversion_limit(model):
    point = model.op(NFET, "tt", 4, 0.15, 1, 20e-6, 0.3)
    gm_id = model.gm_id(NFET, "tt", 4, 0.15, 1e-4)
    assert gm_id == pytest.approx(1 / (point["n"] * point["ut"]), rel=0.02)


def test_ic_one_without_velocity_saturation():
    table = tomllib.loads(ekv.PARAMS.read_text())
    corner = table[NFET]["tt"]
    corner["n"] = [[1.4] * len(row) for row in corner["n"]]
    corner["iccrit"] = [[1e12] * len(row) for row in corner["iccrit"]]
    flat = ekv.Model(table, ekv.PARAMS)

    # 1/(1.4 UT) times 2/(1 + sqrt(5))
    assert flat.gm_id(NFET, "tt", 2, 0.25, 1.0) == pytest.approx(17.068, rel=0.02)


def test_ic_one_from_file(model):
    n, iccrit = (cell_value(NFET, "tt", key, 2, 3) for key in ("n", "iccrit"))
    hand = 1 / (n * UT_27C * (0.5 + math.sqrt(0.25 + 1.0 * (1 + 1.0 / iccrit))))
    assert model.gm_id(NFET, "tt", 4, 0.35, 1.0) == pytest.approx(hand, rel=0.02)


# ---------------------------------------------------------------- bad files
@pytest.mark.parametrize("name", ["missing", "empty", "garbled", "no_device"])
def test_bad_file(tmp_path, name):
    path = {
        "missing":   tmp_path / "absent.toml",
        "empty":     tmp_path / "empty.toml",
        "garbled":   CASES / "ekv_garbled.toml",
        "no_device": tmp_path / "no_device.toml",
    }[name]
    if name == "empty":
        path.write_text("\n")
    if name == "no_device":
        path.write_text("[meta]\nic_min = 0.05\nic_max = 50.0\n\n[nfet_01v8_lvt]\nwidths = [1.0]\n")
    with pytest.raises(ekv.FitError):
        ekv.load(path)


# ---------------------------------------------------------------- fitted range
@pytest.mark.parametrize("arguments, name", [
    ((NFET, "tt", 4, 0.149, 1, 1e-4, 0.3), "l ="),
    ((NFET, "tt", 4, 0.501, 1, 1e-4, 0.3), "l ="),
    ((PFET, "tt", 4, 0.349, 1, 1e-5, 0.5), "l ="),
    ((NFET, "tt", 0.99, 0.25, 1, 1e-4, 0.3), "wf ="),
    ((NFET, "tt", 8.01, 0.25, 1, 1e-4, 0.3), "wf ="),
    ((NFET, "tt", 4, 0.25, 1, 1e-4, 0.099), "vds ="),
    ((NFET, "tt", 4, 0.25, 1, 1e-4, 0.901), "vds ="),
    ((NFET, "tt", 4, 0.25, 1, 1e-9, 0.3), "ids ="),
    ((NFET, "tt", 4, 0.25, 1, 5e-3, 0.3), "ids ="),
    ((NFET, "tt", 4, 0.25, 0, 1e-4, 0.3), "nf ="),
    ((NFET, "nokit", 4, 0.25, 1, 1e-4, 0.3), "corner"),
    (("nfet_01v8", "tt", 4, 0.25, 1, 1e-4, 0.3), "device"),
])
def test_outside_range(model, arguments, name):
    with pytest.raises(ValueError, match=name):
        model.op(*arguments)


def test_range_ends_accepted(model):
    for l in (0.15, 0.5):
        for vds in (0.1, 0.9):
            assert model.op(NFET, "tt", 8, l, 1, 8e-6, vds)["vgs"] > 0


def test_current_just_past_ic_min(model):
    ispec = model.op(NFET, "tt", 4, 0.25, 2, 50e-6, 0.3)["ispec"]
    assert model.op(NFET, "tt", 4, 0.25, 2, 1.001 * 0.05 * ispec, 0.3)["ic"] > 0.05
    with pytest.raises(ValueError, match="ids ="):
        model.op(NFET, "tt", 4, 0.25, 2, 0.999 * 0.05 * ispec, 0.3)


# ---------------------------------------------------------------- ngspice points
def spot_rows():
    with (CASES / "ekv_spot.csv").open() as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


@pytest.mark.parametrize("row", spot_rows(), ids=lambda row: f"{row['device']}-{row['vgs']}")
def test_spot_point(model, row):
    op = model.op(row["device"], row["corner"], float(row["wf"]), float(row["l"]), 1,
                  float(row["id"]), float(row["vds"]))
    for key in ("vgs", "gm", "cgg"):
        assert op[key] == pytest.approx(float(row[key]), rel=0.10), key


# ---------------------------------------------------------------- fit helpers
def test_worst_error_either_order():
    assert fit_ekv.summary([0.1, -0.3])[1] == pytest.approx(0.3)
    assert fit_ekv.summary([-0.3, 0.1])[1] == pytest.approx(0.3)
    with pytest.raises(fit_ekv.SweepDataError):
        fit_ekv.summary([])


def test_sweep_file_missing_or_garbled(tmp_path):
    with pytest.raises(fit_ekv.SweepDataError, match="sweeps.py"):
        fit_ekv.read_csv(tmp_path / "dc.csv", fit_ekv.DC_FIELDS)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("device,corner,wf,l,vds,vgs,id,gm,gds,vdsat,cgg,cgd\n"
                       "nfet_01v8_lvt,tt,4,0.15,0.3,0.6,x,1,1,1,1,1\n")
    with pytest.raises(fit_ekv.SweepDataError, match="garbled"):
        fit_ekv.read_csv(garbled, fit_ekv.DC_FIELDS)
