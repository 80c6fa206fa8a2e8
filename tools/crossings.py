#!/usr/bin/env python3
# ==================================================================================================
# crossings.py: block and macro benches once at each crossing
# ==================================================================================================
import argparse
import concurrent.futures
import dataclasses
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from sramlib.measure import bit_value  # noqa: E402

CONFIG   = "benches/blocks/blocks.toml"
SIGNOFF  = "signoff/sram.toml"
LOCKED   = "signoff/sram.limits.toml"
CAUSES   = "benches/blocks/crossings_causes.toml"
DOCUMENT = "doc/crossings.md"
RUNS     = "build/crossings"
PARALLEL = 3
MACRO    = ("crit_path", "access")

# Benches that hold the drawn bit cell or sense slice, which blocks.toml simulates from their extraction
DRAWN    = ("crit_path", "access", "slice_read", "bitcell_write", "bitcell_read")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Check:
    figure: str          # a name the bench prints, or a pattern with * for the worst of several
    kind:   str          # max, min, equal, low or high (a logic level against the corner's VDD)
    bound:  float = 0.0
    scale:  float = 1.0  # figure to volts, for low and high
    words:  str = ""

    def judge(self, figures, vdd):
        """(met, worst figure name, its value); a figure that is missing or not a number is a miss."""
        names = sorted(name for name in figures if fnmatch.fnmatchcase(name, self.figure))
        if not names:
            return False, self.figure, None
        values = [(name, figures[name]) for name in names]
        if any(not math.isfinite(value) for _, value in values):
            name, value = next((name, value) for name, value in values if not math.isfinite(value))
            return False, name, value
        name, value = min(values, key=lambda pair: self._margin(pair[1], vdd))
        return self._margin(value, vdd) >= 0, name, value

    def _margin(self, value, vdd):
        if self.kind == "max":
            return self.bound - value
        if self.kind == "min":
            return value - self.bound
        if self.kind == "equal":
            return -abs(value - self.bound)
        level = value * self.scale
        if self.kind == "low":
            return vdd / 2 - level if bit_value(level, vdd) == 0 else -abs(level)
        if self.kind == "high":
            return level - vdd / 2 if bit_value(level, vdd) == 1 else -abs(vdd - level)
        raise CrossingError(f"a check of kind {self.kind!r} is not known")

    def limit(self):
        return {"max": f"at most {self.bound:g}", "min": f"at least {self.bound:g}", "equal": f"equal to {self.bound:g}",
                "low": "a logic 0 (under 40 % of VDD)", "high": "a logic 1 (over 60 % of VDD)"}[self.kind]

    def text(self):
        return f"{self.figure} {self.limit()}"


@dataclasses.dataclass(frozen=True)
class Bench:
    name:    str
    block:   str
    shown:   tuple
    checks:  tuple
    why:     str


MV = 1e-3
BENCHES = (
    Bench("crit_path", "sram_crit (macro)", ("bit_errors", "bits_read"), (),
          "locked rows checkerboard_errors and checkerboard_bits"),
    Bench("access", "sram_crit (macro)",
          ("t_access_ns", "bl_split_mv", "so_split_mv", "so_over_dl", "bl_held_min_pct", "access_bit_errors"),
          (Check("access_bit_errors", "equal", 0, words="no read of the bench wrong"),),
          "locked rows access and bl_split, the own rows mpsa_early_split and mpsa_early_split_ratio of signoff/sram.toml"),
    Bench("flop_own", "inflop, clkgate",
          ("t_clkgate_ps", "tcq_rise_ps", "tcq_fall_ps", "setup_rise_ps", "setup_fall_ps", "hold_margin_ps"),
          (Check("hold_margin_ps", "min", 0, words="the framer's 150 ps launch holds the flop"),),
          "the bench's hold requirement"),
    Bench("ctrl_timing", "control (with clkgate, inflop)",
          ("t1_over_tcq", "rd0_sae_rise_ns", "rd0_sas_rise_ns", "rd0_wlen_fall_ns", "wr0_wlen_pulse_ns", "wr0_wden_after_wlen_ns"),
          (Check("t1_over_tcq", "min", 1.5, words="T1 at least 1.5 x the flop's clock-to-Q"),
           Check("*_peak_mv", "low", scale=MV, words="no control leaves its idle level in a cycle that does not use it"),
           Check("idle_sel0n_min_mv", "high", scale=MV, words="SEL0_N stays high while idle")),
          "cells/control.sp (T1) and the bench's idle cycle"),
    Bench("decoder_clamp", "decoder", ("t_clamp_ns", "wl_wake_max_mv", "wl_pd_mv"),
          (Check("t_clamp_ns", "max", 1.0, words="the clamp empties the word line within 1 ns"),
           Check("wl_wake_max_mv", "low", scale=MV, words="no word line rises during wake"),
           Check("wl_pd_mv", "low", scale=MV, words="no word line is up in power-down")),
          "the bench's clamp requirement"),
    Bench("slice_read", "sense_slice",
          ("bl_split_mv", "so_over_dl_min", "t_resolve_ps", "read_errors", "write_errors"),
          (Check("read_errors", "equal", 0, words="every read right"),
           Check("write_errors", "equal", 0, words="every write right"),
           Check("bl_split_mv", "min", 72, words="the locked bl_split floor, at the bench's fixed tt timing"),
           Check("so_over_dl_min", "min", 0.5, words="the own row mpsa_early_split_ratio")),
          "the bench's read and write checks, the bl_split floor and the early-split ratio"),
    Bench("out_latch", "outlatch, iso",
          ("t_sas_q_rise_ns", "t_sas_q_fall_ns", "hold_q0_max_mv", "hold_q1_min_mv", "q_pd_mv"),
          (Check("hold_q0_max_mv", "low", scale=MV, words="Q holds 0 while SAS is low"),
           Check("hold_q1_min_mv", "high", scale=MV, words="Q holds 1 while SAS is low"),
           Check("q_pd_mv", "low", scale=MV, words="Q is 0 in power-down")),
          "the bench's hold and power-down checks"),
    Bench("bitcell_write", "bitcell", ("t_write_ns", "wl_min_ns", "written_0p8", "min_written"),
          (Check("written_0p8", "equal", 1, words="a 0.8 ns word line writes the cell"),
           Check("min_written", "equal", 1, words="the bisected shortest pulse writes")),
          "the bench's write check"),
    Bench("bitcell_read", "bitcell", ("i_read_ua", "read_bump_mv", "hold_min_v", "read_flips"),
          (Check("read_flips", "equal", 0, words="a 2 ns word line flips no cell with both bit lines held high"),),
          "the bench's read-stability check"),
)


# --------------------------------------------------------------------------------------------------
# Reading a run
# --------------------------------------------------------------------------------------------------
def figures_of(text):
    """Every 'name = number' at the start of a line; a name printed twice keeps its last value."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER}|nan|-?inf)\b", text, re.I):
        found[name] = float(value)
    return found


def verdicts_of(output):
    """signoff sim's lines 'row NAME, STATUS: DETAIL', as {NAME: (met, detail)}."""
    rows = {}
    for name, status, detail in re.findall(r"(?m)^row (\S+), ([^:]+): (.*)$", output):
        rows[name] = (status.startswith("met"), f"{status}: {detail}")
    return rows


def fault_of(output, bench, corner):
    """The fault that signoff sim printed for a run, or '' when its line is a list of figures."""
    match = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", output)
    if not match:
        return f"signoff sim printed no line for {bench} at {corner}"
    figures = r"\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?"
    return "" if re.fullmatch(figures, match[1].strip()) else match[1].strip()


def stretch_rows():
    locked = tomllib.loads((ROOT / LOCKED).read_text())
    return {row["name"] for row in locked.get("spec", []) if row.get("stretch")}


def judge(bench, corner, vdd, record, folder):
    """The outcome of one run: its figures, the checks missed and the fault, if any."""
    output = record["output"]
    fault = fault_of(output, bench.name, corner)
    logs = [folder / "spec" / bench.name / corner / name for name in ("run.log", "post.log", "command.log")]
    text = "\n".join(path.read_text(errors="replace") for path in logs if path.exists())
    figures = figures_of(text)
    missed, met = [], []
    if not fault:
        for check in bench.checks:
            ok, name, value = check.judge(figures, vdd)
            shown = "missing" if value is None else f"{value:.4g}"
            (met if ok else missed).append(f"{name} = {shown}, {check.limit()} ({check.words})")
        skipped = stretch_rows()
        for row, (ok, detail) in sorted(verdicts_of(output).items()):
            if row not in skipped:
                (met if ok else missed).append(f"row {row}, {detail}")
        if record["code"] != 0 and not missed:
            fault = f"signoff sim ended with exit status {record['code']}"
    return {"figures": {name: figures[name] for name in bench.shown if name in figures},
            "missed": missed, "met": met, "fault": fault}


def write_margin(pulse_ns, shortest_ns):
    """The write's self-timed word-line pulse over the shortest pulse that still writes the cell."""
    if pulse_ns is None or shortest_ns is None:
        raise CrossingError("a write margin needs both the write pulse and the shortest writing pulse")
    if not (math.isfinite(pulse_ns) and math.isfinite(shortest_ns)) or pulse_ns <= 0 or shortest_ns <= 0:
        raise CrossingError(f"a write margin needs two positive widths, not {pulse_ns} and {shortest_ns}")
    return pulse_ns / shortest_ns


def least(margins):
    """The crossing with the least margin, from {crossing: margin}."""
    if not margins:
        raise CrossingError("no margin to compare")
    return min(margins.items(), key=lambda pair: pair[1])


# --------------------------------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------------------------------
def crossings():
    """The corners that blocks.toml adds to the locked ones: {name: corner table}."""
    own = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    locked = {corner["name"] for corner in tomllib.loads((ROOT / LOCKED).read_text()).get("corner", [])}
    if not own:
        raise CrossingError(f"{CONFIG} names no crossing corner")
    return {corner["name"]: corner for corner in own if corner["name"] not in locked}


def command_of(bench, corner):
    line = ["signoff", "sim"]
    if bench in MACRO:
        options = tomllib.loads((ROOT / SIGNOFF).read_text())["spice"]["options"]
        line += ["-D", f"spice={options}"]
    return line + [CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", f"{RUNS}/{corner}/{bench}"]


def run(bench, corner):
    line = command_of(bench, corner)
    started = datetime.now(timezone.utc)
    clock = time.monotonic()
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    record = {"bench": bench, "corner": corner, "command": " ".join(quoted(word) for word in line),
              "started": started.strftime("%Y-%m-%d %H:%M:%S UTC"), "seconds": round(time.monotonic() - clock, 1),
              "code": done.returncode, "output": done.stdout + done.stderr}
    (ROOT / RUNS / corner / f"{bench}.json").write_text(json.dumps(record, indent=1))
    print(f"{record['started']}  {bench:<14} {corner:<20} {record['seconds']:7.1f} s  exit {done.returncode}", flush=True)
    return record


def quoted(word):
    return f'"{word}"' if " " in word else word


def slots(bench):
    """ngspice processes that one run of the bench keeps busy: a split command bench runs its parts at once."""
    entries = tomllib.loads((ROOT / CONFIG).read_text()).get("bench", [])
    entry = next((entry for entry in entries if entry["name"] == bench), None)
    if entry is None:
        raise CrossingError(f"{CONFIG} has no bench {bench}")
    words = entry.get("command", "").split()
    split = any(word.endswith("split_bench.py") for word in words)
    if split and not words[-1].isdigit():
        raise CrossingError(f"the command of {bench} does not end in its number of parts")
    return int(words[-1]) if split else 1


def run_all(names):
    # Longest first; a run starts when its ngspice processes fit in the free slots.
    jobs = [(bench.name, corner) for bench in BENCHES for corner in names]
    weight = {bench.name: slots(bench.name) for bench in BENCHES}
    for _, corner in jobs:
        (ROOT / RUNS / corner).mkdir(parents=True, exist_ok=True)
    results, running, free = {}, {}, PARALLEL
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        while jobs or running:
            for job in list(jobs):
                if weight[job[0]] <= free:
                    free -= weight[job[0]]
                    jobs.remove(job)
                    running[pool.submit(run, *job)] = job
            if not running:
                raise CrossingError(f"a run of {jobs[0][0]} needs more than {PARALLEL} slots")
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                free += weight[job[0]]
                results[job] = future.result()
    return [results[(bench.name, corner)] for bench in BENCHES for corner in names]


def load_records(names):
    records = []
    for bench in BENCHES:
        for corner in names:
            path = ROOT / RUNS / corner / f"{bench.name}.json"
            if not path.exists():
                raise CrossingError(f"no record of {bench.name} at {corner} ({path}); run without --document-only")
            records.append(json.loads(path.read_text()))
    return records


# --------------------------------------------------------------------------------------------------
# The document
# --------------------------------------------------------------------------------------------------
PURPOSE = {
    "fs_low_hot":          "read stability of half-selected cells, write margin",
    "fs_high_cold":        "read stability of half-selected cells, write margin",
    "ff_low_hot":          "fast at low supply",
    "ss_high_cold":        "slow and cold at high supply",
    "ss_low_hot_typical":  "slow transistors with typical passives",
    "ff_high_hot_typical": "fast transistors with typical passives",
    "tt_wcs":              "typical transistors with slow passives",
    "tt_bcs":              "typical transistors with fast passives",
}


def passives(corner):
    parts = [corner.get(key, "typ") for key in ("res", "cap", "hbt")]
    return "typical" if parts == ["typ"] * 3 else parts[0] if len(set(parts)) == 1 else " / ".join(parts)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def source_of(bench):
    return "extracted" if bench in DRAWN else "schematic"


def document(names, corners, records, outcomes, state, causes):
    runs = {(record["bench"], record["corner"]): index + 1 for index, record in enumerate(records)}
    misses = [(key, outcome) for key, outcome in outcomes.items() if outcome["fault"] or outcome["missed"]]
    first = min(record["started"] for record in records)
    out = ["# Crossings of the specification's ranges (drawn cell and slice extracted)", "",
           f"Generated by `tools/crossings.py` (`make crossings`) from the runs of {first}; do not edit by hand.", ""]

    out += ["## 1. What was run", "",
            "Each block's shortest bench, and the macro's `access` and `crit_path` benches, ran once at each of the "
            f"{len(names)} crossings below, each run by `signoff sim {CONFIG} BENCH --corner NAME --samples 0` in a folder "
            f"of its own under `{RUNS}/`, with one ngspice thread a process and at most {PARALLEL} ngspice processes at a time "
            "(a run of `crit_path` simulates its two parts side by side, as in `signoff/sram.toml`, and counts as two). "
            "The bit cell's write bench ran beside its shorter read bench, since the fs crossings are there for the "
            "write margin as well as for read stability. The header has no block bench; it is in the macro's two benches. "
            "The macro's benches ran with the [spice] options of `signoff/sram.toml`, the block benches with those they were "
            "designed with (`benches/blocks/blocks.toml`). "
            "The bit cell and the sense slice are simulated from their extraction (their layouts from `make layout`, "
            "which `make crossings` runs first); every other block is its transistor netlist with junction areas and "
            "estimated wire loads, and no figure is from the model. Section 4 names the source of each run. These runs "
            "are not a sign-off: the five locked corners are judged by `signoff run` in CI.", "",
            f"The {len(records)} runs were made from the work tree at commit {state['commit']}"
            + (" with changes not yet committed" if state["changed"] else "")
            + f", and took {state['wall_seconds'] / 60:.1f} minutes of wall time in all"
            + (". The inputs under cells/, benches/ and tools/ changed while they ran, so not every run saw the same files"
               if state.get("inputs_after", state.get("inputs")) != state.get("inputs") else "")
            + "." + "".join(f" The run of {again['run'].replace('@', ' at ')} started at {again['started']} ended with "
                            f"\"{again['ended']}\", and was made again afterwards; section 7 gives the new run."
                            for again in state.get("again", [])), ""]

    out += ["## 2. The crossings", "",
            "The crossings are these corners of `benches/blocks/blocks.toml`; passives follow the locked corners' rule "
            "(wcs for slow and skewed transistors, bcs for fast) except where a crossing sets them against the transistors.", "",
            table(["crossing", "transistors", "VDD (V)", "temperature (C)", "passives (res, cap, hbt)", "what it tests"],
                  [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}", f"{corners[name]['temp']:g}",
                    passives(corners[name]), PURPOSE.get(name, "")] for name in names]), ""]

    out += ["## 3. Benches and their checks", "",
            "Each bench is judged against the row that it stands for: the locked limits where one applies, judged by "
            "`signoff sim` itself, or else the bench's own check, judged by `tools/crossings.py`.", "",
            table(["bench", "block", "checks"],
                  [[f"`{bench.name}`", bench.block,
                    "; ".join([bench.why] + [f"{check.text()}" for check in bench.checks])] for bench in BENCHES]), ""]

    out += ["## 4. Results", "",
            "The table gives each bench at each crossing, its figures, whether it met its checks, and the run that made "
            "it (section 7), and its source: \"extracted\" where the bench holds the drawn cell or slice.", ""]
    rows = []
    for bench in BENCHES:
        for name in names:
            outcome = outcomes[(bench.name, name)]
            shown = ", ".join(f"{key} {value:.4g}" for key, value in outcome["figures"].items()) or "none"
            verdict = "met" if not (outcome["fault"] or outcome["missed"]) else \
                f"{'failed' if outcome['fault'] else 'missed'} (6.{misses.index(((bench.name, name), outcome)) + 1})"
            rows.append([f"`{bench.name}`", name, shown, verdict, f"R{runs[(bench.name, name)]}", source_of(bench.name)])
    out += [table(["bench", "crossing", "figures", "state", "run", "source"], rows), ""]

    margins = {}
    for name in names:
        control, cell = outcomes[("ctrl_timing", name)]["figures"], outcomes[("bitcell_write", name)]["figures"]
        try:
            margins[name] = write_margin(control.get("wr0_wlen_pulse_ns"), cell.get("wl_min_ns"))
        except CrossingError:
            margins[name] = None
    out += ["## 5. Write margin", "",
            "The write margin at each crossing is the control's self-timed word-line pulse of a write "
            "(`wr0_wlen_pulse_ns` of `ctrl_timing`) over the shortest word-line pulse that still writes the bit cell "
            "(`wl_min_ns` of `bitcell_write`), both from the runs of section 4. The decoder's delays are left out, and "
            "where even the narrowest pulse writes, the shortest pulse is the narrowest that the bench's buffer makes, "
            "so the margin is at least the figure given.", ""]
    out += [table(["crossing", "write margin"],
                  [[name, "not measured" if value is None else f"{value:.2f}"] for name, value in margins.items()]), ""]
    measured = {name: value for name, value in margins.items() if value is not None}
    if measured:
        name, value = least(measured)
        out += [f"The least margin is at {name}.", ""]

    out += ["## 6. Misses", ""]
    if not misses:
        out += ["Every bench met its checks at every crossing.", ""]
    else:
        out += [f"{len(misses)} of {len(outcomes)} runs missed a check or failed; each is listed with what was seen "
                "and, where it was analysed, its cause.", ""]
        for number, ((bench, name), outcome) in enumerate(misses, 1):
            what = f"the run failed: {outcome['fault']}" if outcome["fault"] else "; ".join(outcome["missed"])
            cause = causes.get((bench, name), "Its cause has not been analysed yet.")
            out += [f"6.{number}. `{bench}` at {name} (run R{runs[(bench, name)]}, {source_of(bench)}): {what}. {cause}", ""]
    out += ["## 7. Runs", "",
            "Each run is one `signoff sim` command, started at the time given, from the project's root.", "",
            table(["run", "started", "wall time (s)", "exit status", "command"],
                  [[f"R{index + 1}", record["started"], f"{record['seconds']:.0f}", record["code"], f"`{record['command']}`"]
                   for index, record in enumerate(records)]), ""]
    return "\n".join(out)


def load_causes():
    path = ROOT / CAUSES
    if not path.exists():
        return {}
    entries = tomllib.loads(path.read_text()).get("cause", [])
    return {(entry["bench"], entry["corner"]): entry["text"] for entry in entries}


# --------------------------------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Runs the block and macro benches at the crossings and writes " + DOCUMENT)
    parser.add_argument("--document-only", action="store_true", help="write the document from the runs already made")
    parser.add_argument("--again", action="append", default=[], metavar="BENCH@CROSSING",
                        help="make this run again, alone, and write the document from all the runs")
    args = parser.parse_args(argv)
    try:
        corners = crossings()
        names = list(corners)
        if args.document_only or args.again:
            state = json.loads((ROOT / RUNS / "state.json").read_text())
            for again in args.again:
                bench, _, corner = again.partition("@")
                bench_named(bench)
                if corner not in corners:
                    raise CrossingError(f"{corner!r} is not a crossing of {CONFIG}")
                earlier = ROOT / RUNS / corner / f"{bench}.json"
                before = json.loads(earlier.read_text()) if earlier.exists() else None
                run(bench, corner)
                state.setdefault("again", []).append(
                    {"run": f"{bench}@{corner}", "started": before and before["started"],
                     "ended": before and (fault_of(before["output"], bench, corner) or f"exit status {before['code']}")})
            (ROOT / RUNS / "state.json").write_text(json.dumps(state, indent=1))
            records = load_records(names)
        else:
            state = tree()
            clock = time.monotonic()
            records = run_all(names)
            state["wall_seconds"] = round(time.monotonic() - clock)
            state["inputs_after"] = inputs()
            (ROOT / RUNS / "state.json").write_text(json.dumps(state, indent=1))
        outcomes = {(record["bench"], record["corner"]): judge(bench_named(record["bench"]), record["corner"],
                                                               corners[record["corner"]]["vdd"], record,
                                                               ROOT / RUNS / record["corner"] / record["bench"])
                    for record in records}
        (ROOT / DOCUMENT).write_text(document(names, corners, records, outcomes, state, load_causes()))
    except (CrossingError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    missed = sum(bool(outcome["fault"] or outcome["missed"]) for outcome in outcomes.values())
    print(f"crossings: {len(outcomes)} runs, {missed} missed or failed; written to {DOCUMENT}")
    return 0


def tree():
    """The commit that the runs start from, whether the work tree differs from it, and a digest of the inputs."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return {"commit": git("rev-parse", "--short", "HEAD"), "changed": bool(git("status", "--porcelain")),
            "inputs": inputs()}


def inputs():
    """A digest of every file under cells/, benches/ and tools/, which the runs read."""
    digest = hashlib.sha256()
    for folder in ("cells", "benches", "tools"):
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:16]


def bench_named(name):
    for bench in BENCHES:
        if bench.name == name:
            return bench
    raise CrossingError(f"no bench named {name}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
