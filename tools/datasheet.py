#!/usr/bin/env python3
# =====================================================================================================
# datasheet.py: fills the datasheet's figures from sign-off runs
# =====================================================================================================
import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
OUTPUT   = ROOT / "doc" / "datasheet.md"

# {{row NAME WHERE FORMAT}}, {{fig BENCH.FIGURE CORNER FORMAT}}, {{margin NAME max|min LIMIT FORMAT}},
# {{worst NAME max|min}} (the corner of the worst value), {{largest NAME CORNER FORMAT}} (the largest of
# a row's mismatch samples), {{goal NAME FORMAT}} (a goal's figure in report.json), {{run}}
FIELD = re.compile(r"\{\{\s*(row|fig|margin|worst|largest|goal|run)\b([^}]*)\}\}")


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------------------------------
def read_values(folders):
    """Every row's value by (row, where), from each run's spec/values.csv."""
    values = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        try:
            lines = list(csv.DictReader(path.open()))
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        for line in lines:
            try:
                value = float(line["value"])
                where = line["where"].split(",")[0].strip()
                row = line["row"]
            except (KeyError, TypeError, ValueError, AttributeError):
                raise DatasheetError(f"{path}: unreadable line {line}") from None
            # a mismatch sample, 'tt sample 3', is kept under its corner's list of samples
            corner, _, sample = where.partition(" sample ")
            if sample:
                values.setdefault((row, corner, "samples"), []).append(value)
            else:
                values[(row, where)] = value
    return values


def printed_figure(folders, bench, figure, corner):
    """A figure that a bench printed once, as 'name = number', in its logs at the corner."""
    pattern = re.compile(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    for folder in folders:
        # a deck prints into run.log, its post script into post.log, a command bench into command.log
        place = Path(folder) / "spec" / bench / corner
        logs = [place / name for name in ("run.log", "post.log", "command.log") if (place / name).exists()]
        if not logs:
            continue
        found = [value for log in logs for value in pattern.findall(log.read_text())]
        if len(found) != 1:
            raise DatasheetError(f"the logs of {bench} at {corner} in {folder} print {figure} {len(found)} times")
        try:
            return float(found[0])
        except ValueError:
            raise DatasheetError(f"{place}: {figure} = {found[0]} is not a number") from None
    raise DatasheetError(f"no run log of {bench} at {corner} in {', '.join(map(str, folders))}")


def worst_field(kind, words, values):
    """The worst corner of a row, or its margin to a limit: LIMIT - largest for a max row, smallest - LIMIT
    for a min row."""
    if (kind == "worst" and len(words) != 2) or (kind == "margin" and len(words) != 4) or words[1] not in ("max", "min"):
        raise DatasheetError(f"field {kind} {' '.join(words)} needs a row, max or min" +
                             (", a limit and a format" if kind == "margin" else ""))
    found = {key[1]: value for key, value in values.items() if len(key) == 2 and key[0] == words[0]}
    if not found:
        raise DatasheetError(f"no value of row {words[0]}")
    pick = max if words[1] == "max" else min
    corner = pick(found, key=found.get)
    if kind == "worst":
        return corner
    try:
        limit = float(words[2])
    except ValueError:
        raise DatasheetError(f"the limit {words[2]} is not a number") from None
    margin = limit - found[corner] if words[1] == "max" else found[corner] - limit
    return format(margin, words[3])


def goal_figure(folders, name):
    """A goal's figure, from the first run whose report.json holds it."""
    for folder in folders:
        path = Path(folder) / "report.json"
        if not path.exists():
            continue
        try:
            figures = json.loads(path.read_text())["figures"]
        except (ValueError, KeyError, TypeError):
            raise DatasheetError(f"{path} holds no figures") from None
        if name in figures:
            try:
                return float(figures[name])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {name} = {figures[name]} is not a number") from None
    raise DatasheetError(f"no report.json in {', '.join(map(str, folders))} holds the goal {name}")


def fill(text, values, folders, run):
    def field(match):
        kind, words = match.group(1), match.group(2).split()
        if kind == "run":
            return run
        if kind in ("margin", "worst"):
            return worst_field(kind, words, values)
        if kind == "goal":
            if len(words) != 2:
                raise DatasheetError(f"field {match.group(0)} needs a goal and a format")
            return format(goal_figure(folders, words[0]), words[1])
        if len(words) != 3:
            raise DatasheetError(f"field {match.group(0)} needs a name, a corner and a format")
        name, where, form = words
        if kind == "row":
            if (name, where) not in values:
                raise DatasheetError(f"no value of row {name} at {where}")
            value = values[(name, where)]
        elif kind == "largest":
            if (name, where, "samples") not in values:
                raise DatasheetError(f"no samples of row {name} at {where}")
            value = max(values[(name, where, "samples")])
        else:
            bench, _, figure = name.partition(".")
            value = printed_figure(folders, bench, figure, where)
        return format(value, form)
    return FIELD.sub(field, text)


# -----------------------------------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------------------------------
def main(arguments):
    parser = argparse.ArgumentParser(description="Fill doc/datasheet.md from sign-off runs.")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("folders", nargs="+", help="signoff output folders, e.g. build/signoff/sram")
    options = parser.parse_args(arguments)
    header = ("<!-- Generated by tools/datasheet.py from doc/datasheet.in.md and the runs' spec/values.csv and\n"
              "     run logs (make datasheet); do not edit by hand. -->\n")
    try:
        text = fill(TEMPLATE.read_text(), read_values(options.folders), options.folders, options.run)
    except (OSError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(header + text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
