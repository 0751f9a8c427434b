# ------------------------------------------------------------------------
# test_loop_margin.py : loop gain by double injection, and its margin
# ------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import loop_margin  # noqa: E402
from loop_margin import LoopError, broken_netlist, crossing, loop_gain, read_ac  # noqa: E402

# Two poles at 1 kHz and 1.1 MHz, gain 1000 times 10/11 from the 1 kohm
# output resistor into the 10 kohm load at the break.
LOOP = """two-pole loop
e1 a1 0 b 0 -1000
r1 a1 m 1k
c1 m 0 {c1}
e2 b1 0 m 0 1
r2 b1 a 1k
c2 a 0 {c2}
rload b 0 10k
vinj b a dc 0 ac {v}
iinj 0 b dc 0 ac {i}
.control
set wr_singlescale
ac dec 50 1 1g
wrdata ac.txt v(a) v(b) i(vinj)
.endc
.end
"""


def hand_margin():
    gain, first, second = 1000 * 10 / 11, 1e3, 1e6 * 11 / 10
    # |T| = 1 solved for f
    a = 1 / first ** 2 / second ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    f2 = (-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a)
    f = math.sqrt(f2)
    return f, 180 - math.degrees(math.atan(f / first) + math.atan(f / second))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_two_pole_loop_against_hand_calculation(tmp_path):
    columns = {}
    for name, (v, i) in (("voltage", (1, 0)), ("current", (0, 1))):
        folder = tmp_path / name
        folder.mkdir()
        text = LOOP.format(c1=1 / (2 * math.pi * 1e3 * 1e3), c2=1 / (2 * math.pi * 1e6 * 1e3),
                           v=v, i=i)
        (folder / "run.sp").write_text(text)
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
        freqs, columns[name] = read_ac(folder / "ac.txt")
    gain = loop_gain(columns["voltage"][0], columns["voltage"][1], columns["current"][2])
    hz, margin = crossing(freqs, gain)
    f, pm = hand_margin()
    assert abs(gain[0]) == pytest.approx(909.09, rel=1e-3)
    assert hz == pytest.approx(f, rel=0.01)
    assert margin == pytest.approx(pm, abs=0.2)


def test_voltage_loop_of_an_ideal_driver():
    # a driver of zero output impedance takes all of the injected current,
    # so the current loop gain is unbounded and T equals the voltage one
    tv = np.array([100.0 + 0j, 10.0 - 5j])
    va, vb = -tv / (1 + tv), 1 / (1 + tv)
    ib = np.array([1 - 1e-12, 1 - 1e-12], dtype=complex)
    assert np.allclose(loop_gain(va, vb, ib), tv, rtol=1e-6)


def single_pole(gain, pole, freqs):
    return gain / (1 + 1j * freqs / pole)


def test_single_pole_margin_is_ninety_degrees():
    freqs = np.logspace(0, 9, 901)
    hz, margin = crossing(freqs, single_pole(1000, 1e3, freqs))
    assert hz == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.05)


@pytest.mark.parametrize("end, crosses", [(1.0001, False), (0.9999, True)])
def test_gain_just_above_and_below_one_at_the_end(end, crosses):
    freqs = np.array([1.0, 10.0, 100.0])
    gain = np.array([10.0, 3.0, end], dtype=complex)
    if crosses:
        assert crossing(freqs, gain)[0] == pytest.approx(100, rel=0.01)
    else:
        with pytest.raises(LoopError, match="does not fall through 1"):
            crossing(freqs, gain)


@pytest.mark.parametrize("freqs, gain", [
    ([1.0, 10.0], [0.5, 0.1]),
    ([1.0, 1.0, 10.0], [10.0, 5.0, 0.1]),
    ([1.0, 10.0], [10.0, float("nan")]),
    ([1.0], [10.0]),
    ([1.0, 10.0, 100.0], [10.0, 0.1]),
])
def test_bad_sweep_fails(freqs, gain):
    with pytest.raises(LoopError):
        crossing(freqs, np.array(gain, dtype=complex))


NETLIST = """\
.subckt lna_bias VDDI VSS
Xbias_ob0 mg rrep otail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xbias_olb0 mg oa VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xbias_mi0 md mg VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=3.19 l=0.39
.ends lna_bias
"""


def test_break_cuts_the_amplifier_output_only():
    text = broken_netlist(NETLIST)
    assert "Xbias_ob0 mg_amp rrep" in text and "Xbias_olb0 mg_amp oa" in text
    assert "Xbias_mi0 md mg VDDI" in text
    assert "vinj mg mg_amp dc 0 ac {inj_v}\niinj 0 mg dc 0 ac {inj_i}\n.ends lna_bias" in text


@pytest.mark.parametrize("old, new", [
    ("Xbias_olb0 mg oa", "Xbias_olb0 mgx oa"),
    (".ends lna_bias", ".ends lna_other"),
])
def test_break_of_an_unknown_netlist_fails(old, new):
    with pytest.raises(LoopError):
        broken_netlist(NETLIST.replace(old, new))


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(a)\n1 2 3\n")
    with pytest.raises(LoopError):
        read_ac(path)
    with pytest.raises(LoopError):
        read_ac(tmp_path / "missing.txt")


def test_every_case_names_a_corner_and_a_code():
    corners = loop_margin.all_corners()
    for name, _, _ in loop_margin.CASES:
        assert corners[name]["process"] in loop_margin.CODES
