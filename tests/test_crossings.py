# ==================================================================================================
# test_crossings.py: checks and readers of the crossings runner
# ==================================================================================================
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
from crossings import Check  # noqa: E402

VDD = 1.2


class Limits(unittest.TestCase):

    def test_max_known_answer(self):
        check = Check("t_clamp_ns", "max", 1.0)
        self.assertTrue(check.judge({"t_clamp_ns": 0.6}, VDD)[0])
        self.assertFalse(check.judge({"t_clamp_ns": 1.2}, VDD)[0])

    def test_min_catches_a_swapped_sign(self):
        check = Check("bl_split_mv", "min", 72)
        self.assertTrue(check.judge({"bl_split_mv": 80.0}, VDD)[0])
        self.assertFalse(check.judge({"bl_split_mv": -80.0}, VDD)[0])

    def test_min_catches_a_factor_of_two(self):
        check = Check("t1_over_tcq", "min", 1.5)
        self.assertTrue(check.judge({"t1_over_tcq": 1.6}, VDD)[0])
        self.assertFalse(check.judge({"t1_over_tcq": 0.8}, VDD)[0])

    def test_equal(self):
        check = Check("read_errors", "equal", 0)
        self.assertTrue(check.judge({"read_errors": 0.0}, VDD)[0])
        self.assertFalse(check.judge({"read_errors": 1.0}, VDD)[0])


class Levels(unittest.TestCase):

    def test_low_and_high_against_the_corner_supply(self):
        low, high = Check("q_mv", "low", scale=1e-3), Check("q_mv", "high", scale=1e-3)
        self.assertTrue(low.judge({"q_mv": 100.0}, VDD)[0])
        self.assertFalse(low.judge({"q_mv": 600.0}, VDD)[0])     # mid-rail is no logic 0
        self.assertFalse(low.judge({"q_mv": 1100.0}, VDD)[0])
        self.assertTrue(high.judge({"q_mv": 1100.0}, VDD)[0])
        self.assertFalse(high.judge({"q_mv": 550.0}, VDD)[0])

    def test_low_follows_the_supply(self):
        check = Check("q_mv", "low", scale=1e-3)
        self.assertTrue(check.judge({"q_mv": 500.0}, 1.32)[0])
        self.assertFalse(check.judge({"q_mv": 500.0}, 1.08)[0])


class Worst(unittest.TestCase):

    def test_worst_of_a_pattern_in_both_orders(self):
        check = Check("*_peak_mv", "low", scale=1e-3)
        for figures in ({"a_peak_mv": 20.0, "b_peak_mv": 700.0}, {"a_peak_mv": 700.0, "b_peak_mv": 20.0}):
            met, name, value = check.judge(figures, VDD)
            self.assertFalse(met)
            self.assertEqual(value, 700.0)

    def test_worst_of_a_max_in_both_orders(self):
        check = Check("t_*_ns", "max", 1.0)
        for figures in ({"t_a_ns": 0.5, "t_b_ns": 1.4}, {"t_a_ns": 1.4, "t_b_ns": 0.5}):
            met, name, value = check.judge(figures, VDD)
            self.assertFalse(met)
            self.assertEqual((figures[name], value), (1.4, 1.4))


class BadInput(unittest.TestCase):

    def test_missing_figure_is_a_miss(self):
        self.assertEqual(Check("t_clamp_ns", "max", 1.0).judge({}, VDD), (False, "t_clamp_ns", None))

    def test_nan_is_a_miss(self):
        self.assertFalse(Check("t_clamp_ns", "max", 1.0).judge({"t_clamp_ns": float("nan")}, VDD)[0])

    def test_unknown_kind_fails(self):
        with self.assertRaises(crossings.CrossingError):
            Check("x", "between").judge({"x": 1.0}, VDD)

    def test_garbled_figure_is_not_read(self):
        found = crossings.figures_of("t_clamp_ns = abc\nhold_min_v = 1.07\n")
        self.assertNotIn("t_clamp_ns", found)
        self.assertEqual(found["hold_min_v"], 1.07)


class WriteMargin(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(crossings.write_margin(0.9, 0.3), 3.0)
        self.assertAlmostEqual(crossings.write_margin(0.3, 0.9), 1 / 3)

    def test_least_in_both_orders(self):
        self.assertEqual(crossings.least({"fs_low_hot": 2.5, "tt_wcs": 7.0}), ("fs_low_hot", 2.5))
        self.assertEqual(crossings.least({"tt_wcs": 7.0, "fs_low_hot": 2.5}), ("fs_low_hot", 2.5))

    def test_missing_or_bad_widths_fail(self):
        for pulse, shortest in ((None, 0.3), (0.9, None), (0.9, 0.0), (-0.9, 0.3), (float("nan"), 0.3)):
            with self.assertRaises(crossings.CrossingError):
                crossings.write_margin(pulse, shortest)
        with self.assertRaises(crossings.CrossingError):
            crossings.least({})


class Readers(unittest.TestCase):

    def test_figures_last_value_wins_and_labelled_lines_are_skipped(self):
        text = ("read1_c0_d0: bl_split_mv = 10  so_split_mv = 5\n"
                "bl_split_mv = 456.5\n"
                "tw                  =  3.487e-11 targ=  1.8e-09 trig=  1.7e-09\n"
                "bl_split_mv = 789\n")
        found = crossings.figures_of(text)
        self.assertEqual(found["bl_split_mv"], 789.0)
        self.assertEqual(found["tw"], 3.487e-11)
        self.assertNotIn("read1_c0_d0", found)

    def test_row_verdicts(self):
        output = ("access tt_bcs: t_access_ns=1.85, bl_split_mv=780.67\n"
                  "row access, met on the schematic: 1.85319 ns (at most 4) at tt_bcs\n"
                  "row bl_split, missed on the schematic: 60 mV (at least 72) at tt_bcs\n")
        rows = crossings.verdicts_of(output)
        self.assertTrue(rows["access"][0])
        self.assertFalse(rows["bl_split"][0])

    def test_fault_line(self):
        good = "crit_path tt_wcs: bit_errors=0, bits_read=62\n"
        bad = "crit_path tt_wcs: ngspice: Timestep too small; see build/x/run.log\n"
        self.assertEqual(crossings.fault_of(good, "crit_path", "tt_wcs"), "")
        self.assertTrue(crossings.fault_of(bad, "crit_path", "tt_wcs").startswith("ngspice: Timestep too small"))
        self.assertIn("no line", crossings.fault_of("", "crit_path", "tt_wcs"))

    def test_a_failed_run_judges_no_figure(self):
        bench = crossings.bench_named("decoder_clamp")
        record = {"output": "decoder_clamp tt_wcs: ngspice: Timestep too small\n", "code": 1}
        with tempfile.TemporaryDirectory() as folder:
            outcome = crossings.judge(bench, "tt_wcs", VDD, record, Path(folder))
        self.assertTrue(outcome["fault"])
        self.assertEqual(outcome["met"], [])

    def test_missing_log_is_a_miss(self):
        bench = crossings.bench_named("decoder_clamp")
        record = {"output": "decoder_clamp tt_wcs: t_clamp_ns=0.23\n", "code": 0}
        with tempfile.TemporaryDirectory() as folder:
            outcome = crossings.judge(bench, "tt_wcs", VDD, record, Path(folder))
        self.assertEqual(len(outcome["missed"]), len(bench.checks))

    def test_the_crossings_are_not_the_locked_corners(self):
        names = crossings.crossings()
        self.assertEqual(len(names), 8)
        self.assertNotIn("tt", names)


if __name__ == "__main__":
    unittest.main()
