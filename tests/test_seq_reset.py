# ================================================================================================
# test_seq_reset.py: the reset test fails on an unknown output
# ================================================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_seq_bench import run_sim  # noqa: E402


class SeqReset(unittest.TestCase):

    def test_the_sequencer_resets_clean(self):
        code, figures, said, messages = run_sim("seq_reset")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["unknown_outputs"], 0)
        self.assertEqual(figures["reset_state_errors"], 0)
        self.assertGreaterEqual(figures["resets"], 40)
        self.assertEqual(figures["early_wloff"], 0)
        self.assertGreaterEqual(figures["wloff_falls"], 40)
        # wakes: SLEEP falls 0.15 ns after a rise and WLOFF at the fall, 4.85 ns later
        self.assertEqual(figures["pd_to_wloff_ps"], 4850)
        self.assertEqual(messages, set())

    def test_wloff_falling_with_pd_at_a_release_counts(self):
        code, figures, said, messages = run_sim("seq_reset", patch="seq_release_wloff_early")
        self.assertEqual(code, 0, said)
        self.assertGreater(figures["early_wloff"], 0)
        self.assertEqual(figures["pd_to_wloff_ps"], 0)
        self.assertIn("seq_reset: WLOFF fell 0.000 ns after PD, before the rail recovers", messages)

    def test_an_unreset_flop_leaves_an_unknown_output(self):
        code, figures, said, messages = run_sim("seq_reset", patch="seq_reset_pd_unknown")
        self.assertEqual(code, 0, said)
        self.assertGreater(figures["unknown_outputs"], 0)
        self.assertIn("seq_reset: output 0 is x", messages)

    def test_an_undriven_output_counts(self):
        code, figures, said, messages = run_sim("seq_reset", patch="seq_ready_undriven")
        self.assertEqual(code, 0, said)
        self.assertGreater(figures["unknown_outputs"], 0)
        self.assertIn("seq_reset: output 2 is x", messages)
        self.assertNotIn("seq_reset: output 0 is x", messages)

    def test_a_wrong_reset_state_counts(self):
        code, figures, said, messages = run_sim("seq_reset", patch="seq_reset_awake")
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["unknown_outputs"], 0)
        self.assertGreater(figures["reset_state_errors"], 0)
        self.assertIn("seq_reset: PD=0 WLOFF=0 READY=1 in reset", messages)

    def test_a_reset_bench_without_its_figure_fails(self):
        code, figures, said, messages = run_sim("seq_reset", "--bench", "tests/cases/seq_reset_silent.sv")
        self.assertNotEqual(code, 0)
        self.assertIn("no `unknown_outputs = N` line", said)


if __name__ == "__main__":
    unittest.main()
