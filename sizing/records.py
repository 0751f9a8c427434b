# ------------------------------------------------------------------------
# records.py : small TOML writer for the studies' generated files
# ------------------------------------------------------------------------

import math


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"cannot record {value}")
        return repr(float(f"{value:.6g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    raise TypeError(f"cannot record a {type(value).__name__}")


def _key(key):
    key = str(key)
    return key if key.replace("_", "").replace("-", "").isalnum() else _value(key)


def dumps(table, header):
    """TOML text of nested dicts, with the given comment lines on top."""
    lines = [f"# {line}" if line else "#" for line in header]
    def emit(path, node):
        scalars = {k: v for k, v in node.items() if not isinstance(v, dict)}
        tables = {k: v for k, v in node.items() if isinstance(v, dict)}
        if path and scalars:
            lines.append("")
            lines.append("[" + ".".join(_key(p) for p in path) + "]")
        width = max((len(_key(k)) for k in scalars), default=0)
        for key, value in scalars.items():
            lines.append(f"{_key(key):<{width}} = {_value(value)}")
        for key, value in tables.items():
            emit(path + [key], value)
    emit([], table)
    return "\n".join(lines) + "\n"
