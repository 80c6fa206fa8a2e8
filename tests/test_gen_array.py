# ==================================================================================================
# test_gen_array.py: array_crit's lumps from the cell's devices and the loads table
# ==================================================================================================
import re
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_array  # noqa: E402
from gen_array import CellError  # noqa: E402

LOADS = {"BL": 0.9, "BLB": 0.8, "WL": 1.5}

CELL = """\
.subckt bitcell BL BLB WL VDD VSS
XPD1 Q  QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u  ; pull-down
XPD2 QB Q  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u
XPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.25u
XPG1 BL  WL Q  VSS sg13_lv_nmos w=0.40u l=0.15u  ; access
XPG2 QB WL BLB VSS sg13_lv_nmos w=0.40u l=0.15u
.ends bitcell
"""


# --------------------------------------------------------------------------------------------------
# Access devices
# --------------------------------------------------------------------------------------------------
class AccessDevice(unittest.TestCase):

    def test_committed_cell(self):
        access = gen_array.access_device((ROOT / "cells" / "bitcell.sp").read_text())
        self.assertEqual(access["model"], "sg13_lv_nmos")
        self.assertRegex(access["size"], r"^w=\S+ l=\S+( ng=\d+)?$")

    def test_known_answer_either_orientation(self):
        self.assertEqual(gen_array.access_device(CELL), {"model": "sg13_lv_nmos", "size": "w=0.40u l=0.15u"})

    def test_fingers_are_kept(self):
        cell = CELL.replace("w=0.40u l=0.15u", "w=0.40u l=0.15u ng=2")
        self.assertEqual(gen_array.access_device(cell)["size"], "w=0.40u l=0.15u ng=2")

    def test_bad_cells_fail(self):
        for bad in (CELL.replace("XPG2 QB WL BLB VSS sg13_lv_nmos w=0.40u", "XPG2 QB WL BLB VSS sg13_lv_nmos w=0.30u"),
                    CELL.replace("XPG2 QB WL BLB VSS", "XPG2 QB WL Q VSS"),            # no BLB access
                    CELL.replace("XPG2 QB WL BLB VSS", "XPG2 BL WL QB VSS"),           # two on BL
                    CELL.replace("w=0.40u l=0.15u  ; access", "w=0.40u l=0.15u m=2"),  # sized by m
                    CELL.replace("w=0.40u l=0.15u  ; access", "l=0.15u"),              # no width
                    CELL.replace(".subckt bitcell", ".subckt other"),
                    ""):
            with self.assertRaises(CellError):
                gen_array.access_device(bad)


# --------------------------------------------------------------------------------------------------
# Lumped array
# --------------------------------------------------------------------------------------------------
class ArrayCrit(unittest.TestCase):

    def setUp(self):
        self.text = gen_array.array_crit(LOADS, gen_array.access_device(CELL))
        self.body = [line for line in self.text.splitlines() if line and not line.startswith("*")]

    def test_lumps_are_the_cell_access_devices_as_extracted(self):
        lumps = [line for line in self.body if line.startswith("XL")]
        self.assertEqual(len(lumps), 4 * 15)
        for line in lumps:
            self.assertIn(" sg13_lv_nmos w=0.40u l=0.15u m=", line)
            self.assertIn(" pre_layout=0 ", line)

    def test_word_line_gates(self):
        for row in (0, 14):
            gates = {m[0]: int(m[1]) for m in re.findall(rf"(?m)^XLW([HL]){row} \S+ WL{row} .* m=(\d+) ", self.text)}
            self.assertEqual(gates, {"L": 5, "H": 25})    # 30 gates, a third of the Q side's at VSS

    def test_wire_is_plain_capacitors_from_the_table(self):
        self.assertNotIn("cparasitic", self.text)
        wire = {m[0]: float(m[1]) for m in re.findall(r"(?m)^(C[A-Z]+\d+\w*) \S+ VSS ([\d.]+)f ", self.text)}
        self.assertAlmostEqual(wire["CBL3"], 15 * 0.9, places=6)
        self.assertAlmostEqual(wire["CBB3"], 15 * 0.8, places=6)
        self.assertAlmostEqual(wire["CWL14"], 15 * 1.5, places=6)
        self.assertAlmostEqual(wire["CWL15NEIGHBOUR"], 16 * (1.5 - gen_array.LONE_CELL_WL), places=3)
        self.assertEqual(len(wire), 15 * 3 + 1)

    def test_real_cells(self):
        cells = [line for line in self.body if line.endswith(" bitcell")]
        self.assertEqual(len(cells), 31)
        self.assertIn("XR15C15 BL15 BLB15 WL15 VDD VSS bitcell", cells)


if __name__ == "__main__":
    unittest.main()
