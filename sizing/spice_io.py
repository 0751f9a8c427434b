# ------------------------------------------------------------------------
# spice_io.py : printed figures of an ngspice run
# ------------------------------------------------------------------------

import math
import re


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
