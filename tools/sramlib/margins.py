# ==================================================================================================
# margins.py: the bit cell's read noise margin and write margins
# ==================================================================================================
# Anything that cannot be measured raises MeasureError, which fails the run.
import bisect
import math
from pathlib import Path

from .waves import MeasureError, read_columns

SPAN = 0.02   # a forced node must reach within 2 % of the supply of either rail


# --------------------------------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------------------------------
def read_sweep(path):
    """{name: [values]} from an ngspice wrdata file of a DC sweep with a single scale and a line of
    names; the scale, whatever ngspice calls it, is kept under the key 'sweep'."""
    names, columns = read_columns(path, "sweep")
    names[0] = "sweep"
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector is named 'sweep'")
    return dict(zip(names, columns))


def column(sweep, name):
    try:
        return sweep[name.lower()]
    except KeyError:
        raise MeasureError(f"the sweep holds no vector {name}; it holds {sorted(sweep)[:8]}") from None


# --------------------------------------------------------------------------------------------------
# Read static noise margin
# --------------------------------------------------------------------------------------------------
# The butterfly is drawn with Q on x and QB on y, and turned by 45 degrees: u = (Q - QB) / sqrt 2 runs
# across both lobes and v = (Q + QB) / sqrt 2 along each square's diagonal. A square inscribed in a lobe
# has two corners on the two curves at one u, so its side is their distance in v over sqrt 2. The Q-high
# lobe is taken where Q >= QB, the Q-low lobe where Q <= QB.
def transfer_curve(forced, read, vdd, label):
    """[(u, v)] of a half cell's transfer curve, sorted by u. The forced node must span the supply and
    the read node must fall through half the supply as the forced node rises."""
    if len(forced) != len(read) or len(forced) < 3:
        raise MeasureError(f"{label}: the forced and read nodes need the same three or more points")
    low, high = min(forced), max(forced)
    if low > SPAN * vdd or high < (1 - SPAN) * vdd:
        raise MeasureError(f"{label}: the forced node spans {low:.4g} to {high:.4g} V, not the {vdd:.4g} V supply")
    order = sorted(range(len(forced)), key=forced.__getitem__)
    if read[order[0]] < vdd / 2 or read[order[-1]] > vdd / 2:
        raise MeasureError(f"{label}: the read node does not fall through half the supply "
                           f"({read[order[0]]:.4g} to {read[order[-1]]:.4g} V): no inverter answers the forced node")
    points = [((forced[i] - read[i]) / math.sqrt(2), (forced[i] + read[i]) / math.sqrt(2)) for i in order]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasureError(f"{label}: the read node rises with the forced node somewhere, so this is no inverter's curve")
    return points


def _v_at(points, places, u):
    """v of the curve at u, linearly interpolated; places are the points' u in order."""
    index = bisect.bisect_left(places, u)
    if index == len(points) or (index == 0 and places[0] != u):
        raise MeasureError(f"u = {u:.4g} V lies outside the curve")
    if places[index] == u:
        return points[index][1]
    (u0, v0), (u1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def butterfly_lobes(q_forced, qb_forced, vdd):
    """(q_high, q_low): the sides in volts of the largest squares inscribed in the Q-high and the Q-low
    lobe. q_forced = (Q, QB) with Q forced and QB read; qb_forced = (Q, QB) with QB forced and Q read.
    A lobe that has closed comes out negative, so the figure runs on smoothly under mismatch."""
    first = transfer_curve(q_forced[0], q_forced[1], vdd, "Q forced")
    # Forced QB and read Q stand for (Q, QB) swapped, so u changes sign
    second = [(-u, v) for u, v in transfer_curve(qb_forced[1], qb_forced[0], vdd, "QB forced")][::-1]
    start, stop = max(first[0][0], second[0][0]), min(first[-1][0], second[-1][0])
    if stop - start < vdd / math.sqrt(2):
        raise MeasureError("the two curves share too little of the butterfly to hold both lobes")
    places = [u for u, _ in first], [u for u, _ in second]
    grid = sorted({u for u, _ in first + second if start <= u <= stop} | {0.0})
    gap = [(u, _v_at(second, places[1], u) - _v_at(first, places[0], u)) for u in grid]
    high = max(d for u, d in gap if u >= 0)
    low = max(-d for u, d in gap if u <= 0)
    return high / math.sqrt(2), low / math.sqrt(2)


# --------------------------------------------------------------------------------------------------
# Write margin
# --------------------------------------------------------------------------------------------------
def write_level(driven, near, far, vdd):
    """The highest level of the driven bit line, in volts, at which the cell has flipped, from a sweep
    of that line downwards from the supply. near is the storage node on the driven line's side, which
    starts high; far the other. The cell must start holding near high, flip once, and stay flipped."""
    if not (len(driven) == len(near) == len(far)) or len(driven) < 3:
        raise MeasureError("the write sweep needs the same three or more points on each vector")
    if any(later >= earlier for earlier, later in zip(driven, driven[1:])):
        raise MeasureError("the driven bit line does not fall at every sweep point")
    if driven[0] < (1 - SPAN) * vdd:
        raise MeasureError(f"the write sweep starts at {driven[0]:.4g} V, not at the {vdd:.4g} V supply")
    if near[0] - far[0] < vdd / 2:
        raise MeasureError(f"the cell does not start in the state the write must overturn "
                           f"({near[0]:.4g} V against {far[0]:.4g} V)")
    flipped = [n < f for n, f in zip(near, far)]
    if not any(flipped):
        raise MeasureError(f"the cell never flipped, down to {driven[-1]:.4g} V on the driven bit line")
    first = flipped.index(True)
    if not all(flipped[first:]):
        raise MeasureError(f"the cell flipped at {driven[first]:.4g} V and flipped back lower down")
    return driven[first]


# --------------------------------------------------------------------------------------------------
# Figures of the margins bench
# --------------------------------------------------------------------------------------------------
CELL = "xcell"   # the bench's instance of the cell


def figures(folder, vdd):
    """The figures of benches/bitcell_margins.sp from the four sweeps it writes into its run folder."""
    folder = Path(folder)
    q, qb = f"{CELL}.q", f"{CELL}.qb"
    curves = []
    for name in ("snm_q_forced", "snm_qb_forced"):
        sweep = read_sweep(folder / f"{name}.txt")
        curves.append((column(sweep, q), column(sweep, qb)))
    high, low = butterfly_lobes(*curves, vdd)
    found = {"snm_q_high_mv": high * 1e3, "snm_q_low_mv": low * 1e3, "snm_min_mv": min(high, low) * 1e3}
    for line, near, far in (("bl", q, qb), ("blb", qb, q)):
        sweep = read_sweep(folder / f"write_{line}.txt")
        level = write_level(column(sweep, line), column(sweep, near), column(sweep, far), vdd)
        found[f"write_{line}_mv"] = level * 1e3
        found[f"write_{line}_frac"] = level / vdd
    return found


__all__ = ["read_sweep", "column", "transfer_curve", "butterfly_lobes", "write_level", "figures"]
