# ==================================================================================================
# test_well_spacing.py: n-well spacing between different nets
# ==================================================================================================
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import well_spacing  # noqa: E402
from well_spacing import WellError  # noqa: E402

SIDE = 2.0     # each test well is a square of this side, in um


# --------------------------------------------------------------------------------------------------
# Test layouts
# --------------------------------------------------------------------------------------------------
def well(x, y, net, tap="n", up=False, label_in=None):
    """A well of SIDE at (x, y) with a tap in its centre; tap "n", "p" (under pSD) or None; up carries
    the tap through Via1 to a Metal2 label; label_in="sub" puts the label in a subcell."""
    return {"x": x, "y": y, "net": net, "tap": tap, "up": up, "label_in": label_in}


def draw(path, wells, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    sub = layout.create_cell("sub")
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans()))
    layer = {key: layout.layer(*numbers) for key, numbers in well_spacing.LAYERS.items()}
    pin = {key: layout.layer(*numbers) for key, (numbers, _) in well_spacing.PINS.items()}

    def square(cell, key, cx, cy, half):
        cell.shapes(layer[key]).insert(db.DBox(cx - half, cy - half, cx + half, cy + half))

    for spec in wells:
        x, y = spec["x"], spec["y"]
        cx, cy = x + SIDE / 2, y + SIDE / 2
        top.shapes(layer["NWell"]).insert(db.DBox(x, y, x + SIDE, y + SIDE))
        if spec["tap"]:
            square(top, "Activ", cx, cy, 0.20)
            square(top, "Cont", cx, cy, 0.08)
            square(top, "Metal1", cx, cy, 0.25)
            if spec["tap"] == "p":
                square(top, "pSD", cx, cy, 0.35)
        if spec["up"]:
            square(top, "Via1", cx, cy, 0.095)
            square(top, "Metal2", cx, cy, 0.25)
        if spec["net"] is not None:
            cell = sub if spec["label_in"] == "sub" else top
            layer_pin = pin["M2pin"] if spec["up"] else pin["M1pin"]
            cell.shapes(layer_pin).insert(db.DText(spec["net"], db.DTrans(db.DVector(cx, cy))))
    layout.write(path)
    return path


class Drawn(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, wells, name="top"):
        """{figure: value} and the pair lines of the report."""
        path = draw(os.path.join(self.folder.name, "wells.gds"), wells)
        lines = well_spacing.measure(path, name)
        figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
        return figures, [line for line in lines if line.startswith("NW.b1 pair")]


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------
class Spacing(Drawn):

    def test_different_nets_at_1_5_um_are_one_pair(self):
        figures, pairs = self.measure([well(0, 0, "VDD"), well(SIDE + 1.5, 0, "VDDP")])
        self.assertEqual(figures, {"nw_apart_um": 1.5, "nw_b1_pairs": 1})
        self.assertEqual(len(pairs), 1)

    def test_different_nets_at_the_rule_are_no_pair(self):
        figures, pairs = self.measure([well(0, 0, "VDD"), well(0, SIDE + 1.8, "VDDP")])
        self.assertEqual(figures, {"nw_apart_um": 1.8, "nw_b1_pairs": 0})
        self.assertEqual(pairs, [])

    def test_same_net_is_no_pair_nor_the_least(self):
        figures, _ = self.measure([well(0, 0, "VDD"), well(SIDE + 1.0, 0, "VDD"), well(0, SIDE + 3.0, "VDDP")])
        self.assertEqual(figures, {"nw_apart_um": 3.0, "nw_b1_pairs": 0})

    def test_corners_are_measured_straight(self):
        figures, _ = self.measure([well(0, 0, "VDD"), well(SIDE + 1.2, SIDE + 1.2, "VDDP")])
        self.assertEqual(figures, {"nw_apart_um": 1.697, "nw_b1_pairs": 1})

    def test_just_under_the_rule_is_not_rounded_up(self):
        # 1.273 and 1.272 um apart on the two axes: 1.7995 um, under 1.80
        figures, _ = self.measure([well(0, 0, "VDD"), well(SIDE + 1.273, SIDE + 1.272, "VDDP")])
        self.assertEqual(figures, {"nw_apart_um": 1.799, "nw_b1_pairs": 1})

    def test_least_and_pairs_in_either_order(self):
        for near, far in (("VDDP", "VBIAS"), ("VBIAS", "VDDP")):
            with self.subTest(near=near):
                figures, pairs = self.measure([well(0, 0, "VDD"), well(SIDE + 1.5, 0, far), well(0, SIDE + 1.2, near)])
                self.assertEqual(figures, {"nw_apart_um": 1.2, "nw_b1_pairs": 2})
                self.assertIn(near, pairs[0])
                self.assertTrue(pairs[0].endswith("1.200 um") and pairs[1].endswith("1.500 um"))

    def test_tap_through_via1_to_a_metal2_label(self):
        figures, _ = self.measure([well(0, 0, "VDD", up=True), well(SIDE + 1.5, 0, "VDDP")])
        self.assertEqual(figures, {"nw_apart_um": 1.5, "nw_b1_pairs": 1})


# --------------------------------------------------------------------------------------------------
# Faults of the input
# --------------------------------------------------------------------------------------------------
class Refused(Drawn):

    def assertRefused(self, wells, words, name="top"):
        with self.assertRaises(WellError) as caught:
            self.measure(wells, name)
        self.assertIn(words, str(caught.exception))

    def test_well_without_tap(self):
        self.assertRefused([well(0, 0, "VDD"), well(SIDE + 3.0, 0, None, tap=None)], "has no n-tap")

    def test_p_plus_active_is_no_n_tap(self):
        self.assertRefused([well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP", tap="p")], "has no n-tap")

    def test_tap_net_without_label(self):
        self.assertRefused([well(0, 0, "VDD"), well(SIDE + 3.0, 0, None)], "no port label")

    def test_label_of_a_subcell_is_no_port(self):
        self.assertRefused([well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP", label_in="sub")], "no port label")

    def test_metal2_label_without_via(self):
        wells = [well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP", up=True)]
        path = draw(os.path.join(self.folder.name, "wells.gds"), wells)
        layout = db.Layout()
        layout.read(path)
        layout.clear_layer(layout.layer(*well_spacing.LAYERS["Via1"]))
        layout.write(path)
        with self.assertRaises(WellError) as caught:
            well_spacing.measure(path, "top")
        self.assertIn("no port label", str(caught.exception))

    def test_one_well_joined_to_two_ports(self):
        wells = [well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP"), well(SIDE + 3.0, 0, "VBIAS", up=True)]
        self.assertRefused(wells, "joins the ports")

    def test_one_net_only(self):
        self.assertRefused([well(0, 0, "VDD"), well(SIDE + 1.0, 0, "VDD")], "no two nets")

    def test_missing_cell(self):
        self.assertRefused([well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP")], "holds no cell core", name="core")

    def test_missing_rule_values(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.folder.name}):
            self.assertRefused([well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP")], "no NW_b1")


# --------------------------------------------------------------------------------------------------
# Extracted netlist
# --------------------------------------------------------------------------------------------------
NETLIST = """* top, extracted by Magic
.subckt top A VDD VDDP VSS
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 Z Y VDDP
+ VDDP sg13_lv_pmos w=1u l=0.13u
.ends top
"""


class Netlist(Drawn):

    def compare(self, text, wells=None, name="top"):
        path = os.path.join(self.folder.name, "top.spice")
        Path(path).write_text(text)
        gds = draw(os.path.join(self.folder.name, "wells.gds"), wells or [well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP")])
        return well_spacing.measure(gds, name, path)

    def assertRefused(self, text, words, wells=None):
        with self.assertRaises(WellError) as caught:
            self.compare(text, wells)
        self.assertIn(words, str(caught.exception))

    def test_bodies_on_the_wells_nets(self):
        lines = self.compare(NETLIST)
        self.assertIn("nw_apart_um = 3.000", lines)
        self.assertTrue(any(line.endswith("wells' nets, VDD, VDDP") for line in lines))

    def test_body_on_a_net_with_no_well(self):
        self.assertRefused(NETLIST.replace("VDD VDD sg13_lv_pmos", "VDD VBIAS sg13_lv_pmos"), "PMOS bodies")

    def test_well_net_with_no_body(self):
        wells = [well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP"), well(0, SIDE + 3.0, "A")]
        self.assertRefused(NETLIST, "PMOS bodies", wells)

    def test_well_net_that_is_no_port(self):
        self.assertRefused(NETLIST.replace(".subckt top A VDD VDDP", ".subckt top A VDD"), "no ports of top")

    def test_no_such_subcircuit(self):
        self.assertRefused(NETLIST.replace("top", "other"), "holds no subcircuit top")

    def test_no_pmos(self):
        self.assertRefused(NETLIST.replace("pmos", "nmos"), "holds no PMOS")

    def test_missing_netlist(self):
        gds = draw(os.path.join(self.folder.name, "wells.gds"), [well(0, 0, "VDD"), well(SIDE + 3.0, 0, "VDDP")])
        for path in (os.path.join(self.folder.name, "none.spice"), ""):
            with self.subTest(path=path), self.assertRaises(WellError):
                well_spacing.measure(gds, "top", path)


class CommandLine(unittest.TestCase):

    def run_tool(self, *args):
        return subprocess.run([sys.executable, str(ROOT / "tools" / "well_spacing.py"), *args],
                              capture_output=True, text=True, cwd=ROOT)

    def test_missing_file_exits_non_zero(self):
        result = self.run_tool("build/no_such.gds", "core")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no file", result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_garbled_file_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
            result = self.run_tool(str(path), "core")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_well_without_tap_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            path = draw(os.path.join(folder, "wells.gds"), [well(0, 0, "VDD"), well(SIDE + 3.0, 0, None, tap=None)])
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(well_spacing.main([path, "top"]), 1)

    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            path = draw(os.path.join(folder, "wells.gds"), [well(0, 0, "VDD"), well(SIDE + 1.5, 0, "VDDP")])
            result = self.run_tool(path, "top")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("nw_apart_um = 1.500\n", result.stdout)
        self.assertIn("nw_b1_pairs = 1\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
