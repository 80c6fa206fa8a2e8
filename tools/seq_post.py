#!/usr/bin/env python3
# ================================================================================================
# seq_post.py: post script of the routed sequencer's sleep deck
# ================================================================================================
# Usage: python3 tools/seq_post.py [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
# Reads waves.txt of benches/seq/seq_sleep.sp. Missing or garbled waveforms fail the run.
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sramlib.waves import MeasureError, average, extreme, read_wrdata, value_at  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Schedule of the deck
# ------------------------------------------------------------------------------------------------
# Expected PD, WLOFF, READY at these times (ns): in reset, released, PD down at the first fall, awake
# at the next, entry held by CE, WLOFF up, PD up, asleep, SLEEP fallen, awake again.
EXPECTED = [
    (20.0,  1, 1, 0),
    (28.0,  1, 1, 0),
    (34.0,  0, 1, 0),
    (44.0,  0, 0, 1),
    (58.0,  0, 0, 1),
    (64.0,  0, 1, 0),
    (74.0,  1, 1, 0),
    (300.0, 1, 1, 0),
    (318.0, 0, 1, 0),
    (324.0, 0, 0, 1),
    (339.0, 0, 0, 1),
]
OUTPUTS = ("pd", "wloff", "ready")

# Asleep with the clock held from the rise at 75 ns; 20 whole cycles from 105 ns
ASLEEP_NS = (105.0, 305.0)
CYCLES    = 20
HELD_NS   = (80.0, 314.0)
HIGH      = 0.8
LOW       = 0.2


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
def level_errors(waves, vdd):
    errors = 0
    for when, *levels in EXPECTED:
        for name, expected in zip(OUTPUTS, levels):
            value = value_at(waves, name, when * 1e-9) / vdd
            if not (value > HIGH if expected else value < LOW):
                print(f"seq_post: {name} is {value:.2f} of VDD at {when} ns, expected {expected}", file=sys.stderr)
                errors += 1
    return errors


def clock_charge(waves, start, stop):
    """Charge that the CLK source pushes into the pin between two times (its rising edges only)."""
    time, current = waves["time"], waves.get("i(vclk)")
    if current is None:
        raise MeasureError("the waveforms hold no i(vclk)")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the sleep window is not inside the run")
    charge = 0.0
    for index in range(1, len(time)):
        t0, t1 = max(time[index - 1], start), min(time[index], stop)
        if t1 > t0:
            charge += (t1 - t0) * (max(-current[index - 1], 0.0) + max(-current[index], 0.0)) / 2
    return charge


def figures(waves, vdd):
    start, stop = (t * 1e-9 for t in ASLEEP_NS)
    middle = (start + stop) / 2
    current = average(waves, "i(vmeas)", start, stop)
    first, second = average(waves, "i(vmeas)", start, middle), average(waves, "i(vmeas)", middle, stop)
    if current <= 0:
        raise MeasureError(f"the sequencer draws {current:.3g} A asleep: the meter reads the wrong way")
    held = extreme(waves, "xdut.gated_clock", HELD_NS[0] * 1e-9, HELD_NS[1] * 1e-9, lowest=True) / vdd
    return {
        "seq_errors":          level_errors(waves, vdd) + (held < HIGH),
        "i_sleep_ua":          current * 1e6,
        "i_sleep_drift_pct":   100.0 * (second - first) / current,
        "e_clk_fj":            clock_charge(waves, start, stop) * vdd / CYCLES * 1e15,
        "gated_clock_min_pct": 100.0 * held,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder):
        raise MeasureError("no folder given and SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set: run this through signoff") from None
    values = figures(read_wrdata(folder / "waves.txt"), vdd)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"seq_post: {error}", file=sys.stderr)
        sys.exit(1)
