# ================================================================================================
# test_seq_bench.py: the sequencer's logic bench catches misordered sequences
# ================================================================================================
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Patches of rtl/pwr_seq.sv with a deliberate ordering or gating bug (tests/cases/NAME.patch)
MISORDERED = ["seq_pd_with_wloff", "seq_wloff_at_rise", "seq_pd_held_to_fall", "seq_entry_ignores_ce",
              "seq_clock_not_held", "seq_wake_late", "seq_reset_awake"]


def run_sim(bench, *options, patch=None):
    """The bench's exit code, figures and messages; with `patch`, on a patched copy of the sequencer."""
    with tempfile.TemporaryDirectory() as folder:
        if patch is not None:
            copy = Path(folder) / "copy"
            (copy / "rtl").mkdir(parents=True)
            shutil.copy(ROOT / "rtl" / "pwr_seq.sv", copy / "rtl" / "pwr_seq.sv")
            with open(ROOT / "tests" / "cases" / f"{patch}.patch") as handle:
                subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=handle, check=True)
            options = ("--rtl", str(copy / "rtl" / "pwr_seq.sv"), *options)
        run = Path(folder) / "run"
        run.mkdir()
        done = subprocess.run([sys.executable, "tools/seq_sim.py", bench, "--dir", str(run), *options],
                              cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {name: int(value) for name, value in figures.items()}, done.stderr


class SeqBench(unittest.TestCase):

    def test_the_sequencer_passes(self):
        code, figures, said = run_sim("seq_bench")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["model_violations"], 0)
        self.assertGreaterEqual(figures["reads_checked"], 600)

    def test_each_misordered_sequencer_fails(self):
        for variant in MISORDERED:
            with self.subTest(variant=variant):
                code, figures, said = run_sim("seq_bench", patch=variant)
                self.assertEqual(code, 0, said)
                self.assertGreater(figures["failures"], 0)

    def test_a_bench_without_its_figure_fails(self):
        code, figures, said = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_silent.sv")
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)
        self.assertIn("no `failures = N` line", said)

    def test_a_garbled_figure_fails(self):
        code, figures, said = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_garbled.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("garbled", said)

    def test_a_figure_printed_twice_fails(self):
        code, figures, said = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_twice.sv")
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_a_bench_that_does_not_compile_fails(self):
        code, figures, said = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_broken.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("iverilog exited", said)

    def test_a_missing_source_fails(self):
        code, figures, said = run_sim("seq_bench", "--rtl", "tests/cases/nokit_sequencer.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("missing source", said)


if __name__ == "__main__":
    unittest.main()
