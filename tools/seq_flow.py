#!/usr/bin/env python3
# ================================================================================================
# seq_flow.py: sequencer through the stock OpenROAD flow, with its figures
# ================================================================================================
# Usage: python3 tools/seq_flow.py [--work FOLDER] [--reuse]
# The folder defaults to $SIGNOFF_DIR, else build/flow. --reuse skips the flow when its final files
# are there, and only checks and times them. The logic benches run again on the routed netlist. Any
# failed step, a raw CLK net with another load than the clock gate, a decap cell, or a figure missing
# from a report fails the run.
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = FLOW_HOME / "platforms" / "ihp-sg13g2"
DESIGN    = "pwr_seq"
GATE      = ("clock_gate", "sg13g2_or2_1", "B")
TIMEOUT   = 1200
PERIOD_NS = 10.0

# One corner a run of OpenSTA: the flow's slow and fast Liberty
CORNERS = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Folders
# ------------------------------------------------------------------------------------------------
def work_of(given):
    if given:
        return Path(given).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def results_of(work):
    return work / "results" / "ihp-sg13g2" / DESIGN / "base"


def logs_of(work):
    return work / "logs" / "ihp-sg13g2" / DESIGN / "base"


def environment():
    return dict(os.environ, SEQ_ROOT=str(ROOT))


# ------------------------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------------------------
def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", str(results_of(work) / "6_final.v")]
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment(),
                                  timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}; see {work / 'flow.log'}")


def final_files(work):
    results = results_of(work)
    files = {name: results / f"6_final.{name}" for name in ("v", "odb", "spef", "def")}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return files


# ------------------------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------------------------
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN      = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")


def instances(netlist):
    """(name, master, {pin: net}) of each cell in a flat Verilog netlist."""
    body = netlist.split(";", 1)[1] if ";" in netlist else ""
    found = []
    for match in INSTANCE.finditer(body):
        master, name, pins = match[1], match[2], match[3]
        if master in ("input", "output", "wire", "inout", "assign", "module", "endmodule"):
            continue
        found.append((name.lstrip("\\"), master, dict(PIN.findall(pins))))
    return found


def raw_clock_loads(cells):
    return [(name, master, pin) for name, master, pins in cells for pin, net in pins.items() if net == "CLK"]


def check_netlist(netlist_text, def_text):
    cells = instances(netlist_text)
    if not cells:
        raise FlowError("no cell read from the final netlist")
    loads = raw_clock_loads(cells)
    if loads != [GATE]:
        raise FlowError(f"raw CLK must drive {GATE[0]} ({GATE[1]}) pin {GATE[2]} alone; it drives {loads}")
    decaps = re.findall(r"^\s*-\s+\S+\s+(sg13g2_decap_\w+)", def_text, re.M)
    if decaps:
        raise FlowError(f"{len(decaps)} decap cells placed")
    return len(cells), len(loads)


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
def route_violations(work):
    path = logs_of(work) / "5_2_route.json"
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the router's metrics {path}: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise FlowError(f"{path} has no integer {key}")
    return metrics[key]


def slacks(work, files, corner):
    script = ROOT / "flow" / "final_sta.tcl"
    env = dict(environment(), SEQ_LIBERTY=str(CORNERS[corner]), SEQ_ODB=str(files["odb"]),
               SEQ_SPEF=str(files["spef"]), SEQ_SDC=str(ROOT / "flow" / "constraint.sdc"))
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                              env=env, cwd=work, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner} ran past {TIMEOUT} s") from None
    (work / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\[ERROR", done.stdout + done.stderr):
        raise FlowError(f"OpenSTA at {corner} failed; see {work / f'sta_{corner}.log'}")
    figures = dict(re.findall(r"(?m)^SEQ_FIGURE (\w+) (\S+)$", done.stdout))
    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            result[name] = float(figures[name])
        except (KeyError, ValueError):
            raise FlowError(f"OpenSTA at {corner} printed no {name}") from None
        # OpenSTA's slack without a constrained path is a huge number
        if not abs(result[name]) < PERIOD_NS * 10:
            raise FlowError(f"OpenSTA at {corner} found no constrained path for {name}")
    return result


def logic_figures(work, files):
    """The logic benches run again on the routed gate netlist (kit cell models, no delays)."""
    figures = {}
    for bench, names in (("seq_bench", ("failures",)), ("seq_reset", ("unknown_outputs", "pd_to_wloff_ps"))):
        command = [sys.executable, str(ROOT / "tools" / "seq_sim.py"), bench, "--rtl", str(files["v"]),
                   "--dir", str(work / f"routed_{bench}")]
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=TIMEOUT)
        if done.returncode != 0:
            raise FlowError(f"{bench} on the routed netlist failed: {done.stderr.strip()[-300:]}")
        printed = dict(re.findall(r"(?m)^(\w+) = (-?\d+)$", done.stdout))
        for name in names:
            if name not in printed:
                raise FlowError(f"{bench} on the routed netlist printed no {name}")
            figures[f"routed_{name}"] = int(printed[name])
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="Run the sequencer through the stock flow.")
    parser.add_argument("--work", help="the flow's work folder")
    parser.add_argument("--reuse", action="store_true", help="check and time the final files already there")
    options = parser.parse_args(argv)
    work = work_of(options.work)

    if not (options.reuse and (results_of(work) / "6_final.spef").is_file()):
        run_flow(work)
    flow_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    files = final_files(work)
    cells, _ = check_netlist(files["v"].read_text(), files["def"].read_text())

    figures = {"route_violations": route_violations(work), **logic_figures(work, files)}
    for corner in CORNERS:
        for name, value in slacks(work, files, corner).items():
            figures[name.replace("_ns", f"_{corner}_ns")] = value

    print(f"cells = {cells}")
    print("raw_clock_loads = 1")
    print(f"flow_cpu_s = {flow_cpu.ru_utime + flow_cpu.ru_stime:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
