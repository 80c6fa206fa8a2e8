#!/usr/bin/env python3
"""Command bench full_array: the whole sram256 at one corner, its 32 words split over four decks run side
by side (design review R5). Each deck is benches/full_array_part.sp with its part's stimulus; each writes
the checkerboard over eight words, powers down and wakes, reads every word twice, then does the same with
the inverse. Prints bit_errors (summed) and bits_read (distinct cells a pattern, summed).

signoff runs it from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
set. It exits non-zero when a simulation fails or its waveforms can't be read.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from post import checkerboard_figures, supply  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARTS = 4
ERROR = re.compile(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def deck(part):
    text = (ROOT / "benches" / "full_array_part.sp").read_text()
    text = text.replace("stim/full_array_0.inc", f"stim/full_array_{part}.inc")
    text = re.sub(r"(?m)^\.include (\.\./)?(\S+)",
                  lambda m: f".include {(ROOT / 'benches' / ((m[1] or '') + m[2])).resolve()}", text)
    title, body = text.split("\n", 1)
    header = f'.include "{environment("SIGNOFF_HEADER")}"\n.include "{environment("SIGNOFF_NETLIST")}"\n'
    return f"{title} {part}\n{header}{body}"


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = supply()
    runs = []
    for part in range(PARTS):
        place = folder / f"part{part}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "waves.txt").unlink(missing_ok=True)
        (place / "run.sp").write_text(deck(part))
        log = open(place / "run.log", "w")
        runs.append((part, place, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                                        stderr=subprocess.STDOUT)))
    errors = bits = 0
    failed = []
    for part, place, log, process in runs:
        code = process.wait()
        log.close()
        text = (place / "run.log").read_text(errors="replace")
        if code != 0 or ERROR.search(text):
            failed.append(f"part {part}: ngspice exit {code}, see {place / 'run.log'}")
            continue
        try:
            found = checkerboard_figures("full_array", place, vdd, f"full_array_{part}")
        except MeasureError as error:
            failed.append(f"part {part}: {error}")
            continue
        print(f"part{part}_bit_errors = {found['bit_errors']}")
        errors += found["bit_errors"]
        bits += found["bits_read"]
    if failed:
        sys.exit("full_array: " + "; ".join(failed))
    print(f"bit_errors = {errors}")
    print(f"bits_read = {bits}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"full_array: {error}")
