# ==================================================================================================
# waveforms.py: synthetic waveforms with known answers, for the tests
# ==================================================================================================


def ramp(t0, t1, v0, v1):
    """Points of a straight edge from (t0, v0) to (t1, v1)."""
    return [(t0, v0), (t1, v1)]


def waves_from(signals, stop):
    """{name: [(t, v), ...]} piecewise-linear signals -> the dict that waves.read_wrdata returns,
    on the union of their break points (each signal held flat outside its points)."""
    times = sorted({0.0, stop, *(t for points in signals.values() for t, _ in points)})
    out = {"time": times}
    for name, points in signals.items():
        values = []
        for t in times:
            if t <= points[0][0]:
                values.append(points[0][1])
            elif t >= points[-1][0]:
                values.append(points[-1][1])
            else:
                for (ta, va), (tb, vb) in zip(points, points[1:]):
                    if ta <= t <= tb:
                        values.append(va + (vb - va) * (t - ta) / (tb - ta) if tb > ta else vb)
                        break
        out[name] = values
    return out


def write_wrdata(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
