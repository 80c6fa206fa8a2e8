#!/usr/bin/env python3
# ==================================================================================================
# split_bench.py: command bench running a deck's parts, retrying a stop
# ==================================================================================================
# Usage: python3 tools/split_bench.py BENCH TEMPLATE [PARTS]   (run by signoff, from the project's root)
# With PARTS, the template's parts run one after another and their counts add up; without it, the
# deck runs as it is and tools/post.py gives its figures.
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from post import checkerboard_figures, figures, supply  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402
from sramlib.runs import environment, with_cells  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)")
STOP  = re.compile(r"(?im)timestep too small")   # retried once, see main()


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------
def capped(text):
    """The deck with its transient's largest step cut from 100 ps to 50 ps."""
    capped_text, count = re.subn(r"(?m)^tran (\S+) (\S+) 0 100p$", r"tran \1 \2 0 50p", text)
    if count != 1:
        raise MeasureError("the template must hold one `tran TSTEP TSTOP 0 100p` line")
    return capped_text


def deck(bench, template, part=None):
    # part k: the template with stim/BENCH_k.inc in place of stim/BENCH_0.inc
    text = (ROOT / template).read_text()
    if part is not None:
        first = f"stim/{bench}_0.inc"
        if first not in text:
            raise MeasureError(f"{template} does not include {first}")
        text = text.replace(first, f"stim/{bench}_{part}.inc")

    return with_cells(text, (ROOT / template).parent, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                      "" if part is None else f" {part}")


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------
def start(place):
    (place / "waves.txt").unlink(missing_ok=True)
    log = open(place / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def run(place, text):
    """One deck in its folder; a stop runs once more with the smaller step. Returns the retries made."""
    place.mkdir(parents=True, exist_ok=True)
    capped(text)                          # the retry's form, checked before any run
    (place / "run.sp").write_text(text)
    code, retried = start(place).wait(), 0

    # A "Timestep too small" stop is a Newton failure of the kit's MOS model that moves with the step
    # sequence (doc/design-notes.md, section 5): the deck runs once more with its largest step cut from
    # 100 ps to 50 ps and counts in retried_parts; a second stop fails it, as does any failed run.
    if STOP.search((place / "run.log").read_text(errors="replace")):
        retried = 1
        (place / "run.log").rename(place / "stopped.log")
        (place / "run.sp").write_text(capped(text))
        code = start(place).wait()
    if code != 0 or ERROR.search((place / "run.log").read_text(errors="replace")):
        raise MeasureError(f"ngspice exit {code}, see {place / 'run.log'}")
    return retried


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and (not argv[3].isdigit() or int(argv[3]) < 1)):
        raise MeasureError("usage: split_bench.py BENCH TEMPLATE [PARTS]")
    bench, template = argv[1], argv[2]
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = supply()

    # one deck
    if len(argv) == 3:
        retried = run(folder / "deck", deck(bench, template))
        for name, value in figures(bench, folder / "deck").items():
            print(f"{name} = {value:.6g}")
        print(f"retried_parts = {retried}")
        return

    # parts one after another: signoff gives each bench one core, so a bench starts no second ngspice
    parts = int(argv[3])
    texts = [deck(bench, template, part) for part in range(parts)]
    errors = bits = retried = 0
    latest = 0.0
    failed = []
    for part, text in enumerate(texts):
        place = folder / f"part{part}"
        try:
            retried += run(place, text)
            found = checkerboard_figures(place, vdd, f"{bench}_{part}")
        except MeasureError as error:
            failed.append(f"part {part}: {error}")
            continue
        print(f"part{part}_bit_errors = {found['bit_errors']}")
        errors += found["bit_errors"]
        bits += found["bits_read"]
        latest = max(latest, found["q_latest_ns"])

    if failed:
        raise MeasureError("; ".join(failed))
    print(f"bit_errors = {errors}")
    print(f"bits_read = {bits}")
    print(f"retried_parts = {retried}")
    print(f"q_latest_ns = {latest:.6g}")     # the latest Q crossing after an edge: mismatch acting


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"split_bench: {error}")
