# ------------------------------------------------------------------------
# test_sizing.py : penalties, worst picks and records of the sizing study
# ------------------------------------------------------------------------

import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import check          # noqa: E402
import core           # noqa: E402
import harness        # noqa: E402
import layout_caps    # noqa: E402
import optimise       # noqa: E402
import records        # noqa: E402
import write_params   # noqa: E402


# ---------------------------------------------------------------- match penalty
def test_match_penalty_is_zero_just_inside_the_budget():
    assert optimise.match_penalty([-30.0, -12.01, -15.0]) == 0.0


def test_match_penalty_is_positive_just_past_the_budget():
    assert optimise.match_penalty([-30.0, -11.99, -15.0]) > 0.0


def test_squared_cutoff_is_the_square_above_zero():
    assert optimise.squared_cutoff(-0.5) == 0.0
    assert optimise.squared_cutoff(0.0) == 0.0
    assert optimise.squared_cutoff(0.3) == pytest.approx(0.09)


# ---------------------------------------------------------------- worst picks
@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_of_a_sequence_in_any_order(values):
    assert optimise.worst(values, "max")[1] == 3.0
    assert optimise.worst(values, "min")[1] == 1.0
    assert values[optimise.worst(values, "max")[0]] == 3.0


def test_worst_corner_in_both_orders():
    forward = {"ss_hot": 2.1, "ff_hot": 2.4}
    backward = {"ff_hot": 2.4, "ss_hot": 2.1}
    for table in (forward, backward):
        assert optimise.worst(table, "max") == ("ff_hot", 2.4)
        assert optimise.worst(table, "min") == ("ss_hot", 2.1)


def test_worst_refuses_nothing_and_a_wrong_sense():
    with pytest.raises(ValueError):
        optimise.worst({}, "max")
    with pytest.raises(ValueError):
        optimise.worst([1.0], "largest")


def fake_table(idd, sink):
    """A table with the keys that summary reads, one entry per corner."""
    table = {}
    for name in optimise.SPEC_CORNERS + optimise.BIAS_CORNERS:
        point = core.Bias(ids=2e-3, vddi=1.18, vout=0.6, vx=0.3, vcas=0.9, m1={}, m2={}, m3={},
                          margins={"m1": 0.02, "m2": 0.02, "m3": 0.02})
        table[name] = {"ids": 2e-3, "idd": idd.get(name, 2.0e-3), "sink": sink.get(name, 0.6),
                       "gm_id_ref": 6.0, "nf_max_db": 4.0, "s21_min_db": 20.0,
                       "s11_max_db": -14.0, "point": point}
    return table


@pytest.mark.parametrize("order", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_summary_picks_the_highest_current_and_lowest_sink(order):
    ctx = optimise.Context(model=None, corners={}, passives={}, reference={}, step=0.0,
                           pelgrom={"a_vt": 0.01, "a_beta": 0.0}, cap_unit=1.7e-12)
    sizes = core.Sizes(wf1=4, nf1=100, l1=0.15, wf2=4, nf2=50, l2=0.15, wf3=4, nf3=80,
                       l3=1.0, ratio=40, rf=800, cc=20e-12, vdrop=0.2)
    idd = {order[0]: 2.30e-3, order[1]: 2.20e-3}
    sink = {order[0]: 0.40, "ss_cold": 0.30}
    figures = optimise.summary(ctx, fake_table(idd, sink), sizes)
    assert figures["idd_high_corner"] == order[0]
    assert figures["idd_high"] == pytest.approx(2.30e-3 * (1 + 2 * optimise.DRIFT_SIGMA))
    assert figures["sink_corner"] == "ss_cold"


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_summary_picks_the_least_vcas_room(order):
    ctx = optimise.Context(model=None, corners={}, passives={}, reference={}, step=0.0,
                           pelgrom={"a_vt": 0.01, "a_beta": 0.0}, cap_unit=1.7e-12)
    sizes = core.Sizes(wf1=4, nf1=100, l1=0.15, wf2=4, nf2=50, l2=0.15, wf3=4, nf3=80,
                       l3=1.0, ratio=40, rf=800, cc=20e-12, vdrop=0.2)
    table = fake_table({}, {})
    for name, vcas in zip(order, (1.00, 0.98)):
        table[name]["point"] = dataclasses.replace(table[name]["point"], vcas=vcas)
    figures = optimise.summary(ctx, table, sizes)
    assert figures["vcas_room_corner"] == order[0]
    assert figures["vcas_room"] == pytest.approx(0.18)


# ---------------------------------------------------------------- model against ngspice
def test_compare_flags_nf_just_past_its_tolerance():
    _, misses = check.compare({"nf_db_0.70": 4.00}, {"nf_db_0.70": 4.31})
    assert misses == ["nf_db_0.70"]
    _, misses = check.compare({"nf_db_0.70": 4.00}, {"nf_db_0.70": 4.29})
    assert misses == []


def test_compare_flags_gm_just_past_its_tolerance_in_both_senses():
    assert check.compare({"m1_gm": 1.11}, {"m1_gm": 1.0})[1] == ["m1_gm"]
    assert check.compare({"m1_gm": 0.89}, {"m1_gm": 1.0})[1] == ["m1_gm"]
    assert check.compare({"m1_gm": 1.09}, {"m1_gm": 1.0})[1] == []


def test_harness_refuses_output_without_tables():
    sizes = core.Sizes(wf1=4, nf1=2, l1=0.15, wf2=4, nf2=2, l2=0.15, wf3=4, nf3=4,
                       l3=1.0, ratio=2, rf=800, cc=20e-12, vdrop=0.2)
    with pytest.raises(harness.HarnessError):
        harness.parse("temp_op = 27\nv(out) = 0.6\n", sizes)
    with pytest.raises(harness.HarnessError):
        harness.parse("garbled \x00 output", sizes)


# ---------------------------------------------------------------- records and parameters
def test_records_refuse_a_value_that_is_not_finite():
    with pytest.raises(ValueError):
        records.dumps({"a": math.nan}, ["x"])


def test_records_read_back():
    text = records.dumps({"a": 1.5, "b": {"c": [1, 2], "d": "e"}}, ["header"])
    assert tomllib.loads(text) == {"a": 1.5, "b": {"c": [1, 2], "d": "e"}}


def test_capacitor_must_be_whole_units():
    assert write_params.capacitor_array(20.4, 1.7) == (3, 4)
    with pytest.raises(write_params.ParamsError):
        write_params.capacitor_array(21.0, 1.7)


def test_committed_params_are_what_the_generator_writes():
    result = tomllib.loads((ROOT / "sizing" / "result.toml").read_text())
    switch = tomllib.loads((ROOT / "sizing" / "switch_results.toml").read_text())
    assert (ROOT / "design" / "lna_params.tcl").read_text() == \
        write_params.params_text(result, switch)


def test_params_writer_fails_on_a_missing_result(tmp_path, monkeypatch):
    monkeypatch.setattr(write_params, "RESULT", tmp_path / "missing.toml")
    with pytest.raises(write_params.ParamsError):
        write_params.main([str(tmp_path / "out.tcl")])


# ---------------------------------------------------------------- network against a hand calculation
def test_response_of_a_passive_network_matches_the_hand_calculation():
    """With the devices turned into plain conductances the core is RS, Cc, RF and a load.

    Zin = 1/(jwCc) + RF + 1/(G + jw(CL + Cout)), S21 = 2 Zload/(RS + Zin),
    and at 290 K the noise factor is 1 + RF/RS, since only RF is noisy.
    Cout is the layout's capacitance on RFOUT. The layout's capacitance at
    the cascode node hangs on a node that nothing drives, and the plate at
    RFIN and the gate's share are given as zero.
    """
    dead = {"gm": 0.0, "gds": 1e-3, "cgg": 0.0, "cgd": 0.0, "gamma": 1.0}
    load = {"gm": 0.0, "gds": 2e-3, "cgg": 0.0, "cgd": 0.0, "gamma": 1.0}
    point = core.Bias(ids=0, vddi=1.2, vout=0.6, vx=0.3, vcas=0.9, m1=dead, m2=dict(dead, gds=0.0),
                      m3=load, margins={})
    sizes = core.Sizes(wf1=4, nf1=2, l1=0.15, wf2=4, nf2=2, l2=0.15, wf3=4, nf3=4, l3=1.0,
                       ratio=2, rf=100.0, cc=10e-12, vdrop=0.2)
    passives = {"r_factor": 1.0, "c_factor": 1.0}
    freq = 0.5e9
    cout = 150e-15
    caps = layout_caps.NodeCaps(rfin=0.0, gate=0.0, x=80e-15, out=cout, shares={})
    resp = core.response(point, sizes, passives, core.T0 - 273.15, caps, freqs=[freq])
    w = 2 * math.pi * freq
    zload = 1 / (2e-3 + 1j * w * (core.CLOAD + cout))
    zin = 1 / (1j * w * 10e-12) + 100.0 + zload
    s11 = abs((zin - core.RS) / (zin + core.RS))
    s21 = abs(2 * zload / (core.RS + zin))
    assert resp.s11_db[0] == pytest.approx(20 * math.log10(s11), abs=1e-6)
    assert resp.s21_db[0] == pytest.approx(20 * math.log10(s21), abs=1e-6)
    assert resp.nf_db[0] == pytest.approx(10 * math.log10(1 + 100.0 / core.RS), abs=1e-6)


def test_layout_capacitance_lands_on_the_nodes_the_hand_calculation_puts_it():
    """The plate at RFIN shunts the whole input, the gate's share and the MIM
    shunt (scaled by the corner's capacitor factor) load M1's gate node.

    Zin = 1/(jw Cin) || (1/(jw Cc) + (RF + Zload) || 1/(jw (Cg + k Csh))).
    """
    dead = {"gm": 0.0, "gds": 1e-3, "cgg": 0.0, "cgd": 0.0, "gamma": 1.0}
    load = {"gm": 0.0, "gds": 2e-3, "cgg": 0.0, "cgd": 0.0, "gamma": 1.0}
    point = core.Bias(ids=0, vddi=1.2, vout=0.6, vx=0.3, vcas=0.9, m1=dead, m2=dict(dead, gds=0.0),
                      m3=load, margins={})
    sizes = core.Sizes(wf1=4, nf1=2, l1=0.15, wf2=4, nf2=2, l2=0.15, wf3=4, nf3=4, l3=1.0,
                       ratio=2, rf=100.0, cc=10e-12, vdrop=0.2, cshunt=2e-12)
    passives = {"r_factor": 1.0, "c_factor": 1.1}
    caps = layout_caps.NodeCaps(rfin=300e-15, gate=60e-15, x=0.0, out=100e-15, shares={})
    freq = 0.5e9
    resp = core.response(point, sizes, passives, core.T0 - 273.15, caps, freqs=[freq])
    w = 2 * math.pi * freq

    def parallel(a, b):
        return a * b / (a + b)

    zload = 1 / (2e-3 + 1j * w * (core.CLOAD + 100e-15))
    zgate = parallel(100.0 + zload, 1 / (1j * w * (60e-15 + 1.1 * 2e-12)))
    zin = parallel(1 / (1j * w * 300e-15), 1 / (1j * w * 11e-12) + zgate)
    s11 = abs((zin - core.RS) / (zin + core.RS))
    assert resp.s11_db[0] == pytest.approx(20 * math.log10(s11), abs=1e-6)


# ---------------------------------------------------------------- S11 at the step 3 sizes
@pytest.mark.parametrize("order", [(-6.0, -12.0), (-12.0, -6.0)])
def test_landed_check_judges_the_band_greatest_s11_in_either_order(order):
    model = {"s11_db_0.40": order[0], "s11_db_0.95": order[1]}
    spice = {"s11_db_0.40": order[0] + 0.49, "s11_db_0.95": order[1] + 0.49}
    rows, missed = check.compare_s11(model, spice)
    assert rows["s11_max_db"]["model"] == -6.0
    assert missed == []
    spice = {key: value + 0.51 for key, value in model.items()}
    assert check.compare_s11(model, spice)[1] == ["s11_max_db"]


def test_landed_check_fails_without_s11():
    with pytest.raises(ValueError):
        check.compare_s11({"nf_db_0.40": 5.0}, {"nf_db_0.40": 5.0})


def test_encode_takes_a_variable_at_its_zero_lower_bound():
    values = dict(optimise.STARTS[0], cshunt=0.0)
    decoded = optimise.decode(optimise.encode(values))
    assert 0.0 < decoded["cshunt"] < 1e-15
    assert decoded["w1"] == pytest.approx(values["w1"], rel=1e-6)
