# ------------------------------------------------------------------------
# loop_margin.py : phase margin of the mirror input's amplifier loop
# ------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corners import ROOT, all_corners, header  # noqa: E402
import spice_io  # noqa: E402

BUILD    = ROOT / "build" / "loop_margin"
NETLIST  = ROOT / "netlist" / "lna.spice"
PARALLEL = 3

# Held codes of the supply bench's search at 27 C and 1.20 V
CODES = {"tt": 81, "ss": 98, "ff": 58}

# Corner, supply override, PRE level (1 high)
CASES = (
    ("tt",      None, 0),
    ("ss_hot",  None, 0),
    ("ff_cold", None, 0),
    ("ff_hot",  None, 0),
    ("ss_cold", None, 0),
    ("ss_hot",  1.26, 0),
    ("tt",      None, 1),
)

START_HZ = 1e4
STOP_HZ  = 1e10
POINTS   = 40


class LoopError(Exception):
    pass


# ---------------------------------------------------------------- loop gain
def loop_gain(va1, vb1, ib2):
    """Loop gain from Middlebrook's two injections at a break from node a to node b.

    va1, vb1: v(a), v(b) with the series source at 1 V (b - a) and no current.
    ib2: current through the series source, from b to a, with 1 A into b.
    """
    va1, vb1, ib2 = (np.asarray(x, dtype=complex) for x in (va1, vb1, ib2))
    voltage = -va1 / vb1
    returned = -ib2
    current = -returned / (1 + returned)
    return (voltage * current - 1) / (voltage + current + 2)


def crossing(freqs, gain):
    """Frequency and phase margin (degrees) at the first fall of |gain| through 1."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freqs) < 2 or len(freqs) != len(gain) or np.any(np.diff(freqs) <= 0):
        raise LoopError("the sweep is not a rising list of frequencies with one gain each")
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite")
    magnitude = np.abs(gain)
    falls = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or len(falls) == 0:
        raise LoopError("the loop gain does not fall through 1 in the sweep")
    i = falls[0]
    logs = np.log(freqs)
    share = np.log(magnitude[i]) / (np.log(magnitude[i]) - np.log(magnitude[i + 1]))
    at = logs[i] + share * (logs[i + 1] - logs[i])
    phase = np.interp(at, logs, np.unwrap(np.angle(gain)))
    margin = (180 + np.degrees(phase) + 180) % 360 - 180
    return float(np.exp(at)), float(margin)


# ---------------------------------------------------------------- decks
def broken_netlist(text):
    """The block's netlist with the amplifier's output cut from mg and the injections placed."""
    count = 0

    def cut(match):
        nonlocal count
        count += 1
        return f"{match.group(1)} mg_amp {match.group(2)}"

    text = re.sub(r"^(Xbias_(?:ob|olb)\d+) mg (.*)$", cut, text, flags=re.M)
    if count != 2:
        raise LoopError(f"found {count} amplifier output devices on mg, not 2")
    if text.count(".ends lna_bias") != 1:
        raise LoopError("the netlist has no single lna_bias")
    return text.replace(".ends lna_bias", "vinj mg mg_amp dc 0 ac {inj_v}\n"
                                          "iinj 0 mg dc 0 ac {inj_i}\n.ends lna_bias")


def deck(corner, code, netlist, injection, vdd=None, pre=0):
    supply = corner["vdd"] if vdd is None else vdd
    bits = [f"vtrim{k} TRIM{k} 0 dc {1.2 * ((code >> k) & 1):g}" for k in range(7)]
    inj_v, inj_i = (1, 0) if injection == "voltage" else (0, 1)
    return "\n".join([
        "loop margin", header(corner, vdd=supply).rstrip(),
        f".param inj_v={inj_v} inj_i={inj_i}",
        f".include {netlist}",
        "xdut VDD 0 RFIN RFOUT PWR_N PRE BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 lna",
        "vsup VDD 0 dc {vdd}", "rs RFIN 0 50", "cl RFOUT 0 200f",
        "vpwr PWR_N 0 dc 0", f"vpre PRE 0 dc {supply * pre:g}", "vbst BOOST 0 dc 0",
        *bits, "btemp tsense 0 v=temper",
        ".control", "set num_threads=1", "set wr_singlescale", "op",
        "let temp_c = v(tsense)", "print temp_c",
        f"ac dec {POINTS} {START_HZ:g} {STOP_HZ:g}",
        "wrdata ac.txt v(xdut.xbias.mg_amp) v(xdut.xbias.mg) v.xdut.xbias.vinj#branch",
        ".endc", ".end", ""])


def read_ac(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 7 or len(data) < 2:
        raise LoopError(f"{path} does not hold three complex columns")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(3)]


def run_case(name, vdd, pre, netlist, build=BUILD):
    corner = all_corners()[name]
    code = CODES[corner["process"]]
    label = f"{name}{'' if vdd is None else f'_{vdd:g}v'}{'_pre' if pre else ''}"
    columns = {}
    for injection in ("voltage", "current"):
        folder = build / label / injection
        text = deck(corner, code, netlist, injection, vdd, pre)
        values = spice_io.simulate(folder, "run", text, ["temp_c"], LoopError)
        spice_io.check_temp(values["temp_c"], corner["temp"], label, LoopError)
        freqs, columns[injection] = read_ac(folder / "ac.txt")
    (va1, vb1, _), (_, _, ib2) = columns["voltage"], columns["current"]
    gain = loop_gain(va1, vb1, ib2)
    hz, margin = crossing(freqs, gain)
    return {"case": label, "dc_gain": float(abs(gain[0])), "crossing_mhz": hz / 1e6,
            "margin_deg": margin}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the mirror input's amplifier loop.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    broken = BUILD / "lna_broken.spice"
    try:
        broken.write_text(broken_netlist(args.netlist.read_text()))
    except OSError as error:
        raise LoopError(f"cannot read {args.netlist}: {error}") from None
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda case: run_case(*case, broken), CASES))
    print(f"{'case':18}{'DC gain':>10}{'crossing, MHz':>16}{'margin, deg':>14}")
    for row in results:
        print(f"{row['case']:18}{row['dc_gain']:>10.0f}{row['crossing_mhz']:>16.1f}"
              f"{row['margin_deg']:>14.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoopError as error:
        sys.exit(f"loop_margin.py: {error}")
