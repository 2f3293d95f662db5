# =============================================================================
# params.py : parameter file of the logic's real-number models
# =============================================================================
"""Write and read the corner parameters of the real-number models.

The file is text, one value a line as `name index value`, with `#` comments.
Scalars carry index 0. Values are in ps unless the name says otherwise.
"""

import math
from pathlib import Path

# name: entries, or 1 for a scalar
LAYOUT = {
    "ui_ps":               1,
    "strobe_insertion_ps": 1,
    "strobe_line_ps":      128,
    "strobe_duty_ps":      1,
    "spine_ps":            8,
    "gate_insertion_ps":   1,
    "gate_code_ps":        64,
    "gate_close_edges":    1,
    "data_insertion_ps":   1,
    "deskew_ps":           16,
    "eye_width_ps":        1,
    "aperture_ps":         1,
    "q_delay_ps":          1,
    "trace_skew_ps":       16,
    "pwd_ps":              16,
}

# Values that must be whole numbers
COUNTS = {"gate_close_edges"}


class ParamsError(ValueError):
    pass


def _entries(name, value, size):
    values = [value] if size == 1 and not isinstance(value, (list, tuple)) and not hasattr(value, "__len__") \
        else list(value)
    if len(values) != size:
        raise ParamsError(f"{name} needs {size} values, not {len(values)}")
    out = []
    for index, entry in enumerate(values):
        try:
            number = float(entry)
        except (TypeError, ValueError):
            raise ParamsError(f"{name}[{index}] is not a number: {entry!r}") from None
        if not math.isfinite(number):
            raise ParamsError(f"{name}[{index}] is not finite")
        if name in COUNTS and number != int(number):
            raise ParamsError(f"{name}[{index}] must be a whole number, not {number}")
        out.append(number)
    return out


def format_params(values, header_lines=()):
    """Text of a parameter file from {name: scalar or list}."""
    missing = sorted(set(LAYOUT) - set(values))
    extra = sorted(set(values) - set(LAYOUT))
    if missing or extra:
        raise ParamsError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(extra) or 'none'}")
    lines = [f"# {line}" for line in header_lines]
    width = max(len(name) for name in LAYOUT)
    for name, size in LAYOUT.items():
        for index, number in enumerate(_entries(name, values[name], size)):
            text = f"{int(number)}" if name in COUNTS else f"{number:.4f}"
            lines.append(f"{name:<{width}s} {index:3d} {text:>12s}")
    return "\n".join(lines) + "\n"


def write_params(path, values, header_lines=()):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(format_params(values, header_lines))
    return Path(path)


def read_params(path):
    """{name: float for a scalar, list for an array}; any gap, repeat or stray line fails."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} is missing")
    found = {name: {} for name in LAYOUT}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 3:
            raise ParamsError(f"{path}:{number}: expected name, index and value, got {raw!r}")
        name, index, value = words
        if name not in LAYOUT:
            raise ParamsError(f"{path}:{number}: unknown parameter {name}")
        try:
            index = int(index)
            value = float(value)
        except ValueError:
            raise ParamsError(f"{path}:{number}: unparsed index or value in {raw!r}") from None
        if not 0 <= index < LAYOUT[name]:
            raise ParamsError(f"{path}:{number}: {name} has no index {index}")
        if index in found[name]:
            raise ParamsError(f"{path}:{number}: {name} {index} is given twice")
        if not math.isfinite(value):
            raise ParamsError(f"{path}:{number}: {name} {index} is not finite")
        found[name][index] = value
    values = {}
    for name, size in LAYOUT.items():
        if len(found[name]) != size:
            raise ParamsError(f"{path}: {name} has {len(found[name])} of its {size} values")
        entries = [found[name][index] for index in range(size)]
        values[name] = entries[0] if size == 1 else entries
    return values
