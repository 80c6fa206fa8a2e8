# ==================================================================================================
# measure.py: figures of the macro benches from waveforms and schedules
# ==================================================================================================
# Anything that cannot be measured raises MeasureError, which fails the run.
from .schedule import WORD_BITS, column_of, row_of
from .waves import MeasureError, average, crossing, extreme, value_at, vector

UNDECIDED = 0.1   # a Q within 10 % of the supply of mid-rail counts as a wrong bit


# --------------------------------------------------------------------------------------------------
# Read data
# --------------------------------------------------------------------------------------------------
def bit_value(level, vdd):
    """1, 0, or None where the level is too near mid-rail to be a logic value."""
    if abs(level - vdd / 2) < UNDECIDED * vdd:
        return None
    return int(level > vdd / 2)


def bit_errors(waves, schedule, vdd):
    """(errors, bits_read): every compared bit of every read that is wrong or undecided counts as an error;
    bits_read counts each cell once for each pattern, however often it is read."""
    if not schedule["reads"]:
        raise MeasureError("the schedule holds no read to compare")
    errors, cells = 0, set()
    for read in schedule["reads"]:
        for bit in range(WORD_BITS):
            if not read["mask"] >> bit & 1:
                continue
            seen = bit_value(value_at(waves, f"q{bit}", read["sample_time"]), vdd)
            errors += seen != (read["expect"] >> bit & 1)
            cells.add((read["pattern"], row_of(read["address"]), column_of(read["address"], bit)))
    return errors, len(cells)


def last_crossing(waves, name, level, start, stop):
    """The last time in (start, stop] at which the vector crosses the level either way, or None.
    A missing vector is an error, never "no crossing"."""
    vector(waves, name)
    last = None
    for rising in (True, False):
        moment = start
        while True:
            try:
                moment = crossing(waves, name, level, rising, moment + 1e-15, stop)
            except MeasureError:
                break
            last = max(last or moment, moment)
    return last


def latest_q_time(waves, schedule, vdd):
    """The latest time, after its read's CLK edge, at which any compared bit of Q crosses half the
    supply before the read's sample, in seconds: an analog figure of the run beside its error count.
    A run in which no compared bit ever moves measures nothing, and is an error."""
    latest = None
    for read in schedule["reads"]:
        for bit in range(WORD_BITS):
            if not read["mask"] >> bit & 1:
                continue
            moment = last_crossing(waves, f"q{bit}", vdd / 2, read["edge_time"], read["sample_time"])
            if moment is not None:
                latest = max(latest or 0.0, moment - read["edge_time"])
    if latest is None:
        raise MeasureError("no compared bit of Q moved in any read")
    return latest


# --------------------------------------------------------------------------------------------------
# Access and splits
# --------------------------------------------------------------------------------------------------
def clock_edge(waves, read, vdd, schedule):
    """The time at which the macro's own CLK pin crosses half the supply for this read's edge."""
    return crossing(waves, "clk", vdd / 2, True, read["edge_time"] - schedule["period"] / 4)


def access_time(waves, read, bit, vdd, schedule):
    """CLK rise at the pin to Q crossing half the supply towards the expected value, in seconds.
    Q must move: a read whose Q already held the value measures nothing and is an error."""
    start = clock_edge(waves, read, vdd, schedule)
    rising = bool(read["expect"] >> bit & 1)
    return crossing(waves, f"q{bit}", vdd / 2, rising, start, read["sample_time"]) - start


def worst_access(waves, schedule, vdd, reads, bit):
    """The largest access time over the listed reads (indices into schedule['reads'])."""
    if not reads:
        raise MeasureError("no read is listed for the access time")
    return max(access_time(waves, schedule["reads"][index], bit, vdd, schedule) for index in reads)


def signed_split(waves, read, bit_line, bit_line_bar, strobe, vdd, schedule, before=0.0):
    """The split BL - BLB at the strobe's rise (minus `before` seconds), signed by the expected data:
    positive when it points the right way. Returns volts."""
    start = clock_edge(waves, read, vdd, schedule)
    when = crossing(waves, strobe, vdd / 2, True, start, read["sample_time"]) - before
    split = value_at(waves, bit_line, when) - value_at(waves, bit_line_bar, when)
    expect = read["expect"] >> 7 & 1 if read["mask"] >> 7 & 1 else None
    if expect is None:
        raise MeasureError("the split is measured on bit 7, which this read does not compare")
    return split if expect else -split


def held_bit_line_low(waves, read, vdd, schedule, prefix="xdut."):
    """The lowest level, over the read's CLK high phase, of the bit lines that must stay high: both lines
    of the unselected column of bit 7's pair (held by its clamp under a half-selected cell) and the
    selected column's high side (BL for a 1, BLB for a 0). Returns volts."""
    if not read["mask"] >> 7 & 1:
        raise MeasureError("the held bit lines are measured on bit 7, which this read does not compare")
    selected = column_of(read["address"], 7)
    unselected = selected ^ 1
    high_side = "bl" if read["expect"] >> 7 & 1 else "blb"
    lines = [f"{prefix}bl{unselected}", f"{prefix}blb{unselected}", f"{prefix}{high_side}{selected}"]
    start = clock_edge(waves, read, vdd, schedule)
    stop = start + schedule["period"] / 2
    return min(lowest(waves, line, start, stop) for line in lines)


# --------------------------------------------------------------------------------------------------
# Wake and supply
# --------------------------------------------------------------------------------------------------
def wake_time(waves, schedule, vdd, release_index=0):
    """(t_wake, wrong): from the PD release to the time the first access after it is valid.
    The first access is valid at the last time any of its bits crossed half the supply between its edge
    and its sample; at least one bit must move after the edge, or the access is not seen and the
    measurement fails. wrong counts the retained bits read wrong after the release."""
    release = schedule["marks"]["releases"][release_index]
    first_edge = schedule["marks"]["first_access_edges"][release_index]
    after = [read for read in schedule["reads"] if read["edge"] >= first_edge]
    if not after or after[0]["edge"] != first_edge:
        raise MeasureError("the first access after the release is not a compared read")
    first = after[0]
    valid = None
    for bit in range(WORD_BITS):
        if not first["mask"] >> bit & 1:
            continue
        moment = last_crossing(waves, f"q{bit}", vdd / 2, release, first["sample_time"])
        if moment is not None and moment > first["edge_time"]:
            valid = max(valid or moment, moment)
    if valid is None:
        raise MeasureError("no compared bit of Q moved after the first access edge, so its access time is not "
                           "seen: the first retained word must differ from what Q shows before the access")
    wrong = sum(bit_value(value_at(waves, f"q{bit}", read["sample_time"]), vdd) != (read["expect"] >> bit & 1)
                for read in after for bit in range(WORD_BITS) if read["mask"] >> bit & 1)
    return valid - release, wrong


def sequencer_timing(waves, schedule, vdd, release_index=0):
    """(pd_delay, ready_lead) of a release through the sequencer: SLEEP's fall at its input to PD's fall,
    and READY's rise to the CLK rise of the first access (positive when READY leads). A READY that rises
    after that edge, or not at all, fails: the framer would take the read early."""
    release = schedule["marks"]["releases"][release_index]
    first_edge = schedule["marks"]["first_access_edges"][release_index]
    pd_fall = crossing(waves, "pd", vdd / 2, False, release - schedule["launch"])
    ready_rise = crossing(waves, "ready", vdd / 2, True, release - schedule["launch"])
    if pd_fall is None or ready_rise is None:
        raise MeasureError("PD did not fall or READY did not rise after the release")
    edge = crossing(waves, "clk", vdd / 2, True, first_edge * schedule["period"] - schedule["period"] / 4)
    if edge is None or ready_rise > edge:
        raise MeasureError("READY rose after the first access edge, or that edge is not in the waveforms")
    return pd_fall - release, edge - ready_rise


def release_pulse(waves, schedule, vdd, release_index=0):
    """(peak, quiet_lead) of Q after a release: the highest level of any bit from the release to READY's
    rise, and READY's rise less the last time any bit crosses half the supply in that window (the whole
    window where none does). The output latch comes up with VDDP while PD no longer isolates Q."""
    release = schedule["marks"]["releases"][release_index]
    try:
        ready_rise = crossing(waves, "ready", vdd / 2, True, release)
    except MeasureError:
        raise MeasureError("READY did not rise after the release") from None
    peak, last = None, None
    for bit in range(WORD_BITS):
        level = extreme(waves, f"q{bit}", release, ready_rise, lowest=False)
        peak = level if peak is None else max(peak, level)
        moment = last_crossing(waves, f"q{bit}", vdd / 2, release, ready_rise)
        if moment is not None:
            last = moment if last is None else max(last, moment)
    return peak, ready_rise - (release if last is None else last)


def lowest(waves, name, start, stop):
    return extreme(waves, name, start, stop, lowest=True)


def highest(waves, name, start, stop):
    return extreme(waves, name, start, stop, lowest=False)


def steepest_rise(waves, name, start, stop, span):
    """The largest rise of the vector over any `span` seconds between start and stop, over span: a slope
    taken across a span, since a slope between the simulator's own points follows its step sizes."""
    time = waves["time"]
    if span <= 0 or not (time[0] <= start < stop - span and stop <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s does not hold a span of {span:.4g} s inside the run")
    moments = [start] + [t for t in time if start < t < stop - span] + [stop - span]
    return max(value_at(waves, name, t + span) - value_at(waves, name, t) for t in moments) / span


def word_line_widths(waves, schedule, vdd, start, stop):
    """The width at half the supply of the selected word line of each read whose edge lies in the window.
    A read whose word line does not pulse after its edge fails."""
    widths = []
    for read in schedule["reads"]:
        if not start <= read["edge_time"] < stop:
            continue
        line = f"xdut.wl{row_of(read['address'])}"
        rise = crossing(waves, line, vdd / 2, True, read["edge_time"], read["sample_time"])
        widths.append(crossing(waves, line, vdd / 2, False, rise, read["sample_time"]) - rise)
    if not widths:
        raise MeasureError("no read edge lies in the window")
    return widths


def mean_current(waves, current, start, stop):
    """The mean current into the macro's VDD pin, in amperes. The benches meter it with a 0 V source
    whose + node is the supply side, so ngspice's i(V) is positive when the macro draws current;
    a negative mean means the meter is turned round, and is an error."""
    mean = average(waves, current, start, stop)
    if mean < 0:
        raise MeasureError(f"the current {current} is negative on average: the meter is turned round")
    return mean


__all__ = ["bit_errors", "latest_q_time", "worst_access", "signed_split", "held_bit_line_low", "wake_time", "sequencer_timing", "release_pulse", "lowest", "highest", "steepest_rise",
           "word_line_widths", "mean_current", "vector"]
