"""Vectors written by ngspice's wrdata, as named numpy arrays."""

import pathlib

import numpy as np


class WaveError(ValueError):
    pass


def _numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def read(path, names):
    """Read a wrdata file into a dict of "time" and one array for each name.

    Both layouts are read: a time and a value column for each vector, and one
    time column ahead of the values (`set wr_singlescale`). The header line
    that `set wr_vecnames` adds is optional.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise WaveError(f"names must be distinct, not 'time', and at least one: {names}")
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")

    # Optional header
    header = None
    if all(_numbers([token]) is None for token in rows[0][1]):
        header = rows.pop(0)[1]
        if not rows:
            raise WaveError(f"{path}: a header and no data")

    # Numeric body
    width = len(rows[0][1])
    data = []
    for number, tokens in rows:
        if len(tokens) != width:
            raise WaveError(f"{path}:{number}: {len(tokens)} columns where line {rows[0][0]} has {width}")
        values = _numbers(tokens)
        if values is None or not np.all(np.isfinite(values)):
            raise WaveError(f"{path}:{number}: not a number in {' '.join(tokens)!r}")
        data.append(values)
    data = np.array(data)

    # Layout checks
    if header is not None and len(header) != width:
        raise WaveError(f"{path}: the header names {len(header)} columns and the data has {width}")
    time = data[:, 0]
    paired = width % 2 == 0 and all(np.array_equal(data[:, column], time) for column in range(2, width, 2))
    if width == 2 * len(names) and paired:
        values = data[:, 1::2]
    elif width == len(names) + 1 and not paired:
        values = data[:, 1:]
    else:
        raise WaveError(f"{path}: {width} columns do not fit {len(names)} names {names}, "
                        "either as time and value pairs or as one time column and the values")
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}: time does not increase after row {where} ({time[where - 1]:g}, {time[where]:g})")

    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = values[:, index]
    return waves
