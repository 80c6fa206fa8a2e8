# ==================================================================================================
# test_margins.py: known answers, orders and bad inputs of the cell's margins
# ==================================================================================================
# Covers tools/sramlib/margins.py and the margins entry of tools/post.py.
import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

from sramlib import margins  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402
import post  # noqa: E402

VDD   = 1.2
CASES = HERE / "cases"
RUN   = CASES / "margins_run"


# --------------------------------------------------------------------------------------------------
# Synthetic transfer curves
# --------------------------------------------------------------------------------------------------
def inverter(gain, middle, points=241):
    """(inputs, outputs) of a clipped straight inverter through (middle, VDD / 2)."""
    inputs = [VDD * k / (points - 1) for k in range(points)]
    outputs = [min(VDD, max(0.0, VDD / 2 - gain * (x - middle))) for x in inputs]
    return inputs, outputs


def butterfly(gain, middle_q, middle_qb):
    """The two sweeps as the bench writes them: (Q, QB) with Q forced, then with QB forced."""
    q, qb = inverter(gain, middle_q)
    qb_forced, q_read = inverter(gain, middle_qb)
    return (q, qb), (q_read, qb_forced)


def steps(threshold_q, threshold_qb):
    """Ideal inverters as corner points: each lobe is a rectangle, whose smaller side is its square."""
    q_forced = ([0.0, threshold_q, threshold_q, VDD], [VDD, VDD, 0.0, 0.0])
    qb_forced = ([VDD, VDD, 0.0, 0.0], [0.0, threshold_qb, threshold_qb, VDD])
    return q_forced, qb_forced


# --------------------------------------------------------------------------------------------------
# Read static noise margin
# --------------------------------------------------------------------------------------------------
class Butterfly(unittest.TestCase):
    def test_symmetric_known_answer(self):
        # Straight inverters of gain g: each lobe's square is VDD / 2 x (1 - 1 / g)
        for gain in (2.0, 4.0, 10.0):
            with self.subTest(gain=gain):
                high, low = margins.butterfly_lobes(*butterfly(gain, VDD / 2, VDD / 2), VDD)
                expected = VDD / 2 * (1 - 1 / gain)
                self.assertAlmostEqual(high, expected, delta=1e-9)
                self.assertAlmostEqual(low, expected, delta=1e-9)

    def test_unequal_lobes_both_orders(self):
        # QB's inverter switching 0.1 V early shrinks the Q-high lobe to 0.37 V and widens the Q-low
        # lobe to 0.47 V (gain 4); switching 0.1 V late does the opposite
        high, low = margins.butterfly_lobes(*butterfly(4.0, 0.6, 0.5), VDD)
        self.assertAlmostEqual(high, 0.37, delta=1e-9)
        self.assertAlmostEqual(low, 0.47, delta=1e-9)
        high, low = margins.butterfly_lobes(*butterfly(4.0, 0.6, 0.7), VDD)
        self.assertAlmostEqual(high, 0.47, delta=1e-9)
        self.assertAlmostEqual(low, 0.37, delta=1e-9)

    def test_rectangular_lobes(self):
        # Q switches at 0.5 V, QB at 0.4 V: Q-high lobe 0.7 x 0.4, Q-low lobe 0.5 x 0.8
        high, low = margins.butterfly_lobes(*steps(0.5, 0.4), VDD)
        self.assertAlmostEqual(high, 0.4, delta=1e-12)
        self.assertAlmostEqual(low, 0.5, delta=1e-12)
        high, low = margins.butterfly_lobes(*steps(0.7, 0.8), VDD)
        self.assertAlmostEqual(high, 0.5, delta=1e-12)
        self.assertAlmostEqual(low, 0.4, delta=1e-12)

    def test_closed_lobe_is_negative(self):
        # QB's inverter switching at 0.02 V leaves only the Q-low state
        high, low = margins.butterfly_lobes(*butterfly(4.0, 0.6, 0.02), VDD)
        self.assertLess(high, 0.0)
        self.assertGreater(low, 0.3)

    def test_sweep_order_does_not_matter(self):
        q_forced, qb_forced = butterfly(4.0, 0.6, 0.5)
        reverse = tuple(list(reversed(values)) for values in q_forced)
        self.assertEqual(margins.butterfly_lobes(reverse, qb_forced, VDD),
                         margins.butterfly_lobes(q_forced, qb_forced, VDD))

    def test_unanswered_node_fails(self):
        # A forced node that is not the cell's (an unlabelled net) leaves the read node where it lies
        q_forced, qb_forced = butterfly(4.0, 0.6, 0.6)
        dead = (q_forced[0], [0.0] * len(q_forced[0]))
        with self.assertRaises(MeasureError):
            margins.butterfly_lobes(dead, qb_forced, VDD)

    def test_short_sweep_fails(self):
        q_forced, qb_forced = butterfly(4.0, 0.6, 0.6)
        half = tuple(values[:120] for values in q_forced)
        with self.assertRaises(MeasureError):
            margins.butterfly_lobes(half, qb_forced, VDD)

    def test_rising_curve_fails(self):
        q_forced, qb_forced = butterfly(4.0, 0.6, 0.6)
        rising = (q_forced[0], [VDD] * 100 + [VDD - 0.2] + [VDD] * 20 + [0.0] * 120)
        with self.assertRaises(MeasureError):
            margins.butterfly_lobes(rising, qb_forced, VDD)


# --------------------------------------------------------------------------------------------------
# Write margin
# --------------------------------------------------------------------------------------------------
def write_sweep(flip_at, points=121):
    """(driven, near, far): the driven line falls from VDD to 0; the cell flips at flip_at and below."""
    driven = [VDD * (points - 1 - k) / (points - 1) for k in range(points)]
    near = [VDD if level > flip_at + 1e-12 else 0.0 for level in driven]
    far = [0.1 if level > flip_at + 1e-12 else VDD for level in driven]
    return driven, near, far


class Write(unittest.TestCase):
    def test_known_flip_level(self):
        for flip_at in (0.25, 0.42):
            with self.subTest(flip_at=flip_at):
                self.assertAlmostEqual(margins.write_level(*write_sweep(flip_at), VDD), flip_at, delta=1e-12)

    def test_never_flips_fails(self):
        driven, near, far = write_sweep(-1.0)
        with self.assertRaisesRegex(MeasureError, "never flipped"):
            margins.write_level(driven, near, far, VDD)

    def test_wrong_start_fails(self):
        driven, near, far = write_sweep(0.3)
        with self.assertRaisesRegex(MeasureError, "does not start"):
            margins.write_level(driven, far, near, VDD)

    def test_flip_back_fails(self):
        driven, near, far = write_sweep(0.3)
        near[-1], far[-1] = VDD, 0.1
        with self.assertRaisesRegex(MeasureError, "flipped back"):
            margins.write_level(driven, near, far, VDD)

    def test_rising_sweep_fails(self):
        driven, near, far = write_sweep(0.3)
        with self.assertRaises(MeasureError):
            margins.write_level(driven[::-1], near[::-1], far[::-1], VDD)


# --------------------------------------------------------------------------------------------------
# Sweep files and the bench's figures
# --------------------------------------------------------------------------------------------------
class Files(unittest.TestCase):
    def test_known_run(self):
        # tests/cases/margins_run: the unequal butterfly above as corner points; BL flips at 0.30 V,
        # BLB at 0.27 V
        found = margins.figures(RUN, VDD)
        expected = {"snm_q_high_mv": 370, "snm_q_low_mv": 470, "snm_min_mv": 370, "write_bl_mv": 300,
                    "write_blb_mv": 270, "write_bl_frac": 0.25, "write_blb_frac": 0.225}
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=1e-9, msg=name)

    def test_post_entry(self):
        os.environ["SIGNOFF_VDD"] = str(VDD)
        self.addCleanup(os.environ.pop, "SIGNOFF_VDD")
        self.assertAlmostEqual(post.figures("margins", str(RUN))["write_blb_mv"], 270, delta=1e-9)

    def test_reads_named_columns(self):
        sweep = margins.read_sweep(RUN / "write_bl.txt")
        self.assertEqual(sorted(sweep), ["bl", "sweep", "xcell.q", "xcell.qb"])
        self.assertEqual(sweep["xcell.qb"][3], 1.2)

    def damaged(self, target, case=None):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for path in RUN.iterdir():
            shutil.copy(path, folder / path.name)
        (folder / target).unlink()
        if case is not None:
            shutil.copy(CASES / case, folder / target)
        return folder

    def test_missing_files_fail(self):
        for target in ("snm_q_forced.txt", "snm_qb_forced.txt", "write_bl.txt", "write_blb.txt"):
            with self.subTest(target=target), self.assertRaises(MeasureError):
                margins.figures(self.damaged(target), VDD)

    def test_bad_files_fail(self):
        for case in ("margins_garbled.txt", "margins_truncated.txt", "margins_unnamed.txt", "margins_half.txt"):
            for target in ("snm_q_forced.txt", "write_bl.txt"):
                with self.subTest(case=case, target=target), self.assertRaises(MeasureError):
                    margins.figures(self.damaged(target, case), VDD)

    def test_not_finite_fails(self):
        folder = self.damaged("snm_qb_forced.txt")
        text = (RUN / "snm_qb_forced.txt").read_text().replace("1.2000000000e+00  3.5000000000e-01", "nan  3.5000000000e-01", 1)
        (folder / "snm_qb_forced.txt").write_text(text)
        with self.assertRaises(MeasureError):
            margins.figures(folder, VDD)


if __name__ == "__main__":
    unittest.main()
