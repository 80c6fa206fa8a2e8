# ==================================================================================================
# test_measure.py: known answers, orders and bad inputs of the measurements
# ==================================================================================================
# Covers tools/sramlib and tools/post.py.
import json
import os
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))

from sramlib import measure  # noqa: E402
from sramlib.schedule import LAUNCH, PERIOD, Sequence, word_of, checkerboard  # noqa: E402
from sramlib.waves import MeasureError, average, crossing, read_wrdata, value_at  # noqa: E402
from waveforms import waves_from, write_wrdata  # noqa: E402
import post  # noqa: E402

VDD = 1.2
NS  = 1e-9


# --------------------------------------------------------------------------------------------------
# Synthetic signals
# --------------------------------------------------------------------------------------------------
def clock(edges, stop):
    points = [(0.0, 0.0)]
    for n in edges:
        t = n * PERIOD
        points += [(t - 0.05 * NS, 0.0), (t + 0.05 * NS, VDD), (t + 4.95 * NS, VDD), (t + 5.05 * NS, 0.0)]
    return points


def q_edge(t, rising, width=0.1 * NS):
    a, b = (0.0, VDD) if rising else (VDD, 0.0)
    return [(0.0, a), (t - width / 2, a), (t + width / 2, b)]


def read_entry(edge, address, expect, mask=0xFF, pattern="p"):
    return {"edge": edge, "address": address, "expect": expect, "mask": mask, "pattern": pattern,
            "edge_time": edge * PERIOD, "sample_time": (edge + 1) * PERIOD - 0.3 * NS}


def schedule_of(reads, **marks):
    return {"period": PERIOD, "launch": LAUNCH, "reads": reads, "marks": marks}


# --------------------------------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------------------------------
class Wrdata(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        waves = read_wrdata(self.write(" time v(q0) i(vmeas)\n0 0 1e-6\n1e-9 1.2 2e-6\n2e-9 1.2 3e-6\n"))
        self.assertEqual(waves["q0"], [0.0, 1.2, 1.2])
        self.assertEqual(waves["i(vmeas)"][2], 3e-6)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata("/nonexistent/waves.txt")

    def test_garbled_files_fail(self):
        for text in ("time q0\n0 0\n1e-9 x\n2e-9 1\n",            # not a number
                     "time q0\n0 0\n1e-9 1 5\n2e-9 1\n",          # a column too many
                     "q0 time\n0 0\n1e-9 1\n2e-9 1\n",            # no time first
                     "time q0\n0 0\n2e-9 1\n1e-9 1\n",            # time runs backwards
                     "time q0\n0 0\n",                            # too short
                     "time q0\n0 0\n1e-9 nan\n2e-9 1\n"):         # not finite
            with self.subTest(text=text), self.assertRaises(MeasureError):
                read_wrdata(self.write(text))


class Crossings(unittest.TestCase):
    waves = waves_from({"a": [(1 * NS, 0.0), (2 * NS, VDD)], "b": [(1 * NS, VDD), (3 * NS, 0.0)]}, 4 * NS)

    def test_known_crossing(self):
        self.assertAlmostEqual(crossing(self.waves, "a", 0.6, True, 0.0), 1.5 * NS, delta=1e-15)
        self.assertAlmostEqual(crossing(self.waves, "b", 0.3, False, 0.0), 2.5 * NS, delta=1e-15)

    def test_wrong_edge_is_no_crossing(self):
        with self.assertRaises(MeasureError):
            crossing(self.waves, "a", 0.6, False, 0.0)
        with self.assertRaises(MeasureError):
            crossing(self.waves, "a", 0.6, True, 1.6 * NS)

    def test_value_and_average(self):
        self.assertAlmostEqual(value_at(self.waves, "a", 1.25 * NS), 0.3)
        self.assertAlmostEqual(average(self.waves, "a", 2 * NS, 4 * NS), VDD)
        self.assertAlmostEqual(average(self.waves, "a", 1 * NS, 2 * NS), VDD / 2)
        with self.assertRaises(MeasureError):
            value_at(self.waves, "a", 5 * NS)
        with self.assertRaises(MeasureError):
            value_at(self.waves, "nothing", 1 * NS)


# --------------------------------------------------------------------------------------------------
# Measurements
# --------------------------------------------------------------------------------------------------
class Access(unittest.TestCase):
    def make(self, delays, rising):
        edges = [1, 2]
        signals = {"clk": clock(edges, 30 * NS)}
        q = [(0.0, 0.0 if rising[0] else VDD)]
        level = q[0][1]
        for edge, delay, up in zip(edges, delays, rising):
            t = edge * PERIOD + delay
            target = VDD if up else 0.0
            q += [(t - 0.05 * NS, level), (t + 0.05 * NS, target)]
            level = target
        signals["q7"] = q
        reads = [read_entry(edge, 31, 0x80 if up else 0x00) for edge, up in zip(edges, rising)]
        return waves_from(signals, 30 * NS), schedule_of(reads)

    def test_known_access_time(self):
        waves, schedule = self.make([1.5 * NS, 2.0 * NS], [True, False])
        self.assertAlmostEqual(measure.access_time(waves, schedule["reads"][0], 7, VDD, schedule), 1.5 * NS, delta=1e-13)
        self.assertAlmostEqual(measure.access_time(waves, schedule["reads"][1], 7, VDD, schedule), 2.0 * NS, delta=1e-13)

    def test_worst_in_both_orders(self):
        for delays in ([1.2 * NS, 2.4 * NS], [2.4 * NS, 1.2 * NS]):
            waves, schedule = self.make(delays, [True, False])
            self.assertAlmostEqual(measure.worst_access(waves, schedule, VDD, [0, 1], 7), 2.4 * NS, delta=1e-13)

    def test_q_moving_the_wrong_way_fails(self):
        waves, schedule = self.make([1.5 * NS, 2.0 * NS], [True, False])
        schedule["reads"][0]["expect"] = 0x00      # expects a fall where Q rises
        with self.assertRaises(MeasureError):
            measure.access_time(waves, schedule["reads"][0], 7, VDD, schedule)

    def test_no_read_listed_fails(self):
        waves, schedule = self.make([1.5 * NS, 2.0 * NS], [True, False])
        with self.assertRaises(MeasureError):
            measure.worst_access(waves, schedule, VDD, [], 7)


class LatestQ(Access):
    """The latest Q crossing after its edge, over the reads of a run."""

    def test_known_latest_in_both_orders(self):
        for delays in ([1.5 * NS, 2.5 * NS], [2.5 * NS, 1.5 * NS]):
            waves, schedule = self.make(delays, [True, False])
            for read in schedule["reads"]:
                read["mask"] = 0x80                 # q7 alone is in the waveforms
            self.assertAlmostEqual(measure.latest_q_time(waves, schedule, VDD), 2.5 * NS, delta=1e-13)

    def test_no_bit_moving_fails(self):
        waves, schedule = self.make([1.5 * NS, 2.0 * NS], [True, False])
        waves["q0"] = [0.0] * len(waves["time"])   # q0 never moves
        for read in schedule["reads"]:
            read["mask"] = 0x01
        with self.assertRaises(MeasureError):
            measure.latest_q_time(waves, schedule, VDD)

    def test_missing_q_fails(self):
        waves, schedule = self.make([1.5 * NS, 2.0 * NS], [True, False])
        for read in schedule["reads"]:
            read["mask"] = 0x81                     # q0 is not in the waveforms
        with self.assertRaises(MeasureError):
            measure.latest_q_time(waves, schedule, VDD)


class Split(unittest.TestCase):
    def test_sign_follows_expected_data(self):
        edge = 1
        signals = {"clk": clock([edge], 20 * NS), "sae": [(11 * NS, 0.0), (11.1 * NS, VDD)],
                   "bl": [(0.0, VDD)], "blb": [(10.5 * NS, VDD), (11.05 * NS, VDD - 0.1)]}
        waves = waves_from(signals, 20 * NS)
        one = read_entry(edge, 31, 0x80)
        zero = read_entry(edge, 31, 0x00)
        schedule = schedule_of([one])
        self.assertAlmostEqual(measure.signed_split(waves, one, "bl", "blb", "sae", VDD, schedule), 0.1, places=6)
        self.assertAlmostEqual(measure.signed_split(waves, zero, "bl", "blb", "sae", VDD, schedule), -0.1, places=6)


class HeldBitLines(unittest.TestCase):
    """A read of word 31 (bit 7 on column 15, column 14 half-selected): known dips on each line."""

    def make(self, dips, expect=0x80):
        edge = 1
        signals = {"clk": clock([edge], 20 * NS)}
        for line in ("bl14", "blb14", "bl15", "blb15"):
            depth = dips.get(line, 0.0)
            signals[f"xdut.{line}"] = [(0.0, VDD), (11 * NS, VDD), (12 * NS, VDD - depth), (13 * NS, VDD)]
        read = read_entry(edge, 31, expect)
        return waves_from(signals, 20 * NS), read, schedule_of([read])

    def test_known_lowest_level(self):
        waves, read, schedule = self.make({"bl14": 0.1, "blb15": 0.9})      # BLB15 is the read's low side
        self.assertAlmostEqual(measure.held_bit_line_low(waves, read, VDD, schedule), VDD - 0.1, places=6)

    def test_worst_in_both_orders(self):
        for dips in ({"bl14": 0.1, "blb14": 0.3}, {"bl14": 0.3, "blb14": 0.1}):
            waves, read, schedule = self.make(dips)
            self.assertAlmostEqual(measure.held_bit_line_low(waves, read, VDD, schedule), VDD - 0.3, places=6)

    def test_high_side_follows_expected_data(self):
        waves, read, schedule = self.make({"bl15": 0.2, "blb15": 0.5}, expect=0x80)
        self.assertAlmostEqual(measure.held_bit_line_low(waves, read, VDD, schedule), VDD - 0.2, places=6)
        waves, read, schedule = self.make({"bl15": 0.5, "blb15": 0.2}, expect=0x00)
        self.assertAlmostEqual(measure.held_bit_line_low(waves, read, VDD, schedule), VDD - 0.2, places=6)

    def test_even_word_swaps_the_columns(self):
        waves, read, schedule = self.make({"bl15": 0.4, "blb14": 0.9})
        read = dict(read, address=30)                                         # column 14 selected, reading a 1
        self.assertAlmostEqual(measure.held_bit_line_low(waves, read, VDD, schedule), VDD - 0.4, places=6)

    def test_missing_line_fails(self):
        waves, read, schedule = self.make({})
        del waves["xdut.blb14"]
        with self.assertRaises(MeasureError):
            measure.held_bit_line_low(waves, read, VDD, schedule)

    def test_bit_7_not_compared_fails(self):
        waves, read, schedule = self.make({})
        read = dict(read, mask=0x01)
        with self.assertRaises(MeasureError):
            measure.held_bit_line_low(waves, read, VDD, schedule)


class BitErrors(unittest.TestCase):
    def make(self, q_values, reads):
        signals = {f"q{bit}": [(0.0, q_values[bit])] for bit in range(8)}
        return waves_from(signals, 40 * NS), schedule_of(reads)

    def test_counts_wrong_bits_and_distinct_cells(self):
        levels = [VDD] * 8
        levels[3] = 0.0
        reads = [read_entry(1, 1, 0xFF), read_entry(2, 1, 0xFF), read_entry(3, 1, 0xFF, pattern="q")]
        waves, schedule = self.make(levels, reads)
        errors, bits = measure.bit_errors(waves, schedule, VDD)
        self.assertEqual(errors, 3)       # bit 3 wrong in each of three reads
        self.assertEqual(bits, 16)        # eight cells, counted once for each of two patterns

    def test_mask_and_mid_rail(self):
        levels = [VDD] * 8
        levels[7] = VDD / 2               # undecided: an error
        levels[0] = 0.0                   # wrong, but masked out
        waves, schedule = self.make(levels, [read_entry(1, 1, 0xFF, mask=0x80)])
        self.assertEqual(measure.bit_errors(waves, schedule, VDD), (1, 1))

    def test_no_reads_fails(self):
        waves, schedule = self.make([VDD] * 8, [])
        with self.assertRaises(MeasureError):
            measure.bit_errors(waves, schedule, VDD)


class Wake(unittest.TestCase):
    def make(self, settle, wrong=False):
        release, first = 2 * NS + LAUNCH, 1
        signals = {f"q{bit}": [(0.0, 0.0)] for bit in range(8)}
        signals["q7"] = q_edge(PERIOD + settle, True)
        reads = [read_entry(first, 31, 0x80, mask=0x80), read_entry(2, 31, 0x00 if wrong else 0x80, mask=0x80)]
        return waves_from(signals, 40 * NS), schedule_of(reads, releases=[release], first_access_edges=[first])

    def test_known_wake_time(self):
        waves, schedule = self.make(1.7 * NS)
        t_wake, wrong = measure.wake_time(waves, schedule, VDD)
        self.assertAlmostEqual(t_wake, PERIOD + 1.7 * NS - (2 * NS + LAUNCH), delta=1e-13)
        self.assertEqual(wrong, 0)

    def test_no_bit_moving_after_the_edge_fails(self):
        waves, schedule = self.make(-5 * NS)      # Q was already right before the access edge
        with self.assertRaises(MeasureError):
            measure.wake_time(waves, schedule, VDD)

    def test_lost_data_is_counted(self):
        waves, schedule = self.make(1.7 * NS, wrong=True)
        self.assertEqual(measure.wake_time(waves, schedule, VDD)[1], 1)


class ReleasePulse(unittest.TestCase):
    RELEASE = 2 * NS + LAUNCH

    def make(self, pulses, ready_rise=8 * NS, ready=True):
        """pulses: {bit: (rise, fall, level)}; every other bit stays at 0 V."""
        signals = {f"q{bit}": [(0.0, 0.0)] for bit in range(8)}
        for bit, (rise, fall, level) in pulses.items():
            signals[f"q{bit}"] = [(0.0, 0.0), (rise - 50e-12, 0.0), (rise + 50e-12, level),
                                  (fall - 50e-12, level), (fall + 50e-12, 0.0)]
        if ready:
            signals["ready"] = [(ready_rise - 50e-12, 0.0), (ready_rise + 50e-12, VDD)]
        schedule = schedule_of([], releases=[self.RELEASE], first_access_edges=[1])
        return waves_from(signals, 40 * NS), schedule

    @staticmethod
    def fall_at_half(fall, level):
        """Where a 100 ps fall from the level crosses half the supply."""
        return fall - 50e-12 + (level - VDD / 2) / level * 100e-12

    def test_known_pulse(self):
        waves, schedule = self.make({3: (3 * NS, 4.5 * NS, 0.67)})
        peak, lead = measure.release_pulse(waves, schedule, VDD)
        self.assertAlmostEqual(peak, 0.67, delta=1e-6)
        self.assertAlmostEqual(lead, 8 * NS - self.fall_at_half(4.5 * NS, 0.67), delta=1e-13)

    def test_latest_bit_sets_the_lead_in_either_order(self):
        for early, late in ((1, 6), (6, 1)):
            waves, schedule = self.make({early: (3 * NS, 4 * NS, 1.0), late: (3 * NS, 5.5 * NS, 0.8)})
            peak, lead = measure.release_pulse(waves, schedule, VDD)
            self.assertAlmostEqual(peak, 1.0, delta=1e-6)
            self.assertAlmostEqual(lead, 8 * NS - self.fall_at_half(5.5 * NS, 0.8), delta=1e-13)

    def test_a_quiet_output_leads_by_the_whole_window(self):
        waves, schedule = self.make({2: (3 * NS, 4 * NS, 0.3)})
        peak, lead = measure.release_pulse(waves, schedule, VDD)
        self.assertAlmostEqual(lead, 8 * NS - self.RELEASE, delta=2e-12)

    def test_a_pulse_after_ready_is_not_before_it(self):
        waves, schedule = self.make({0: (3 * NS, 9 * NS, 0.9)})
        peak, lead = measure.release_pulse(waves, schedule, VDD)
        rise_at_half = 3 * NS - 50e-12 + VDD / 2 / 0.9 * 100e-12
        self.assertAlmostEqual(lead, 8 * NS - rise_at_half, delta=1e-13)

    def test_missing_ready_fails(self):
        waves, schedule = self.make({3: (3 * NS, 4.5 * NS, 0.67)}, ready=False)
        with self.assertRaises(MeasureError):
            measure.release_pulse(waves, schedule, VDD)


class Sequencer(unittest.TestCase):
    def make(self, pd_fall, ready_rise):
        release = 2 * NS + LAUNCH
        signals = {"clk": clock([1, 2, 3], 40 * NS),
                   "pd": [(pd_fall - 50e-12, VDD), (pd_fall + 50e-12, 0.0)],
                   "ready": [(ready_rise - 50e-12, 0.0), (ready_rise + 50e-12, VDD)]}
        schedule = schedule_of([], releases=[release], first_access_edges=[3])
        return waves_from(signals, 40 * NS), schedule, release

    def test_known_delay_and_lead(self):
        waves, schedule, release = self.make(2.45 * NS, 5.2 * NS)
        pd_delay, ready_lead = measure.sequencer_timing(waves, schedule, VDD)
        self.assertAlmostEqual(pd_delay, 2.45 * NS - release, delta=1e-13)
        self.assertAlmostEqual(ready_lead, 3 * PERIOD - 5.2 * NS, delta=2e-12)

    def test_ready_after_the_first_edge_fails(self):
        waves, schedule, _ = self.make(2.45 * NS, 3 * PERIOD + 0.5 * NS)
        with self.assertRaises(MeasureError):
            measure.sequencer_timing(waves, schedule, VDD)

    def test_pd_that_never_falls_fails(self):
        waves, schedule, _ = self.make(2.45 * NS, 5.2 * NS)
        waves["pd"] = [VDD] * len(waves["time"])
        with self.assertRaises(MeasureError):
            measure.sequencer_timing(waves, schedule, VDD)


class Current(unittest.TestCase):
    def test_mean_current_and_sign(self):
        square = [(0.0, 1e-3), (5 * NS, 1e-3), (5 * NS + 1e-15, 0.0), (10 * NS, 0.0)]
        waves = waves_from({"i(vmeas)": square}, 10 * NS)
        self.assertAlmostEqual(measure.mean_current(waves, "i(vmeas)", 0.0, 10 * NS), 0.5e-3, delta=1e-9)
        waves = waves_from({"i(vmeas)": [(t, -v) for t, v in square]}, 10 * NS)
        with self.assertRaises(MeasureError):
            measure.mean_current(waves, "i(vmeas)", 0.0, 10 * NS)


class InRush(unittest.TestCase):
    # Two current pulses: a rise of 2 mA in 0.2 ns (10 mA/ns) and one of 6 mA in 0.3 ns (20 mA/ns)
    def make(self, first, second):
        points = [(0.0, 0.0)]
        for start, (rise, peak) in zip((2 * NS, 6 * NS), (first, second)):
            points += [(start, 0.0), (start + rise, peak), (start + rise + 1 * NS, 0.0)]
        return waves_from({"i(vmeas)": points}, 10 * NS)

    def test_known_peak_and_slope_in_both_orders(self):
        for first, second in (((0.2 * NS, 2e-3), (0.3 * NS, 6e-3)), ((0.3 * NS, 6e-3), (0.2 * NS, 2e-3))):
            with self.subTest(first=first):
                waves = self.make(first, second)
                self.assertAlmostEqual(measure.highest(waves, "i(vmeas)", 0.0, 10 * NS), 6e-3, delta=1e-9)
                slope = measure.steepest_rise(waves, "i(vmeas)", 0.0, 10 * NS, 50e-12)
                self.assertAlmostEqual(slope * 1e-6, 20.0, delta=1e-6)      # mA/ns

    def test_a_fall_is_no_rise(self):
        waves = waves_from({"i(vmeas)": [(0.0, 5e-3), (1 * NS, 0.0)]}, 4 * NS)
        self.assertLessEqual(measure.steepest_rise(waves, "i(vmeas)", 0.0, 4 * NS, 50e-12), 0.0)

    def test_window_outside_the_run_fails(self):
        waves = self.make((0.2 * NS, 2e-3), (0.3 * NS, 6e-3))
        with self.assertRaises(MeasureError):
            measure.steepest_rise(waves, "i(vmeas)", 0.0, 12 * NS, 50e-12)
        with self.assertRaises(MeasureError):
            measure.steepest_rise(waves, "i(vmeas)", 1 * NS, 1 * NS + 20e-12, 50e-12)
        with self.assertRaises(MeasureError):
            measure.highest(waves, "i(vnothing)", 0.0, 10 * NS)


class WordLines(unittest.TestCase):
    # Reads of rows 3 and 12 at edges 1 and 2; each row's line pulses after its own edge
    def make(self, widths):
        signals = {f"xdut.wl{row}": [(0.0, 0.0)] for row in range(16)}
        for edge, row, width in zip((1, 2), (3, 12), widths):
            rise = edge * PERIOD + 1 * NS
            signals[f"xdut.wl{row}"] += [(rise - 50e-12, 0.0), (rise + 50e-12, VDD),
                                         (rise + width - 50e-12, VDD), (rise + width + 50e-12, 0.0)]
        reads = [read_entry(1, 2 * 3 + 1, 0xFF), read_entry(2, 2 * 12, 0x00)]
        return waves_from(signals, 40 * NS), schedule_of(reads)

    def test_known_widths_of_the_selected_rows_in_both_orders(self):
        for widths in ((2.0 * NS, 3.5 * NS), (3.5 * NS, 2.0 * NS)):
            with self.subTest(widths=widths):
                waves, schedule = self.make(widths)
                found = measure.word_line_widths(waves, schedule, VDD, 0.0, 30 * NS)
                for got, want in zip(found, widths):
                    self.assertAlmostEqual(got, want, delta=1e-13)

    def test_window_picks_its_reads(self):
        waves, schedule = self.make((2.0 * NS, 3.5 * NS))
        self.assertEqual(len(measure.word_line_widths(waves, schedule, VDD, 1.5 * PERIOD, 30 * NS)), 1)
        with self.assertRaises(MeasureError):
            measure.word_line_widths(waves, schedule, VDD, 3 * PERIOD, 30 * NS)

    def test_a_row_that_never_pulses_fails(self):
        waves, schedule = self.make((2.0 * NS, 3.5 * NS))
        waves["xdut.wl12"] = [0.0] * len(waves["time"])
        with self.assertRaises(MeasureError):
            measure.word_line_widths(waves, schedule, VDD, 0.0, 30 * NS)


# --------------------------------------------------------------------------------------------------
# Post script
# --------------------------------------------------------------------------------------------------
class Post(unittest.TestCase):
    def test_missing_waveforms_fail(self):
        os.environ["SIGNOFF_VDD"] = "1.2"
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(MeasureError):
            post.figures("crit_path_0", folder)

    def test_unknown_bench_and_missing_supply_fail(self):
        os.environ["SIGNOFF_VDD"] = "1.2"
        with self.assertRaises(MeasureError):
            post.figures("nobench", "/tmp")
        del os.environ["SIGNOFF_VDD"]
        with self.assertRaises(MeasureError):
            post.figures("crit_path_0", "/tmp")

    def test_crit_path_figures_from_files(self):
        os.environ["SIGNOFF_VDD"] = "1.2"
        schedule = json.loads((HERE.parent / "benches" / "stim" / "crit_path_0.json").read_text())
        stop = schedule["stop"]
        signals = {f"q{bit}": [(0.0, 0.0)] for bit in range(8)}
        for read in schedule["reads"]:          # Q right at every sample of every read
            for bit in range(8):
                level = VDD if read["expect"] >> bit & 1 else 0.0
                signals[f"q{bit}"] += [(read["edge_time"] + 2 * NS, signals[f"q{bit}"][-1][1]),
                                       (read["edge_time"] + 2.1 * NS, level)]
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(Path(folder) / "waves.txt", waves_from(signals, stop))
            found = post.figures("crit_path_0", folder)
        self.assertAlmostEqual(found.pop("q_latest_ns"), 2.05, delta=1e-6)
        self.assertEqual(found, {"bit_errors": 0, "bits_read": 31})


# --------------------------------------------------------------------------------------------------
# Stimulus
# --------------------------------------------------------------------------------------------------
class Stimulus(unittest.TestCase):
    def test_sleep_order_and_first_access(self):
        sequence = Sequence()
        sequence.idle(2)
        release = sequence.sleep(2)
        sequence.read(1, 0xFF)
        (wloff_up, _), (wloff_down, _) = sequence.wloff
        (pd_up, _), (pd_down, _) = sequence.pd
        self.assertLess(wloff_up, pd_up)
        self.assertEqual(pd_down, release)
        self.assertAlmostEqual(wloff_down % PERIOD, PERIOD / 2 + 0.1 * NS, delta=1e-15)   # in CLK low
        self.assertAlmostEqual(release % PERIOD, LAUNCH, delta=1e-15)
        self.assertEqual(sequence.reads[0]["edge"], sequence.marks["first_access_edges"][0])
        self.assertAlmostEqual(sequence.edge_time(sequence.reads[0]["edge"]) - release, PERIOD - LAUNCH, delta=1e-15)

    def test_checkerboard_words(self):
        self.assertEqual(word_of(checkerboard, 0), 0x00)
        self.assertEqual(word_of(checkerboard, 1), 0xFF)
        self.assertEqual(word_of(checkerboard, 2), 0xFF)
        self.assertEqual(word_of(checkerboard, 31), 0x00)

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            Sequence().write(32, 0)
        with self.assertRaises(ValueError):
            Sequence().read(0, 256)


if __name__ == "__main__":
    unittest.main()


# --------------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------------
class Decks(unittest.TestCase):
    """Each bench deck's transient reaches the end of its generated stimulus."""

    def test_transient_covers_the_schedule(self):
        import re
        decks = {"crit_path_part": "crit_path_0", "access": "access", "wake": "wake", "power": "power",
                 "pd_current": "pd_current", "full_array_part": "full_array_0"}
        for deck, stim in decks.items():
            text = (HERE.parent / "benches" / f"{deck}.sp").read_text()
            stop = re.search(r"(?m)^tran\s+\S+\s+([\d.]+)n\b", text)
            self.assertIsNotNone(stop, deck)
            schedule = json.loads((HERE.parent / "benches" / "stim" / f"{stim}.json").read_text())
            with self.subTest(deck=deck):
                self.assertGreaterEqual(float(stop[1]) * 1e-9, schedule["stop"] * 0.9999)
                self.assertIn(f"stim/{stim}.inc", text)
