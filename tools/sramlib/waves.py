# ==================================================================================================
# waves.py: ngspice wrdata files, their values and crossings
# ==================================================================================================
# Anything but a single-scale file with a line of names is an error: a check that cannot read
# its input fails.
import bisect
import math


class MeasureError(Exception):
    """The waveforms are missing, garbled, or do not hold what the measurement needs."""


# --------------------------------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------------------------------
def read_columns(path, what="waveforms"):
    """(names, columns) of an ngspice wrdata file with a single scale and a line of names."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read the {what} {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two points")
    names = [_plain(name) for name in lines[0]]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line must name the scale and then distinct vectors, not {lines[0][:4]}")
    columns = [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values where {len(names)} are named")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {row[:4]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return names, columns


def read_wrdata(path):
    """{name: [values]} with the key 'time', from an ngspice wrdata file with a single scale."""
    names, columns = read_columns(path)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first line must name 'time' first, not {names[:4]}")
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return dict(zip(names, columns))


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _plain(name):
    """v(node) is read as node; other names (i(vmeas), aliases made with let) stay as they are."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# --------------------------------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------------------------------
def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveforms hold no vector {name}; they hold {sorted(waves)[:12]}") from None


def value_at(waves, name, t):
    """The vector's value at time t, linearly interpolated; t must lie inside the run."""
    time, values = waves["time"], vector(waves, name)
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"{t:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    index = bisect.bisect_left(time, t)
    if time[index] == t:
        return values[index]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def crossing(waves, name, level, rising, after, before=None):
    """The first time after `after` (and before `before`) at which the vector crosses `level`
    in the given direction (rising True or False). Raises MeasureError if there is none."""
    time, values = waves["time"], vector(waves, name)
    start = max(bisect.bisect_left(time, after), 1)
    for index in range(start, len(time)):
        if before is not None and time[index - 1] > before:
            break
        v0, v1 = values[index - 1], values[index]
        hit = v0 < level <= v1 if rising else v0 > level >= v1
        if hit:
            t = time[index - 1] + (level - v0) * (time[index] - time[index - 1]) / (v1 - v0)
            if t >= after and (before is None or t <= before):
                return t
    edge = "rising" if rising else "falling"
    raise MeasureError(f"{name} has no {edge} crossing of {level:.4g} V after {after:.4g} s"
                       + (f" and before {before:.4g} s" if before is not None else ""))


def extreme(waves, name, start, stop, lowest=True):
    """The lowest (or highest) value of the vector between two times, ends included by interpolation."""
    time, values = waves["time"], vector(waves, name)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = [v for t, v in zip(time, values) if start < t < stop]
    inside += [value_at(waves, name, start), value_at(waves, name, stop)]
    return min(inside) if lowest else max(inside)


def average(waves, name, start, stop):
    """The time average of the vector between two times (trapezoids on the simulator's own points)."""
    time, values = waves["time"], vector(waves, name)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    points = [(start, value_at(waves, name, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(waves, name, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
