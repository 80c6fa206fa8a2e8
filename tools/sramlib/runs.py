# ==================================================================================================
# runs.py: what a command bench takes from signoff, and its ngspice runs
# ==================================================================================================
import os
import subprocess

from sramlib.waves import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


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
