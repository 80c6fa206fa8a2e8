#!/usr/bin/env python3
# ================================================================================================
# seq_sim.py: command bench running the sequencer's Icarus benches
# ================================================================================================
# Usage: python3 tools/seq_sim.py BENCH [--rtl FILE] [--bench FILE] [--dir FOLDER]
# BENCH is seq_bench or seq_reset. The folder defaults to $SIGNOFF_DIR, else build/seq/BENCH. A failed
# compilation or simulation, a time-out, or a bench output without its figures fails the run.
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FIGURE  = re.compile(r"^(\w+) = (\S+)$")
TIMEOUT = 300

# ------------------------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------------------------
# The figure that each bench must print, and the sources it needs besides the sequencer
BENCHES = {
    "seq_bench": {"figure": "failures",        "sources": ["model/sram256.sv"]},
    "seq_reset": {"figure": "unknown_outputs", "sources": []},
}


class BenchError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run one of the sequencer's Icarus benches.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default="rtl/pwr_seq.sv", help="the sequencer's source")
    parser.add_argument("--bench", dest="bench_file", help="the bench's source (default benches/seq/BENCH.sv)")
    parser.add_argument("--dir", help="the work folder")
    return parser.parse_args(argv)


def folder_of(given, bench):
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "seq" / bench


def sources(options):
    bench_file = options.bench_file or f"benches/seq/{options.bench}.sv"
    files = [ROOT / bench_file, ROOT / options.rtl] + [ROOT / name for name in BENCHES[options.bench]["sources"]]
    files += [KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    return files


# ------------------------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------------------------
def run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from None
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise BenchError(f"{command[0]} exited with {done.returncode}")
    return done.stdout


def figures_of(output, required):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        if name in figures:
            raise BenchError(f"figure {name} printed twice")
        figures[name] = int(value)
    if required not in figures:
        raise BenchError(f"the bench printed no `{required} = N` line")
    return figures


def main(argv):
    options = arguments(argv)
    folder = folder_of(options.dir, options.bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(options)

    # compile
    binary = folder / f"{options.bench}.vvp"
    binary.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-gno-specify", "-o", str(binary), "-s", options.bench] + [str(path) for path in files],
        folder, "compile.log")

    # simulate
    output = run(["vvp", "-n", str(binary)], folder, "run.log")
    if re.search(r"(?m)^(ERROR|FATAL|VVP error)", output):
        raise BenchError("the simulation reported an error")
    figures = figures_of(output, BENCHES[options.bench]["figure"])

    # messages, then figures
    for line in output.splitlines():
        if line.startswith(("seq_bench:", "seq_reset:", "sram256:")):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        sys.exit(1)
