# ==================================================================================================
# test_bitcell_loads.py: the loads table from the extracted tile
# ==================================================================================================
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import bitcell_loads  # noqa: E402
from bitcell_loads import LoadsError  # noqa: E402

CASES = HERE / "cases"


# --------------------------------------------------------------------------------------------------
# Extracted netlist
# --------------------------------------------------------------------------------------------------
class CellLoads(unittest.TestCase):

    def test_known_answer_is_the_centre_lines_over_three_cells(self):
        loads = bitcell_loads.cell_loads((CASES / "bitcell_loads_tile.spice").read_text())
        self.assertAlmostEqual(loads["BL"], (1.2 + 0.9 + 0.3) / 3, places=9)   # 0.8 fF
        self.assertAlmostEqual(loads["BLB"], (0.6 + 0.3) / 3, places=9)        # 0.3 fF
        self.assertAlmostEqual(loads["WL"], (0.3 + 2.7) / 3, places=9)         # 1.0 fF

    def test_scales(self):
        for text, value in (("4.4e-17", 4.4e-17), ("43.8f", 43.8e-15), ("0.1p", 1e-13), ("2", 2.0)):
            self.assertAlmostEqual(bitcell_loads.spice_number(text), value, delta=value * 1e-12)

    def test_garbled_line_fails(self):
        with self.assertRaises(LoadsError):
            bitcell_loads.cell_loads((CASES / "bitcell_loads_garbled.spice").read_text())

    def test_bad_number_and_missing_line_fail(self):
        with self.assertRaises(LoadsError):
            bitcell_loads.cell_loads("Cw0 BL1 VSS 1.2x\nCw1 BLB1 VSS 1f\nCw2 WL1 VSS 1f\n")
        with self.assertRaises(LoadsError):
            bitcell_loads.cell_loads("Cw0 BL1 VSS 1f\nCw1 BLB1 VSS 1f\n")
        with self.assertRaises(LoadsError):
            bitcell_loads.cell_loads("Cw0 BL1 VSS -1f\nCw1 BLB1 VSS 1f\nCw2 WL1 VSS 1f\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "tools" / "bitcell_loads.py"),
                                  str(Path(folder) / "none.spice"), str(Path(folder) / "out.txt")],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)
            self.assertFalse((Path(folder) / "out.txt").exists())


# --------------------------------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------------------------------
class Table(unittest.TestCase):

    def test_round_trip(self):
        loads = {"BL": 0.79, "BLB": 0.31, "WL": 1.34}
        self.assertEqual(bitcell_loads.read_table(bitcell_loads.table(loads, "x.spice")), loads)

    def test_committed_table_reads(self):
        loads = bitcell_loads.read_table((ROOT / "cells" / "bitcell_loads.txt").read_text())
        self.assertEqual(sorted(loads), ["BL", "BLB", "WL"])

    def test_garbled_table_fails(self):
        good = bitcell_loads.table({"BL": 0.79, "BLB": 0.31, "WL": 1.34}, "x.spice")
        for bad in (good.replace("WL      1.3400", "WL"),           # value missing
                    good.replace("BLB     0.3100\n", ""),           # line missing
                    good + "BL 0.5\n",                              # line twice
                    good.replace("0.7900", "0.79 fF"),             # extra field
                    good.replace("1.3400", "abc")):                # not a number
            with self.assertRaises(LoadsError):
                bitcell_loads.read_table(bad)


# --------------------------------------------------------------------------------------------------
# Decks that hold the table's figures
# --------------------------------------------------------------------------------------------------
class DeckLoads(unittest.TestCase):
    # Block decks whose lumped wire stands for drawn cells that they do not hold: each value is a count
    # of cells times the committed table's figure, to 0.01 fF
    DECKS = {"benches/model/read_path.sp": {r"XCBL\d+": ("BL", 15), r"XCBB\d+": ("BLB", 15), r"XCWL\d+": ("WL", 14)},
             "benches/slice_split.sp":     {r"XCW[01]": ("BL", 16), r"XCWB[01]": ("BLB", 16), r"XCWL1[45]": ("WL", 16)}}

    def test_lumped_wire_follows_the_table(self):
        import re
        loads = bitcell_loads.read_table((ROOT / "cells" / "bitcell_loads.txt").read_text())
        for deck, groups in self.DECKS.items():
            text = (ROOT / deck).read_text()
            for name, (line, cells) in groups.items():
                found = re.findall(rf"(?m)^{name} +\S+ +\S+ +cparasitic c=([\d.]+)f", text)
                with self.subTest(deck=deck, name=name):
                    self.assertTrue(found, f"{deck} has no {name} wire")
                    for value in found:
                        self.assertAlmostEqual(float(value), cells * loads[line], delta=0.01)


if __name__ == "__main__":
    unittest.main()
