# ==================================================================================================
# test_scale_caps.py: capacitors scaled for the cap corner's stand-in
# ==================================================================================================
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import scale_caps  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402

NETLIST = textwrap.dedent('''\
    * bitcell, extracted by Magic
    .subckt bitcell BL BLB WL VDD VSS
    X4 q WL BL VSS sg13_lv_nmos ad=91.49999f pd=0.98u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
    Cw0 BL BLB 3.668e-17
    Cw1 BL VDD 2e-15
    .ends bitcell
''')


# --------------------------------------------------------------------------------------------------
# Values and lines
# --------------------------------------------------------------------------------------------------
class Values(unittest.TestCase):

    def test_unit_forms(self):
        for text, value in (("3.668e-17", 3.668e-17), ("13.669f", 13.669e-15), ("13.669fF", 13.669e-15),
                            ("0.1p", 1e-13), ("2.5e-3p", 2.5e-15), ("1F", 1e-15), ("1n", 1e-9), ("3u", 3e-6),
                            ("4m", 4e-3), ("1meg", 1e6), ("0.5a", 0.5e-18), (".2p", 0.2e-12), ("2", 2.0)):
            self.assertAlmostEqual(scale_caps.value_of(text), value, delta=value * 1e-12)

    def test_garbled_values_fail(self):
        for text in ("1x", "abc", "1.2.3f", "", "1mil", "f"):
            with self.assertRaises(MeasureError):
                scale_caps.value_of(text)

    def test_known_answer(self):
        self.assertEqual(scale_caps.scaled_line("Cw0 BL BLB 3.668e-17", 1.1), "Cw0 BL BLB 4.0348e-17")
        self.assertEqual(scale_caps.scaled_line("CBL0 BL0 VSS 13.669f ; BL wire of 15 cells", 1.1),
                         "CBL0 BL0 VSS 1.50359e-14 ; BL wire of 15 cells")
        self.assertEqual(scale_caps.scaled_line("C1 a b 0.1p", 0.9), "C1 a b 9e-14")
        self.assertEqual(scale_caps.scaled_line("C2 a b {2*cw} m=2", 1.1), "C2 a b {(2*cw)*1.1} m=2")

    def test_garbled_lines_fail(self):
        for line in ("Cw0 BL BLB", "Cw0 BL BLB c=1f", "Cw0 BL BLB -1f", "Cw0 BL BLB 0", "Cw0 BL BLB 1q"):
            with self.assertRaises(MeasureError):
                scale_caps.scaled_line(line, 1.1)

    def test_only_plain_capacitors(self):
        # the kit's cparasitic is scaled by the corner's own library already
        text = "XC1 q0 0 cparasitic c=20f\nR1 a b 1k\nCw0 a b 1f\n* C in a comment 1f\n"
        out, count = scale_caps.scaled(text, 1.1)
        self.assertEqual(count, 1)
        self.assertIn("XC1 q0 0 cparasitic c=20f\n", out)
        self.assertIn("Cw0 a b 1.1e-15\n", out)
        self.assertIn("* C in a comment 1f\n", out)


# --------------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------------
class Deck(unittest.TestCase):

    def make(self, folder, netlist=NETLIST):
        folder = Path(folder)
        (folder / "cells").mkdir()
        (folder / "benches").mkdir()
        (folder / "cells" / "top.sp").write_text(".include lumps.sp\n.subckt top a\nXA a 0 0 0 0 bitcell\n.ends top\n")
        (folder / "cells" / "lumps.sp").write_text("CL1 a 0 10f ; lumped wire\n")
        (folder / "benches" / "bench.sp").write_text("* title\n.include ../cells/top.sp\nCLOAD out 0 20f\n.end\n")
        (folder / "netlist.spice").write_text(netlist)
        (folder / "header.spice").write_text(".param vdd=1.2\n")
        return folder

    def test_netlist_and_included_cells_scaled(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = self.make(folder)
            text, netlist_count, cells_count = scale_caps.deck(folder / "benches" / "bench.sp", folder / "header.spice",
                                                               folder / "netlist.spice", 1.1)
        self.assertEqual((netlist_count, cells_count), (2, 1))
        self.assertTrue(text.startswith("* title\n.include "))
        self.assertIn("Cw1 BL VDD 2.2e-15", text)
        self.assertIn("CL1 a 0 1.1e-14 ; lumped wire", text)
        self.assertIn("CLOAD out 0 20f", text)               # the bench's own load stays
        self.assertNotIn(".include ../cells", text.replace("* .include ../cells", ""))

    def test_missing_or_empty_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = self.make(folder, netlist="* nothing extracted\n")
            with self.assertRaises(MeasureError):
                scale_caps.deck(folder / "benches" / "bench.sp", folder / "header.spice", folder / "netlist.spice", 1.1)
            with self.assertRaises(OSError):
                scale_caps.deck(folder / "benches" / "bench.sp", folder / "header.spice", folder / "none.spice", 1.1)

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = self.make(folder, netlist=NETLIST.replace("Cw1 BL VDD 2e-15", "Cw1 BL VDD"))
            with self.assertRaises(MeasureError):
                scale_caps.deck(folder / "benches" / "bench.sp", folder / "header.spice", folder / "netlist.spice", 1.1)


# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------
# A stand-in for ngspice on PATH: it keeps the deck it was given and exits with FAKE_EXIT, printing
# FAKE_SAYS.
FAKE = textwrap.dedent('''\
    #!/usr/bin/env python3
    import os, shutil, sys
    shutil.copy("run.sp", os.environ["FAKE_KEEP"])
    print(os.environ.get("FAKE_SAYS", "done"))
    sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
''')


class Run(unittest.TestCase):

    def run_main(self, argv=("scale_caps.py", "1.1", "access", "benches/access.sp"), netlist=NETLIST, **fake):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "bin").mkdir()
            (folder / "bin" / "ngspice").write_text(FAKE)
            (folder / "bin" / "ngspice").chmod(0o755)
            (folder / "netlist.spice").write_text(netlist)
            (folder / "header.spice").write_text(".param vdd=1.2\n")
            environment = dict(PATH=f"{folder / 'bin'}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder / "run"),
                               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "netlist.spice"),
                               SIGNOFF_VDD="1.08", FAKE_KEEP=str(folder / "kept.sp"), **fake)
            said = io.StringIO()
            with mock.patch.dict(os.environ, environment), \
                    mock.patch.object(scale_caps, "figures", return_value={"t_access_ns": 2.5}) as post, \
                    contextlib.redirect_stdout(said):
                try:
                    scale_caps.main(list(argv))
                    failed = None
                except MeasureError as error:
                    failed = error
            kept = (folder / "kept.sp").read_text() if (folder / "kept.sp").exists() else ""
        return failed, said.getvalue(), kept, post

    def test_runs_the_scaled_deck(self):
        failed, said, kept, post = self.run_main()
        self.assertIsNone(failed)
        self.assertIn("t_access_ns = 2.5\n", said)
        self.assertIn("scaled_netlist_caps = 2\n", said)
        self.assertIn("Cw0 BL BLB 4.0348e-17", kept)
        self.assertRegex(kept, r"(?m)^CWL15NEIGHBOUR WL15 VSS \S+")       # array_crit's wire, inlined
        self.assertNotIn("CWL15NEIGHBOUR WL15 VSS 2.954f", kept)
        self.assertEqual(post.call_args[0][0], "access")

    def test_a_failed_simulation_fails(self):
        for fake in ({"FAKE_EXIT": "1"}, {"FAKE_SAYS": "doAnalyses: TRAN:  Timestep too small; time = 1e-07"},
                     {"FAKE_SAYS": "Error on line 12"}):
            failed, said, _, post = self.run_main(**fake)
            self.assertIsInstance(failed, MeasureError)
            self.assertNotIn("t_access_ns", said)
            post.assert_not_called()

    def test_bad_arguments_fail(self):
        for argv in (("scale_caps.py", "x", "access", "benches/access.sp"),
                     ("scale_caps.py", "11", "access", "benches/access.sp"),
                     ("scale_caps.py", "1.1", "access")):
            failed, _, kept, _ = self.run_main(argv)
            self.assertIsInstance(failed, MeasureError)
            self.assertEqual(kept, "")

    def test_without_signoff_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "tools/scale_caps.py", "1.1", "access", "benches/access.sp"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
