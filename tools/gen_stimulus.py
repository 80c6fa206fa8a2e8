#!/usr/bin/env python3
# ==================================================================================================
# gen_stimulus.py: writes the stimulus of the macro benches
# ==================================================================================================
# Usage: python3 tools/gen_stimulus.py [--check]; writes benches/stim/NAME.inc and NAME.json.
import io
import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sramlib.schedule import Sequence, checkerboard, initial_conditions, word_of, write_files  # noqa: E402

STIM = Path(__file__).resolve().parent.parent / "benches" / "stim"

# --------------------------------------------------------------------------------------------------
# The critical row and column
# --------------------------------------------------------------------------------------------------
CRIT_ROW, CRIT_COLUMN = 15, 15
CRIT_ROW_WORDS    = [2 * CRIT_ROW, 2 * CRIT_ROW + 1]      # words 30 (A0=0) and 31 (A0=1), all bits real
CRIT_COLUMN_WORDS = [2 * row + 1 for row in range(16)]    # bit 7 of the odd words 1, 3, ..., 31


def crit_cells():
    return [(CRIT_ROW, column) for column in range(16)] + [(row, CRIT_COLUMN) for row in range(15)]


def crit_mask(address):
    return 0xFF if address in CRIT_ROW_WORDS else 0x80


def crit_ic(pattern):
    lines = []
    for row, column in crit_cells():
        lines += initial_conditions(pattern, rows=[row], columns=[column])
    return lines


def inverse(pattern):
    return lambda row, column: 1 - pattern(row, column)


# --------------------------------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------------------------------
def crit_path():
    """Checkerboard and inverse over the critical row and column, one deck each: 17 words, each written
    and read once. Each deck starts from the other pattern, so every cell is written to its opposite value."""
    words = CRIT_ROW_WORDS[:1] + CRIT_COLUMN_WORDS
    for part, (name, pattern) in enumerate((("checkerboard", checkerboard), ("inverse", inverse(checkerboard)))):
        sequence = Sequence()
        sequence.idle(2)
        for address in words:
            sequence.write(address, word_of(pattern, address))
        for address in words:
            sequence.read(address, word_of(pattern, address), crit_mask(address), name)
        write_files(sequence, STIM / f"crit_path_{part}", f"crit_path_{part}.inc: crit_path stimulus, sram_crit, {name}",
                    crit_ic(inverse(pattern)))


def access():
    """Reads of the farthest cell (word 31, bit 7), each after a write of the opposite data in its slice."""
    sequence = Sequence()
    sequence.idle(2)
    measured = []
    sequence.read(30, 0x00, 0xFF, "setup")        # Q = 0x00 before the first measured read
    sequence.write(30, 0x00)                       # opposite data (0) in the slice
    sequence.read(31, 0xFF, 0xFF, "access")        # a 1 from the farthest cell, Q rises
    measured.append(len(sequence.reads) - 1)
    sequence.write(31, 0x00)
    sequence.write(30, 0xFF)                       # opposite data (1) in the slice
    sequence.read(31, 0x00, 0xFF, "access")        # a 0 from the farthest cell, Q falls
    measured.append(len(sequence.reads) - 1)
    sequence.read(30, 0xFF, 0xFF, "access")        # A0 toggles, Q rises
    sequence.read(31, 0x00, 0xFF, "access")        # A0 toggles back, a 0 again, Q falls
    measured.append(len(sequence.reads) - 1)
    sequence.write(31, 0xFF)
    sequence.write(30, 0x00)                       # opposite data (0) in the slice again
    sequence.read(30, 0x00, 0xFF, "access")        # Q stays 0x00
    sequence.read(31, 0xFF, 0xFF, "access")        # a 1 right after A0 toggles, Q rises
    measured.append(len(sequence.reads) - 1)
    sequence.marks["measured_reads"] = measured
    pattern = lambda row, column: 1 if row == CRIT_ROW and column % 2 else 0  # noqa: E731  word 31 = 0xFF, 30 = 0x00
    write_files(sequence, STIM / "access", "access.inc: access stimulus, sram_crit, farthest cell", crit_ic(pattern))


def wake():
    """Wake from a collapsed VDDP, with a write of inverted data presented while the macro sleeps. The
    retained pattern gives mixed words (0x55 on row 15), so the first read moves Q whatever state the
    output latches power up in."""
    def retained(row, column):
        return (row + column // 2) % 2
    sequence = Sequence(asleep=True, sequencer=True)
    victim = CRIT_ROW_WORDS[1]
    sequence.sleep(3, held=(1, 1, victim, 0xFF ^ word_of(retained, victim)))
    words = CRIT_ROW_WORDS + CRIT_COLUMN_WORDS[:-1]
    for address in [victim] + [word for word in words if word != victim]:
        sequence.read(address, word_of(retained, address), crit_mask(address), "retained")
    # The collapsed rail is set, not solved for: with the header off, VDDP hangs on leakage alone and the
    # operating point failed over to ngspice's transient fallback. Every node on VDDP follows it to 0 V.
    collapsed = ["\n* Initial state: VDDP collapsed to 0 V, the retained pattern in the cells",
                 ".ic v(xdut.xp.vddp)=0"]
    write_files(sequence, STIM / "wake", "wake.inc: wake stimulus, sram_crit from a collapsed VDDP", collapsed + crit_ic(retained))


# A new row every read, A0 every other read and the data every read (0x00 and 0xFF of the
# checkerboard in turn): the address flops, the predecoder and the word lines switch as in a table walk
POWER_ROWS = [0, 9, 3, 12, 6, 15, 5, 10, 2, 13, 7, 14, 4, 11]


def power():
    """A read every cycle over changing rows, with toggling data."""
    sequence = Sequence()
    sequence.idle(2)
    for cycle, row in enumerate(POWER_ROWS):
        address = 2 * row + cycle // 2 % 2
        sequence.read(address, word_of(checkerboard, address), 0xFF, "power")
    sequence.marks["window"] = [Sequence.edge_time(5), Sequence.edge_time(15)]   # ten whole cycles
    write_files(sequence, STIM / "power", "power.inc: power stimulus, sram256, a read every cycle",
                initial_conditions(checkerboard))


def pd_current():
    """Power-down from the start with CLK running; the macro holds a checkerboard."""
    sequence = Sequence(asleep=True, sequencer=True)
    sequence.ops += [{"ce": 0, "we": 0, "address": 0, "data": 0}] * 20
    sequence.marks["window"] = [Sequence.edge_time(10), Sequence.edge_time(20)]   # ten whole cycles
    write_files(sequence, STIM / "pd_current", "pd_current.inc: pd_current stimulus, sram256 asleep, CLK running",
                initial_conditions(checkerboard))


def full_array(part, parts=4):
    """Rows 4*part .. 4*part+3 of the whole-array run, checkerboard then inverse, each read twice after a
    power-down. The other cells start at the inverse."""
    sequence = Sequence()
    sequence.idle(2)
    rows = range(16 // parts * part, 16 // parts * (part + 1))
    words = [2 * row + a0 for row in rows for a0 in (0, 1)]
    for name, pattern in (("checkerboard", checkerboard), ("inverse", inverse(checkerboard))):
        for address in words:
            sequence.write(address, word_of(pattern, address))
        sequence.sleep(1)
        for address in words + words[::-1]:
            sequence.read(address, word_of(pattern, address), 0xFF, name)
    write_files(sequence, STIM / f"full_array_{part}", f"full_array_{part}.inc: full_array stimulus, sram256 rows {rows[0]}-{rows[-1]}",
                initial_conditions(inverse(checkerboard)))


# --------------------------------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------------------------------
def generate():
    crit_path()
    access()
    wake()
    power()
    pd_current()
    for part in range(4):
        full_array(part)


def main():
    global STIM
    if "--check" in sys.argv[1:]:
        committed = STIM
        with tempfile.TemporaryDirectory() as folder:
            STIM = Path(folder)
            generate()
            for made in sorted(STIM.iterdir()):
                other = committed / made.name
                if not other.exists() or other.read_text() != made.read_text():
                    sys.exit(f"{other} differs from what tools/gen_stimulus.py writes: run make generate")
        return
    STIM.mkdir(parents=True, exist_ok=True)
    generate()


if __name__ == "__main__":
    main()
