#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_room.py : trim search with the load mirror's ratio moved
# ------------------------------------------------------------------------
# The block's code search of netlist/lna_trim.inc at one process corner,
# with M3's finger count scaled so that the mirror ratio moves by a given
# fraction. A smaller ratio needs more reference current, so the search
# climbs towards the top code; a larger one sends it towards the bottom.

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import corners  # noqa: E402
import opcheck  # noqa: E402

M3_LINE = re.compile(r"^(Xm3_M)(\d+)( .*)$")
PRINTED = ("trim_code", "trim_at_end", "trim_miss")


class RoomError(Exception):
    pass


def scaled_netlist(text, scale):
    """The block's netlist with M3's fingers scaled to the nearest whole
    count; returns the text and the ratio's change that it really makes."""
    lines = text.splitlines()
    fingers = [i for i, line in enumerate(lines) if M3_LINE.match(line)]
    if not fingers:
        raise RoomError("the netlist has no Xm3_M fingers")
    count = len(fingers)
    wanted = round(count * scale)
    if wanted < 1:
        raise RoomError(f"a scale of {scale:g} leaves no M3 finger")
    body = M3_LINE.match(lines[fingers[0]]).group(3)
    kept = [line for i, line in enumerate(lines) if i not in fingers]
    new = [f"Xm3_M{index}{body}" for index in range(wanted)]
    at = fingers[0]
    out = kept[:at] + new + kept[at:]
    return "\n".join(out) + "\n", wanted / count - 1


def block_ports(text):
    try:
        return opcheck.block_ports(text)
    except opcheck.CheckError as error:
        raise RoomError(str(error)) from None


def deck(corner, netlist, trim, ports):
    pins = [{"VSS": "0", "BOOST": "PRE"}.get(port, port) for port in ports]
    return "\n".join([
        "* trim room : code search with the mirror ratio moved",
        corners.header(corner).rstrip(),
        f".include {netlist}",
        f"xdut {' '.join(pins)} lna",
        "vsup VDD   0 dc {vdd}",
        "vpwr PWR_N 0 dc 0",
        "vpre PRE   0 dc 0",
        "rs   RFIN  0 50",
        "cl   RFOUT 0 200f",
        f".include {trim}",
        ".end",
    ]) + "\n"


def last_code(trim=ROOT / "netlist/lna_trim.inc"):
    """Highest code of the block's trim, from the ports its include drives."""
    bits = len(re.findall(r"^vtrim\d+ ", Path(trim).read_text(), re.M))
    if bits == 0:
        raise RoomError(f"{trim} drives no trim port")
    return 2 ** bits - 1


def readings(text):
    values = {}
    for name in PRINTED:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RoomError(f"ngspice printed {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RoomError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise RoomError(f"{name} is not finite")
    return values


def run(corner_name, scale, work, netlist=ROOT / "netlist/lna.spice",
        trim=ROOT / "netlist/lna_trim.inc"):
    table = corners.all_corners()
    if corner_name not in table:
        raise RoomError(f"unknown corner {corner_name!r}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RoomError(f"cannot read {netlist}: {error.strerror}") from None
    scaled, change = scaled_netlist(text, scale)
    (work / "lna.spice").write_text(scaled)
    (work / "run.sp").write_text(deck(table[corner_name], work / "lna.spice", Path(trim).resolve(),
                                      block_ports(text)))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RoomError(f"ngspice failed; see {work / 'run.log'}")
    return {"change": change, **readings(done.stdout)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search with M3's fingers scaled")
    parser.add_argument("corner", help="corner of sizing/corners.py, e.g. ss_trim")
    parser.add_argument("scale", type=float, help="factor on M3's finger count, e.g. 0.94")
    parser.add_argument("--work", type=Path, default=ROOT / "build/trim_room")
    args = parser.parse_args(argv)
    try:
        values = run(args.corner, args.scale, args.work / f"{args.corner}_{args.scale:g}")
    except RoomError as error:
        print(f"trim_room: {error}", file=sys.stderr)
        return 1
    print(f"ratio change = {values['change']:+.4f}")
    for name in PRINTED:
        print(f"{name} = {values[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
