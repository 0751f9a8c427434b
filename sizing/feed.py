# ------------------------------------------------------------------------
# feed.py : VCAS replica feed current against its headroom
# ------------------------------------------------------------------------
# The VCAS replica is fed by one uncascoded copy of the reference's pfet
# units, because VCAS comes within about 0.15 V of VDDI at ss. The copy's
# current then falls with its source-drain voltage. Each corner's deck runs
# the reference as drawn at its process's held code, with a copy of the
# units whose drain is swept, and gives the copy's current over one output
# unit's (IOUT over the output units).

import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias  # noqa: E402
import corners  # noqa: E402
import records  # noqa: E402
import spice_io  # noqa: E402

ROOT      = corners.ROOT
BUILD     = ROOT / "build" / "feed"
RESULTS   = ROOT / "sizing" / "feed_results.toml"
REFERENCE = ROOT / "sizing" / "reference_results.toml"
GENERATOR = "# feed_results.toml : VCAS replica feed against its headroom"

VSD        = (0.05, 0.08, 0.10, 0.12, 0.15, 0.18, 0.22, 0.30, 0.40, 0.50)
IOUT_V     = 0.6
HEADER     = 0.02
PARALLEL   = 2
PROCESS_OF = {"tt": "tt", "ss": "ss", "ff": "ff"}


class FeedError(Exception):
    pass


# ---------------------------------------------------------------- decks
def deck(corner, code, body, ports, supplies, units):
    """The reference flattened at the top level, its trim held at code."""
    vddi = corner["vdd"] - HEADER
    bits = len(ports) - 3
    lines = ["vcas replica feed", corners.header(corner).rstrip(),
             f"vsup VDDI 0 dc {vddi:g}", "vss VSS 0 dc 0", f"vout IOUT 0 dc {IOUT_V:g}"]
    for bit in range(bits):
        high = (code >> bit) & 1
        lines.append(f"vtrim{bit} TRIM{bit} 0 dc {corner['vdd'] if high else 0:g}")
    lines += [line for line in body if not line.startswith(".")]
    for i, (_, _, gate, node, well, model, size) in enumerate(supplies):
        lines.append(f"xcopy{i} copy {gate} {node} {well} {model} {size}")
    lines += [f"vcopy copy 0 dc {vddi - VSD[-1]:g}", "btemp tsense 0 v=temper",
              ".control", "set num_threads=1", "op",
              "let temp_op = v(tsense)",
              f"let unit = abs(i(vout)) / {units}",
              "print temp_op unit",
              'set unit = "$&unit"']
    for k, vsd in enumerate(VSD):
        lines += [f"alter vcopy dc = {vddi - vsd:g}", "op",
                  f"let ratio{k} = abs(i(vcopy)) / $unit", f"print ratio{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(name, corner, code, body, ports, supplies, units, folder=BUILD):
    names = ["temp_op", "unit"] + [f"ratio{k}" for k in range(len(VSD))]
    values = spice_io.simulate(Path(folder) / name, "feed",
                               deck(corner, code, body, ports, supplies, units), names, FeedError)
    spice_io.check_temp(values["temp_op"], corner["temp"], name, FeedError)
    return [values[f"ratio{k}"] for k in range(len(VSD))]


# ---------------------------------------------------------------- law
def ratio_at(table, name, vsd):
    """Feed current over one output unit's at a source-drain voltage, linear
    between the measured points and flat above the last."""
    if name not in table:
        raise FeedError(f"the feed table has no corner {name}")
    points = table[name]
    if not (isinstance(vsd, (int, float)) and math.isfinite(vsd)):
        raise FeedError(f"source-drain voltage {vsd!r} is not a number")
    if vsd < VSD[0]:
        raise FeedError(f"{vsd:.3f} V lies below the table's {VSD[0]} V")
    return float(np.interp(vsd, VSD, points))


def load(path=RESULTS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FeedError(f"cannot read {path}: {error.strerror}") from None
    if not text.startswith(GENERATOR):
        raise FeedError(f"{path} does not begin with the line of sizing/feed.py")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FeedError(f"{path} is garbled ({error})") from None
    if table.get("vsd") != list(VSD):
        raise FeedError(f"{path} was made at other voltages than VSD")
    ratios = table.get("ratio")
    if not isinstance(ratios, dict) or not ratios:
        raise FeedError(f"{path} holds no ratios")
    for name, points in ratios.items():
        if not (isinstance(points, list) and len(points) == len(VSD)
                and all(isinstance(p, float) and 0 < p < 2 for p in points)):
            raise FeedError(f"{path}: the ratios of {name} are not {len(VSD)} numbers "
                            f"between 0 and 2")
    return ratios


# ---------------------------------------------------------------- main
def main():
    reference = tomllib.loads(REFERENCE.read_text())
    ports, body = bias.reference_block(bias.CGM.read_text())
    stage = bias.output_stage(body)
    units = len(stage["units"])
    codes = {process: reference["cgm"]["search"][process]["code"] for process in PROCESS_OF}
    every = corners.all_corners()
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(run, name, corner, codes[corner["process"]], body, ports,
                                     stage["supplies"], units)
                   for name, corner in every.items()}
        ratios = {name: future.result() for name, future in futures.items()}
    text = records.dumps({"vsd": list(VSD), "codes": codes, "ratio": ratios}, [
        GENERATOR[2:],
        "Generated by sizing/feed.py; do not edit.",
        "ratio: the copy's current over one output unit's, at each source-drain voltage.",
    ])
    RESULTS.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
