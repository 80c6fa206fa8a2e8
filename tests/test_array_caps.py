# ==================================================================================================
# test_array_caps.py: known answers, orders and failures of the line-load bench
# ==================================================================================================
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))

import array_caps  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "array_caps.sp"


# --------------------------------------------------------------------------------------------------
# Figures from charges
# --------------------------------------------------------------------------------------------------
def steps(drawn, crit):
    """Measurements as ngspice gives them, from capacitances in fF: bit lines fall 0.3 V from 1.2 V,
    word lines rise from 0 to 1.2 V."""
    found = {}
    for side, caps in (("drawn", drawn), ("crit", crit)):
        for line, cap in caps.items():
            v0, v1 = (0.0, 1.2) if line.startswith("wl") else (1.2, 0.9)
            found[side, line] = (cap * 1e-15 * (v0 - v1), v0, v1)
    return found


DRAWN = {"bl14": 18.0, "blb14": 18.0, "bl15": 17.5, "blb15": 17.5, "wl14": 32.0, "wl15": 28.0}


class Figures(unittest.TestCase):

    def test_known_answer(self):
        crit = {"bl14": 18.36, "blb14": 18.0, "bl15": 17.5, "blb15": 17.5, "wl14": 32.64, "wl15": 32.0}
        found = array_caps.figures(steps(DRAWN, crit))
        self.assertAlmostEqual(found["drawn_bl14_ff"], 18.0, places=9)
        self.assertAlmostEqual(found["crit_wl14_ff"], 32.64, places=9)
        self.assertAlmostEqual(found["bl14_err_pct"], 2.0, places=9)
        self.assertAlmostEqual(found["wl14_err_pct"], 2.0, places=9)
        self.assertAlmostEqual(found["bl_cap_err_pct"], 2.0, places=9)

    def test_simulated_row_is_held_to_the_inner_row(self):
        # row 15 of array_crit against the drawn row 14, not the drawn edge row 15
        crit = dict(DRAWN, wl15=32.96)
        found = array_caps.figures(steps(DRAWN, crit))
        self.assertAlmostEqual(found["wl15_err_pct"], 3.0, places=9)
        self.assertAlmostEqual(found["wl_cap_err_pct"], 3.0, places=9)

    def test_worst_error_in_both_orders(self):
        for first, second in ((1.0, -2.5), (-2.5, 1.0)):
            crit = dict(DRAWN, bl14=18.0 * (1 + first / 100), bl15=17.5 * (1 + second / 100),
                        wl14=32.0 * (1 + second / 100), wl15=32.0 * (1 + first / 100))
            found = array_caps.figures(steps(DRAWN, crit))
            self.assertAlmostEqual(found["bl_cap_err_pct"], 2.5, places=9)
            self.assertAlmostEqual(found["wl_cap_err_pct"], 2.5, places=9)

    def test_signed_errors(self):
        found = array_caps.figures(steps(DRAWN, dict(DRAWN, blb15=17.5 * 0.97, wl15=32.0)))
        self.assertAlmostEqual(found["blb15_err_pct"], -3.0, places=9)
        self.assertAlmostEqual(found["bl_cap_err_pct"], 3.0, places=9)

    def test_wrong_sign_or_no_step_fails(self):
        with self.assertRaises(MeasureError):
            array_caps.capacitance(-5.4e-15, 1.2, 0.9)     # charge of the wrong sign
        with self.assertRaises(MeasureError):
            array_caps.capacitance(5.4e-15, 1.2, 1.15)     # the line hardly moved
        self.assertAlmostEqual(array_caps.capacitance(-38.4e-15, 0.0, 1.2), 32.0, places=9)


# --------------------------------------------------------------------------------------------------
# The log
# --------------------------------------------------------------------------------------------------
def log(found):
    out = []
    for (side, line), (q, v0, v1) in found.items():
        out += [f"v0_{side}_{line}       =  {v0:e}", f"v1_{side}_{line}       =  {v1:e}",
                f"m0_{side}_{line}       =  1.0e-05", f"q_{side}_{line} = {q:E}"]
    return "\n".join(out) + "\n"


class Log(unittest.TestCase):

    def test_round_trip(self):
        found = steps(DRAWN, DRAWN)
        read = array_caps.measurements(log(found))
        for key, value in found.items():
            for got, want in zip(read[key], value):
                self.assertAlmostEqual(got, want, delta=abs(want) * 1e-5)

    def test_missing_garbled_or_twice_fails(self):
        good = log(steps(DRAWN, DRAWN))
        for bad in (good.replace("q_crit_wl15 =", "q_crit_wl15x ="),
                    good.replace("v1_drawn_bl14       =  9.000000e-01", "v1_drawn_bl14       =  0.9x"),
                    good.replace("v1_drawn_bl14       =  9.000000e-01", "v1_drawn_bl14       =  nan"),
                    good + "q_crit_bl14 = 1e-15\n",
                    ""):
            with self.assertRaises(MeasureError):
                array_caps.measurements(bad)


# --------------------------------------------------------------------------------------------------
# The bench through ngspice, on plain capacitors
# --------------------------------------------------------------------------------------------------
# Each fake array holds capacitors on the measured lines only: to VSS, and between BL14 and BLB14,
# whose held partner counts in full.
FAKE = textwrap.dedent('''\
    .subckt {name} {ports}
    C14 BL14 VSS {bl14}f
    C14B BLB14 VSS {blb14}f
    C14X BL14 BLB14 1f
    C15 BL15 VSS {bl15}f
    C15B BLB15 VSS {blb15}f
    CW14 WL14 VSS {wl14}f
    CW15 WL15 VSS {wl15}f
    .ends {name}
''')
PORTS = " ".join([f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)] + [f"WL{r}" for r in range(16)]
                 + ["VDD", "VSS"])


class Bench(unittest.TestCase):

    def run_bench(self, drawn, crit, crit_name="array_crit", header=".param vdd=1.2\n"):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "header.spice").write_text(header)
            (folder / "netlist.spice").write_text(FAKE.format(name="array16x16", ports=PORTS, **drawn))
            (folder / "crit.sp").write_text(FAKE.format(name=crit_name, ports=PORTS, **crit))
            template = TEMPLATE.read_text().replace(".include ../cells/array_crit.sp", f".include {folder / 'crit.sp'}")
            self.assertIn(str(folder / "crit.sp"), template)
            (folder / "template.sp").write_text(template)
            environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(folder / "header.spice"),
                               SIGNOFF_NETLIST=str(folder / "netlist.spice"))
            done = subprocess.run([sys.executable, "tools/array_caps.py", str(folder / "template.sp")], cwd=ROOT,
                                  env=environment, capture_output=True, text=True, timeout=120)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr

    def test_known_capacitors(self):
        drawn = {"bl14": 17, "blb14": 17, "bl15": 16.5, "blb15": 16.5, "wl14": 32, "wl15": 28}
        crit = {"bl14": 17.36, "blb14": 17, "bl15": 16.5, "blb15": 16.5, "wl14": 32, "wl15": 33}
        code, figures, said = self.run_bench(drawn, crit)
        self.assertEqual(code, 0, said)
        self.assertAlmostEqual(figures["drawn_bl14_ff"], 18.0, delta=0.01)      # 17 fF and 1 fF to BLB14
        self.assertAlmostEqual(figures["drawn_blb15_ff"], 16.5, delta=0.01)
        self.assertAlmostEqual(figures["drawn_wl15_ff"], 28.0, delta=0.01)
        self.assertAlmostEqual(figures["bl14_err_pct"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["bl_cap_err_pct"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["wl15_err_pct"], 3.125, delta=0.02)      # 33 against row 14's 32
        self.assertAlmostEqual(figures["wl_cap_err_pct"], 3.125, delta=0.02)

    def test_a_failed_simulation_fails(self):
        drawn = {"bl14": 17, "blb14": 17, "bl15": 16.5, "blb15": 16.5, "wl14": 32, "wl15": 28}
        code, figures, _ = self.run_bench(drawn, drawn, crit_name="not_array_crit")
        self.assertNotEqual(code, 0)
        self.assertNotIn("bl_cap_err_pct", figures)

    def test_without_signoff_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "tools/array_caps.py", "benches/array_caps.sp"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
