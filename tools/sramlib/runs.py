# ==================================================================================================
# runs.py: what a command bench takes from signoff
# ==================================================================================================
import os

from sramlib.waves import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value
