# ================================================================================================
# test_seq_bench.py: the sequencer's logic bench catches misordered sequences
# ================================================================================================
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Patches of rtl/pwr_seq.sv with a deliberate ordering or gating bug (tests/cases/NAME.patch), each with
# the bench's message that names its slip
MISORDERED = {
    "seq_pd_with_wloff":       "PD rose at the fall that raised WLOFF",
    "seq_wloff_at_rise":       "WLOFF moved while CLK was high",
    "seq_pd_held_to_fall":     "PD did not fall with SLEEP",
    "seq_entry_ignores_ce":    "entry during an access",
    "seq_clock_not_held":      "gated clock moved while asleep",
    "seq_wake_late":           "no wake at the first fall with SLEEP low",
    "seq_reset_awake":         "reset state is PD=0 WLOFF=0 READY=1, not 1 1 0",
    "seq_release_wloff_early": "no release at the first fall after a reset: PD low, WLOFF high",
}


def run_sim(bench, *options, patch=None):
    """The bench's exit code, figures, error output and messages (its lines without the time); with
    `patch`, on a patched copy of the sequencer."""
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
    messages = {re.sub(r"^(\w+): -?[\d.]+ ns: ", r"\1: ", line) for line in done.stdout.splitlines() if " ns: " in line}
    return done.returncode, {name: int(value) for name, value in figures.items()}, done.stderr, messages


class SeqBench(unittest.TestCase):

    def test_the_sequencer_passes(self):
        code, figures, said, messages = run_sim("seq_bench")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["failures"], 0)
        self.assertEqual(figures["model_violations"], 0)
        self.assertGreaterEqual(figures["reads_checked"], 600)

    def test_a_late_enable_is_flagged_and_refused(self):
        # the bench's one late CE: its rule flags it, the sequencer enters and the model refuses the write
        code, figures, said, messages = run_sim("seq_bench")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["late_ce_flagged"], 1)
        self.assertEqual(figures["late_ce_refused"], 1)
        self.assertEqual(messages, {"sram256: access while the macro is not ready"})

    def test_each_misordered_sequencer_fails_with_its_message(self):
        for variant, message in MISORDERED.items():
            with self.subTest(variant=variant):
                code, figures, said, messages = run_sim("seq_bench", patch=variant)
                self.assertEqual(code, 0, said)
                self.assertGreater(figures["failures"], 0)
                self.assertIn(f"seq_bench: {message}", messages)

    def test_a_bench_without_its_figure_fails(self):
        code, figures, said, messages = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_silent.sv")
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)
        self.assertIn("no `failures = N` line", said)

    def test_a_garbled_figure_fails(self):
        code, figures, said, messages = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_garbled.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("garbled", said)

    def test_a_figure_printed_twice_fails(self):
        code, figures, said, messages = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_twice.sv")
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_a_bench_that_does_not_compile_fails(self):
        code, figures, said, messages = run_sim("seq_bench", "--bench", "tests/cases/seq_bench_broken.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("iverilog exited", said)

    def test_a_missing_source_fails(self):
        code, figures, said, messages = run_sim("seq_bench", "--rtl", "tests/cases/nokit_sequencer.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("missing source", said)


if __name__ == "__main__":
    unittest.main()
