# =====================================================================================================
# test_datasheet.py: the datasheet's fields read the runs' figures
# =====================================================================================================
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

VALUES = ("row,where,value,unit,netlist\n"
          "access,tt,1.87642,ns,schematic\n"
          "access,ss_hot,3.11004,ns,schematic\n"
          'sa_offset,"tt, sigma of 40 samples",6.0812,mV,schematic\n'
          "checkerboard_mismatch,tt sample 1,0.0,bits,schematic\n"
          "checkerboard_mismatch,tt sample 2,3.0,bits,schematic\n"
          "checkerboard_mismatch,tt sample 3,1.0,bits,schematic\n")


def run_folder(root, values=VALUES, log=None):
    spec = Path(root) / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    if log is not None:
        (spec / "model_check" / "tt").mkdir(parents=True)
        (spec / "model_check" / "tt" / "run.log").write_text(log)
    return Path(root)


class Fields(unittest.TestCase):

    def test_rows_at_their_corners(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            values = datasheet.read_values([folder])
            text = datasheet.fill("{{row access tt .3f}} {{row access ss_hot .2f}} {{row sa_offset tt .2f}}",
                                  values, [folder], "run X")
        self.assertEqual(text, "1.876 3.11 6.08")

    def test_corners_are_not_swapped(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            text = datasheet.fill("{{row access ss_hot .3f}}/{{row access tt .3f}}",
                                  datasheet.read_values([folder]), [folder], "run X")
        self.assertEqual(text, "3.110/1.876")

    def test_printed_figure_and_run(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, log="t_setup_ps = 148.2\nt_hold_ps = -91.0\n")
            text = datasheet.fill("{{fig model_check.t_hold_ps tt .0f}} in {{run}}", {}, [folder], "run X")
        self.assertEqual(text, "-91 in run X")

    def test_worst_value_in_both_orders(self):
        for lines in ("access,tt,1.87642,ns,schematic\naccess,ss_hot,3.11004,ns,schematic\n",
                      "access,ss_hot,3.11004,ns,schematic\naccess,tt,1.87642,ns,schematic\n"):
            with tempfile.TemporaryDirectory() as root:
                folder = run_folder(root, "row,where,value,unit,netlist\n" + lines)
                text = datasheet.fill("{{extreme access max .3f}} at {{worst access max}}, "
                                      "best {{extreme access min .3f}}", datasheet.read_values([folder]), [folder], "X")
            self.assertEqual(text, "3.110 at ss_hot, best 1.876")

    def test_inverse_of_a_row(self):
        lines = "row,where,value,unit,netlist\nspread,sf_cold,0.125,,schematic\nflat,tt,0.0,,schematic\n"
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, lines)
            values = datasheet.read_values([folder])
            self.assertEqual(datasheet.fill("{{inverse spread sf_cold .2f}}", values, [folder], "X"), "8.00")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill("{{inverse flat tt .2f}}", values, [folder], "X")

    def test_extreme_needs_a_format(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill("{{extreme access max}}", datasheet.read_values([folder]), [folder], "X")

    def test_results_replace_the_readme_block(self):
        readme = f"# top\n{datasheet.BEGIN}old table\n{datasheet.END}## next\n"
        self.assertEqual(datasheet.with_results(readme, "| new |\n"),
                         f"# top\n{datasheet.BEGIN}| new |\n{datasheet.END}## next\n")
        for broken in ("# no markers\n", f"{datasheet.END}{datasheet.BEGIN}", f"{datasheet.BEGIN}{datasheet.BEGIN}{datasheet.END}"):
            with self.subTest(broken=broken), self.assertRaises(datasheet.DatasheetError):
                datasheet.with_results(broken, "| new |\n")

    def test_command_bench_log(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            (folder / "spec" / "seq_flow" / "tt").mkdir(parents=True)
            (folder / "spec" / "seq_flow" / "tt" / "command.log").write_text("hold_slack_fast_ns = 0.0778\n")
            text = datasheet.fill("{{fig seq_flow.hold_slack_fast_ns tt .3f}}", {}, [folder], "run X")
        self.assertEqual(text, "0.078")

    def test_margin_and_worst_corner_in_both_orders(self):
        values = {("access", "tt"): 1.9, ("access", "ss_hot"): 3.1, ("access", "ss_cold"): 3.0}
        self.assertEqual(datasheet.fill("{{margin access max 4.0 .2f}} {{worst access max}}", values, [], "r"),
                         "0.90 ss_hot")
        values = {("access", "tt"): 1.9, ("access", "ss_hot"): 3.0, ("access", "ss_cold"): 3.1}
        self.assertEqual(datasheet.fill("{{margin access max 4.0 .2f}} {{worst access max}}", values, [], "r"),
                         "0.90 ss_cold")
        splits = {("bl_split", "tt"): 600.0, ("bl_split", "sf_cold"): 470.0}
        self.assertEqual(datasheet.fill("{{margin bl_split min 72 .0f}} {{worst bl_split min}}", splits, [], "r"),
                         "398 sf_cold")

    def test_largest_sample(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            text = datasheet.fill("{{largest checkerboard_mismatch tt .0f}}", datasheet.read_values([folder]),
                                  [folder], "run X")
        self.assertEqual(text, "3")

    def test_post_script_log(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, log="no figure here\n")
            (folder / "spec" / "model_check" / "tt" / "post.log").write_text("vddp_95_ns = 1.207\n")
            text = datasheet.fill("{{fig model_check.vddp_95_ns tt .2f}}", {}, [folder], "run X")
        self.assertEqual(text, "1.21")

    def test_goal_from_the_report(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            (folder / "report.json").write_text('{"figures": {"split_over_sigma": 78.385, "spec.access": 3.1}}')
            self.assertEqual(datasheet.fill("{{goal split_over_sigma .1f}}", {}, [folder], "r"), "78.4")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill("{{goal sa_offset_kat_span .1f}}", {}, [folder], "r")
            (folder / "report.json").write_text("not json")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill("{{goal split_over_sigma .1f}}", {}, [folder], "r")

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill("{{row wake tt .2f}}", datasheet.read_values([folder]), [folder], "run X")

    def test_figure_printed_twice_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, log="t_hold_ps = 1\nt_hold_ps = 2\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.fill("{{fig model_check.t_hold_ps tt .0f}}", {}, [folder], "run X")

    def test_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run_folder(root, values="row,where,value,unit,netlist\naccess,tt,fast,ns,schematic\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values([folder])

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values([Path(root) / "nothing"])


if __name__ == "__main__":
    unittest.main()
