# ==================================================================================================
# sense_slice.py: layout of the sense slice from kit PCells
# ==================================================================================================
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_slice.py
# writes build/layout/sense_slice.gds; -rd out=PATH writes elsewhere, -rd plot=1 also draws
# doc/sense_slice_layout.png.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, picture, write  # noqa: E402

# --------------------------------------------------------------------------------------------------
# Rules
# --------------------------------------------------------------------------------------------------
PITCH      = 0.44    # Metal2 track pitch (0.20 wide, 0.24 apart)
TRACK_W    = 0.20
STUB_W     = 0.16    # Metal1 stub, as the PCell's source/drain strips
GAP        = 0.40    # Activ to Activ between neighbours in a row
GATE_PAD   = 0.25    # gate contact's lower edge above the Activ edge (Cnt.e 0.14; M1.b to the strips)
FIRST_GATE = 0.80    # first gate-side track centre from the Activ edge
FIRST_SD   = 0.45    # first source/drain-side track centre from the farthest Activ edge
TAP_W      = 0.36    # tap Activ width
TAP_H      = 0.78    # tap Activ height (two contacts)

# --------------------------------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------------------------------
# name, kind, w, l, ng, strip nets (left to right), gate net. Kind "n"/"p" is a MOS, "tap" a well or
# substrate tie, "gap" extra space of width w that also ends a well. A gate "=latch" has no contact
# in its row: its poly runs on to the latch device facing it in the other amplifier row (the
# cross-coupled pair). A strip net ending in ">" or "<" has no stub of its own: a Metal1 bar along
# the Activ edge joins it to the neighbour's strip on that side; "NET@dx" starts the stub dx um to
# the side. Both keep SO and SOB Metal1 away from the latch poly of the other output.
R1 = [  # PMOS: column selects on VDD; data-line precharge and write driver on VDDP
    ("TAP_R1A",    "tap", 0,    0,    1, ["VDD"],               None),
    ("XS1.XPTB",   "p",   0.80, 0.13, 1, ["BLB1", "DLB"],       "SEL1_N"),
    ("XS0.XPTB",   "p",   0.80, 0.13, 1, ["BLB0", "DLB"],       "SEL0_N"),
    ("XS0.XPT",    "p",   0.80, 0.13, 1, ["DL", "BL0"],         "SEL0_N"),
    ("XS1.XPT",    "p",   0.80, 0.13, 1, ["DL", "BL1"],         "SEL1_N"),
    ("GAP_R1",     "gap", 1.70, 0,    1, [],                    None),
    ("XPD.XPBLB",  "p",   0.60, 0.13, 1, ["DLB", "VDDP"],       "PRED_N"),
    ("XWD.XPH0",   "p",   0.30, 0.13, 1, ["DLB", "VDDP"],       "DL"),
    ("XPD.XPEQ",   "p",   0.30, 0.13, 1, ["DLB", "DL"],         "PRED_N"),
    ("XWD.XPH1",   "p",   0.30, 0.13, 1, ["VDDP", "DL"],        "DLB"),
    ("XPD.XPBL",   "p",   0.60, 0.13, 1, ["DL", "VDDP"],        "PRED_N"),
    ("TAP_R1B",    "tap", 0,    0,    1, ["VDDP"],              None),
    ("XWD.XPI",    "p",   0.30, 0.13, 1, ["DN", "VDDP"],        "D"),
]
R2 = [  # bit-line precharge on VDDP; NMOS: column selects around the write driver
    ("TAP_R2P",    "tap", 0,    0,    1, ["VDDP~2"],            None),
    ("XP0.XPBL",   "p",   0.60, 0.13, 1, ["VDDP~2", "BL0"],     "PRE0_N"),
    ("XP0.XPEQ",   "p",   0.30, 0.13, 1, ["BL0", "BLB0"],       "PRE0_N"),
    ("XP0.XPBLB",  "p",   0.60, 0.13, 1, ["BLB0", "VDDP~2"],    "PRE0_N"),
    ("XP1.XPBL",   "p",   0.60, 0.13, 1, ["VDDP~2", "BL1"],     "PRE1_N"),
    ("XP1.XPEQ",   "p",   0.30, 0.13, 1, ["BL1", "BLB1"],       "PRE1_N"),
    ("XP1.XPBLB",  "p",   0.60, 0.13, 1, ["BLB1", "VDDP~2"],    "PRE1_N"),
    ("GAP_R2",     "gap", 0.10, 0,    1, [],                    None),
    ("TAP_R2A",    "tap", 0,    0,    1, ["VSS"],               None),
    ("XS1.XNTB",   "n",   0.80, 0.13, 1, ["BLB1", "DLB"],       "SEL1"),
    ("XS0.XNTB",   "n",   0.80, 0.13, 1, ["BLB0", "DLB"],       "SEL0"),
    ("XWD.XND1",   "n",   1.00, 0.13, 1, ["NB", "DLB"],         "D"),
    ("XWD.XNE1",   "n",   1.00, 0.13, 1, ["NB", "VSS"],         "WDEN"),
    ("XWD.XNE0",   "n",   1.00, 0.13, 1, ["VSS", "NA"],         "WDEN"),
    ("XWD.XND0",   "n",   1.00, 0.13, 1, ["NA", "DL"],          "DN"),
    ("XS0.XNT",    "n",   0.80, 0.13, 1, ["DL", "BL0"],         "SEL0"),
    ("XS1.XNT",    "n",   0.80, 0.13, 1, ["DL", "BL1"],         "SEL1"),
    ("XWD.XNI",    "n",   0.20, 0.13, 1, ["DN", "VSS"],         "D"),
    ("TAP_R2B",    "tap", 0,    0,    1, ["VSS"],               None),
]
R3 = [  # PMOS of the amplifier, on VDD
    ("TAP_R3A",    "tap", 0,    0,    1, ["VDD"],               None),
    ("XSA.XPT",    "p",   1.00, 0.13, 1, ["DL", "SO"],          "SAE"),
    ("XSA.XPC",    "p",   1.20, 0.30, 1, ["DL", "SO>"],         "=latch"),
    ("XSA.XPRE",   "p",   0.30, 0.13, 1, ["SO", "SOB"],         "PRED_N"),
    ("XSA.XPCB",   "p",   1.20, 0.30, 1, ["SOB<", "DLB"],       "=latch"),
    ("XSA.XPTB",   "p",   1.00, 0.13, 1, ["SOB", "DLB"],        "SAE"),
    ("XSA.XPEQ",   "p",   0.40, 0.13, 1, ["X", "XB"],           "SAE"),
    ("TAP_R3B",    "tap", 0,    0,    1, ["VDD"],               None),
]
R4 = [  # NMOS of the amplifier: tail, input pair A B B A between dummies, latch over the latch PMOS
    # The pair's drains face inward, so each X and XB strip has one T strip and one strip of the
    # other side beside it, and the dummies' VSS strips face T only.
    ("TAP_R4A",    "tap", 0,    0,    1, ["VSS"],               None),
    ("XSA.XNT",    "n",   3.00, 0.13, 2, ["VSS", "T", "VSS"],   "SAE"),
    ("DUMMY_L",    "n",   1.50, 0.30, 1, ["VSS", "VSS"],        "VSS"),
    ("XSA.XNI_A",  "n",   1.50, 0.30, 1, ["T", "X"],            "DLB"),
    ("XSA.XNIB_A", "n",   1.50, 0.30, 1, ["XB", "T"],           "DL"),
    ("XSA.XNIB_B", "n",   1.50, 0.30, 1, ["T", "XB"],           "DL"),
    ("XSA.XNI_B",  "n",   1.50, 0.30, 1, ["X", "T"],            "DLB"),
    ("DUMMY_R",    "n",   1.50, 0.30, 1, ["VSS", "VSS"],        "VSS"),
    ("XSA.XNC",    "n",   1.50, 0.30, 1, ["X", "SO@0.30"],      "=latch"),
    ("TAP_R4B",    "tap", 0,    0,    1, ["VSS"],               None),
    ("XSA.XNCB",   "n",   1.50, 0.30, 1, ["SOB@-0.32", "XB"],   "=latch"),
    ("TAP_R4C",    "tap", 0,    0,    1, ["VSS"],               None),
]

# --------------------------------------------------------------------------------------------------
# Channels
# --------------------------------------------------------------------------------------------------
# A row's source/drain stubs go to the channel on one side, its gate stubs to the other, each onto a
# Metal2 track of its net; Metal3 links join a net's tracks across channels.
# Slots of each channel, bottom to top; a slot holds nets whose tracks do not overlap.
# Empty slots keep DL and DLB apart and off the bit lines (S12) and the latch's gate contacts clear
# (M). "VDDP~2" is a second VDDP track in S12, joined by the VDDP link, so the supply stubs of R1 and
# R2 do not cross the column-select stubs.
# The order of M sets the amplifier's offset without mismatch: a fraction of a femtofarad more on X
# than on XB, or from XB to SOB than from X to SO, moves it by several millivolts. This order, with X
# and XB over one span, gave -1.1 mV at tt on the extracted slice; the first order (SO with T, SOB
# with VSS, X below XB, drains outward) gave -15.4 mV (doc/design-notes.md, section 4).
CHANNELS = {
    "G1":  [["SEL1_N", "D"], ["SEL0_N"], ["DLB"], ["PRED_N"], ["DL"]],
    "S12": [["VDDP"], ["VDD", "DN"], ["DLB"], [], ["DL"], [], ["BL0"], ["BLB0"], ["BLB1"], ["BL1"], ["NA", "NB"], ["VSS", "VDDP~2"]],
    "G23": [["SEL1", "PRE0_N"], ["SEL0", "PRE1_N"], ["D"], ["WDEN", "DN"], [], ["VDD"], ["SAE"], ["PRED_N"]],
    "M":   [["DL"], ["DLB"], [], ["T"], ["SOB"], ["SO"], [], ["VSS"], [], ["X"], ["XB"]],
    "G4":  [["DLB", "SAE"], ["VSS"], ["DL"]],
}

# Nets of a group get tracks over one common span: the amplifier's internal nodes see equal wire.
MATCHED = {"M": [("X", "XB")]}

# --------------------------------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sense_slice")
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    """Draw one rectangle in um."""
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


pcell_cache = {}


def mos(kind, w, l, ng):
    """One kit PCell variant, made once."""
    key = (kind, w, l, ng)
    if key not in pcell_cache:
        name = "nmos" if kind == "n" else "pmos"
        params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": str(ng)}
        pcell_cache[key] = layout.create_cell(name, "SG13_dev", params)
    return pcell_cache[key]


def gate_offset(device):
    """Poly's distance from the Activ edge: the PCell widens fingers under 0.3 um to their contacts."""
    return 0.34 if device[2] / device[4] >= 0.30 else 0.37


def finger_pitch(device):
    return device[3] + 2 * gate_offset(device) - 0.30


def width_of(device):
    """Activ width of a PCell, a tap or a gap."""
    _, kind, w, l, ng, _, _ = device
    if kind == "tap":
        return TAP_W
    if kind == "gap":
        return w
    return 0.30 + ng * finger_pitch(device)


def height_of(device):
    """Activ height: one finger's width, at least the contact pad of a narrow finger."""
    return TAP_H if device[1] == "tap" else max(device[2] / device[4], 0.30)


def row_height(devices):
    return max(height_of(d) for d in devices if d[1] != "gap")


stubs = []    # (channel, net, x, y_start, direction)
placed = {}   # name -> (x0, y0, width, height)


def place_row(devices, x_start, y_gate, gates_up, sd_channel, gate_channel, taps_to_gate=False,
              align=None):
    """Place one row with its gate-side Activ edges on y_gate, devices left to right."""
    x = x_start
    well, select, runs, wells = [], [], [], []
    sd_dir = -1 if gates_up else 1
    for device in devices:
        name, kind, w, l, ng, nets, gate = device
        if align and name in align:
            if align[name] < x - 1e-6:
                raise RuntimeError(f"{name} cannot sit at {align[name]:.2f}")
            x = align[name]
        width, height = width_of(device), height_of(device)
        if kind == "gap":
            runs.append(select[:])
            select.clear()
            wells.append(well[:])
            well.clear()
            x += width + GAP
            continue
        y0 = y_gate - height if gates_up else y_gate

        # tap: two contacts, its stub to the supply track
        if kind == "tap":
            box("Activ", x, y0, x + TAP_W, y0 + TAP_H)
            cx = x + TAP_W / 2
            for cy in (y0 + 0.14, y0 + 0.48):
                box("Cont", cx - 0.08, cy, cx + 0.08, cy + 0.16)
            box("Metal1", cx - 0.08, y0 + 0.09, cx + 0.08, y0 + 0.69)
            if nets[0] == "VSS":
                box("pSD", x - 0.10, y0 - 0.10, x + TAP_W + 0.10, y0 + TAP_H + 0.10)
            else:
                well.append((x, y0, x + TAP_W, y0 + TAP_H))
            runs.append(select[:])
            select.clear()
            direction = -sd_dir if taps_to_gate else sd_dir
            channel = gate_channel if taps_to_gate else sd_channel
            stubs.append((channel, nets[0], cx, y0 + (0.69 if direction > 0 else 0.09), direction))

        # transistor: kit PCell, source/drain stubs, gate contacts
        else:
            cell = mos(kind, w, l, ng)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y0))))
            if kind == "p":
                well.append((x, y0, x + width, y0 + height))
                select.append((x - 0.18, y0 - 0.30, x + width + 0.18, y0 + height + 0.30))
            else:
                runs.append(select[:])
                select.clear()
            pitch = finger_pitch(device)
            edge = y0 + height if sd_dir > 0 else y0
            for k, net in enumerate(nets):
                sx = x + 0.15 + k * pitch

                # bridged strip: a Metal1 bar along the Activ edge to the neighbour's strip, no stub
                if net[-1] in "<>":
                    tx = x + width + GAP + 0.15 if net[-1] == ">" else x - GAP - 0.15
                    box("Metal1", min(sx, tx) - 0.08, edge - 0.16 * sd_dir, max(sx, tx) + 0.08, edge)
                    continue

                # jogged strip: the stub starts beside the strip, clear of the latch poly next to it
                net, _, jog = net.partition("@")
                dx = float(jog) if jog else 0.0
                if dx:
                    box("Metal1", min(sx, sx + dx) - 0.08, edge - 0.05 * sd_dir, max(sx, sx + dx) + 0.08,
                        edge + 0.16 * sd_dir)
                stubs.append((sd_channel, net, sx + dx, edge - 0.05 * sd_dir, sd_dir))
            for k in range(ng):
                if gate == "=latch":
                    continue
                gx = x + gate_offset(device) + k * pitch + l / 2
                sign = -sd_dir
                half = max(l / 2, 0.15)
                box("GatPoly", gx - l / 2, y_gate, gx + l / 2, y_gate + sign * 0.18)
                box("GatPoly", gx - half, y_gate + sign * 0.18, gx + half, y_gate + sign * (GATE_PAD + 0.23))
                box("Cont", gx - 0.08, y_gate + sign * GATE_PAD, gx + 0.08, y_gate + sign * (GATE_PAD + 0.16))
                box("Metal1", gx - 0.08, y_gate + sign * (GATE_PAD - 0.05), gx + 0.08, y_gate + sign * (GATE_PAD + 0.21))
                stubs.append((gate_channel, gate, gx, y_gate + sign * (GATE_PAD + 0.21), sign))
        placed[name] = (x, y0, width, height)
        x += width + GAP

    # p+ select: one rectangle over each run of neighbouring PMOS (pSD.b)
    runs.append(select)
    for run in runs:
        if run:
            box("pSD", min(r[0] for r in run), min(r[1] for r in run), max(r[2] for r in run), max(r[3] for r in run))

    # n-well: one rectangle over each run of PMOS and n-taps between gaps
    wells.append(well)
    for run in wells:
        if run:
            box("NWell", min(e[0] for e in run) - 0.31, min(e[1] for e in run) - 0.31,
                max(e[2] for e in run) + 0.31, max(e[3] for e in run) + 0.31)


def slots_from(channel, base):
    return [base + i * PITCH for i in range(len(CHANNELS[channel]))]


# --------------------------------------------------------------------------------------------------
# Vertical plan
# --------------------------------------------------------------------------------------------------
# Bottom to top: G1, R1 (gates down), S12, R2 (gates up), G23, R3 (gates down), M, R4 (gates up), G4.
SLOTS = {"G1": slots_from("G1", 0.0)}
y_r1_gate = SLOTS["G1"][-1] + FIRST_GATE
SLOTS["S12"] = slots_from("S12", y_r1_gate + row_height(R1) + FIRST_SD)
y_r2_gate = SLOTS["S12"][-1] + FIRST_SD + row_height(R2)
SLOTS["G23"] = slots_from("G23", y_r2_gate + FIRST_GATE)
y_r3_gate = SLOTS["G23"][-1] + FIRST_GATE
SLOTS["M"] = slots_from("M", y_r3_gate + row_height(R3) + FIRST_SD)
y_r4_gate = SLOTS["M"][-1] + FIRST_SD + row_height(R4)
SLOTS["G4"] = slots_from("G4", y_r4_gate + FIRST_GATE)

# --------------------------------------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------------------------------------
# The data-line equaliser in R1 sets the DL and DLB links; the write driver's stack sits centred over
# it, with the column-select NMOS on either side, and the amplifier starts just right of the DL link.
# R4's latch NMOS sit over the latch PMOS of R3, so each cross-coupled gate is one poly line.
def offset_in(row, name):
    """Distance from a row's start to the left edge of one of its devices."""
    names = [d[0] for d in row]
    return sum(width_of(d) + GAP for d in row[:names.index(name)])


x_equaliser = offset_in(R1, "XPD.XPEQ")
x_stack     = offset_in(R2, "XWD.XNE0") - GAP / 2
x_r2        = x_equaliser + 0.435 - x_stack
x_transfer  = x_equaliser + 0.93
x_latch     = x_transfer + offset_in(R3, "XSA.XPC") - offset_in(R3, "XSA.XPT")
x_latch_b   = x_transfer + offset_in(R3, "XSA.XPCB") - offset_in(R3, "XSA.XPT")

place_row(R1, 0.0, y_r1_gate, False, "S12", "G1", align={"XWD.XPI": x_r2 + offset_in(R2, "XWD.XNI")})
place_row(R2, x_r2, y_r2_gate, True, "S12", "G23")
place_row(R3, x_transfer - offset_in(R3, "XSA.XPT"), y_r3_gate, False, "M", "G23", taps_to_gate=True)
place_row(R4, x_latch - offset_in(R4, "XSA.XNC"), y_r4_gate, True, "M", "G4", taps_to_gate=True,
          align={"XSA.XNC": x_latch, "XSA.XNCB": x_latch_b})

# --------------------------------------------------------------------------------------------------
# Latch gates
# --------------------------------------------------------------------------------------------------
# Poly from each latch PMOS to the NMOS above it; a poly tab, turned away from the drain strips,
# carries the contact onto the track of the gate's net (SOB for XPC/XNC, SO for XPCB/XNCB).
LATCH_TABS = {}
for pmos_name, nmos_name, net, side in (("XSA.XPC", "XSA.XNC", "SOB", -1), ("XSA.XPCB", "XSA.XNCB", "SO", 1)):
    x0, y0, _, h = placed[pmos_name]
    gx = x0 + 0.49
    box("GatPoly", gx - 0.15, y0 + h, gx + 0.15, placed[nmos_name][1])
    yc = SLOTS["M"][[i for i, nets in enumerate(CHANNELS["M"]) if net in nets][0]]
    tx = gx + side * 0.21
    box("GatPoly", min(gx, tx) - 0.15, yc - 0.15, max(gx, tx) + 0.15, yc + 0.15)
    box("Cont", tx - 0.08, yc - 0.08, tx + 0.08, yc + 0.08)
    box("Metal1", tx - 0.15, yc - 0.15, tx + 0.15, yc + 0.15)
    box("Via1", tx - 0.095, yc - 0.095, tx + 0.095, yc + 0.095)
    LATCH_TABS[net] = tx

# --------------------------------------------------------------------------------------------------
# Links
# --------------------------------------------------------------------------------------------------
# Metal3 column of each net with tracks in more than one channel, x in um. Metal3 runs over the
# devices; only its own tracks get a Via2. VSS runs between DL and DLB.
def strip_x(name, k):
    x0 = placed[name][0]
    return x0 + 0.15 + k * finger_pitch(next(d for d in R1 + R2 + R3 + R4 if d[0] == name))


LINKS = {
    "DLB":    x_equaliser - 0.15,
    "VSS":    x_equaliser + 0.435,
    "DL":     x_transfer + 0.09,
    "PRED_N": strip_x("XPD.XPBL", 1) + 0.35,
    "D":      strip_x("XWD.XPI", 1) + 0.35,
    "DN":     strip_x("XWD.XNI", 0) - 0.30,
    "VDD":    strip_x("TAP_R1A", 0) + 0.40,
    "VDDP":   strip_x("TAP_R1A", 0) - 0.50,
    "SAE":    strip_x("XSA.XNT", 0) - 0.40,
}

# --------------------------------------------------------------------------------------------------
# Stubs, tracks and vias
# --------------------------------------------------------------------------------------------------
def slot_of(channel, net):
    for i, nets in enumerate(CHANNELS[channel]):
        if net in nets:
            return SLOTS[channel][i]
    raise RuntimeError(f"{net} has no slot in {channel}")


# Two stubs of a net closer than 0.40 um share one via: a Metal1 bridge joins their pads.
track_x = {}
for channel, net, x, y_start, direction in stubs:
    yc = slot_of(channel, net)
    box("Metal1", x - STUB_W / 2, y_start, x + STUB_W / 2, yc + direction * 0.145)
    near = [v for v in track_x.get((channel, net), []) if abs(v - x) < 0.40]
    if near:
        box("Metal1", min(x, near[0]) - 0.105, yc - 0.145, max(x, near[0]) + 0.105, yc + 0.145)
        continue
    box("Metal1", x - 0.105, yc - 0.145, x + 0.105, yc + 0.145)
    box("Via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    track_x.setdefault((channel, net), []).append(x)
for net, tx in LATCH_TABS.items():
    track_x[("M", net)].append(tx)

# Stubs entering a shared channel from both sides must keep Metal1 spacing.
for i, (c1, n1, x1, s1, d1) in enumerate(stubs):
    for c2, n2, x2, s2, d2 in stubs[i + 1:]:
        if c1 != c2 or n1 == n2 or d1 == d2 or abs(x1 - x2) > 0.40:
            continue
        e1, e2 = slot_of(c1, n1) + d1 * 0.145, slot_of(c2, n2) + d2 * 0.145
        lo1, hi1, lo2, hi2 = min(s1, e1), max(s1, e1), min(s2, e2), max(s2, e2)
        if lo1 < hi2 + 0.18 and lo2 < hi1 + 0.18:
            raise RuntimeError(f"stubs of {n1} and {n2} meet at x={x1:.2f} in {c1}")

link_slots = {}
for (channel, net), xs in track_x.items():
    base = net.split("~")[0]
    if base in LINKS:
        xs.append(LINKS[base])
        link_slots.setdefault(base, []).append(slot_of(channel, net))

TRACKS = {}
for (channel, net), xs in track_x.items():
    group = next((g for g in MATCHED.get(channel, []) if net in g), [net])
    spread = [x for member in group for x in track_x[(channel, member)]]
    x1, x2 = min(spread) - 0.20, max(spread) + 0.20
    if x2 - x1 < 0.80:
        x1, x2 = (x1 + x2) / 2 - 0.40, (x1 + x2) / 2 + 0.40
    yc = slot_of(channel, net)
    box("Metal2", x1, yc - TRACK_W / 2, x2, yc + TRACK_W / 2)
    TRACKS[(channel, net)] = (x1, x2, yc)

# Tracks sharing a slot, and links side by side, must keep their spacing (Metal2.b, Metal3.b).
for (c1, n1), (a1, b1, y1) in TRACKS.items():
    for (c2, n2), (a2, b2, y2) in TRACKS.items():
        if (c1, n1) < (c2, n2) and abs(y1 - y2) < 0.3 and a1 < b2 + 0.21 and a2 < b1 + 0.21:
            raise RuntimeError(f"tracks {c1}/{n1} ({a1:.2f}..{b1:.2f}) and {c2}/{n2} ({a2:.2f}..{b2:.2f}) overlap")
spans = {net: (min(ys) - 0.15, max(ys) + 0.15) for net, ys in link_slots.items() if len(ys) > 1}
for n1, (lo1, hi1) in spans.items():
    for n2, (lo2, hi2) in spans.items():
        if n1 < n2 and abs(LINKS[n1] - LINKS[n2]) < 0.41 and lo1 < hi2 and lo2 < hi1:
            raise RuntimeError(f"links {n1} and {n2} overlap")

for net, (lo, hi) in spans.items():
    x = LINKS[net]
    box("Metal3", x - 0.10, lo, x + 0.10, hi)
    for yc in link_slots[net]:
        box("Via2", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)

# --------------------------------------------------------------------------------------------------
# Clean-up and ports
# --------------------------------------------------------------------------------------------------
# The PCells carry their own pin shapes and device texts (layer 63/0 is Magic's LVS text layer), which
# could name nets in the extraction.
top.flatten(-1, True)
for name in ("M1pin", "Polypin", "HeatTrans", "TEXT"):
    top.shapes(L[name]).clear()

PORTS = {  # port: channel of the labelled track
    "BL0":    "S12", "BLB0":   "S12", "BL1":  "S12", "BLB1": "S12",
    "PRE0_N": "G23", "PRE1_N": "G23", "PRED_N": "G1", "SEL0_N": "G1", "SEL1_N": "G1",
    "SEL0":   "G23", "SEL1":   "G23", "D":    "G23", "WDEN": "G23", "SAE":  "G23",
    "SO":     "M",   "SOB":    "M",
    "VDDP":   "S12", "VSS":    "S12", "VDD":  "G23",
}
for port, channel in PORTS.items():
    x1, x2, yc = TRACKS[(channel, port)]
    top.shapes(L["M2pin"]).insert(db.DBox(x1, yc - TRACK_W / 2, x2, yc + TRACK_W / 2))
    top.shapes(L["M2pin"]).insert(db.DText(port, db.DTrans(db.DVector((x1 + x2) / 2, yc))))

# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
gds = write(layout, "sense_slice", globals().get("out"))
bbox = top.dbbox()
print(f"sense_slice: {bbox.width():.2f} um x {bbox.height():.2f} um, written to {gds}")

if globals().get("plot") not in (None, "", "0"):     # klayout -rd plot=1
    caption = (f"sense_slice, drawn layout ({bbox.width():.2f} x {bbox.height():.2f} um), "
               "from layout/sense_slice.py -rd plot=1")
    picture(gds, "sense_slice_layout.png", db.DBox(bbox.left - 0.5, bbox.bottom - 1.6, bbox.right + 0.5, bbox.top + 0.5),
            1000, int(1000 * (bbox.height() + 2.1) / (bbox.width() + 1.0)), (caption, bbox.left, bbox.bottom - 0.8, 0.6))
