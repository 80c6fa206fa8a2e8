#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model_check.py: the timed model against the transistors
# ------------------------------------------------------------------------------------------------
# Usage: python3 tools/model_check.py              (run by signoff at one corner, from the root)
#        python3 tools/model_check.py --generate   (writes the stimulus in benches/model/)
#        python3 tools/model_check.py --check      (fails if that stimulus is not up to date)
# Block runs give the model's parameters, Icarus runs the model through the transistor cut's
# read, and the cut gives the transistors' access; anything that cannot run or be measured fails.
# Each run writes its corner's parameters to parameters.txt in its run folder; `make model-parameters`
# gathers them into build/model/parameters/CORNER.txt, which sign-off holds equal to the committed
# model/parameters/CORNER.txt.
import json
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sramlib import measure  # noqa: E402
from sramlib.schedule import EDGE, LAUNCH, PERIOD, Sequence, initial_conditions, write_files  # noqa: E402
from sramlib.waves import MeasureError, average, crossing, read_wrdata, value_at  # noqa: E402
from sramlib.runs import environment, ngspice, with_cells  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
MODEL   = ROOT / "model"
ERROR   = re.compile(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted|.*no simulations run)")

# Reads compared by the cut: bit 7 of word 31 is the farthest cell (row 15, column 15)
FAR_WORD, SLICE_WORD = 31, 30
RAIL_SHARE = 0.95   # the rail counts as recovered at 95 % of VDD


# ------------------------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------------------------
class ShortSequence(Sequence):
    """A sequence that stops at the CLK fall after its last edge, its reads compared just before."""

    SAMPLE_AFTER = 4.8e-9

    def stop_time(self):
        return self.edge_time(self.edges) + PERIOD / 2

    def schedule(self):
        found = super().schedule()
        for read in found["reads"]:
            read["sample_time"] = read["edge_time"] + self.SAMPLE_AFTER
        return found


def cut_sequence():
    """The transistor cut: a 1 and a 0 read from the farthest cell, each right after a write of the
    opposite data in its slice (word 30, column 14)."""
    sequence = ShortSequence()
    sequence.write(SLICE_WORD, 0x00)
    sequence.read(FAR_WORD, 0xFF, 0xFF, "cut")
    sequence.write(FAR_WORD, 0x00)
    sequence.write(SLICE_WORD, 0xFF)
    sequence.read(FAR_WORD, 0x00, 0xFF, "cut")
    sequence.marks["measured_reads"] = [0, 1]
    return sequence


# Words the cut's initial conditions hold whole (row 15)
CUT_WORDS = {SLICE_WORD: 0xFF, FAR_WORD: 0xFF}


def cut_initial_conditions():
    """Row 15 holds 1s (words 30 and 31 = 0xFF), the rest of column 15 a checkerboard; each output
    latch holds a 0, so the first read moves Q."""
    def pattern(row, column):
        return 1 if row == 15 else (row + column) % 2
    cells = [(15, column) for column in range(16)] + [(row, 15) for row in range(15)]
    lines = []
    for row, column in cells:
        lines += initial_conditions(pattern, rows=[row], columns=[column])
    lines += [f".ic v(xdut.xp.qib{bit})={{vdd}} v(xdut.xp.xl{bit}.qi)=0" for bit in range(8)]
    return lines


def path_sequence():
    """The read-path block run: from a collapsed rail, released just after edge 0 as the sequencer
    does; a setup read of a 0 (word 30), then a 1 (word 31, column 15) and a 0 (word 30, column 14)."""
    sequence = ShortSequence(asleep=True)
    sequence.pd = [(LAUNCH, 0)]
    sequence.wloff = [(PERIOD / 2 + 0.1e-9, 0)]
    sequence.marks["releases"] = [LAUNCH]
    sequence.read(SLICE_WORD, 0x00, 0x80, "setup")
    sequence.read(FAR_WORD, 0x80, 0x80, "path")
    sequence.read(SLICE_WORD, 0x00, 0x80, "path")
    sequence.marks["measured_reads"] = [1, 2]
    return sequence


def path_initial_conditions():
    """VDDP collapsed; row 15 holds word 31 = 0xFF on the odd columns, word 30 = 0x00 on the even; the
    other real cells, rows 0 to 14 of columns 14 and 15, hold 0 as the lumped ones do."""
    lines = ["* Defined start: VDDP collapsed to 0 V (header off); row 15 holds its data, and the other real",
             "* cells of columns 14 and 15 hold 0.", ".ic v(vddp)=0"]
    for column in range(16):
        high, low = ("{vdd}", "0") if column % 2 else ("0", "{vdd}")
        lines.append(f".ic v(xr15c{column}.q)={high} v(xr15c{column}.qb)={low}")
    for row in range(15):
        lines.append(f".ic v(xr{row}c14.q)=0 v(xr{row}c14.qb)={{vdd}} v(xr{row}c15.q)=0 v(xr{row}c15.qb)={{vdd}}")
    return lines


# Input flops' window: five CLK edges FLOP_PERIOD apart; each flop's D moves at its own offset. The
# third edge takes a D held high for a whole cycle, so the falling setup test starts from Q high
# whatever the hold test before it left.
FLOP_PERIOD  = 4e-9
FLOP_FIRST   = 2e-9
FLOPS        = 15
SETUP_GRID   = [-60e-12 + 20e-12 * k for k in range(FLOPS)]    # D change before the edge
HOLD_GRID    = [-140e-12 + 20e-12 * k for k in range(FLOPS)]   # D change after the edge
FLOP_TESTS   = [("setup", True), ("hold", False), ("force", True), ("setup", False), ("hold", True)]


def flop_edges():
    return [FLOP_FIRST + FLOP_PERIOD * k for k in range(len(FLOP_TESTS))]


def flop_window_stimulus():
    """Sources of the flop-window run: CLK, PD and WLOFF low, and each flop's D. Flop k's D rises
    SETUP_GRID[k] before edge 1, falls HOLD_GRID[k] after edge 2, rises again 1 ns after edge 2 (CLK
    high), falls SETUP_GRID[k] before edge 4 and rises HOLD_GRID[k] after edge 5."""
    edges = flop_edges()
    stop = edges[-1] + FLOP_PERIOD / 2
    lines = ["* ==================================================================================================",
             "* flop_window: D offsets of the fifteen input flops around five CLK edges",
             "* ==================================================================================================",
             "* Generated by tools/model_check.py --generate; do not edit by hand.",
             f"* {len(edges)} edges, stop at {stop:.4e} s", "", "* Sources",
             f"VSCLK src_clk 0 PULSE(0 {{vdd}} {FLOP_FIRST - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
             f"{FLOP_PERIOD / 2 - EDGE:.4e} {FLOP_PERIOD:.4e})",
             "VSPD src_pd 0 0", "VSWLOFF src_wloff 0 0"]
    for k in range(FLOPS):
        changes = [edges[0] - SETUP_GRID[k], edges[1] + HOLD_GRID[k], edges[1] + 1e-9,
                   edges[3] - SETUP_GRID[k], edges[4] + HOLD_GRID[k]]
        points, level = ["0 0"], 0
        for moment in changes:
            low, high = ("0", "{vdd}") if level == 0 else ("{vdd}", "0")
            points += [f"{moment - EDGE / 2:.4e} {low}", f"{moment + EDGE / 2:.4e} {high}"]
            level ^= 1
        lines.append(f"VSD{k} src_fd{k} 0 PWL({' '.join(points)})")
    lines.append("* Each input reaches the macro through the framer's driver resistance and the pin's wire.")
    for name in ["clk", "pd", "wloff"] + [f"fd{k}" for k in range(FLOPS)]:
        lines.append(f"XRD_{name.upper():<6} src_{name:<6} {name:<6} Rparasitic r=1000")
        lines.append(f"XCW_{name.upper():<6} {name:<6} 0 cparasitic c=5f")
    lines.append("* Defined start: every flop holds 0 (its slave node S high).")
    lines += [f".ic v(fq{k})=0 v(xf{k}.s)={{vdd}}" for k in range(FLOPS)]
    schedule = {"edges": edges, "stop": stop, "setup_grid": SETUP_GRID, "hold_grid": HOLD_GRID,
                "tests": [{"kind": kind, "rising": rising} for kind, rising in FLOP_TESTS]}
    return "\n".join(lines) + "\n", schedule


GENERATED = ("* Generated by tools/model_check.py --generate with tools/sramlib/schedule.py; do not edit\n"
             "* by hand.\n")


def generate(folder=BENCHES):
    """Writes the stimulus of the cut and the read-path run; its first lines name this generator."""
    folder.mkdir(parents=True, exist_ok=True)
    for stem, sequence, title, lines in (
            ("access_cut", cut_sequence(), "access_cut: sram_crit, farthest cell, two reads", cut_initial_conditions()),
            ("read_path", path_sequence(), "read_path: one bit's read path from a collapsed rail",
             path_initial_conditions())):
        write_files(sequence, folder / stem, title, lines)
        stimulus = folder / f"{stem}.inc"
        text, count = re.subn(r"(?m)^\* Generated by .*\n(\* \(make generate\)\.\n)?", GENERATED,
                              stimulus.read_text(), count=1)
        if count != 1:
            raise MeasureError(f"{stimulus} has no generator line to name this generator in")
        stimulus.write_text(text)
    text, schedule = flop_window_stimulus()
    (folder / "flop_window.inc").write_text(text)
    (folder / "flop_window.json").write_text(json.dumps(schedule, indent=1) + "\n")


def check_generated():
    with tempfile.TemporaryDirectory() as made:
        generate(Path(made))
        for path in sorted(Path(made).iterdir()):
            committed = BENCHES / path.name
            if not committed.exists() or committed.read_text() != path.read_text():
                raise MeasureError(f"{committed} differs from what tools/model_check.py --generate writes")


def harness_events(schedule, sequence, words):
    """Pin events for the model's harness, from the same sequence as a deck: the words the deck's
    initial conditions hold, then CLK crossing half the supply at each edge and falling half a period
    later; the inputs of edge n change LAUNCH after edge n-1; PD and WLOFF at their event times."""
    events = [(0.0, f"W{address}", value) for address, value in sorted(words.items())]
    events += [(0.0, "PD", int(sequence.asleep)), (0.0, "WLOFF", int(sequence.asleep)), (0.0, "CLK", 0)]
    for index, op in enumerate(sequence.ops):
        when = 0.0 if index == 0 else Sequence.edge_time(index) + LAUNCH
        events += [(when, "CE", op["ce"]), (when, "WE", op["we"]), (when, "A", op["address"]),
                   (when, "D", op["data"])]
        edge = Sequence.edge_time(index + 1)
        events += [(edge, "CLK", 1), (edge + PERIOD / 2, "CLK", 0)]
    events += [(time, "PD", level) for time, level in sequence.pd]
    events += [(time, "WLOFF", level) for time, level in sequence.wloff]
    events.sort(key=lambda event: event[0])
    lines = [f"{time * 1e9:.4f} {pin} {value}" for time, pin, value in events]
    lines.append(f"{schedule['stop'] * 1e9:.4f} END 0")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------------------------
def deck(template):
    """The template with signoff's header and netlist first and its includes made absolute."""
    path = BENCHES / template
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return with_cells(text, path.parent, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))


def transient_stop(text):
    """The stop time of the deck's one `tran TSTEP TSTOP` line, in seconds."""
    found = re.findall(r"(?m)^tran \S+ (\d+(?:\.\d+)?)n$", text)
    if len(found) != 1:
        raise MeasureError("a deck must hold one `tran TSTEP TSTOPn` line")
    return float(found[0]) * 1e-9


def run_deck(folder, template):
    """Runs one deck in its own folder, which must run as long as its schedule; returns its
    waveforms. An ngspice error fails."""
    place = folder / Path(template).stem
    text = deck(template)
    schedule = BENCHES / f"{Path(template).stem}.json"
    if schedule.exists():
        stop = json.loads(schedule.read_text())["stop"]
        if abs(transient_stop(text) - stop) > 1e-12:
            raise MeasureError(f"{template} stops at {transient_stop(text):.4g} s, its schedule at {stop:.4g} s")
    try:
        ngspice(place, text, ERROR)
    except MeasureError as error:
        raise MeasureError(f"{template}: {error}") from None
    return read_wrdata(place / "waves.txt")


def run_model(folder, sequence, words, parameters):
    """Compiles and runs the model's harness on the sequence; returns (Q changes, figures)."""
    place = (folder / "model").resolve()
    place.mkdir(parents=True, exist_ok=True)
    schedule = sequence.schedule()
    (place / "stimulus.txt").write_text(harness_events(schedule, sequence, words))
    command = ["iverilog", "-g2012", "-o", str(place / "harness.vvp"), "-s", "sram256_harness",
               f'-Psram256_harness.STIMULUS="{place / "stimulus.txt"}"']
    command += [f"-Psram256_harness.{name}={value:.6g}" for name, value in parameters.items()]
    command += [str(MODEL / "sram256_harness.sv"), str(MODEL / "sram256.sv")]
    (place / "command.txt").write_text(" ".join(command) + "\n")
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(place / "harness.vvp")], capture_output=True, text=True, cwd=place)
    (place / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "harness:" in ran.stdout:
        raise MeasureError(f"the model's harness failed, see {place / 'run.log'}")
    return parse_model_output(ran.stdout)


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
def parse_model_output(text):
    """([(time_s, bits string)], {figure: value}) from the harness's output; a figure missing or
    a garbled line fails."""
    changes, figures = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "sram256:":
            continue
        if words[0] == "q" and len(words) == 3 and re.fullmatch(r"[01xz]{8}", words[2]):
            changes.append((float(words[1]) * 1e-9, words[2]))
        elif len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
        elif "$finish" in line:
            continue
        else:
            raise MeasureError(f"the model's output holds a line that is not understood: {line!r}")
    for name in ("model_access_ns", "model_split_mv", "model_violations"):
        if name not in figures:
            raise MeasureError(f"the model printed no {name}")
    return changes, figures


def model_read_time(changes, read):
    """The time after the read's edge at which the model's Q last took the expected word before the
    sample; the word must be there at the sample."""
    expected = format(read["expect"], "08b")
    held, valid = None, None
    for moment, bits in changes:
        if moment > read["sample_time"]:
            break
        held = bits
        if moment > read["edge_time"] and bits == expected and valid is None:
            valid = moment
        elif bits != expected:
            valid = None
    if held != expected or valid is None:
        raise MeasureError(f"the model reads {held} at {read['sample_time'] * 1e9:.3f} ns where "
                           f"{expected} is expected, or Q did not move after the edge")
    return valid - read["edge_time"]


def model_access(changes, schedule):
    """The worst of the model's access times over the measured reads, in seconds."""
    reads = [schedule["reads"][index] for index in schedule["marks"]["measured_reads"]]
    if not reads:
        raise MeasureError("no measured read in the schedule")
    return max(model_read_time(changes, read) for read in reads)


def error_pct(model, transistors):
    """Absolute error of the model against the transistors, in % of the transistors' figure."""
    if not (transistors > 0 and model > 0) or not all(map(math.isfinite, (model, transistors))):
        raise MeasureError(f"figures must be positive and finite: model {model}, transistors {transistors}")
    return 100.0 * abs(model - transistors) / transistors


def path_stages(waves, read, vdd):
    """The read path's stage delays in one read, in seconds: CLK pin to CLKP, CLKP to SAE, SAE to
    SAS, SAS to QIB, QIB to Q, word line to SAE. Every level is half the supply; a strobe ahead of a
    slow SAE gives a negative SAE-to-SAS stage, and the stages still add up to CLK to Q."""
    half = vdd / 2
    start = read["edge_time"] - PERIOD / 4
    stop = read["sample_time"]
    one = bool(read["expect"] >> 7 & 1)
    if read["address"] >> 1 != 15:
        raise MeasureError(f"the read-path run holds row 15 only, not word {read['address']}")
    clk = crossing(waves, "clk", half, True, start, stop)
    clkp = crossing(waves, "clkp", half, True, clk, stop)
    sae = crossing(waves, "sae", half, True, clkp, stop)
    sas = crossing(waves, "sas", half, True, clkp, stop)
    qib = crossing(waves, "qib7", half, not one, sas, stop)
    q = crossing(waves, "q7", half, one, qib, stop)
    line = crossing(waves, "wl15", half, True, clkp, stop)
    return {"clock_gate": clkp - clk, "clkp_to_sae": sae - clkp, "sae_to_sas": sas - sae,
            "sas_to_qib": qib - sas, "qib_to_q": q - qib, "wl_to_sae": sae - line, "clk_to_q": q - clk}


def worst_stages(stages):
    """The worst (largest) value of each stage over the reads."""
    if not stages:
        raise MeasureError("no read to take the stages from")
    return {name: max(stage[name] for stage in stages) for name in stages[0]}


def rail_recovery(waves, schedule, vdd):
    """From the PD pin's fall to VDDP at 95 % of VDD, in seconds."""
    release = schedule["marks"]["releases"][0]
    fall = crossing(waves, "pd", vdd / 2, False, 0.0, release + 1e-9)
    return crossing(waves, "vddp", RAIL_SHARE * vdd, True, fall) - fall


def flop_window(waves, schedule, vdd):
    """(setup, hold) at the pins, in seconds: the smallest offsets of the grid from which on every
    flop captures (setup: with clock-to-Q within 1.1 x that of the earliest D) or keeps (hold) its
    value, the worst of a rising and a falling D. A test whose largest offset fails measures nothing."""
    half = vdd / 2
    found = {"setup": [], "hold": []}
    for edge, test in zip(schedule["edges"], schedule["tests"]):
        if test["kind"] == "force":
            continue
        clk = crossing(waves, "clk", half, True, edge - FLOP_PERIOD / 4, edge + FLOP_PERIOD / 4)
        sample = clk + FLOP_PERIOD / 2 - 0.1e-9
        expect = test["rising"] if test["kind"] == "setup" else not test["rising"]
        passed = []
        for k in range(len(schedule["setup_grid"])):
            pin = crossing(waves, f"fd{k}", half, test["rising"], clk - FLOP_PERIOD / 2, clk + FLOP_PERIOD / 2)
            offset = clk - pin if test["kind"] == "setup" else pin - clk
            right = (value_at(waves, f"fq{k}", sample) > half) == expect
            delay = None
            if test["kind"] == "setup" and right:
                delay = crossing(waves, f"fq{k}", half, expect, clk, sample) - clk
            passed.append((offset, right, delay))
        passed.sort()
        if test["kind"] == "setup":
            reference = passed[-1][2]
            if reference is None:
                raise MeasureError(f"the flops did not capture the earliest D at the edge at {edge * 1e9:.1f} ns")
            passed = [(offset, right and delay <= 1.1 * reference, delay) for offset, right, delay in passed]
        if not passed[-1][1]:
            raise MeasureError(f"the largest {test['kind']} offset fails at the edge at {edge * 1e9:.1f} ns")
        boundary = passed[-1][0]
        for offset, right, _ in reversed(passed):
            if not right:
                break
            boundary = offset
        found[test["kind"]].append(boundary)
    return max(found["setup"]), max(found["hold"])


STANDBY_WINDOWS = [(5e-9, 14e-9), (20e-9, 29e-9)]   # CLK low, then CLK high


def standby_current(waves):
    """Power-down supply current in amperes: the header, decoder and clock gate once, the isolation
    NOR and slice eight times and the cell 256 times, each the mean of its meter with CLK low and
    with CLK high. A part of a few pA may read negative; the total may not."""
    counts = {"i(vmh)": 1, "i(vmd)": 1, "i(vmg)": 1, "i(vmi)": 8, "i(vms)": 8, "i(vma)": 256}
    parts = {name: sum(average(waves, name, start, stop) for start, stop in STANDBY_WINDOWS) / len(STANDBY_WINDOWS)
             for name in counts}
    total = sum(counts[name] * parts[name] for name in counts)
    if total <= 0:
        raise MeasureError(f"the power-down current sums to {total:.3g} A: a meter is turned round")
    return total, parts


def split_parameters(waves, read, vdd):
    """(cell current A, bit-line capacitance F, word line to SAE s, split V) of one read. The split is
    the bit lines' difference at SAE's half point, signed by the data; the current is the accessed
    cell's mean from the word line's half point to SAE's, and the capacitance the charge it draws
    over the split."""
    half = vdd / 2
    start = read["edge_time"] - PERIOD / 4
    if read["address"] not in (FAR_WORD, SLICE_WORD):
        raise MeasureError(f"the read-path run meters words {SLICE_WORD} and {FAR_WORD} only")
    one = bool(read["expect"] >> 7 & 1)
    if one != (read["address"] == FAR_WORD):
        raise MeasureError("the read-path run holds 1s in word 31 and 0s in word 30")
    high, low, meter = ("bl15", "blb15", "i(vmcb15)") if one else ("blb14", "bl14", "i(vmc14)")
    rise = crossing(waves, "wl15", half, True, start, read["sample_time"])
    sae = crossing(waves, "sae", half, True, rise, read["sample_time"])
    current = average(waves, meter, rise, sae)
    split = value_at(waves, high, sae) - value_at(waves, low, sae)
    if current <= 0 or split <= 0:
        raise MeasureError(f"the cell read on {low} draws {current:.3g} A and its split is {split:.3g} V")
    return current, current * (sae - rise) / split, sae - rise, split


def cut_figures(waves, schedule, vdd):
    reads = [schedule["reads"][index] for index in schedule["marks"]["measured_reads"]]
    access = max(measure.access_time(waves, read, bit, vdd, schedule) for read in reads for bit in range(8))
    splits = [measure.signed_split(waves, read, "xdut.bl15", "xdut.blb15", "xdut.xp.sae", vdd, schedule)
              for read in reads]
    errors, _ = measure.bit_errors(waves, schedule, vdd)
    if errors:
        raise MeasureError(f"the transistor cut read {errors} wrong bits")
    return {"cut_access_ns": access * 1e9, "cut_split_mv": min(splits) * 1e3}


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------
def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def model_parameters(stages, split, rail, window, standby):
    """The model's top parameters from the block figures (SI units in, the model's units out)."""
    current, capacitance, word_line, _ = split
    setup, hold = window
    return {"CLOCK_GATE_NS": stages["clock_gate"] * 1e9, "CLKP_TO_SAE_NS": stages["clkp_to_sae"] * 1e9,
            "SAE_TO_SAS_NS": stages["sae_to_sas"] * 1e9, "SAS_TO_QIB_NS": stages["sas_to_qib"] * 1e9,
            "QIB_TO_Q_NS": stages["qib_to_q"] * 1e9, "CELL_CURRENT_UA": current * 1e6,
            "BIT_LINE_FF": capacitance * 1e15, "WL_TO_SAE_NS": word_line * 1e9, "RAIL_V": rail["rail_v"],
            "SETUP_NS": setup * 1e9, "HOLD_NS": hold * 1e9, "RAIL_RECOVERY_NS": rail["recovery"] * 1e9,
            "PD_CURRENT_UA": standby * 1e6}


PARAMETER_NAMES = ["CLOCK_GATE_NS", "CLKP_TO_SAE_NS", "SAE_TO_SAS_NS", "SAS_TO_QIB_NS", "QIB_TO_Q_NS",
                   "CELL_CURRENT_UA", "BIT_LINE_FF", "WL_TO_SAE_NS", "RAIL_V", "SETUP_NS", "HOLD_NS",
                   "RAIL_RECOVERY_NS", "PD_CURRENT_UA"]


def parameter_text(corner, parameters):
    """The parameter file of one corner: a banner naming its generator, then NAME value a line, in the
    model's order and units, to four significant figures."""
    if not re.fullmatch(r"\w+", corner or ""):
        raise MeasureError(f"the corner {corner!r} cannot name a parameter file")
    if sorted(parameters) != sorted(PARAMETER_NAMES):
        raise MeasureError(f"the model's parameters are {sorted(parameters)}, not {sorted(PARAMETER_NAMES)}")
    rule = "# " + "=" * 98
    lines = [rule, f"# {corner}.txt: the timed model's parameters at {corner}", rule,
             "# Generated by tools/model_check.py from its block runs at this corner", f"# (signoff sim "
             f"signoff/sram.toml model_check --corner {corner}); do not edit by hand. Each line gives a",
             "# parameter of model/sram256.sv, in its unit."]
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if not math.isfinite(value):
            raise MeasureError(f"the parameter {name} is {value}")
        lines.append(f"{name:<18} {value:.4g}")
    return "\n".join(lines) + "\n"


def block_runs(folder, vdd):
    """The read path, the flops' window and the standby current, one after another."""
    path = run_deck(folder, "read_path.sp")
    schedule = json.loads((BENCHES / "read_path.json").read_text())
    reads = [schedule["reads"][index] for index in schedule["marks"]["measured_reads"]]
    stages = worst_stages([path_stages(path, read, vdd) for read in reads])
    split = min((split_parameters(path, read, vdd) for read in reads), key=lambda found: found[3])
    sae = [crossing(path, "sae", vdd / 2, True, read["edge_time"] - PERIOD / 4) for read in reads]
    rail = {"recovery": rail_recovery(path, schedule, vdd), "rail_v": min(value_at(path, "vddp", t) for t in sae)}

    window = flop_window(run_deck(folder, "flop_window.sp"), json.loads((BENCHES / "flop_window.json").read_text()),
                         vdd)
    standby, parts = standby_current(run_deck(folder, "standby.sp"))
    return stages, split, rail, window, standby, parts


def main():
    check_generated()
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = supply()

    # block runs, then the transistor cut: signoff gives a bench one core
    stages, split, rail, window, standby, parts = block_runs(folder, vdd)
    cut_waves = run_deck(folder, "access_cut.sp")

    # the model through the cut's read
    parameters = model_parameters(stages, split, rail, window, standby)
    cut_schedule = json.loads((BENCHES / "access_cut.json").read_text())
    figures = cut_figures(cut_waves, cut_schedule, vdd)
    changes, model = run_model(folder, cut_sequence(), CUT_WORDS, parameters)
    figures["model_access_ns"] = model_access(changes, cut_schedule) * 1e9
    figures["access_err_pct"] = error_pct(figures["model_access_ns"], figures["cut_access_ns"])
    figures["model_split_mv"] = model["model_split_mv"]
    figures["block_split_mv"] = split[3] * 1e3
    figures["split_err_pct"] = error_pct(figures["model_split_mv"], figures["cut_split_mv"])
    if model["model_violations"]:
        raise MeasureError(f"the model broke {model['model_violations']:.0f} timing rules on the cut's read")

    # parameters and parts
    # the run's own folder: signoff's rebuilt check may read build/ while benches still run
    corner = environment("SIGNOFF_CORNER")
    (folder / "parameters.txt").write_text(parameter_text(corner, parameters))
    for name, value in parameters.items():
        figures[name.lower()] = value
    names = {"i(vmh)": "header", "i(vmd)": "decoder", "i(vmg)": "clock_gate", "i(vmi)": "iso", "i(vms)": "slice",
             "i(vma)": "cell"}
    for meter, value in parts.items():
        figures[f"pd_{names[meter]}_na"] = value * 1e9
    figures["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in
                           (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--generate"]:
            generate()
        elif sys.argv[1:] == ["--check"]:
            check_generated()
        elif sys.argv[1:]:
            raise MeasureError("usage: model_check.py [--generate | --check]")
        else:
            main()
    except MeasureError as error:
        sys.exit(f"model_check: {error}")
