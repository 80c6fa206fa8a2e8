# ==================================================================================================
# schedule.py: cycle stimulus and read schedules of the macro benches
# ==================================================================================================
import json

# --------------------------------------------------------------------------------------------------
# The framer's drive
# --------------------------------------------------------------------------------------------------
# The inputs taken at edge n change LAUNCH after edge n-1, as from the framer's flops. Power-down keeps
# the sequencer's timing of record: WLOFF rises in a CLK low phase after an idle edge and PD a cycle
# later; PD falls LAUNCH after edge k, WLOFF at the next CLK fall, and the first access is at edge k+1.
PERIOD             = 10e-9     # edge n crosses half the supply at n x PERIOD
LAUNCH             = 0.15e-9
EDGE               = 100e-12
DRIVER_OHMS        = 1e3       # between kit buf_2 (1.5 kohm) and buf_4 (0.8 kohm), Liberty delay slopes, typical
PIN_WIRE_FARADS    = 5e-15     # framer's cell to the macro's pin
RESET_RELEASE      = 2e-9      # RST_N of the sequencer rises in the first CLK low phase
SAMPLE_BEFORE_NEXT = 0.3e-9    # Q of a read at edge n is compared 0.3 ns before edge n+1
WORD_BITS          = 8
ADDRESS_BITS       = 5


# --------------------------------------------------------------------------------------------------
# Sequences
# --------------------------------------------------------------------------------------------------
def row_of(address):
    return address >> 1


def column_of(address, bit):
    """Column of bit i of a word: 2i + A0 (architecture, Organisation)."""
    return 2 * bit + (address & 1)


class Sequence:
    """A list of operations, one a CLK edge, and the power-down events between them."""

    def __init__(self, asleep=False, sequencer=False):
        self.ops       = []          # index n-1 holds the inputs taken at edge n
        self.asleep    = asleep      # start in power-down (PD=1, WLOFF=1: the sequencer's reset state)
        self.sequencer = sequencer   # PD and WLOFF from pwr_seq, driven by SLEEP and RST_N
        self.sleep_in  = []          # (time, level 0/1) changes of SLEEP after the start
        self.pd     = []       # (time, level 0/1) changes of PD after the start
        self.wloff  = []       # likewise for WLOFF
        self.reads  = []       # dicts: edge, address, expect, mask, pattern
        self.marks  = {}       # named times for the measurements (release, first read edge, ...)

    @property
    def edges(self):
        return len(self.ops)

    @staticmethod
    def edge_time(n):
        return n * PERIOD

    def idle(self, count=1):
        for _ in range(count):
            self.ops.append({"ce": 0, "we": 0, "address": 0, "data": 0})

    def write(self, address, data):
        self._check(address, data)
        self.ops.append({"ce": 1, "we": 1, "address": address, "data": data})

    def read(self, address, expect=None, mask=0xFF, pattern=""):
        """A read at the next edge; with `expect`, its Q is compared on the bits of `mask`."""
        self._check(address, expect or 0)
        self.ops.append({"ce": 1, "we": 0, "address": address, "data": 0})
        if expect is not None:
            self.reads.append({"edge": self.edges, "address": address, "expect": expect,
                               "mask": mask, "pattern": pattern})

    def sleep(self, hold_cycles, held=None):
        """Power down after an idle edge, stay down `hold_cycles` edges, and release just after the
        last of them. The next operation appended is the framer's first access after the release.
        `held` (ce, we, address, data) is what the framer's inputs present while the macro sleeps."""
        if hold_cycles < 1:
            raise ValueError("power-down needs at least one edge between entry and release")
        if not self.asleep or self.pd:
            self.idle()
            entry = self.edge_time(self.edges) + PERIOD / 2 + 1e-9     # CLK low, after an idle edge
            self.sleep_in.append((self.edge_time(self.edges) + LAUNCH, 1))
            self.wloff.append((entry, 1))
            self.pd.append((entry + PERIOD, 1))
            hold_cycles += 1
        for _ in range(hold_cycles):
            self.ops.append(dict(zip(("ce", "we", "address", "data"), held)) if held else
                            {"ce": 0, "we": 0, "address": 0, "data": 0})
        release = self.edge_time(self.edges) + LAUNCH
        self.pd.append((release, 0))
        self.sleep_in.append((release, 0))
        self.wloff.append((self.edge_time(self.edges) + PERIOD / 2 + 0.1e-9, 0))
        self.marks.setdefault("releases", []).append(release)
        self.marks.setdefault("first_access_edges", []).append(self.edges + 1)
        return release

    @staticmethod
    def _check(address, data):
        if not 0 <= address < 2 ** ADDRESS_BITS or not 0 <= data < 2 ** WORD_BITS:
            raise ValueError(f"address {address} or data {data} out of range")

    # Deck sources
    def _pwl(self, values):
        """PWL points for a per-edge 0/1 list: value k is held from edge k-1+LAUNCH to edge k+LAUNCH."""
        points, level = ["0", "0"], 0
        for n, value in enumerate(values, start=1):
            if value != level:
                start = self.edge_time(n - 1) + LAUNCH - EDGE / 2
                points += [f"{start:.4e}", "0" if level == 0 else "{vdd}",
                           f"{start + EDGE:.4e}", "0" if value == 0 else "{vdd}"]
                level = value
        return points

    @staticmethod
    def _pwl_events(events, level=0):
        points = ["0", "{vdd}" if level else "0"]
        for time, value in sorted(events):
            if value != level:
                start = time - EDGE / 2
                points += [f"{start:.4e}", "0" if level == 0 else "{vdd}",
                           f"{start + EDGE:.4e}", "0" if value == 0 else "{vdd}"]
                level = value
        return points

    def stop_time(self):
        return self.edge_time(self.edges + 1)

    def sources(self, title):
        """ngspice lines of the macro's input nets clk ce we a4..a0 d7..d0 pd wloff."""
        lines = [f"* ==================================================================================================\n* {title}",
                 "* ==================================================================================================\n"
                 "* Generated by tools/gen_stimulus.py with tools/sramlib/schedule.py; do not edit by hand\n"
                 "* (make generate).",
                 f"* {self.edges} edges, stop at {self.stop_time():.4e} s\n\n* Sources"]
        signals = {"ce": [op["ce"] for op in self.ops], "we": [op["we"] for op in self.ops]}
        for bit in reversed(range(ADDRESS_BITS)):
            signals[f"a{bit}"] = [(op["address"] >> bit) & 1 for op in self.ops]
        for bit in reversed(range(WORD_BITS)):
            signals[f"d{bit}"] = [(op["data"] >> bit) & 1 for op in self.ops]
        first = PERIOD - EDGE / 2
        lines.append(f"VSCLK src_clk 0 PULSE(0 {{vdd}} {first:.4e} {EDGE:.4e} {EDGE:.4e} "
                     f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        for name, values in signals.items():
            lines += self._wrap(f"VS{name.upper()} src_{name} 0 PWL(", self._pwl(values))
        if self.sequencer:
            controls = ["sleep", "rst_n"]
            lines += self._wrap("VSSLEEP src_sleep 0 PWL(", self._pwl_events(self.sleep_in, int(self.asleep)))
            lines += self._wrap("VSRST_N src_rst_n 0 PWL(", self._pwl_events([(RESET_RELEASE, 1)]))
        else:
            controls = ["pd", "wloff"]
            lines += self._wrap("VSPD src_pd 0 PWL(", self._pwl_events(self.pd, int(self.asleep)))
            lines += self._wrap("VSWLOFF src_wloff 0 PWL(", self._pwl_events(self.wloff, int(self.asleep)))
        # Not a kit buffer: ngspice stopped with "Timestep too small" at the internal node of a kit
        # buffer on CLK while it sat still (doc/design-notes.md, section 5).
        lines.append("\n* Framer's driver resistance and pin wire")
        for name in ["clk", *signals, *controls]:
            lines.append(f"XRD_{name.upper():<6} src_{name:<6} {name:<6} Rparasitic r={DRIVER_OHMS:g}")
            lines.append(f"XCW_{name.upper():<6} {name:<6} 0 cparasitic c={PIN_WIRE_FARADS * 1e15:g}f")
        return "\n".join(lines) + "\n"

    @staticmethod
    def _wrap(head, points):
        pairs = [f"{points[i]} {points[i + 1]}" for i in range(0, len(points), 2)]
        lines, line = [], head
        for pair in pairs:
            if len(line) > 90:
                lines.append(line)
                line = "+ "
            line += pair + " "
        lines.append(line.rstrip() + ")")
        return lines

    def schedule(self):
        """What the measurement needs: edge times, reads with their sample times, marks."""
        reads = [dict(read, edge_time=self.edge_time(read["edge"]),
                      sample_time=self.edge_time(read["edge"] + 1) - SAMPLE_BEFORE_NEXT)
                 for read in self.reads]
        return {"period": PERIOD, "launch": LAUNCH, "edges": self.edges, "stop": self.stop_time(), "asleep": self.asleep,
                "reads": reads, "pd": self.pd, "wloff": self.wloff, "sleep": self.sleep_in,
                "sequencer": self.sequencer, "marks": self.marks}


# --------------------------------------------------------------------------------------------------
# Cell patterns and files
# --------------------------------------------------------------------------------------------------
def initial_conditions(pattern, instance="xdut.xarr", rows=range(16), columns=range(16)):
    """.ic lines that set each cell's storage nodes: pattern(row, column) -> 0/1 (Q high for 1)."""
    lines = []
    for row in rows:
        for column in columns:
            bit = pattern(row, column)
            cell = f"{instance}.xr{row}c{column}"
            lines.append(f".ic v({cell}.q)={'{vdd}' if bit else '0'} v({cell}.qb)={'0' if bit else '{vdd}'}")
    return lines


def checkerboard(row, column):
    return (row + column) % 2


def word_of(pattern, address):
    """The word that a cell pattern stores at an address."""
    return sum(pattern(row_of(address), column_of(address, bit)) << bit for bit in range(WORD_BITS))


def write_files(sequence, stem, title, extra_lines=()):
    """Write STEM.inc (sources, buffers, initial conditions) and STEM.json (the schedule)."""
    with open(f"{stem}.inc", "w") as handle:
        handle.write(sequence.sources(title))
        for line in extra_lines:
            handle.write(line + "\n")
    with open(f"{stem}.json", "w") as handle:
        json.dump(sequence.schedule(), handle, indent=1)
        handle.write("\n")
