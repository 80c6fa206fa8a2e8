# ==================================================================================================
# runs.py: what a command bench takes from signoff, and its ngspice runs
# ==================================================================================================
import os
import re
import subprocess

from sramlib.waves import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def with_cells(text, folder, header, netlist, title_suffix=""):
    """A deck's text with its includes made absolute from its folder, since it runs in a folder of its
    own, and signoff's header and cells right after its title."""
    text = re.sub(r"(?m)^\.include (\S+)", lambda m: f".include {(folder / m[1]).resolve()}", text)
    title, body = text.split("\n", 1)
    return f'{title}{title_suffix}\n.include "{header}"\n.include "{netlist}"\n{body}'


def ngspice(place, text, error):
    """One batch run of the deck text in its folder; the log's text. A non-zero exit, or a log line that
    the bench's error pattern matches, raises MeasureError."""
    place.mkdir(parents=True, exist_ok=True)
    (place / "waves.txt").unlink(missing_ok=True)
    (place / "run.sp").write_text(text)
    with open(place / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT).returncode
    said = (place / "run.log").read_text(errors="replace")
    if code != 0 or error.search(said):
        raise MeasureError(f"ngspice exit {code}, see {place / 'run.log'}")
    return said
