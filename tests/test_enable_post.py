# ------------------------------------------------------------------------
# test_enable_post.py : enable bench's envelope measure on synthetic runs
# ------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import enable_long  # noqa: E402
import enable_post  # noqa: E402

PERIOD   = 1 / enable_post.TONE_HZ
STEP     = PERIOD / 30
EN_AT    = 60e-9
SETTLED  = 30e-3
PBIAS    = 0.48
VDDI     = 1.18
REF      = 0.09
VCAS     = 0.93
WINDOW   = enable_post.WINDOW_NS
RUNS     = [f"{start}_{phase}" for start in enable_post.STARTS for phase in enable_post.PHASES]
HEADER   = ("time v(EN) v(RFOUT) v(READY) v(PRE) v(BOOST) v(xdut.PBIAS) v(xdut.VDDI) "
            "v(xdut.xbias.ref_s) v(xdut.VCAS)")


def run_log(settled_mv=SETTLED * 1e3, pbias=PBIAS, ref=REF, vddi=VDDI, vcas=VCAS):
    return (f"trim_code = 4.6e+01\nsettled_mv = {settled_mv:.7e}\n"
            f"pbias_final_v = {pbias:.7e}\nvddi_final_v = {vddi:.7e}\nref_final_v = {ref:.7e}\n"
            f"vcas_final_v = {vcas:.7e}\n")


def pulse_high(edges, after):
    rise, fall = edges
    return rise is not None and after >= rise and (fall is None or after < fall)


def waveform(amplitude, en_at=EN_AT, end=None, ready_at=None, pre=(None, None), boost=(None, None),
             pbias=lambda t: PBIAS, ref=lambda t: REF, offset=lambda t: 0.6,
             vddi=lambda t: VDDI, vcas=lambda t: VCAS):
    """Rows of a bench waveform; amplitude(t) is the tone amplitude t after EN."""
    end = end if end is not None else en_at + WINDOW * 1e-9 + 5e-9
    rows = [HEADER]
    count = int(round(end / STEP))
    for index in range(count + 1):
        t = index * STEP
        after = t - en_at
        en = 1.2 if after >= 0 else 0.0
        tone = amplitude(after) if after >= 0 else 0.0
        out = offset(t) + tone * math.sin(2 * math.pi * enable_post.TONE_HZ * t + 0.3)
        ready = 1.2 if ready_at is not None and after >= ready_at else 0.0
        pre_high = pulse_high(pre, after)
        boost_high = pulse_high(boost, after)
        rows.append(f"{t:.9e} {en:.4f} {out:.9e} {ready:.4f} {1.2 if pre_high else 0.0:.4f} "
                    f"{1.2 if boost_high else 0.0:.4f} {pbias(after):.9e} {vddi(after):.9e} "
                    f"{ref(after):.9e} {vcas(after):.9e}")
    return "\n".join(rows) + "\n"


def exponential(tau):
    return lambda t: SETTLED * (1 - math.exp(-max(t, 0.0) / tau))


def write_run(folder, wave, log=None, **runs):
    """Bench folder with `wave` in every run but those given as start_phase=text (None: no file)."""
    unknown = set(runs) - set(RUNS)
    assert not unknown, unknown
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log if log is not None else run_log())
    for run in RUNS:
        text = runs.get(run, wave)
        if text is not None:
            (folder / f"enable_{run}.txt").write_text(text)
    return folder


def figures_of(folder):
    lines, notes = enable_post.summary(enable_post.measure(folder))
    return dict(lines), notes


# ---------------------------------------------------------------- settling
def test_exponential_settles_at_hand_calculated_time(tmp_path):
    # 1 - exp(-t/tau) = 10^(-1/20) at t = tau ln(1 / (1 - 10^(-1/20))) = 2.2186 tau
    tau = 50e-9
    expected_ns = tau * math.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
    figures, _ = figures_of(write_run(tmp_path, waveform(exponential(tau))))
    assert expected_ns <= figures["t_on_ns"] <= expected_ns + PERIOD * 1e9 + 1e-6
    assert figures["t_on_ns"] == pytest.approx(110.93, abs=1.5)
    assert figures["t_on_off1u_after_ns"] == figures["t_on_ns"]


def test_dc_ramp_does_not_read_as_amplitude(tmp_path):
    # a 10 mV/ns ramp on RFOUT for the first 40 ns, the tone settled from EN
    ramp = lambda t: 0.2 + 1e7 * min(max(t - EN_AT, 0.0), 40e-9)
    figures, _ = figures_of(write_run(tmp_path, waveform(lambda t: SETTLED, offset=ramp)))
    assert figures["t_on_ns"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ratio_db, settles", [(0.98, True), (1.02, False)])
def test_band_edge_at_one_decibel(tmp_path, ratio_db, settles):
    level = SETTLED * 10 ** (-ratio_db / 20)
    figures, notes = figures_of(write_run(tmp_path, waveform(lambda t: level)))
    if settles:
        assert figures["t_on_ns"] == pytest.approx(0.0, abs=1e-9)
    else:
        assert figures["t_on_ns"] == WINDOW
        assert any("still outside" in note for note in notes)


@pytest.mark.parametrize("swap", [False, True])
def test_largest_t_on_across_starts_wins_in_both_orders(tmp_path, swap):
    fast = waveform(exponential(20e-9))
    middle = waveform(exponential(40e-9))
    slow = waveform(exponential(60e-9))
    first, second = (slow, middle) if swap else (middle, slow)
    figures, _ = figures_of(write_run(tmp_path, fast, offop_before=first, off100n_after=second))
    slower, faster = ("offop_before", "off100n_after") if swap else ("off100n_after", "offop_before")
    assert figures["t_on_ns"] == figures[f"t_on_{slower}_ns"]
    assert figures[f"t_on_{faster}_ns"] < figures["t_on_ns"]
    assert figures["t_on_vddi0_before_ns"] < figures[f"t_on_{faster}_ns"]
    assert figures["t_on_ns"] == pytest.approx(60 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.5)


def test_never_settling_gives_window_and_a_note(tmp_path):
    write_run(tmp_path, waveform(exponential(2000e-9)))
    figures, notes = figures_of(tmp_path)
    assert figures["t_on_ns"] == 400.0
    assert {note.split(":")[0] for note in notes} == {run.replace("_", " ") for run in RUNS}
    completed = subprocess.run([sys.executable, str(ROOT / "benches/enable_post.py"), str(tmp_path)],
                               capture_output=True, text=True)
    assert completed.returncode == 0
    assert "t_on_ns = 400.0000" in completed.stdout
    assert "enable_post: off1u after: envelope still outside" in completed.stdout


def test_last_excursion_counts_not_the_first_entry(tmp_path):
    # settled from 20 ns, a 3 dB dip between 200 and 210 ns
    def dip(t):
        if t < 20e-9:
            return 0.0
        return SETTLED * (0.7 if 200e-9 <= t < 210e-9 else 1.0)
    figures, _ = figures_of(write_run(tmp_path, waveform(dip)))
    assert 210 <= figures["t_on_ns"] <= 210 + 2 * PERIOD * 1e9


# ---------------------------------------------------------------- other figures
def test_ready_reference_and_precharge(tmp_path):
    ref = lambda t: REF * (1.5 if t < 30e-9 else 1.0)
    pbias = lambda t: PBIAS + (2e-3 if t < 150e-9 else 0.0)
    before = waveform(exponential(40e-9), ready_at=320e-9, pre=(0.0, 100e-9), boost=(0.0, 60e-9),
                      ref=ref, pbias=pbias)
    after = waveform(exponential(40e-9), ready_at=340e-9, pre=(0.0, 120e-9), boost=(0.0, 80e-9),
                     ref=ref, pbias=pbias)
    figures, notes = figures_of(write_run(tmp_path, before, off1u_after=after))
    step_ns = STEP * 1e9
    assert figures["t_ready_vddi0_before_ns"] == pytest.approx(320, abs=step_ns)
    assert figures["t_ready_off1u_after_ns"] == pytest.approx(340, abs=step_ns)
    assert figures["t_ready_ns"] == pytest.approx(320, abs=step_ns)
    assert figures["ready_margin_ns"] == pytest.approx(320 - figures["t_on_ns"], abs=step_ns)
    assert figures["pre_width_off100n_before_ns"] == pytest.approx(100, abs=step_ns)
    assert figures["pre_width_off1u_after_ns"] == pytest.approx(120, abs=step_ns)
    assert figures["boost_offop_after_ns"] == pytest.approx(60, abs=step_ns)
    assert figures["boost_off1u_after_ns"] == pytest.approx(80, abs=step_ns)
    assert figures["pre_residue_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["ref_start_ns"] == pytest.approx(30, abs=step_ns)
    assert notes == []


def test_residue_is_taken_against_vddi(tmp_path):
    # the replica's drop in the header holds VDDI 4 mV low during PRE, and
    # the filter node follows it through CB: no residue in M3's gate drive
    vddi = lambda t: VDDI - (4e-3 if t < 101e-9 else 0.0)
    pbias = lambda t: PBIAS - (4e-3 if t < 101e-9 else 0.0) + (1e-3 if t < 101e-9 else 0.0)
    wave = waveform(exponential(40e-9), ready_at=320e-9, pre=(0.0, 100e-9), vddi=vddi, pbias=pbias)
    figures, _ = figures_of(write_run(tmp_path, wave))
    assert figures["pre_residue_vddi0_before_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["pre_residue_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_earliest_ready_latest_reference_largest_residue_in_both_orders(tmp_path, swap):
    base = waveform(exponential(40e-9), ready_at=360e-9, pre=(0.0, 110e-9),
                    ref=lambda t: REF * (1.5 if t < 20e-9 else 1.0),
                    pbias=lambda t: PBIAS + (1e-3 if t < 111e-9 else 0.0))
    one = waveform(exponential(40e-9), ready_at=320e-9, pre=(0.0, 100e-9),
                   ref=lambda t: REF * (1.5 if t < 30e-9 else 1.0),
                   pbias=lambda t: PBIAS - (3e-3 if t < 101e-9 else 0.0))
    two = waveform(exponential(40e-9), ready_at=340e-9, pre=(0.0, 120e-9),
                   ref=lambda t: REF * (1.5 if t < 45e-9 else 1.0),
                   pbias=lambda t: PBIAS + (2e-3 if t < 121e-9 else 0.0))
    first, second = (two, one) if swap else (one, two)
    figures, _ = figures_of(write_run(tmp_path, base, vddi0_after=first, off1u_before=second))
    earliest = "off1u_before" if swap else "vddi0_after"
    step_ns = STEP * 1e9
    assert figures["t_ready_ns"] == pytest.approx(320, abs=step_ns)
    assert figures[f"t_ready_{earliest}_ns"] == pytest.approx(320, abs=step_ns)
    assert figures["ref_start_ns"] == pytest.approx(45, abs=step_ns)
    assert figures["pre_residue_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures[f"pre_residue_{earliest}_mv"] == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize("excess, inside", [(0.019, True), (0.021, False)])
def test_reference_band_edge(tmp_path, excess, inside):
    wave = waveform(exponential(40e-9), ref=lambda t: REF * (1 + excess))
    figures, notes = figures_of(write_run(tmp_path, wave))
    if inside:
        assert figures["ref_start_ns"] == pytest.approx(0.0, abs=STEP * 1e9)
    else:
        assert figures["ref_start_ns"] == 400.0
        assert any("reference" in note for note in notes)


def test_reference_kick_after_pre_is_not_start_up(tmp_path):
    ref = lambda t: REF * (1.5 if t < 30e-9 or 100e-9 <= t < 110e-9 else 1.0)
    wave = waveform(exponential(40e-9), ready_at=320e-9, pre=(0.0, 100e-9), ref=ref)
    figures, _ = figures_of(write_run(tmp_path, wave))
    assert figures["ref_start_ns"] == pytest.approx(30, abs=STEP * 1e9)
    stuck = waveform(exponential(40e-9), ready_at=320e-9, ref=ref)
    figures, _ = figures_of(write_run(tmp_path / "stuck", stuck))
    assert figures["ref_start_ns"] == pytest.approx(110, abs=STEP * 1e9)


def falling_pre(wave, start, edge, glitch_at):
    """`wave` with PRE falling linearly over `edge` from `start` after EN, and
    the reference 3 % low in the sample nearest `glitch_at` after EN."""
    lines = wave.splitlines()
    header = lines[0].split()
    pre, ref = header.index("v(PRE)"), header.index("v(xdut.xbias.ref_s)")
    nearest = min(range(1, len(lines)), key=lambda i: abs(float(lines[i].split()[0]) - EN_AT
                                                          - glitch_at))
    for index in range(1, len(lines)):
        fields = lines[index].split()
        after = float(fields[0]) - EN_AT
        if start <= after < start + edge:
            fields[pre] = f"{1.2 * (1 - (after - start) / edge):.4f}"
        if index == nearest:
            fields[ref] = f"{REF * 0.97:.9e}"
        lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


# The edge of PRE couples into the start-up node; a dip once PRE has begun
# to fall is no start-up, one just before is.
@pytest.mark.parametrize("glitch_at, start_ns", [(100.25e-9, 0.0), (99.9e-9, 99.9)])
def test_reference_is_judged_until_pre_starts_to_fall(tmp_path, glitch_at, start_ns):
    wave = waveform(exponential(40e-9), ready_at=320e-9, pre=(0.0, 100.5e-9))
    wave = falling_pre(wave, 100.1e-9, 0.4e-9, glitch_at)
    figures, _ = figures_of(write_run(tmp_path, wave))
    assert figures["ref_start_ns"] == pytest.approx(start_ns, abs=STEP * 1e9)


@pytest.mark.parametrize("swap", [False, True])
def test_longer_boost_wins_in_both_orders(tmp_path, swap):
    one = waveform(exponential(40e-9), pre=(0.0, 100.1e-9), boost=(0.0, 60.1e-9))
    two = waveform(exponential(40e-9), pre=(0.0, 119.9e-9), boost=(0.0, 79.9e-9))
    first, second = (two, one) if swap else (one, two)
    longer, shorter = ("vddi0", "offop") if swap else ("offop", "vddi0")
    figures, _ = figures_of(write_run(tmp_path, first, **{f"offop_{phase}": second
                                                        for phase in enable_post.PHASES}))
    step_ns = STEP * 1e9
    assert figures["boost_ns"] == pytest.approx(79.9, abs=step_ns)
    assert figures[f"boost_{longer}_after_ns"] == pytest.approx(79.9, abs=step_ns)
    assert figures[f"boost_{shorter}_after_ns"] == pytest.approx(60.1, abs=step_ns)


def test_boost_is_printed_beside_pre(tmp_path):
    wave = waveform(exponential(40e-9), ready_at=320e-9, pre=(0.0, 100e-9), boost=(0.0, 60e-9))
    write_run(tmp_path, wave)
    completed = subprocess.run([sys.executable, str(ROOT / "benches/enable_post.py"), str(tmp_path)],
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    names = [line.split(" = ")[0] for line in completed.stdout.splitlines() if " = " in line]
    assert names.index("boost_vddi0_before_ns") == names.index("pre_width_vddi0_before_ns") + 1
    assert "boost_ns" in names


def test_boost_still_high_runs_to_the_end_and_is_noted(tmp_path):
    wave = waveform(exponential(40e-9), pre=(0.0, 100e-9), boost=(0.0, None))
    figures, notes = figures_of(write_run(tmp_path, wave))
    end_ns = (EN_AT + 405e-9) * 1e9
    assert figures["boost_ns"] == pytest.approx(end_ns - EN_AT * 1e9, abs=2 * STEP * 1e9)
    assert any("BOOST still high" in note for note in notes)


def test_stuck_precharge_gives_no_residue(tmp_path):
    wave = waveform(exponential(40e-9), ready_at=320e-9)
    figures, notes = figures_of(write_run(tmp_path, wave))
    assert figures["pre_width_vddi0_before_ns"] == 0.0
    assert figures["boost_vddi0_before_ns"] == 0.0
    assert figures["boost_ns"] == 0.0
    assert "pre_residue_mv" not in figures
    assert any("PRE did not pulse" in note for note in notes)
    assert any("BOOST did not pulse" in note for note in notes)


def test_one_stuck_precharge_drops_the_worst_residue(tmp_path):
    pulsed = waveform(exponential(40e-9), pre=(0.0, 100e-9),
                      pbias=lambda t: PBIAS - (3e-3 if t < 101e-9 else 0.0))
    figures, notes = figures_of(write_run(tmp_path, pulsed, off100n_before=waveform(exponential(40e-9))))
    assert figures["pre_residue_offop_after_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert "pre_residue_off100n_before_mv" not in figures
    assert "pre_residue_mv" not in figures
    assert "off100n before: PRE did not pulse, so no residue at its end" in notes


def test_ready_never_rising_is_noted(tmp_path):
    figures, notes = figures_of(write_run(tmp_path, waveform(exponential(40e-9))))
    assert figures["t_ready_ns"] == 400.0
    assert any("READY never rose" in note for note in notes)


# ---------------------------------------------------------------- VDDI at EN
def test_vddi_at_en_of_a_ramp_by_hand(tmp_path):
    # VDDI rising at 3 mV/ns from 0 V at time zero is 0.18 V at EN at 60 ns
    wave = waveform(exponential(40e-9), vddi=lambda t: 3e6 * (t + EN_AT))
    figures, _ = figures_of(write_run(tmp_path, wave))
    assert figures["vddi_en_offop_before_v"] == pytest.approx(0.18, abs=3e6 * STEP)
    assert figures["vddi_en_v"] == pytest.approx(0.18, abs=3e6 * STEP)


@pytest.mark.parametrize("swap", [False, True])
def test_highest_vddi_at_en_wins_in_both_orders(tmp_path, swap):
    def held(level):
        return waveform(exponential(40e-9), vddi=lambda t: level)
    first, second = (held(1.1), held(0.4)) if swap else (held(0.4), held(1.1))
    figures, _ = figures_of(write_run(tmp_path, held(0.0), offop_after=first, off1u_before=second))
    highest = "offop_after" if swap else "off1u_before"
    assert figures["vddi_en_v"] == pytest.approx(1.1, abs=1e-9)
    assert figures[f"vddi_en_{highest}_v"] == pytest.approx(1.1, abs=1e-9)
    assert figures["vddi_en_vddi0_before_v"] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- bad inputs
def good(tmp_path):
    return waveform(exponential(40e-9))


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "short_row", "no_column",
                                  "no_boost_column", "short_window", "sparse", "backwards", "nan"])
def test_bad_waveform_fails(tmp_path, case):
    wave = good(tmp_path)
    lines = wave.splitlines()
    if case == "missing":
        wave = None
    elif case == "empty":
        wave = ""
    elif case == "garbled":
        lines[500] = lines[500].replace("e-", "x-", 1)
        wave = "\n".join(lines)
    elif case == "short_row":
        lines[500] = " ".join(lines[500].split()[:-1])
        wave = "\n".join(lines)
    elif case == "no_column":
        lines[0] = lines[0].replace("v(READY)", "v(READY_N)")
        wave = "\n".join(lines)
    elif case == "no_boost_column":
        lines = [" ".join(fields[:5] + fields[6:]) for fields in (line.split() for line in lines)]
        assert "v(BOOST)" not in lines[0]
        wave = "\n".join(lines)
    elif case == "short_window":
        wave = waveform(exponential(40e-9), end=EN_AT + 399e-9)
    elif case == "sparse":
        wave = "\n".join(lines[:1] + lines[1::40])
    elif case == "backwards":
        lines[500], lines[501] = lines[501], lines[500]
        wave = "\n".join(lines)
    elif case == "nan":
        fields = lines[500].split()
        fields[2] = "nan"
        lines[500] = " ".join(fields)
        wave = "\n".join(lines)
    folder = write_run(tmp_path, good(tmp_path), off1u_after=wave)
    with pytest.raises(enable_post.PostError, match="enable_off1u_after.txt|period|EN"):
        enable_post.measure(folder)
    completed = subprocess.run([sys.executable, str(ROOT / "benches/enable_post.py"), str(folder)],
                               capture_output=True, text=True)
    assert completed.returncode != 0
    assert "t_on_ns" not in completed.stdout


def test_window_just_long_enough_passes(tmp_path):
    wave = waveform(exponential(40e-9), end=EN_AT + 400e-9)
    figures, _ = figures_of(write_run(tmp_path, good(tmp_path), off1u_after=wave))
    assert figures["t_on_off1u_after_ns"] == figures["t_on_vddi0_before_ns"]


@pytest.mark.parametrize("start", enable_post.STARTS)
def test_missing_file_of_one_start_fails(tmp_path, start):
    folder = write_run(tmp_path, good(tmp_path), **{f"{start}_after": None})
    with pytest.raises(enable_post.PostError, match=f"enable_{start}_after.txt is missing"):
        enable_post.measure(folder)


@pytest.mark.parametrize("log", ["", "settled_mv = 3.0e+01\npbias_final_v = 0.48\n",
                                 "settled_mv = 30\npbias_final_v = 0.48\nref_final_v = 0.09\n",
                                 "settled_mv = abc\npbias_final_v = 0.48\nvddi_final_v = 1.18\nref_final_v = 0.09\n",
                                 "settled_mv = 0\npbias_final_v = 0.48\nvddi_final_v = 1.18\nref_final_v = 0.09\n"])
def test_bad_run_log_fails(tmp_path, log):
    folder = write_run(tmp_path, good(tmp_path), log=log)
    with pytest.raises(enable_post.PostError):
        enable_post.measure(folder)


def test_no_en_edge_fails(tmp_path):
    wave = waveform(exponential(40e-9), en_at=2e-6, end=0.5e-6)
    folder = write_run(tmp_path, good(tmp_path), off100n_before=wave)
    with pytest.raises(enable_post.PostError, match="EN never rises"):
        enable_post.measure(folder)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert enable_post.main(["enable_post.py"]) == 2


# ---------------------------------------------------------------- long run
DECK = """* enable
foreach start vddi0 offop off100n off1u
  foreach phase before after
    let stop = en_at + 410e-9
    set stop_time = "$&stop"
    tran 10p $stop_time 0 1n
    meas tran temp_tran_c avg v(lna_temp) from=0 to=$stop_time
    wrdata enable_{$start}_{$phase}.txt v(EN) v(RFOUT)
  end
end
"""


def test_long_deck_lengthens_window_and_keeps_one_start_and_phase():
    text = enable_long.long_deck(DECK)
    assert "let stop = en_at + 10010e-9\n" in text
    assert "foreach start vddi0\n" in text
    assert "foreach phase before\n" in text
    assert "410e-9" not in text
    assert "tran 10p $stop_time 0 1n" in text


def test_long_deck_of_the_bench():
    text = enable_long.long_deck((ROOT / "benches/enable.sp").read_text())
    assert "let stop = en_at + 10010e-9" in text
    assert "foreach start vddi0\n" in text


@pytest.mark.parametrize("broken", [DECK.replace("410e-9", "1010e-9"),
                                    DECK.replace("before after", "after"),
                                    DECK.replace(" offop off100n", ""),
                                    DECK.replace("$stop_time 0", "1.07u 0"),
                                    DECK + "    let stop = en_at + 410e-9\n"])
def test_long_deck_refuses_an_unknown_deck(broken):
    with pytest.raises(enable_long.LongRunError):
        enable_long.long_deck(broken)


def test_long_run_analysis_against_hand_values(tmp_path):
    # settles to 0.5 dB above the AC amplitude with tau = 40 ns
    level = SETTLED * 10 ** (0.5 / 20)
    wave = waveform(lambda t: level * (1 - math.exp(-max(t, 0.0) / 40e-9)), end=EN_AT + 2.2e-6)
    (tmp_path / "enable_vddi0_before.txt").write_text(wave)
    (tmp_path / "run.log").write_text(run_log() + "temp_c = 27\n")
    figures = enable_long.analyse(tmp_path, window_us=2.0)
    assert figures["difference_db"] == pytest.approx(0.5, abs=0.01)
    # against the AC amplitude the band is entered at 1 - exp(-t/tau) = 10^(-1.5/20)
    assert figures["t_on_ac_ns"] == pytest.approx(40 * math.log(1 / (1 - 10 ** (-1.5 / 20))), abs=1.5)
    assert figures["t_on_long_ns"] == pytest.approx(40 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=1.5)


def test_long_run_without_its_waveform_fails(tmp_path):
    (tmp_path / "enable_before.txt").write_text(waveform(lambda t: SETTLED, end=EN_AT + 2.2e-6))
    (tmp_path / "run.log").write_text(run_log() + "temp_c = 27\n")
    with pytest.raises(enable_post.PostError, match="enable_vddi0_before.txt is missing"):
        enable_long.analyse(tmp_path, window_us=2.0)


# ---------------------------------------------------------------- VCAS residue
@pytest.mark.parametrize("first, second", [(-2.0, 5.0), (5.0, -2.0)])
def test_vcas_residue_is_the_larger_of_two_starts(tmp_path, first, second):
    def run(shift):
        return waveform(lambda t: SETTLED, pre=(0.0, 100e-9), boost=(0.0, 60e-9),
                        vcas=lambda t: VCAS + shift * 1e-3 * (t < 150e-9))
    figures, _ = figures_of(write_run(tmp_path / "run", run(0.5), offop_before=run(first),
                                      off1u_after=run(second)))
    assert figures["vcas_residue_offop_before_mv"] == pytest.approx(first, abs=1e-6)
    assert figures["vcas_residue_off1u_after_mv"] == pytest.approx(second, abs=1e-6)
    assert figures["vcas_residue_mv"] == pytest.approx(5.0, abs=1e-6)


def test_vcas_residue_by_hand(tmp_path):
    # VCAS falls linearly by 10 mV over the 100 ns of PRE, and ends 1 mV low
    wave = waveform(lambda t: SETTLED, pre=(0.0, 100e-9), boost=(0.0, 60e-9),
                    vcas=lambda t: VCAS + 9e-3 - 1e-4 * min(max(t, 0.0), 100e-9) * 1e9)
    figures, _ = figures_of(write_run(tmp_path / "run", wave))
    assert figures["vcas_residue_mv"] == pytest.approx(1.0, abs=0.02)


def test_log_without_the_vcas_final_value_fails(tmp_path):
    log = run_log().replace("vcas_final_v", "vcas_other")
    wave = waveform(lambda t: SETTLED, pre=(0.0, 100e-9))
    with pytest.raises(enable_post.PostError, match="vcas_final_v"):
        figures_of(write_run(tmp_path / "run", wave, log=log))
