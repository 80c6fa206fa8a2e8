#!/usr/bin/env python3
# ==================================================================================================
# scale_caps.py: command bench with every plain capacitor scaled
# ==================================================================================================
# Usage: python3 tools/scale_caps.py FACTOR BENCH TEMPLATE   (run by signoff, from the project's root)
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from post import figures  # noqa: E402
from sramlib.runs import environment, ngspice  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
ERROR   = re.compile(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)")
NUMBER  = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE   = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
INCLUDE = re.compile(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$")


# --------------------------------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------------------------------
def value_of(text):
    """A SPICE number in SI units: ngspice's scale suffixes, with any unit letters after them."""
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    value, suffix = float(match[1]), match[2].lower()
    if not suffix:
        return value
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix[0] in SCALE and not suffix.startswith("mil"):
        return value * SCALE[suffix[0]]
    raise MeasureError(f"unknown scale in {text!r}")


def scaled_line(line, factor):
    """A C card with its value times factor; its nets, comment and other fields kept."""
    body, comment = re.match(r"^([^;$]*)(.*)$", line).groups()
    fields = body.split()
    if len(fields) < 4 or "=" in fields[3]:
        raise MeasureError(f"a capacitor without two nets and a value: {line!r}")
    value = fields[3]
    if value.startswith("{") and value.endswith("}"):
        new = "{(%s)*%r}" % (value[1:-1], factor)
    else:
        number = value_of(value)
        if not number > 0:
            raise MeasureError(f"a capacitance that is not positive: {line!r}")
        new = "%.9g" % (number * factor)
    return " ".join(fields[:3] + [new] + fields[4:]) + (" " + comment if comment else "")


def scaled(text, factor):
    """The netlist with every C card scaled, and how many there were."""
    out, count = [], 0
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            out.append(scaled_line(line, factor))
            count += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", count


def inlined(path, factor, depth=0):
    """A cell file with its includes in place, its capacitors scaled, and their count."""
    if depth > 10:
        raise MeasureError(f"includes nested too deep at {path}")
    out, count = [], 0
    text, found = scaled(path.read_text(), factor)
    count += found
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            body, found = inlined((path.parent / match[1]).resolve(), factor, depth + 1)
            out.append(f"* {line.strip()}, capacitors times {factor:g}")
            out.append(body)
            count += found
        else:
            out.append(line)
    return "\n".join(out) + "\n", count


# --------------------------------------------------------------------------------------------------
# Deck and run
# --------------------------------------------------------------------------------------------------
def deck(template, header, netlist, factor):
    """The template after signoff's header, with the extracted netlist and the template's own
    includes inlined and their capacitors scaled. The template's own lines stay as they are.
    Returns the deck and the count of capacitors of the netlist and of the included cells."""
    netlist_text, netlist_count = scaled(Path(netlist).read_text(), factor)
    if netlist_count == 0:
        raise MeasureError(f"no capacitor in {netlist}")
    title, body = Path(template).read_text().split("\n", 1)
    lines, cells_count = [], 0
    for line in body.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            text, found = inlined((Path(template).parent / match[1]).resolve(), factor)
            lines += [f"* {line.strip()}, capacitors times {factor:g}", text]
            cells_count += found
        else:
            lines.append(line)
    text = f'{title}\n.include "{header}"\n* {netlist}, capacitors times {factor:g}\n{netlist_text}' + "\n".join(lines) + "\n"
    return text, netlist_count, cells_count


# --------------------------------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 4:
        raise MeasureError("usage: scale_caps.py FACTOR BENCH TEMPLATE")
    try:
        factor = float(argv[1])
    except ValueError:
        raise MeasureError(f"not a factor: {argv[1]!r}") from None
    if not 0.5 <= factor <= 2:
        raise MeasureError(f"a factor of {factor:g} is no cap corner")
    bench, template = argv[2], ROOT / argv[3]
    place = Path(environment("SIGNOFF_DIR")) / "deck"
    text, netlist_count, cells_count = deck(template, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), factor)
    ngspice(place, text, ERROR)
    for name, value in figures(bench, place).items():
        print(f"{name} = {value:.6g}")
    print(f"scaled_netlist_caps = {netlist_count}")
    print(f"scaled_cell_caps = {cells_count}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError) as error:
        sys.exit(f"scale_caps: {error}")
