# ==================================================================================================
# test_split_bench.py: sums and failures of the split command bench
# ==================================================================================================
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# A stand-in for ngspice on PATH: it writes the Q waveforms that the part's schedule expects, with
# FAKE_WRONG_PART's first read of bit 7 turned round, FAKE_FAILED_PART exiting 1 and
# FAKE_STOPPED_PART printing ngspice's stop message (with FAKE_STOPS_TWICE, in the retry too). Each
# run writes its start and end times to FAKE_TIMES.
FAKE = textwrap.dedent('''\
    #!/usr/bin/env python3
    import atexit, json, os, re, sys, time
    sys.path.insert(0, os.environ["FAKE_TESTS"])
    from waveforms import waves_from, write_wrdata
    began = time.time()
    atexit.register(lambda: open(os.environ["FAKE_TIMES"], "a").write(f"{began} {time.time()}\\n"))
    time.sleep(0.2)
    deck = open("run.sp").read()
    part = int(re.search(r"stim/crit_path_(\\d)\\.inc", deck)[1])
    if str(part) == os.environ.get("FAKE_FAILED_PART"):
        sys.exit(1)
    retry = re.search(r"(?m)^tran \S+ \S+ 0 50p$", deck) is not None
    if str(part) == os.environ.get("FAKE_STOPPED_PART") and (not retry or os.environ.get("FAKE_STOPS_TWICE")):
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-07")
        sys.exit(0)
    schedule = json.load(open(os.path.join(os.environ["FAKE_STIM"], f"crit_path_{part}.json")))
    vdd, signals = 1.2, {f"q{bit}": [(0.0, 0.0)] for bit in range(8)}
    for index, read in enumerate(schedule["reads"]):
        for bit in range(8):
            value = read["expect"] >> bit & 1
            if bit == 7 and index == 0 and str(part) == os.environ.get("FAKE_WRONG_PART"):
                value ^= 1
            last = signals[f"q{bit}"][-1][1]
            signals[f"q{bit}"] += [(read["edge_time"] + 2e-9, last), (read["edge_time"] + 2.1e-9, vdd * value)]
    write_wrdata("waves.txt", waves_from(signals, schedule["stop"]))
''')


class SplitBench(unittest.TestCase):

    def run_bench(self, template="benches/crit_path_part.sp", parts=("2",), **fake):
        with tempfile.TemporaryDirectory() as folder:
            tools = Path(folder) / "bin"
            tools.mkdir()
            (tools / "ngspice").write_text(FAKE)
            (tools / "ngspice").chmod(0o755)
            (Path(folder) / "header.spice").write_text("* header\n")
            (Path(folder) / "netlist.spice").write_text("* netlist\n")
            environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_VDD="1.2",
                               SIGNOFF_DIR=str(Path(folder) / "run"), FAKE_TESTS=str(HERE),
                               FAKE_STIM=str(ROOT / "benches" / "stim"),
                               SIGNOFF_HEADER=str(Path(folder) / "header.spice"),
                               SIGNOFF_NETLIST=str(Path(folder) / "netlist.spice"),
                               FAKE_TIMES=str(Path(folder) / "times.txt"), **fake)
            bench = "crit_path" if parts else "crit_path_0"
            done = subprocess.run([sys.executable, "tools/split_bench.py", bench, template, *parts],
                                  cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
            times = (Path(folder) / "times.txt").read_text() if (Path(folder) / "times.txt").exists() else ""
        self.runs = sorted(tuple(map(float, line.split())) for line in times.splitlines())
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        return done.returncode, figures, done.stderr

    def test_sums_the_parts(self):
        code, figures, said = self.run_bench()
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["bit_errors"], "0")
        self.assertEqual(figures["bits_read"], "62")
        self.assertEqual(figures["retried_parts"], "0")
        self.assertAlmostEqual(float(figures["q_latest_ns"]), 2.05, delta=1e-4)

    def test_a_wrong_bit_in_either_part_is_counted(self):
        for part in ("0", "1"):
            code, figures, said = self.run_bench(FAKE_WRONG_PART=part)
            self.assertEqual(code, 0, said)
            self.assertEqual(figures["bit_errors"], "1")
            self.assertEqual(figures[f"part{part}_bit_errors"], "1")

    def test_a_failed_part_fails(self):
        code, figures, _ = self.run_bench(FAKE_FAILED_PART="1")
        self.assertNotEqual(code, 0)
        self.assertNotIn("bit_errors", figures)

    def test_a_part_stopped_once_runs_again(self):
        code, figures, said = self.run_bench(FAKE_STOPPED_PART="0")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["retried_parts"], "1")
        self.assertEqual(figures["bits_read"], "62")

    def test_a_part_stopped_twice_fails(self):
        code, figures, _ = self.run_bench(FAKE_STOPPED_PART="1", FAKE_STOPS_TWICE="1")
        self.assertNotEqual(code, 0)
        self.assertNotIn("bit_errors", figures)

    def test_parts_run_one_after_another(self):
        code, _, said = self.run_bench(FAKE_STOPPED_PART="0")
        self.assertEqual(code, 0, said)
        self.assertEqual(len(self.runs), 3)
        for (_, end), (start, _) in zip(self.runs, self.runs[1:]):
            self.assertLessEqual(end, start)

    def test_one_deck_runs_as_it_is(self):
        code, figures, said = self.run_bench(parts=())
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["bits_read"], "31")
        self.assertEqual(figures["retried_parts"], "0")
        self.assertNotIn("part0_bit_errors", figures)

    def test_one_deck_stopped_once_runs_again(self):
        code, figures, said = self.run_bench(parts=(), FAKE_STOPPED_PART="0")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["retried_parts"], "1")
        self.assertEqual(len(self.runs), 2)

    def test_one_deck_that_fails_fails(self):
        code, figures, _ = self.run_bench(parts=(), FAKE_FAILED_PART="0")
        self.assertNotEqual(code, 0)
        self.assertNotIn("bits_read", figures)

    def test_a_bad_part_count_fails(self):
        code, figures, said = self.run_bench(parts=("0",))
        self.assertNotEqual(code, 0)
        self.assertIn("usage", said)

    def test_a_template_without_its_stimulus_fails(self):
        code, figures, said = self.run_bench(template="benches/access.sp")
        self.assertNotEqual(code, 0)
        self.assertIn("does not include", said)


if __name__ == "__main__":
    unittest.main()
