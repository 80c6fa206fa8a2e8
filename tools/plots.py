#!/usr/bin/env python3
# =====================================================================================================
# plots.py: the datasheet's plots from a sign-off run
# =====================================================================================================
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sramlib import margins  # noqa: E402
from sramlib.waves import MeasureError, read_wrdata, vector  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
DOC     = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "sf_cold"]
SIZE    = (6.4, 3.6)
DPI     = 100


# -----------------------------------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------------------------------
def row_values(run, row):
    """Each corner's figure of a row, from the run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = {line["where"]: float(line["value"]) for line in rows if line.get("row") == row}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasureError(f"{path} has no {row} at {', '.join(missing)}")
    return found


def sample_offsets(run):
    """The signed offset of every mismatch sample of sa_offset, from each sample's log."""
    offsets = []
    for log in sorted((run / "spec" / "sa_offset").glob("tt_sample_*/run.log")):
        printed = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", log.read_text())
        if len(printed) != 1:
            raise MeasureError(f"{log} prints offset_mv {len(printed)} times")
        offsets.append(float(printed[0]))
    if len(offsets) < 2:
        raise MeasureError(f"{run} holds {len(offsets)} offset samples")
    return offsets


def waves_of(run, bench, corner, deck=""):
    # a deck bench writes into its run folder, a one-deck command bench into its deck/ (split_bench.py)
    return read_wrdata(run / "spec" / bench / corner / deck / "waves.txt")


def window(waves, names, start, stop):
    time = vector(waves, "time")
    keep = [index for index, t in enumerate(time) if start <= t <= stop]
    if len(keep) < 10:
        raise MeasureError(f"the waveforms hold {len(keep)} points between {start} and {stop} s")
    picked = {"time": [(time[index] - start) * 1e9 for index in keep]}
    for name in names:
        values = vector(waves, name)
        picked[name] = [values[index] for index in keep]
    return picked


# -----------------------------------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------------------------------
def access_over_corners(run, limit=4.0):
    values = row_values(run, "access")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(CORNERS, [values[corner] for corner in CORNERS], color="tab:blue")
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit {limit} ns")
    for index, corner in enumerate(CORNERS):
        axes.text(index, values[corner] + 0.05, f"{values[corner]:.2f}", ha="center")
    axes.set_ylabel("CLK rise to Q (ns)")
    axes.set_title("Read access over the corners (sense slice extracted)")
    axes.legend(loc="upper right")
    save(figure, "access_corners.png")


def read_waveforms(run, start=49.5e-9, stop=55.5e-9):
    # The first measured read (a 1 from word 31 after a 0 written in its slice), clock edge at 50 ns
    names  = ["clk", "xdut.bl15", "xdut.blb15", "xdut.xp.sae", "xdut.xp.so7",
              "xdut.xp.sob7", "q7"]
    picked = window(waves_of(run, "access", "tt"), names, start, stop)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for name, label in (("clk", "CLK"), ("xdut.bl15", "BL15"), ("xdut.blb15", "BLB15"),
                        ("xdut.xp.sae", "SAE")):
        upper.plot(picked["time"], picked[name], label=label)
    for name, label in (("xdut.xp.so7", "SO7"), ("xdut.xp.sob7", "SOB7"), ("q7", "Q7")):
        lower.plot(picked["time"], picked[name], label=label)
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("time after 49.5 ns (ns)")
    upper.set_title("Read of a 1 from the farthest cell at tt: bit lines and MPSA outputs")
    upper.legend(loc="center right", fontsize="small")
    lower.legend(loc="center right", fontsize="small")
    save(figure, "read_waveforms.png")


def wake_waveform(run, corner="ss_hot"):
    waves  = waves_of(run, "wake", corner, "deck")
    time   = vector(waves, "time")
    names  = ["clk", "sleep", "pd", "ready", "xdut.xp.vddp", "q0"]
    picked = window(waves, names, 25e-9, min(time[-1], 50e-9))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for name, label in (("clk", "CLK"), ("sleep", "SLEEP"), ("pd", "PD"), ("ready", "READY")):
        upper.plot(picked["time"], picked[name], label=label)
    for name, label in (("xdut.xp.vddp", "VDDP"), ("q0", "Q0")):
        lower.plot(picked["time"], picked[name], label=label)
    lower.set_xlabel("time after 25 ns (ns)")
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    upper.set_title(f"Wake-up at {corner} from a collapsed periphery rail", fontsize="medium")
    upper.legend(loc="center right", fontsize="small")
    lower.legend(loc="center right", fontsize="small")
    save(figure, "wake_waveform.png")


def offset_histogram(run):
    offsets = sample_offsets(run)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=12, color="tab:blue", edgecolor="black")
    axes.set_xlabel("signed input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Sense-amplifier offset, {len(offsets)} mismatch samples at tt (extracted)")
    save(figure, "offset_histogram.png")


def bitcell_butterfly(run):
    # The run of signoff/bitcell.toml: its typical corner and the corner of its smallest lobe
    high, low = row_values(run, "snm_q_high"), row_values(run, "snm_q_low")
    worst = min(high, key=lambda corner: min(high[corner], low[corner]))
    figure, axes = plt.subplots(figsize=(4.8, 5.6))
    for corner, color in (("tt", "tab:blue"), (worst, "tab:red")):
        folder = run / "spec" / "bitcell_margins" / corner
        for name, style in (("snm_q_forced", "-"), ("snm_qb_forced", "--")):
            sweep = margins.read_sweep(folder / f"{name}.txt")
            axes.plot(margins.column(sweep, "xcell.q"), margins.column(sweep, "xcell.qb"), style, color=color)
        axes.plot([], [], color=color, label=f"{corner}: {high[corner]:.0f} mV Q high, {low[corner]:.0f} mV Q low")
    axes.plot([], [], "-", color="gray", label="QB read, Q forced")
    axes.plot([], [], "--", color="gray", label="Q read, QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title("Bit cell read butterfly, WL and bit lines at VDD", fontsize="medium")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2, fontsize="small")
    save(figure, "bitcell_butterfly.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# -----------------------------------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------------------------------
def main(arguments):
    run = Path(arguments[0]) if arguments else ROOT / "build" / "signoff" / "sram"
    cell = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "signoff" / "bitcell"
    try:
        access_over_corners(run)
        read_waveforms(run)
        wake_waveform(run)
        offset_histogram(run)
        bitcell_butterfly(cell)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
