# ------------------------------------------------------------------------
# test_benches.py : the LNA benches' search and arithmetic on a stand-in
# ------------------------------------------------------------------------
# Each bench runs in ngspice on tests/cases/fake_lna.spice, whose supply
# current, S-parameters and noise figure are known by hand, with only the
# corner's temperature and supply in place of the kit's models.

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import corners  # noqa: E402

FAKE = ROOT / "tests" / "cases" / "fake_lna.spice"
K = 1.380649e-23


def run(bench, corner, tmp_path, target_ma=2.0, params="", include=None):
    c = corners.spec_corners()[corner]
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    body = "\n".join(body).replace("$ROOT", str(ROOT))
    if include is not None:
        body = body.replace(str(ROOT / "netlist" / "lna_trim.inc"), str(include))
    deck = (f"* {bench} on the stand-in\n.temp {c['temp']}\n.param vdd={c['vdd']}\n"
            f".param lna_trim_target_ma={target_ma}\n.include {FAKE}\n{params}\n{body}\n")
    path = tmp_path / f"{bench}_{corner}.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    values = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out.stdout, re.M)}
    return out, values


STEP_MA = 2.0 * 0.2 / 127


def current_ma(code, temp=27.0, dnl=0.0):
    return 2.0 * (0.9 + 0.2 * code / 127) + 10e-3 * (temp - 27) + (dnl * STEP_MA if code >= 64 else 0.0)


# ---------------------------------------------------------------- trim search
def test_search_runs_at_27_c_and_the_measurement_at_the_corner(tmp_path):
    out, v = run("supply", "ss_hot", tmp_path, target_ma=2.0)
    assert out.returncode == 0, out.stdout[-2000:]
    assert v["trim_search_temp"] == pytest.approx(27)
    assert v["temp_c"] == pytest.approx(70)
    code = int(v["trim_code"])
    assert abs(current_ma(code) - 2.0) <= STEP_MA / 2 + 1e-9
    # the code is held, so the hot die draws its 27 C current plus 0.43 mA
    assert v["idd_on_ma"] == pytest.approx(current_ma(code, 70), rel=1e-4)


def test_target_just_past_the_highest_code_stops_at_the_end(tmp_path):
    out, v = run("supply", "tt", tmp_path, target_ma=current_ma(127) * 1.005)
    assert out.returncode == 0, out.stdout[-2000:]
    assert v["trim_code"] == 127
    assert v["trim_at_end"] == 1


def test_target_just_inside_picks_an_inner_code(tmp_path):
    out, v = run("supply", "tt", tmp_path, target_ma=current_ma(126))
    assert v["trim_code"] == 126
    assert v["trim_at_end"] == 0


@pytest.mark.parametrize("fraction, expected", [(0.4, 20), (0.6, 21)])
def test_search_keeps_the_nearer_of_two_codes(tmp_path, fraction, expected):
    out, v = run("supply", "tt", tmp_path, target_ma=current_ma(20) + fraction * STEP_MA)
    assert v["trim_code"] == expected
    assert v["trim_miss"] * current_ma(20) == pytest.approx(min(fraction, 1 - fraction) * STEP_MA, rel=0.05)


@pytest.mark.parametrize("target_code", [63, 64])
def test_search_across_the_top_bit(tmp_path, target_code):
    out, v = run("supply", "tt", tmp_path, target_ma=current_ma(target_code))
    assert v["trim_code"] == target_code


def test_target_just_below_the_lowest_code_stops_at_zero(tmp_path):
    out, v = run("supply", "tt", tmp_path, target_ma=current_ma(0) * 0.995)
    assert out.returncode == 0, out.stdout[-2000:]
    assert v["trim_code"] == 0
    assert v["trim_at_end"] == 1


@pytest.mark.parametrize("dnl, target, allowed", [
    # the current drops 10 steps at code 64: codes above it repeat lower currents
    (-10.0, 58.0, 0.5),
    # the current jumps 10 steps at code 64: the target lies in the gap
    (10.0, 68.0, None),
])
def test_search_with_a_step_at_the_top_bit(tmp_path, dnl, target, allowed):
    target_ma = current_ma(0) + target * STEP_MA
    out, v = run("supply", "tt", tmp_path, target_ma=target_ma, params=f".param fake_dnl={dnl}")
    assert out.returncode == 0, out.stdout[-2000:]
    misses = [abs(current_ma(code, dnl=dnl) - target_ma) for code in range(128)]
    chosen = abs(current_ma(int(v["trim_code"]), dnl=dnl) - target_ma)
    if allowed is not None:
        assert chosen <= allowed * STEP_MA + 1e-9
    else:
        assert chosen == pytest.approx(min(misses))


def test_search_costs_bits_plus_two_operating_points(tmp_path):
    out, v = run("supply", "tt", tmp_path)
    # one reset per trial, two for the candidates, one after the search, one in the bench
    assert 0 < out.stdout.count("Reset re-loads circuit") <= 7 + 2 + 1 + 1


def test_every_code_far_above_the_target_fails(tmp_path):
    out, v = run("supply", "tt", tmp_path, target_ma=1.5)
    assert out.returncode != 0
    assert "trim search failed" in out.stdout
    assert "idd_on_ma" not in v


def test_every_code_far_below_the_target_fails(tmp_path):
    out, v = run("supply", "tt", tmp_path, target_ma=3.0)
    assert out.returncode != 0
    assert "trim search failed" in out.stdout
    assert "idd_on_ma" not in v


def test_a_missing_include_fails(tmp_path):
    out, v = run("supply", "tt", tmp_path, include=tmp_path / "missing.inc")
    assert out.returncode != 0 or "idd_on_ma" not in v


# ---------------------------------------------------------------- arithmetic
def test_supply_figures_match_the_stand_in(tmp_path):
    out, v = run("supply", "tt", tmp_path)
    assert v["idd_on_ma"] == pytest.approx(current_ma(int(v["trim_code"])), rel=1e-4)
    assert v["idd_off_ua"] == pytest.approx(0.5, rel=1e-3)
    assert abs(v["vddi_off_v"]) < 1e-6


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_noise_figure_of_a_resistive_network(tmp_path, corner):
    """Source 50, series 50, shunt 50: F = 1 + (T/T0)(RSER/RS + (RS + RSER)^2/(RS RSH)).

    The 200 fF load is noiseless and lies across every source alike, so it
    drops out. At 290 K this is 1 + 1 + 4 = 6.
    """
    out, v = run("noise", corner, tmp_path, params=".param noise_network=1")
    assert out.returncode == 0, out.stdout[-2000:]
    temp = corners.spec_corners()[corner]["temp"] + 273.15
    expected = 10 * math.log10(1 + temp / 290 * (1 + 100 ** 2 / 2500))
    assert v["nf_max_db"] == pytest.approx(expected, abs=0.01)
    assert v["nf_min_db"] == pytest.approx(expected, abs=0.01)


def test_s_parameters_of_an_rc_load(tmp_path):
    """RFIN and RFOUT joined, 100 ohm and the bench's 200 fF to ground."""
    out, v = run("sparam", "tt", tmp_path)
    assert out.returncode == 0, out.stdout[-2000:]

    def figures(f):
        z = 1 / (1 / 100 + 2j * math.pi * f * 200e-15)
        return (20 * math.log10(abs(2 * z / (z + 50))),
                20 * math.log10(abs((z - 50) / (z + 50))))
    band = [0.4e9 + i * 0.55e9 / 200 for i in range(201)]
    s21 = [figures(f)[0] for f in band]
    s11 = [figures(f)[1] for f in band]
    assert v["s21_min_db"] == pytest.approx(min(s21), abs=0.01)
    assert v["s11_max_db"] == pytest.approx(max(s11), abs=0.01)
    assert v["s21_0p95_db"] == pytest.approx(figures(0.95e9)[0], abs=0.01)
    assert v["s11_0p4_db"] == pytest.approx(figures(0.4e9)[1], abs=0.01)
    # the load makes S21 fall and S11 change with frequency, so the picks differ
    assert v["s21_0p4_db"] > v["s21_0p95_db"]


# ---------------------------------------------------------------- loop kick
@pytest.mark.parametrize("resistance, tau", [(50e3, 50e-9), (-100e3, -100e-9)])
def test_loop_decay_of_a_first_order_node(tmp_path, resistance, tau):
    """mg starts 1 mV high on 1 pF with R across it: v = 1 mV exp(-t / RC).

    meas closes each window at the last time point inside it, up to one
    100 ps step early, which moves the 4 ns swing by up to 2.5 %.
    """
    out, v = run("loop", "tt", tmp_path, params=f".param fake_loop_r={resistance:g}")
    assert out.returncode == 0, out.stdout[-2000:]

    def swing(start, stop):
        ends = [math.exp(-t / tau) for t in (start, stop)]
        return abs(ends[1] - ends[0])
    assert v["mg_early_mv"] == pytest.approx(swing(0, 4e-9), rel=0.03)
    assert v["mg_late_mv"] == pytest.approx(swing(200e-9, 300e-9), rel=0.01)
    assert v["mg_decay"] == pytest.approx(swing(200e-9, 300e-9) / swing(0, 4e-9), rel=0.04)
