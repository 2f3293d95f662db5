# =============================================================================
# waveform.py : read ngspice wrdata tables
# =============================================================================
"""Read the tables that ngspice writes with wrdata.

Decks set `wr_singlescale` and `wr_vecnames`, so a table is one header line of
vector names and one row a time point, time first.
"""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


WRDATA_SETUP = "set wr_singlescale\nset wr_vecnames\noption numdgt=10"


def read_wrdata(path, stop=None):
    """Return {name: array} with 'time' first.

    A missing or empty file, a short or unparsed row, a non-finite value, a
    time axis that does not rise, or a run that ends before stop fails.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise WaveformError(f"{path}: the first column is not time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values where {len(names)} are named")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed value in {line[:80]!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time does not rise")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: the run ends at {time[-1]:.4g} s, before its stop time {stop:.4g} s")
    waves = {"time": time}
    for index, name in enumerate(names[1:], 1):
        waves[name.lower()] = table[:, index]
    return waves


def crossings(time, values, level, direction=0):
    """Times where values cross level, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling, 0 both.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise WaveformError("time and values must be equal arrays of two or more points")
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = values[change], values[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
