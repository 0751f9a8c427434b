#!/usr/bin/env python3
# ------------------------------------------------------------------------
# enable_post.py : enable time from the enable bench's waveforms
# ------------------------------------------------------------------------
# Standard library only: signoff starts it with whatever python3 it finds.

import math
import os
import re
import sys
from pathlib import Path

TONE_HZ    = 0.7e9
WINDOW_NS  = 400.0
BAND_DB    = 1.0
REF_BAND   = 0.02
LOGIC_MID  = 0.6
PRE_FALL_START = 0.9
MIN_POINTS = 8
STARTS     = ("vddi0", "offop", "off100n", "off1u")
PHASES     = ("before", "after")

COLUMNS = {
    "time":  "time",
    "en":    "v(en)",
    "out":   "v(rfout)",
    "ready": "v(ready)",
    "pre":   "v(pre)",
    "boost": "v(boost)",
    "pbias": "v(xdut.pbias)",
    "vddi":  "v(xdut.vddi)",
    "ref":   "v(xdut.xbias.ref_s)",
    "vcas":  "v(xdut.vcas)",
}


class PostError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def read_prints(text, names, optional=(), source="run.log"):
    """Last printed `name = value` of each name; a missing or garbled one is an error."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in (*names, *optional):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PostError(f"{source}: garbled value for {match.group(1)}: "
                                f"{match.group(2)!r}") from None
    for name in names:
        if name not in values:
            raise PostError(f"{source} has no {name}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise PostError(f"{source} has a non-finite {name}")
    return values


def read_waveform(path, keys=tuple(COLUMNS)):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    wanted_columns = {key: COLUMNS[key] for key in keys}
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PostError(f"{path.name} holds no samples")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in wanted_columns.values() if name not in header]
    if missing:
        raise PostError(f"{path.name} has no column {', '.join(missing)}")
    columns = {key: [] for key in wanted_columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PostError(f"{path.name} line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise PostError(f"{path.name} line {number}: non-finite value")
        for key, name in wanted_columns.items():
            columns[key].append(row[header.index(name)])
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PostError(f"{path.name}: time does not increase")
    return columns


# ---------------------------------------------------------------- measures
def crossing(times, values, level, rising, after=-math.inf):
    """First time after `after` at which values cross level in the given sense, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        crossed = (low < level <= high) if rising else (low > level >= high)
        if crossed:
            fraction = (level - low) / (high - low)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system is an error."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise PostError("envelope fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def envelope(times, values, start, period, count):
    """Tone amplitude in each of `count` periods from `start`.

    Each period is fitted with an offset, a slope and the tone, so that the
    output's DC settling does not read as amplitude.
    """
    amplitudes = []
    omega = 2 * math.pi / period
    index = 0
    for window in range(count):
        left = start + window * period
        right = left + period
        middle = left + period / 2
        while index < len(times) and times[index] < left:
            index += 1
        normal = [[0.0] * 4 for _ in range(4)]
        moment = [0.0] * 4
        points = 0
        scan = index
        while scan < len(times) and times[scan] < right:
            t = times[scan]
            basis = (1.0, (t - middle) / period, math.cos(omega * t), math.sin(omega * t))
            for i in range(4):
                moment[i] += basis[i] * values[scan]
                for j in range(4):
                    normal[i][j] += basis[i] * basis[j]
            points += 1
            scan += 1
        if points < MIN_POINTS:
            raise PostError(f"period {window} from {left * 1e9:.3f} ns holds {points} samples, "
                            f"fewer than {MIN_POINTS}")
        fit = solve(normal, moment)
        amplitudes.append(math.hypot(fit[2], fit[3]))
    return amplitudes


def settle_time(amplitudes, settled, period):
    """End of the last period outside BAND_DB of `settled`, or None if the last one is."""
    if settled <= 0:
        raise PostError("settled amplitude is not positive")
    last_outside = -1
    for window, amplitude in enumerate(amplitudes):
        outside = amplitude <= 0 or abs(20 * math.log10(amplitude / settled)) > BAND_DB
        if outside:
            last_outside = window
    if last_outside == len(amplitudes) - 1:
        return None
    return (last_outside + 1) * period


def band_entry(times, values, final, band, after):
    """Time of the last sample after `after` outside band of final, or None if the last one is."""
    if final == 0:
        raise PostError("final value is zero")
    if not times:
        raise PostError("no sample to judge")
    first = None
    last_outside = None
    for t, value in zip(times, values):
        if t < after:
            continue
        if first is None:
            first = t
        if abs(value / final - 1) > band:
            last_outside = t
    if first is None:
        raise PostError("no sample after EN")
    if last_outside == times[-1]:
        return None
    return first if last_outside is None else last_outside


def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            fraction = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise PostError(f"waveform ends before {when * 1e9:.3f} ns")


# ---------------------------------------------------------------- phases
def envelope_after_en(columns, window_ns=WINDOW_NS):
    """EN's rising edge and the tone amplitude in every period of the window after it."""
    times = columns["time"]
    period = 1 / TONE_HZ
    count = round(window_ns * 1e-9 / period)
    t_en = crossing(times, columns["en"], LOGIC_MID, rising=True)
    if t_en is None:
        raise PostError("EN never rises")
    if times[-1] < t_en + count * period - period / 2:
        raise PostError(f"waveform ends {(times[-1] - t_en) * 1e9:.1f} ns after EN, "
                        f"short of the {window_ns:g} ns window")
    return t_en, envelope(times, columns["out"], t_en, period, count)


def measure_phase(columns, settled_v, bias_final, ref_final, vcas_final):
    times = columns["time"]
    period = 1 / TONE_HZ
    t_en, amplitudes = envelope_after_en(columns)

    figures = {}
    notes = []
    t_on = settle_time(amplitudes, settled_v, period)
    if t_on is None:
        figures["t_on_ns"] = WINDOW_NS
        notes.append(f"envelope still outside {BAND_DB:g} dB at the end of the window; "
                     f"t_on_ns set to {WINDOW_NS:g}")
    else:
        figures["t_on_ns"] = t_on * 1e9
    figures["final_db"] = 20 * math.log10(max(amplitudes[-1], 1e-30) / settled_v)

    t_ready = crossing(times, columns["ready"], LOGIC_MID, rising=True, after=t_en)
    if t_ready is None:
        figures["t_ready_ns"] = WINDOW_NS
        notes.append(f"READY never rose; t_ready_ns set to {WINDOW_NS:g}")
    else:
        figures["t_ready_ns"] = (t_ready - t_en) * 1e9

    pre_rise = crossing(times, columns["pre"], LOGIC_MID, rising=True, after=t_en - period)
    pre_fall = None if pre_rise is None else crossing(times, columns["pre"], LOGIC_MID,
                                                      rising=False, after=pre_rise)

    # The reference's start-up is judged up to the start of PRE's fall: the
    # edge couples into the start-up node and the replica's removal then
    # moves the reference for a few nanoseconds, which t_on_ns already sees.
    until = times[-1]
    if pre_fall is not None:
        level = PRE_FALL_START * max(columns["pre"])
        until = crossing(times, columns["pre"], level, rising=False, after=pre_rise)
    inside = [index for index, t in enumerate(times) if t <= until]
    t_ref = band_entry([times[i] for i in inside], [columns["ref"][i] for i in inside],
                       ref_final, REF_BAND, t_en)
    if t_ref is None:
        figures["ref_start_ns"] = WINDOW_NS
        notes.append(f"reference outside {REF_BAND:.0%} at the end of "
                     + ("PRE" if pre_fall is not None else "the window"))
    else:
        figures["ref_start_ns"] = max(0.0, (t_ref - t_en) * 1e9)

    figures["pre_width_ns"] = 0.0 if pre_fall is None else (pre_fall - pre_rise) * 1e9

    boost_rise = crossing(times, columns["boost"], LOGIC_MID, rising=True, after=t_en - period)
    boost_fall = None if boost_rise is None else crossing(times, columns["boost"], LOGIC_MID,
                                                          rising=False, after=boost_rise)
    if boost_rise is None:
        figures["boost_ns"] = 0.0
        notes.append("BOOST did not pulse")
    elif boost_fall is None:
        figures["boost_ns"] = (times[-1] - boost_rise) * 1e9
        notes.append("BOOST still high at the end of the waveform")
    else:
        figures["boost_ns"] = (boost_fall - boost_rise) * 1e9
    figures["vddi_en_v"] = value_at(times, columns["vddi"], t_en)

    if pre_fall is None:
        notes.append("PRE did not pulse, so no residue at its end")
    else:
        # CB and M3's source sit on VDDI, which rises by the replica's
        # drop in the header when PRE falls, so the filter node is judged
        # against VDDI.
        bias = value_at(times, columns["vddi"], pre_fall) - value_at(times, columns["pbias"], pre_fall)
        figures["pre_residue_mv"] = (bias_final - bias) * 1e3
        figures["vcas_residue_mv"] = (value_at(times, columns["vcas"], pre_fall)
                                      - vcas_final) * 1e3
    return figures, notes


def measure(folder):
    """Figures of every start and phase, keyed by (start, phase)."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise PostError("run.log is missing")
    printed = read_prints(log.read_text(errors="replace"),
                          ("settled_mv", "pbias_final_v", "vddi_final_v", "ref_final_v",
                           "vcas_final_v"))
    settled_v = printed["settled_mv"] * 1e-3
    bias_final = printed["vddi_final_v"] - printed["pbias_final_v"]
    runs = {}
    for start in STARTS:
        for phase in PHASES:
            columns = read_waveform(folder / f"enable_{start}_{phase}.txt")
            try:
                runs[start, phase] = measure_phase(columns, settled_v, bias_final,
                                                   printed["ref_final_v"], printed["vcas_final_v"])
            except PostError as error:
                raise PostError(f"{start} {phase}: {error}") from None
    return runs


def summary(runs):
    """Figures to print: each run's own, and the worst over every start and phase."""
    lines = []
    notes = []
    for (start, phase), (figures, run_notes) in runs.items():
        for name, value in figures.items():
            stem, unit = name.rsplit("_", 1)
            lines.append((f"{stem}_{start}_{phase}_{unit}", value))
        notes += [f"{start} {phase}: {note}" for note in run_notes]
    every = [figures for figures, _ in runs.values()]
    t_on = max(figures["t_on_ns"] for figures in every)
    t_ready = min(figures["t_ready_ns"] for figures in every)
    lines.append(("t_on_ns", t_on))
    lines.append(("t_ready_ns", t_ready))
    lines.append(("ready_margin_ns", t_ready - t_on))
    lines.append(("ref_start_ns", max(figures["ref_start_ns"] for figures in every)))
    lines.append(("boost_ns", max(figures["boost_ns"] for figures in every)))
    lines.append(("vddi_en_v", max(figures["vddi_en_v"] for figures in every)))
    for key in ("pre_residue_mv", "vcas_residue_mv"):
        residues = [figures[key] for figures in every if key in figures]
        if len(residues) == len(every):
            lines.append((key, max(abs(value) for value in residues)))
    return lines, notes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("enable_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines, notes = summary(measure(folder))
    except PostError as error:
        print(f"enable_post: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"enable_post: {note}")
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
