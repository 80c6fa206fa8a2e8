# ================================================================================================
# test_seq_post.py: the routed sequencer's sleep figures, on known waveforms
# ================================================================================================
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))
import seq_post  # noqa: E402
from waveforms import waves_from, write_wrdata  # noqa: E402

VDD  = 1.32
STOP = 340e-9


def signals(ready_stuck=False, clock_dip=False, meter_reversed=False):
    """Outputs at their expected levels; 0.25 uA in the meter; CLK pushes 3 fC at each rise and takes
    back 1.5 fC at each fall, so a swapped sign reads half."""
    waves = {name: [] for name in seq_post.OUTPUTS}
    for when, *levels in seq_post.EXPECTED:
        for name, level in zip(seq_post.OUTPUTS, levels):
            if name == "ready" and ready_stuck and when == 324.0:
                level = 0
            waves[name] += [((when - 0.5) * 1e-9, VDD * level), ((when + 0.5) * 1e-9, VDD * level)]
    waves["xdut.gated_clock"] = [(0.0, VDD), (200e-9, VDD), (200.05e-9, VDD * (0.3 if clock_dip else 1)),
                                 (200.1e-9, VDD)]
    waves["i(vmeas)"] = [(0.0, (-1 if meter_reversed else 1) * 0.25e-6)]
    clock = [(0.0, 0.0)]
    for cycle in range(20):
        rise, fall = (110.0 + 10 * cycle) * 1e-9, (115.0 + 10 * cycle) * 1e-9
        clock += [(rise, 0.0), (rise + 0.05e-9, -60e-6), (rise + 0.1e-9, 0.0)]
        clock += [(fall, 0.0), (fall + 0.05e-9, 30e-6), (fall + 0.1e-9, 0.0)]
    waves["i(vclk)"] = clock
    return waves_from(waves, STOP)


def run_post(waves=None, text=None):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            (Path(folder) / "waves.txt").write_text(text)
        elif waves is not None:
            write_wrdata(Path(folder) / "waves.txt", waves)
        done = subprocess.run([sys.executable, "tools/seq_post.py", folder], cwd=ROOT, capture_output=True,
                              text=True, timeout=60, env=dict(os.environ, SIGNOFF_VDD=str(VDD)))
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures, done.stderr


class SeqPost(unittest.TestCase):

    def test_known_answers(self):
        code, figures, said = run_post(signals())
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["seq_errors"], "0")
        self.assertAlmostEqual(float(figures["i_sleep_ua"]), 0.25, places=4)
        self.assertAlmostEqual(float(figures["e_clk_fj"]), 3.0 * VDD, places=3)
        self.assertAlmostEqual(float(figures["gated_clock_min_pct"]), 100.0, places=2)

    def test_an_output_off_its_level_counts(self):
        code, figures, said = run_post(signals(ready_stuck=True))
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["seq_errors"], "1")

    def test_a_gated_clock_dip_counts(self):
        code, figures, said = run_post(signals(clock_dip=True))
        self.assertEqual(code, 0, said)
        self.assertEqual(figures["seq_errors"], "1")
        self.assertAlmostEqual(float(figures["gated_clock_min_pct"]), 30.0, places=1)

    def test_a_reversed_meter_fails(self):
        code, figures, _ = run_post(signals(meter_reversed=True))
        self.assertNotEqual(code, 0)
        self.assertNotIn("i_sleep_ua", figures)

    def test_a_missing_vector_fails(self):
        waves = signals()
        del waves["i(vclk)"]
        code, figures, said = run_post(waves)
        self.assertNotEqual(code, 0)
        self.assertIn("i(vclk)", said)

    def test_missing_or_garbled_waveforms_fail(self):
        self.assertNotEqual(run_post()[0], 0)
        self.assertNotEqual(run_post(text="time v(pd)\n0 0\n1e-9 banana\n")[0], 0)


if __name__ == "__main__":
    unittest.main()
