# ------------------------------------------------------------------------
# spice_io.py : ngspice runs, their output and results files
# ------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np

TEMP_TOLERANCE = 0.01


# ---------------------------------------------------------------- runs
def simulate(folder, name, text, names, error):
    """Printed figures of one deck, run in batch mode in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    return parse_prints(result.stdout, names, error)


def check_temp(value, temp, where, error):
    """A run's printed temperature against the one its deck asked for."""
    if abs(value - temp) > TEMP_TOLERANCE:
        raise error(f"{where} ran at {value} C instead of {temp} C")


# ---------------------------------------------------------------- ngspice output
def parse_prints(text, names, error):
    """Values of `name = value` lines for every name asked for; error is raised otherwise."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise error(f"garbled value for {match.group(1)}: {match.group(2)!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise error(f"ngspice printed a non-finite {', '.join(bad)}")
    return values


def read_waveform(path, names, error):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"cannot read waveform {path}: {failure}") from None
    if not lines:
        raise error(f"waveform {path} is empty")
    columns = lines[0].split()
    missing = [name for name in names if name not in columns]
    if missing:
        raise error(f"waveform {path} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise error(f"garbled waveform {path}: {failure}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise error(f"waveform {path} has no data or a ragged row")

    # scale, then the named columns
    scale = data[:, 0]
    checked_waveform(scale, scale, error)
    waves = {name: data[:, columns.index(name)] for name in names}
    for name in names:
        checked_waveform(scale, waves[name], error)
    return waves


# ---------------------------------------------------------------- checks
def finite(name, value, error):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value):
        raise error(f"{name} {value!r} is not a finite number")
    return float(value)


def checked_waveform(times, wave, error):
    """Both columns as float arrays, once they are alike, finite and in time order."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or len(times) < 2:
        raise error("waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(wave)):
        raise error("waveform holds non-finite values")
    if not np.all(np.diff(times) > 0):
        raise error("waveform times are not increasing")
    return times, wave


# ---------------------------------------------------------------- measurements
def settle_time(times, wave, final, tolerance, error, start=0.0, stop=None):
    """Time from start after which wave stays within tolerance of final up to stop, or None.

    The time is interpolated to where the last excursion re-enters the band.
    """
    times, wave = checked_waveform(times, wave, error)
    final, start = finite("final value", final, error), finite("start time", start, error)
    stop = times[-1] if stop is None else finite("stop time", stop, error)
    tolerance = finite("tolerance", tolerance, error)
    if tolerance <= 0:
        raise error(f"tolerance {tolerance:g} is not positive")
    window = np.nonzero((times >= start) & (times <= stop))[0]
    if len(window) == 0:
        raise error(f"waveform holds no sample from {start:g} to {stop:g}")
    outside = window[np.abs(wave[window] - final) > tolerance]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == window[-1]:
        return None
    edge = final + tolerance if wave[last] > final else final - tolerance
    fraction = (edge - wave[last]) / (wave[last + 1] - wave[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


# ---------------------------------------------------------------- results files
def toml_value(value, missing="never"):
    """A figure as TOML, with None written as the quoted word missing."""
    if value is None:
        return f'"{missing}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.5g}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item, missing) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item, missing)}"
                                for key, item in value.items()) + " }"
    return f'"{value}"'
