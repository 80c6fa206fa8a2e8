# ==================================================================================================
# test_model_check.py: arithmetic of the model check, and the model's rules
# ==================================================================================================
import json
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(HERE))

import model_check  # noqa: E402
from sramlib.waves import MeasureError  # noqa: E402
from waveforms import waves_from  # noqa: E402

VDD = 1.2
NS  = 1e-9
PS  = 1e-12


def edge(t, rising, width=20 * PS, low=0.0, high=VDD):
    """A straight edge whose half point is at t."""
    a, b = (low, high) if rising else (high, low)
    return [(t - width / 2, a), (t + width / 2, b)]


def level(points, start):
    return [(0.0, start)] + points


# --------------------------------------------------------------------------------------------------
# Error figure
# --------------------------------------------------------------------------------------------------
class ErrorFigure(unittest.TestCase):

    def test_known_answer_divides_by_the_transistors(self):
        self.assertAlmostEqual(model_check.error_pct(2.0, 1.6), 25.0)
        self.assertAlmostEqual(model_check.error_pct(1.6, 2.0), 20.0)

    def test_factor_of_two(self):
        self.assertAlmostEqual(model_check.error_pct(0.9e-9, 1.8e-9), 50.0)

    def test_bad_inputs_fail(self):
        for model, transistors in ((1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf)):
            with self.assertRaises(MeasureError):
                model_check.error_pct(model, transistors)


# --------------------------------------------------------------------------------------------------
# Stage delays of the read path
# --------------------------------------------------------------------------------------------------
def path_waves(one=True, clk=10 * NS, stages=(0.12, 1.39, 0.08, 0.18, 0.10), word_line=0.93):
    clkp = clk + stages[0] * NS
    sae = clkp + stages[1] * NS
    sas = sae + stages[2] * NS
    qib = sas + stages[3] * NS
    q = qib + stages[4] * NS
    signals = {
        "clk": level(edge(clk, True), 0.0), "clkp": level(edge(clkp, True), 0.0),
        "sae": level(edge(sae, True), 0.0), "sas": level(edge(sas, True), 0.0),
        "qib7": level(edge(qib, not one), VDD if one else 0.0), "q7": level(edge(q, one), 0.0 if one else VDD),
        "wl15": level(edge(clkp + word_line * NS, True), 0.0),
    }
    return waves_from(signals, 15 * NS)


READ_ONE  = {"edge": 1, "address": 31, "expect": 0x80, "mask": 0x80, "edge_time": 10 * NS, "sample_time": 14.8 * NS}
READ_ZERO = {"edge": 1, "address": 30, "expect": 0x00, "mask": 0x80, "edge_time": 10 * NS, "sample_time": 14.8 * NS}


class PathStages(unittest.TestCase):

    def test_known_answer(self):
        found = model_check.path_stages(path_waves(), READ_ONE, VDD)
        expected = {"clock_gate": 0.12, "clkp_to_sae": 1.39, "sae_to_sas": 0.08, "sas_to_qib": 0.18,
                    "qib_to_q": 0.10, "wl_to_sae": 1.39 - 0.93, "clk_to_q": 1.87}
        for name, value in expected.items():
            self.assertAlmostEqual(found[name] / NS, value, places=6, msg=name)

    def test_zero_read_takes_the_other_edges(self):
        found = model_check.path_stages(path_waves(one=False), READ_ZERO, VDD)
        self.assertAlmostEqual(found["qib_to_q"] / NS, 0.10, places=6)

    def test_strobe_ahead_of_a_slow_sae_still_adds_up(self):
        found = model_check.path_stages(path_waves(stages=(0.12, 1.39, -0.30, 0.60, 0.10)), READ_ONE, VDD)
        self.assertAlmostEqual(found["sae_to_sas"] / NS, -0.30, places=6)
        total = sum(found[name] for name in ("clock_gate", "clkp_to_sae", "sae_to_sas", "sas_to_qib", "qib_to_q"))
        self.assertAlmostEqual(total / NS, found["clk_to_q"] / NS, places=6)
        self.assertAlmostEqual(found["clk_to_q"] / NS, 1.91, places=6)

    def test_swapped_edge_fails(self):
        with self.assertRaises(MeasureError):
            model_check.path_stages(path_waves(one=False), READ_ONE, VDD)

    def test_missing_vector_fails(self):
        waves = path_waves()
        del waves["sas"]
        with self.assertRaises(MeasureError):
            model_check.path_stages(waves, READ_ONE, VDD)

    def test_other_row_fails(self):
        with self.assertRaises(MeasureError):
            model_check.path_stages(path_waves(), dict(READ_ONE, address=29), VDD)

    def test_worst_in_both_orders(self):
        fast = {"clock_gate": 1.0, "clkp_to_sae": 5.0}
        slow = {"clock_gate": 2.0, "clkp_to_sae": 4.0}
        for order in ((fast, slow), (slow, fast)):
            self.assertEqual(model_check.worst_stages(list(order)), {"clock_gate": 2.0, "clkp_to_sae": 5.0})
        with self.assertRaises(MeasureError):
            model_check.worst_stages([])


# --------------------------------------------------------------------------------------------------
# Split, rail and standby current
# --------------------------------------------------------------------------------------------------
class Split(unittest.TestCase):

    def waves(self, current=50e-6, split=0.6):
        # word line half point at 11 ns, SAE at 11.5 ns; the discharging line falls by the split
        signals = {"wl15": level(edge(11 * NS, True), 0.0), "sae": level(edge(11.5 * NS, True), 0.0),
                   "bl15": [(0.0, VDD)], "blb15": [(0.0, VDD), (11 * NS, VDD), (11.5 * NS, VDD - split)],
                   "i(vmcb15)": [(0.0, 0.0), (11 * NS, current), (11.5 * NS, current)]}
        return waves_from(signals, 15 * NS)

    def test_known_answer(self):
        current, capacitance, word_line, split = model_check.split_parameters(self.waves(), READ_ONE, VDD)
        self.assertAlmostEqual(current / 1e-6, 50.0, places=3)
        self.assertAlmostEqual(word_line / NS, 0.5, places=6)
        self.assertAlmostEqual(split, 0.6, places=6)
        self.assertAlmostEqual(capacitance / 1e-15, 50e-6 * 0.5e-9 / 0.6 / 1e-15, places=3)

    def test_wrong_way_split_fails(self):
        with self.assertRaises(MeasureError):
            model_check.split_parameters(self.waves(split=-0.1), READ_ONE, VDD)

    def test_turned_meter_fails(self):
        with self.assertRaises(MeasureError):
            model_check.split_parameters(self.waves(current=-50e-6), READ_ONE, VDD)

    def test_data_on_the_wrong_word_fails(self):
        with self.assertRaises(MeasureError):
            model_check.split_parameters(self.waves(), dict(READ_ONE, expect=0x00), VDD)


class Rail(unittest.TestCase):

    def test_known_answer(self):
        signals = {"pd": level(edge(0.15 * NS, False), VDD),
                   "vddp": [(0.0, 0.0), (0.15 * NS, 0.0), (1.15 * NS, VDD)]}
        waves = waves_from(signals, 5 * NS)
        found = model_check.rail_recovery(waves, {"marks": {"releases": [0.15 * NS]}}, VDD)
        self.assertAlmostEqual(found / NS, 0.95, places=6)

    def test_rail_that_never_recovers_fails(self):
        signals = {"pd": level(edge(0.15 * NS, False), VDD), "vddp": [(0.0, 0.0), (5 * NS, 0.9 * VDD)]}
        with self.assertRaises(MeasureError):
            model_check.rail_recovery(waves_from(signals, 5 * NS), {"marks": {"releases": [0.15 * NS]}}, VDD)


class Standby(unittest.TestCase):

    def waves(self, cell=2e-9, gate=-1e-12):
        signals = {"i(vmh)": [(0.0, 100e-9)], "i(vmd)": [(0.0, 2e-9)], "i(vmg)": [(0.0, gate)],
                   "i(vmi)": [(0.0, 10e-9)], "i(vms)": [(0.0, 1e-9)], "i(vma)": [(0.0, cell)]}
        return waves_from(signals, 30 * NS)

    def test_known_answer(self):
        total, parts = model_check.standby_current(self.waves())
        self.assertAlmostEqual(total / 1e-9, 100 + 2 - 0.001 + 80 + 8 + 512, places=6)
        self.assertAlmostEqual(parts["i(vma)"] / 1e-9, 2.0, places=9)

    def test_negative_total_fails(self):
        with self.assertRaises(MeasureError):
            model_check.standby_current(self.waves(cell=-1e-6))


# --------------------------------------------------------------------------------------------------
# Input flops' window
# --------------------------------------------------------------------------------------------------
def flop_waves(setup_rise, setup_fall, hold_rise, hold_fall, slow_setup=None):
    """Waves of the flop-window run as a flop with these true constraints (seconds) would give them;
    slow_setup: (offset, factor) makes a capture at that setup offset slower by the factor."""
    text, schedule = model_check.flop_window_stimulus()
    edges = schedule["edges"]
    tcq = 0.15 * NS
    signals = {"clk": [(0.0, 0.0)]}
    for moment in edges:
        signals["clk"] += edge(moment, True) + edge(moment + model_check.FLOP_PERIOD / 2, False)
    for k in range(model_check.FLOPS):
        setup, hold = schedule["setup_grid"][k], schedule["hold_grid"][k]
        changes = [edges[0] - setup, edges[1] + hold, edges[1] + 1 * NS, edges[3] - setup, edges[4] + hold]
        d = [(0.0, 0.0)]
        value = 0
        for moment in changes:
            d += edge(moment, not value)
            value ^= 1
        signals[f"fd{k}"] = d
        # captured values and clock-to-Q at the five edges
        captured = [setup >= setup_rise, hold >= hold_fall, True, not setup >= setup_fall, not hold >= hold_rise]
        q, state = [(0.0, 0.0)], 0
        for index, (moment, bit) in enumerate(zip(edges, captured)):
            bit = int(bit)
            if bit != state:
                delay = tcq
                if slow_setup and index in (0, 3) and abs(setup - slow_setup[0]) < 1 * PS:
                    delay *= slow_setup[1]
                q += edge(moment + delay, bool(bit))
                state = bit
        signals[f"fq{k}"] = q
    return waves_from(signals, schedule["stop"]), schedule


class FlopWindow(unittest.TestCase):

    def test_known_answer(self):
        # the grids run -60 to 220 ps (setup) and -140 to 140 ps (hold) in 20 ps steps
        waves, schedule = flop_waves(50 * PS, 30 * PS, -10 * PS, 5 * PS)
        setup, hold = model_check.flop_window(waves, schedule, VDD)
        self.assertAlmostEqual(setup / PS, 60, places=3)
        self.assertAlmostEqual(hold / PS, 20, places=3)

    def test_worst_in_both_orders(self):
        for rise, fall in ((50 * PS, 110 * PS), (110 * PS, 50 * PS)):
            waves, schedule = flop_waves(rise, fall, -65 * PS, -105 * PS)
            setup, hold = model_check.flop_window(waves, schedule, VDD)
            self.assertAlmostEqual(setup / PS, 120, places=3)
            self.assertAlmostEqual(hold / PS, -60, places=3)
        for rise, fall in ((-105 * PS, -5 * PS), (-5 * PS, -105 * PS)):
            waves, schedule = flop_waves(-5 * PS, -5 * PS, rise, fall)
            self.assertAlmostEqual(model_check.flop_window(waves, schedule, VDD)[1] / PS, 0, places=3)

    def test_slow_capture_counts_as_a_miss(self):
        waves, schedule = flop_waves(50 * PS, 30 * PS, -10 * PS, 5 * PS, slow_setup=(60 * PS, 1.3))
        self.assertAlmostEqual(model_check.flop_window(waves, schedule, VDD)[0] / PS, 80, places=3)

    def test_window_past_the_grid_fails(self):
        waves, schedule = flop_waves(300 * PS, 30 * PS, -10 * PS, 5 * PS)
        with self.assertRaises(MeasureError):
            model_check.flop_window(waves, schedule, VDD)

    def test_missing_flop_fails(self):
        waves, schedule = flop_waves(50 * PS, 30 * PS, -10 * PS, 5 * PS)
        del waves["fq3"]
        with self.assertRaises(MeasureError):
            model_check.flop_window(waves, schedule, VDD)


# --------------------------------------------------------------------------------------------------
# The model's output and its access time
# --------------------------------------------------------------------------------------------------
MODEL_OUTPUT = """q 21.5810 xxxxxxxx
q 21.8560 11111111
q 51.5810 xxxxxxxx
q 51.8560 00000000
model_access_ns = 1.856000
model_split_mv = 664.2
model_violations = 0
model_pd_current_ua = 0.0158
"""

CUT_READS = {"reads": [{"edge_time": 20 * NS, "sample_time": 24.8 * NS, "expect": 0xFF},
                       {"edge_time": 50 * NS, "sample_time": 54.8 * NS, "expect": 0x00}],
             "marks": {"measured_reads": [0, 1]}}


class ModelOutput(unittest.TestCase):

    def test_known_answer(self):
        changes, figures = model_check.parse_model_output(MODEL_OUTPUT)
        self.assertEqual(figures["model_violations"], 0)
        self.assertAlmostEqual(model_check.model_access(changes, CUT_READS) / NS, 1.856, places=6)

    def test_worst_in_both_orders(self):
        for first, second in ((1.856, 2.5), (2.5, 1.856)):
            text = (f"q {20 + first:.4f} 11111111\nq {50 + second:.4f} 00000000\n"
                    "model_access_ns = 1\nmodel_split_mv = 1\nmodel_violations = 0\n")
            changes, _ = model_check.parse_model_output(text)
            self.assertAlmostEqual(model_check.model_access(changes, CUT_READS) / NS, 2.5, places=6)

    def test_wrong_or_unknown_word_fails(self):
        for last in ("00000001", "xxxxxxxx"):
            changes, _ = model_check.parse_model_output(MODEL_OUTPUT.replace("51.8560 00000000", f"51.8560 {last}"))
            with self.assertRaises(MeasureError):
                model_check.model_access(changes, CUT_READS)

    def test_garbled_or_missing_output_fails(self):
        for text in (MODEL_OUTPUT.replace("q 21.8560 11111111", "q 21.8560 1111"),
                     MODEL_OUTPUT.replace("model_split_mv = 664.2\n", ""),
                     MODEL_OUTPUT + "harness: something\n"):
            with self.assertRaises(MeasureError):
                model_check.parse_model_output(text)


# --------------------------------------------------------------------------------------------------
# Parameter passing and stimulus
# --------------------------------------------------------------------------------------------------
class Parameters(unittest.TestCase):

    def test_units(self):
        stages = {"clock_gate": 0.12 * NS, "clkp_to_sae": 1.39 * NS, "sae_to_sas": 0.08 * NS,
                  "sas_to_qib": 0.18 * NS, "qib_to_q": 0.10 * NS}
        found = model_check.model_parameters(stages, (57.8e-6, 40.3e-15, 0.463 * NS, 0.66),
                                             {"recovery": 1.0 * NS, "rail_v": 1.14}, (24 * PS, -16 * PS), 1.4e-6)
        expected = {"CLOCK_GATE_NS": 0.12, "CLKP_TO_SAE_NS": 1.39, "SAE_TO_SAS_NS": 0.08, "SAS_TO_QIB_NS": 0.18,
                    "QIB_TO_Q_NS": 0.10, "CELL_CURRENT_UA": 57.8, "BIT_LINE_FF": 40.3, "WL_TO_SAE_NS": 0.463,
                    "RAIL_V": 1.14, "SETUP_NS": 0.024, "HOLD_NS": -0.016, "RAIL_RECOVERY_NS": 1.0,
                    "PD_CURRENT_UA": 1.4}
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, places=9, msg=name)

    def test_parameter_file(self):
        parameters = {name: 1.0 for name in model_check.PARAMETER_NAMES}
        parameters.update(CLKP_TO_SAE_NS=1.39123, HOLD_NS=-0.0164, PD_CURRENT_UA=0.01583)
        lines = model_check.parameter_text("ss_hot", parameters).splitlines()
        self.assertEqual(lines[1], "# ss_hot.txt: the timed model's parameters at ss_hot")
        self.assertIn("tools/model_check.py", lines[3])
        values = dict(line.split() for line in lines if not line.startswith("#"))
        self.assertEqual(list(values), model_check.PARAMETER_NAMES)
        self.assertEqual(values["CLKP_TO_SAE_NS"], "1.391")
        self.assertEqual(values["HOLD_NS"], "-0.0164")
        self.assertEqual(values["PD_CURRENT_UA"], "0.01583")

    def test_parameter_file_refuses_bad_input(self):
        parameters = {name: 1.0 for name in model_check.PARAMETER_NAMES}
        for corner, changed in (("tt", {"RAIL_V": math.nan}), ("", {}), ("../tt", {}), ("tt", {"EXTRA_NS": 1.0})):
            with self.assertRaises(MeasureError, msg=corner):
                model_check.parameter_text(corner, dict(parameters, **changed))
        del parameters["SETUP_NS"]
        with self.assertRaises(MeasureError):
            model_check.parameter_text("tt", parameters)

    def test_committed_parameters_name_every_corner_and_parameter(self):
        for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "sf_cold"):
            path = ROOT / "model" / "parameters" / f"{corner}.txt"
            self.assertTrue(path.is_file(), path)
            lines = path.read_text().splitlines()
            self.assertIn("Generated by tools/model_check.py", lines[3])
            values = [line.split() for line in lines if not line.startswith("#")]
            self.assertEqual([name for name, _ in values], model_check.PARAMETER_NAMES, corner)
            for name, value in values:
                self.assertTrue(math.isfinite(float(value)), name)

    def test_harness_events(self):
        sequence = model_check.cut_sequence()
        lines = model_check.harness_events(sequence.schedule(), sequence, model_check.CUT_WORDS).splitlines()
        self.assertEqual(lines[:2], ["0.0000 W30 255", "0.0000 W31 255"])
        self.assertIn("10.0000 CLK 1", lines)
        self.assertIn("10.1500 A 31", lines)
        self.assertEqual(lines[-1], "55.0000 END 0")
        times = [float(line.split()[0]) for line in lines]
        self.assertEqual(times, sorted(times))

    def test_transient_stop(self):
        self.assertAlmostEqual(model_check.transient_stop("x\ntran 100p 55n\n"), 55e-9)
        for text in ("tran 100p 55\n", "tran 100p 55n\ntran 100p 60n\n", "no run\n"):
            with self.assertRaises(MeasureError):
                model_check.transient_stop(text)

    def test_committed_stimulus_is_up_to_date(self):
        model_check.check_generated()


# --------------------------------------------------------------------------------------------------
# The model's rules, in Icarus
# --------------------------------------------------------------------------------------------------
PARAMETERS = {"CLOCK_GATE_NS": 0.1, "CLKP_TO_SAE_NS": 1.2, "SAE_TO_SAS_NS": 0.1, "SAS_TO_QIB_NS": 0.2,
              "QIB_TO_Q_NS": 0.1, "SETUP_NS": 0.1, "HOLD_NS": 0.05, "RAIL_RECOVERY_NS": 1.0}
EDGE_TIMES = [10 * NS, 20 * NS]


class ModelRules(unittest.TestCase):

    def run_case(self, name, parameters=PARAMETERS):
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            self.fail("Icarus (iverilog, vvp) is missing")
        with tempfile.TemporaryDirectory() as folder:
            place = Path(folder)
            shutil.copy(HERE / "cases" / name, place / "stimulus.txt")
            command = ["iverilog", "-g2012", "-o", str(place / "h.vvp"), "-s", "sram256_harness",
                       f'-Psram256_harness.STIMULUS="{place / "stimulus.txt"}"']
            command += [f"-Psram256_harness.{key}={value}" for key, value in parameters.items()]
            command += [str(ROOT / "model" / "sram256_harness.sv"), str(ROOT / "model" / "sram256.sv")]
            subprocess.run(command, check=True, capture_output=True, timeout=60)
            done = subprocess.run(["vvp", "-n", str(place / "h.vvp")], capture_output=True, text=True, cwd=place,
                                  timeout=60)
        return done.stdout

    def reads(self, *expects):
        return {"reads": [{"edge_time": EDGE_TIMES[1], "sample_time": EDGE_TIMES[1] + 4.8 * NS, "expect": expect}
                          for expect in expects], "marks": {"measured_reads": [0]}}

    def test_read_after_write_takes_the_sum_of_its_stages(self):
        changes, figures = model_check.parse_model_output(self.run_case("model_read.txt"))
        self.assertAlmostEqual(figures["model_access_ns"], 1.7, places=6)
        self.assertEqual(figures["model_violations"], 0)
        self.assertAlmostEqual(model_check.model_access(changes, self.reads(0xA5)) / NS, 1.7, places=3)

    def test_small_split_reads_unknown(self):
        output = self.run_case("model_read.txt", dict(PARAMETERS, WL_TO_SAE_NS=0.04))
        changes, figures = model_check.parse_model_output(output)
        self.assertLess(figures["model_split_mv"], 72)
        with self.assertRaises(MeasureError):
            model_check.model_access(changes, self.reads(0xA5))

    def test_broken_rules_make_the_word_unknown(self):
        for case, rule in (("model_wloff_in_high.txt", "WLOFF moved while CLK was high"),
                           ("model_setup.txt", "setup of A in a write"),
                           ("model_hold.txt", "hold of D"),
                           ("model_release_together.txt", "WLOFF fell before the rail recovered"),
                           ("model_pd_before_wloff.txt", "PD rose while WLOFF was low")):
            output = self.run_case(case)
            self.assertIn(rule, output, case)
            changes, figures = model_check.parse_model_output(output)
            self.assertGreater(figures["model_violations"], 0, case)
            with self.assertRaises(MeasureError, msg=case):
                model_check.model_access(changes, self.reads(0xA5))

    def test_a_clock_past_its_rules_reads_unknown(self):
        period = "CLK period or low time below the minimum"
        high = "CLK high time below the minimum"
        for case, rules in (("model_fast_clock.txt", (period, high)), ("model_short_high.txt", (high,)),
                            ("model_short_low.txt", (period,))):
            output = self.run_case(case)
            for rule in rules:
                self.assertIn(rule, output, case)
            changes, figures = model_check.parse_model_output(output)
            self.assertGreater(figures["model_violations"], 0, case)
            with self.assertRaises(MeasureError, msg=case):
                model_check.model_access(changes, self.reads(0xA5))

    def test_a_clock_at_its_limits_reads_right(self):
        changes, figures = model_check.parse_model_output(self.run_case("model_clock_limits.txt"))
        self.assertEqual(figures["model_violations"], 0)
        self.assertAlmostEqual(model_check.model_access(changes, self.reads(0xA5)) / NS, 1.7, places=3)

    def test_correct_power_down_keeps_the_data(self):
        changes, figures = model_check.parse_model_output(self.run_case("model_power_down.txt"))
        self.assertEqual(figures["model_violations"], 0)
        read = {"reads": [{"edge_time": 50 * NS, "sample_time": 54.8 * NS, "expect": 0xA5}],
                "marks": {"measured_reads": [0]}}
        self.assertAlmostEqual(model_check.model_access(changes, read) / NS, 1.7, places=3)

    def test_garbled_stimulus_fails(self):
        with self.assertRaises(MeasureError):
            model_check.parse_model_output(self.run_case("model_garbled.txt"))


if __name__ == "__main__":
    unittest.main()
