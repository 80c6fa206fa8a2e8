#!/usr/bin/env python3
# ==================================================================================================
# array_caps.py: array_crit's line loads against the extracted array
# ==================================================================================================
# Usage: python3 tools/array_caps.py TEMPLATE   (run by signoff, from the project's root)
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sramlib.runs import environment, ngspice, with_cells  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"(?im)^(error|.*failed!?$|.*timestep too small|.*simulation\(s\) aborted)")
MEAS  = re.compile(r"(?m)^(q|v0|v1)_(drawn|crit)_(\w+) += +(\S+)")

# --------------------------------------------------------------------------------------------------
# Lines compared
# --------------------------------------------------------------------------------------------------
# Lines that the template steps, in each netlist
LINES = ("bl14", "blb14", "bl15", "blb15", "wl14", "wl15")

# Each comparison: the drawn array's line, then array_crit's. Column 14 and row 14 are lumped in
# array_crit (one real cell, 15 lumps) and inner in the drawing; column 15 is simulated cell by cell
# and the drawing's edge column in both. Row 15 is simulated cell by cell but stands for an inner
# row, so it is held to the drawing's farthest inner row from the slices, row 14.
PAIRS = {
    "bl14":  ("bl14", "bl14"),
    "blb14": ("blb14", "blb14"),
    "bl15":  ("bl15", "bl15"),
    "blb15": ("blb15", "blb15"),
    "wl14":  ("wl14", "wl14"),
    "wl15":  ("wl14", "wl15"),
}
WORST = {"bl_cap_err_pct": ("bl14", "blb14", "bl15", "blb15"), "wl_cap_err_pct": ("wl14", "wl15")}

LEAST_STEP = 0.1   # V; a smaller step means the template's source did not move the line


# --------------------------------------------------------------------------------------------------
# Deck and run
# --------------------------------------------------------------------------------------------------
def deck(template, header, netlist):
    """The template with signoff's header and cells after its title, its includes made absolute."""
    path = Path(template)
    return with_cells(path.read_text(), path.parent, header, netlist)


# --------------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------------
def measurements(log):
    """Charge and levels of each stepped line, {(side, line): (q, v0, v1)}; every one exactly once."""
    found = {}
    for kind, side, line, value in MEAS.findall(log):
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{kind}_{side}_{line} is not a number: {value!r}") from None
        if not math.isfinite(number) or (kind, side, line) in found:
            raise MeasureError(f"{kind}_{side}_{line} is not finite or given twice")
        found[kind, side, line] = number
    missing = [f"{kind}_{side}_{line}" for side in ("drawn", "crit") for line in LINES for kind in ("q", "v0", "v1")
               if (kind, side, line) not in found]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    return {(side, line): (found["q", side, line], found["v0", side, line], found["v1", side, line])
            for side in ("drawn", "crit") for line in LINES}


def capacitance(q, v0, v1):
    """A line's capacitance in fF from the charge its source took back over the step v0 to v1.
    ngspice counts a source's current positive from its plus node through it, so a falling line
    gives a positive charge."""
    if abs(v1 - v0) < LEAST_STEP:
        raise MeasureError(f"a step of {v1 - v0:.3g} V is no step")
    cap = q / (v0 - v1) * 1e15
    if not cap > 0:
        raise MeasureError(f"a capacitance of {cap:.3g} fF")
    return cap


def figures(found):
    caps = {key: capacitance(*value) for key, value in found.items()}
    out = {}
    for line in LINES:
        out[f"drawn_{line}_ff"] = caps["drawn", line]
        out[f"crit_{line}_ff"] = caps["crit", line]
    for name, (drawn, crit) in PAIRS.items():
        out[f"{name}_err_pct"] = 100 * (caps["crit", crit] / caps["drawn", drawn] - 1)
    for name, names in WORST.items():
        out[name] = max(abs(out[f"{pair}_err_pct"]) for pair in names)
    return out


# --------------------------------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: array_caps.py TEMPLATE")
    place = Path(environment("SIGNOFF_DIR")) / "deck"
    text = deck(ROOT / argv[1], environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    for name, value in figures(measurements(ngspice(place, text, ERROR))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError) as error:
        sys.exit(f"array_caps: {error}")
