# ------------------------------------------------------------------------
# trim.py : trim code search of the bias reference
# ------------------------------------------------------------------------

import math
import numbers


class TrimError(Exception):
    pass


def search(read, codes, target, far=0.10):
    """Code whose reading lies nearest the target, and whether it ends the range.

    A tie goes to the code with the lower current. Every code is read, so a
    non-monotonic trim cannot hide a closer code behind a worse one.
    """
    codes = list(codes)
    if not codes:
        raise TrimError("no trim codes to search")
    if isinstance(target, bool) or not isinstance(target, numbers.Real) \
            or not math.isfinite(target) or target <= 0:
        raise TrimError(f"target {target!r} is not a positive number")

    readings = []
    for code in codes:
        try:
            value = read(code)
        except Exception as error:
            raise TrimError(f"reading code {code} failed: {error}") from error
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise TrimError(f"code {code} read {value!r}, which is not a number")
        readings.append((code, float(value)))

    code, value = min(readings, key=lambda reading: (abs(reading[1] - target), reading[1]))
    if abs(value - target) > far * target:
        low = min(reading[1] for reading in readings)
        high = max(reading[1] for reading in readings)
        raise TrimError(f"every code reads farther than {far:.0%} from {target:g} "
                        f"(readings {low:g} to {high:g})")
    return code, code in (codes[0], codes[-1])
