#!/usr/bin/env python3
# ==================================================================================================
# post.py: post script of the macro benches
# ==================================================================================================
# Usage: python3 tools/post.py BENCH [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
# Missing or garbled waveforms or schedules fail the run.
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sramlib import margins, measure  # noqa: E402
from sramlib.waves import MeasureError, average, crossing, read_wrdata, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


# --------------------------------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------------------------------
def load(stem, folder):
    try:
        schedule = json.loads((ROOT / "benches" / "stim" / f"{stem}.json").read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the schedule of {stem}: {error}") from None
    return read_wrdata(Path(folder) / "waves.txt"), schedule


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


# --------------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------------
def checkerboard_figures(folder, vdd, stem):
    waves, schedule = load(stem, folder)
    found = dict(zip(("bit_errors", "bits_read"), measure.bit_errors(waves, schedule, vdd)))
    found["q_latest_ns"] = measure.latest_q_time(waves, schedule, vdd) * 1e9
    return found


def access_figures(folder, vdd):
    waves, schedule = load("access", folder)
    reads = [schedule["reads"][index] for index in schedule["marks"]["measured_reads"]]
    worst = max(measure.access_time(waves, read, bit, vdd, schedule) for read in reads for bit in range(8))
    splits = [measure.signed_split(waves, read, "xdut.bl15", "xdut.blb15", "xdut.xp.sae", vdd, schedule) for read in reads]
    early = 30e-12   # before SAE, while the transfer devices are still on
    so = [measure.signed_split(waves, read, "xdut.xp.so7", "xdut.xp.sob7", "xdut.xp.sae", vdd, schedule, early) for read in reads]
    dl = [measure.signed_split(waves, read, "xdut.xp.xs7.dl", "xdut.xp.xs7.dlb", "xdut.xp.sae", vdd, schedule, early) for read in reads]
    held = min(measure.held_bit_line_low(waves, read, vdd, schedule) for read in reads)
    errors, _ = measure.bit_errors(waves, schedule, vdd)
    return {"t_access_ns": worst * 1e9, "bl_split_mv": min(splits) * 1e3, "so_split_mv": min(so) * 1e3,
            "dl_split_mv": min(dl) * 1e3, "so_over_dl": min(s / d for s, d in zip(so, dl)),
            "bl_held_min_v": held, "bl_held_min_pct": 100 * held / vdd, "access_bit_errors": errors}


def wake_figures(folder, vdd):
    waves, schedule = load("wake", folder)
    t_wake, wrong = measure.wake_time(waves, schedule, vdd)
    release = schedule["marks"]["releases"][0]
    first_edge = schedule["marks"]["first_access_edges"][0] * schedule["period"]
    pd_delay, ready_lead = measure.sequencer_timing(waves, schedule, vdd)
    q_peak, q_quiet_lead = measure.release_pulse(waves, schedule, vdd)
    vdd_min = measure.lowest(waves, "vddm", release, release + 20e-9)

    # in-rush: the header charging VDDP, from the release to the first access edge
    slope_span = 50e-12
    return {"t_wake_ns": t_wake * 1e9 if wrong == 0 else float("nan"), "wake_errors": wrong,
            "pd_delay_ns": pd_delay * 1e9, "ready_lead_ns": ready_lead * 1e9,
            "q_release_peak_pct": 100 * q_peak / vdd, "q_quiet_lead_ns": q_quiet_lead * 1e9,
            "vdd_min_v": vdd_min, "vdd_min_pct": 100 * vdd_min / vdd,
            "vddp_95_ns": (crossing(waves, "xdut.xp.vddp", 0.95 * vdd, True, release) - release) * 1e9,
            "inrush_peak_ma": measure.highest(waves, "i(vmeas)", release, first_edge) * 1e3,
            "inrush_slope_ma_ns": measure.steepest_rise(waves, "i(vmeas)", release, first_edge, slope_span) * 1e-6}


def power_figures(folder, vdd):
    waves, schedule = load("power", folder)
    start, stop = schedule["marks"]["window"]
    power = measure.mean_current(waves, "i(vmeas)", start, stop) * vdd
    cell = abs(average(waves, "i(vfix)", start, stop))
    widths = measure.word_line_widths(waves, schedule, vdd, start, stop)
    t_wl = sum(widths) / len(widths)
    clamp_energy = 8 * cell * t_wl * vdd     # eight half-selected columns a read (architecture, Budgets)
    return {"p_read_mw": power * 1e3, "t_wl_ns": t_wl * 1e9, "i_cell_ua": cell * 1e6,
            "clamp_energy_pj": clamp_energy * 1e12,
            "clamp_share_pct": 100 * clamp_energy / schedule["period"] / power}


def pd_current_figures(folder, vdd):
    waves, schedule = load("pd_current", folder)
    start, stop = schedule["marks"]["window"]
    current = measure.mean_current(waves, "i(vmeas)", start, stop)
    tail = stop - (stop - start) / 10
    drift = value_at(waves, "xdut.xp.vddp", stop) - value_at(waves, "xdut.xp.vddp", tail)
    return {"i_pd_ua": current * 1e6, "pd_min_v": measure.lowest(waves, "pd", start, stop),
            "vddp_v": average(waves, "xdut.xp.vddp", start, stop),
            "vddp_drift_mv": drift * 1e3, "vddp_drift_size_mv": abs(drift) * 1e3,
            "i_start_ua": value_at(waves, "i(vmeas)", 0.0) * 1e6}


# --------------------------------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------------------------------
def figures(bench, folder):
    vdd = supply()
    if re.fullmatch(r"(crit_path|full_array)_\d", bench):
        return checkerboard_figures(folder, vdd, bench)
    known = {"access": access_figures, "wake": wake_figures, "power": power_figures, "pd_current": pd_current_figures,
             "margins": margins.figures}
    if bench not in known:
        raise MeasureError(f"no figures are known for a bench named {bench}")
    return known[bench](folder, vdd)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: post.py BENCH [FOLDER]")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    try:
        found = figures(argv[1], folder)
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
