"""Waveform access for the bench post-processors.

The decks write their vectors with ngspice's wrdata under `set wr_singlescale`
and `set wr_vecnames`, so each file holds one header line and one scale column.
Complex vectors take two columns (real, imaginary) under the same name.
"""

import bisect
import math


class WaveError(Exception):
    """A waveform file or a measurement that can't give a figure."""


def read(path):
    """Return {name: list} for a wrdata file; complex vectors become complex."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = lines[0]
    width = len(lines[1])
    if any(len(row) != width for row in lines[1:]):
        raise WaveError(f"{path}: rows of unequal length")
    try:
        rows = [[float(cell) for cell in row] for row in lines[1:]]
    except ValueError:
        raise WaveError(f"{path}: a data row is not numeric") from None
    if len(names) != width:
        raise WaveError(f"{path}: {len(names)} names for {width} columns")

    columns = {}
    index = 0
    while index < width:
        name = names[index]
        if index + 1 < width and names[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            if name in columns:
                raise WaveError(f"{path}: column {name} appears twice")
            columns[name] = [row[index] for row in rows]
            index += 1
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveError(f"{path}: the scale {names[0]} is not monotonic")
    return columns


def column(data, name):
    if name not in data:
        raise WaveError(f"no vector {name}; have {', '.join(sorted(data))}")
    return data[name]


def value_at(scale, values, at):
    """Linear interpolation of values at one point of the scale."""
    if not scale[0] <= at <= scale[-1]:
        raise WaveError(f"{at:g} lies outside {scale[0]:g} .. {scale[-1]:g}")
    index = bisect.bisect_right(scale, at)
    if index >= len(scale):
        return values[-1]
    left = index - 1
    span = scale[index] - scale[left]
    if span == 0:
        return values[index]
    share = (at - scale[left]) / span
    return values[left] + share * (values[index] - values[left])


def crossings(scale, values, level, edge):
    """Points where values pass level going up ("rise") or down ("fall")."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge}")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    return found


def mean(scale, values, start, stop):
    """Time-weighted mean of values from start to stop, by the trapezoid rule."""
    if not stop > start:
        raise WaveError(f"empty window {start:g} .. {stop:g}")
    points = [start] + [t for t in scale if start < t < stop] + [stop]
    samples = [value_at(scale, values, t) for t in points]
    area = sum((points[i + 1] - points[i]) * (samples[i + 1] + samples[i]) / 2 for i in range(len(points) - 1))
    return area / (stop - start)


def last_exit(scale, values, centre, band, start, stop):
    """Last point in start .. stop where values leave centre +- band; start if never."""
    if band <= 0:
        raise WaveError("the band must be positive")
    points = [start] + [t for t in scale if start < t < stop] + [stop]
    samples = [value_at(scale, values, t) for t in points]
    last = start
    for index in range(1, len(points)):
        before, after = samples[index - 1] - centre, samples[index] - centre
        if abs(after) > band:
            last = points[index]
        elif abs(before) > band:
            limit = band if before > 0 else -band
            share = (limit - before) / (after - before)
            last = points[index - 1] + share * (points[index] - points[index - 1])
    return last


def figure(name, value):
    """Print one figure the way signoff reads it."""
    if not math.isfinite(value):
        raise WaveError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def read_point(path):
    """The single row that wrdata writes for an operating point, by vector name."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise WaveError(f"{path}: expected one named row")
    try:
        return dict(zip(rows[0], (float(cell) for cell in rows[1])))
    except ValueError:
        raise WaveError(f"{path}: the row is not numeric") from None


def check_hold(path, transient, nodes, at, tolerance):
    """Each held node of the operating point in path must equal the transient at time at."""
    point = read_point(path)
    scale = column(transient, "time")
    for node in nodes:
        if node not in point:
            raise WaveError(f"{path} lacks {node}")
        target = value_at(scale, column(transient, node), at)
        if abs(point[node] - target) > tolerance:
            raise WaveError(f"{path}: {node} is {point[node]:.4f} V against {target:.4f} V in the transient")
