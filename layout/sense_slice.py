# ==================================================================================================
# sense_slice.py: sense slice drawn at the pitch of two cells
# ==================================================================================================
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sense_slice.py
# reads build/layout/bitcell.gds (layout/bitcell.py) and writes build/layout/sense_slice.gds;
# -rd out=PATH writes elsewhere, -rd plot=1 also draws doc/sense_slice_layout.png.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, ROOT, picture, rules, write  # noqa: E402

# --------------------------------------------------------------------------------------------------
# Rules
# --------------------------------------------------------------------------------------------------
RULE = rules()

ACT_SPACE    = RULE["Act_b"]      # 0.21
ENDCAP       = RULE["Gat_c"]      # 0.18, poly past Activ
SD_EXT       = RULE["Act_c"]      # 0.23, Activ past a gate
POLY_TO_ACT  = RULE["Gat_d"]      # 0.07
POLY_SPACE   = RULE["Gat_b"]      # 0.18
CONT         = RULE["Cnt_a"]      # 0.16
CONT_SPACE   = RULE["Cnt_b"]      # 0.18
CONT_IN      = RULE["Cnt_c"]      # 0.07, Activ and GatPoly around Cont
GCONT_TO_ACT = RULE["Cnt_e"]      # 0.14, Cont on GatPoly to Activ
CONT_TO_GATE = RULE["Cnt_f"]      # 0.11, Cont on Activ to GatPoly
M1_WIDTH     = RULE["M1_a"]       # 0.16
M1_END       = RULE["M1_c1"]      # 0.05, Metal1 endcap over Cont and Via1
VIA          = RULE["V1_a"]       # 0.19, every via
VIA_IN       = RULE["V1_c"]       # 0.01, Metal1 beside Via1
MN_WIDTH     = RULE["Mn_a"]       # 0.20, Metal2 to Metal4
MN_SPACE     = RULE["Mn_b"]       # 0.21
MN_IN        = RULE["Mn_c"]       # 0.005, Metal2 to Metal4 beside a via
MN_END       = RULE["Vn_c1"]      # 0.05, Metal2 to Metal4 endcap over a via
NW_PMOS      = RULE["NW_c"]       # 0.31, NWell around P+ Activ
NW_NMOS      = RULE["NW_d"]       # 0.31, NWell to N+ Activ
NW_APART     = RULE["NW_b1"]      # 1.80, between wells on different nets
PSD_GATE     = RULE["pSD_i"]      # 0.30, pSD around PMOS gates and from NMOS gates

END_STRIP    = CONT_TO_GATE + CONT + CONT_IN   # 0.34, source or drain at the end of a chain
MID_STRIP    = 2 * CONT_TO_GATE + CONT         # 0.38, shared source or drain
PAD          = CONT + 2 * CONT_IN              # 0.30, poly square around a gate contact
PAD_OUT      = 0.33                            # gate contact's centre beyond its Activ
PITCH        = MN_WIDTH + MN_SPACE             # 0.41, Metal2 to Metal4 track pitch
TIE          = 0.36                            # tie Activ square (Act.d area), as the cell's
PSD_TIE_SQ   = 0.52                            # substrate tie's pSD square (pSD.k area)
M1_AREA_HALF = 0.155                           # half of a Metal1 square of the least area (M1.d)
MN_LENGTH    = 0.72                            # a 0.20 um Metal2 or Metal3 piece of the least area (Mn.d)
L_MIN        = 0.13                            # minimum gate length

# Devices of cells/sense_slice.sp and its parts, W and L in um (LVS compares them). A device drawn
# as fingers in parallel has each finger's W here.
W_PRE,  W_PRE_EQ     = 0.60, 0.30         # precharge.sp: XPBL/XPBLB, XPEQ
W_SEL                = 0.80               # colsel.sp: all four
W_HOLD, W_INV_P      = 0.30, 0.30         # wdrv.sp: XPH0/XPH1, XPI
W_WD,   W_INV_N      = 1.00, 0.20         # wdrv.sp: XND0/XNE0/XND1/XNE1, XNI
W_PT,   W_PC,  L_PC  = 0.50, 0.60, 0.30   # mpsa.sp: XPT/XPTB and XPC/XPCB, two fingers each
W_PRE_SO, W_EQ       = 0.30, 0.40         # mpsa.sp: XPRE, XPEQ
W_IN,   W_LATCH, L_AMP = 1.50, 0.75, 0.30 # mpsa.sp: XNI/XNIB and XNC/XNCB, two fingers each
W_TAIL               = 1.50               # mpsa.sp: XNT, two fingers

# --------------------------------------------------------------------------------------------------
# The cell above
# --------------------------------------------------------------------------------------------------
# The slice hangs under the array, its top edge on y = 0, two cells wide: column 0 is the cell and
# column 1 its mirror, so the bit lines enter in the order BL0 BLB0 BLB1 BL1.
cell_gds = os.path.join(ROOT, "build", "layout", "bitcell.gds")
if not os.path.exists(cell_gds):
    raise RuntimeError("build/layout/bitcell.gds is missing: layout/bitcell.py draws it, before this script")
cell_layout = db.Layout()
cell_layout.read(cell_gds)
cell = cell_layout.cell("bitcell")
if cell is None:
    raise RuntimeError("build/layout/bitcell.gds holds no cell bitcell")
cell_labels = {}
for index in cell_layout.layer_indexes():
    for shape in cell.shapes(index).each():
        if shape.is_text():
            cell_labels[shape.text_string] = shape.dtext.trans.disp
CELL_WIDTH = cell.dbbox_per_layer(cell_layout.layer(*LAYERS["prBoundary"])).width()
Y_ARRAY_WELL = cell.dbbox_per_layer(cell_layout.layer(*LAYERS["NWell"])).bottom   # 1.32

WIDTH   = 2 * CELL_WIDTH                        # 5.68
XC      = CELL_WIDTH                            # 2.84, the slice's centre
X_BL    = {"BL0": cell_labels["BL"].x, "BLB0": cell_labels["BLB"].x}
X_BL["BLB1"] = WIDTH - X_BL["BLB0"]             # 3.25
X_BL["BL1"]  = WIDTH - X_BL["BL0"]              # 5.27
X_STRAP = (cell_labels["VDD"].x, WIDTH - cell_labels["VDD"].x)   # VDD straps on Metal4, 1.42 and 4.26


def mirror(x):
    """The x of a shape's mirror about the slice's centre."""
    return WIDTH - x


def same(x):
    return x


SWAP = {"DL": "DLB", "DLB": "DL", "SO": "SOB", "SOB": "SO", "X": "XB", "XB": "X"}


def swapped(items):
    """The same chain for the other side: DL and DLB, SO and SOB, X and XB exchanged."""
    return [tuple(SWAP.get(f, f) if isinstance(f, str) else f for f in item) for item in items]


# --------------------------------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sense_slice")
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4"}
WAY = {1: "h", 2: "v", 3: "h", 4: "v"}          # each metal's endcaps lie along its wires


def box(layer, x1, y1, x2, y2):
    """Draw one rectangle in um."""
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def hwire(level, x1, x2, y):
    """A horizontal wire of the metal's least width."""
    w = M1_WIDTH if level == 1 else MN_WIDTH
    box(METAL[level], x1, y - w / 2, x2, y + w / 2)


def vwire(level, x, y1, y2):
    w = M1_WIDTH if level == 1 else MN_WIDTH
    box(METAL[level], x - w / 2, y1, x + w / 2, y2)


def via(n, x, y, lower=None, upper=None):
    """Via n (1 to 3) with its two metals around it; "h" puts a metal's endcaps left and right,
    "v" above and below."""
    square(f"Via{n}", x, y, VIA)
    for level, way in ((n, lower or WAY[n]), (n + 1, upper or WAY[n + 1])):
        side = VIA_IN if level == 1 else MN_IN
        end = M1_END if level == 1 else MN_END
        dx, dy = (end, side) if way == "h" else (side, end)
        box(METAL[level], x - VIA / 2 - dx, y - VIA / 2 - dy, x + VIA / 2 + dx, y + VIA / 2 + dy)


def land(x, y, dx=M1_AREA_HALF, dy=M1_AREA_HALF):
    """Metal1 around a via on a small pad, for Metal1's least area."""
    box("Metal1", x - dx, y - dy, x + dx, y + dy)


def m1_pad(x, y):
    """Metal1 over a gate contact."""
    box("Metal1", x - CONT / 2 - M1_END, y - CONT / 2, x + CONT / 2 + M1_END, y + CONT / 2)


def gate_via(x, y):
    """A gate contact's Metal1 pad, with Via1 on it over a least-area land."""
    m1_pad(x, y)
    via(1, x, y)
    land(x, y)


def piece(level, x, y1, y2, up=True):
    """Metal2 or Metal3 from a via at y1 to one at y2, grown up (or down) to the least area."""
    lo, hi = min(y1, y2) - VIA / 2 - MN_END, max(y1, y2) + VIA / 2 + MN_END
    short = max(0.0, MN_LENGTH - (hi - lo))
    if up:
        hi += short
    else:
        lo -= short
    vwire(level, x, lo, hi)


def reach(x_from, x_to, y):
    """Metal1 along a strip or pad's level from x_from to a via at x_to."""
    hwire(1, min(x_from, x_to), max(x_from, x_to), y)


def track(y, x1=0.0, x2=WIDTH):
    """A Metal3 track, by default across the whole width so that neighbours' tracks join."""
    hwire(3, x1, x2, y)


def tie(x, y, kind):
    """A tie square: kind "p" a substrate tie, "n" a well tie."""
    square("Activ", x, y, TIE)
    square("Cont", x, y, CONT)
    if kind == "p":
        square("pSD", x, y, PSD_TIE_SQ)


def poly_pad(x, y):
    """A contact on a poly square."""
    square("GatPoly", x, y, PAD)
    square("Cont", x, y, CONT)


# --------------------------------------------------------------------------------------------------
# Chains of transistors
# --------------------------------------------------------------------------------------------------
# A chain is one Activ with gates across it: ("s", net, length) a contacted strip, ("n", length) a
# node with no contact, ("g", net, L, W) a gate. Along the chain runs u, across it v (centred). A
# strip takes its narrower gate's width; a wider gate keeps its own width SD_EXT into the strip, so
# the Activ steps between two gates of different widths. A strip beside a gate narrower than its
# contact widens clear of the gate's endcap.
class Chain:
    def __init__(self, items, to_global):
        self.items, self.to_global = items, to_global
        self.strips, self.gates = [], []
        u = 0.0
        for k, item in enumerate(items):
            length = item[1] if item[0] == "n" else item[2]
            entry = {"k": k, "u0": u, "u1": u + length}
            if item[0] == "g":
                entry.update(net=item[1], l=item[2], w=item[3])
                self.gates.append(entry)
            else:
                entry.update(net=item[1] if item[0] == "s" else None)
                self.strips.append(entry)
            u += length
        self.length = u
        for strip in self.strips:
            strip["w"] = min(g["w"] for g in self.gates if g["k"] in (strip["k"] - 1, strip["k"] + 1))
        self.widest = max(g["w"] for g in self.gates)

    def rect(self, layer, u0, u1, v0, v1):
        x1, y1 = self.to_global(u0, v0)
        x2, y2 = self.to_global(u1, v1)
        box(layer, x1, y1, x2, y2)

    def point(self, u, v=0.0):
        return self.to_global(u, v)

    def draw(self):
        last = len(self.items) - 1
        for strip in self.strips:
            self.rect("Activ", strip["u0"], strip["u1"], -strip["w"] / 2, strip["w"] / 2)
            if strip["net"] is not None and strip["w"] < PAD:
                u0 = strip["u0"] + (POLY_TO_ACT if strip["k"] > 0 else 0)
                u1 = strip["u1"] - (POLY_TO_ACT if strip["k"] < last else 0)
                self.rect("Activ", u0, u1, -PAD / 2, PAD / 2)
                strip["w"] = PAD
        for gate in self.gates:
            before = [s for s in self.strips if s["k"] == gate["k"] - 1]
            after = [s for s in self.strips if s["k"] == gate["k"] + 1]
            u0 = gate["u0"] - min([SD_EXT] + [s["u1"] - s["u0"] for s in before]) if before else gate["u0"]
            u1 = gate["u1"] + min([SD_EXT] + [s["u1"] - s["u0"] for s in after]) if after else gate["u1"]
            self.rect("Activ", u0, u1, -gate["w"] / 2, gate["w"] / 2)
            self.rect("GatPoly", gate["u0"], gate["u1"], -gate["w"] / 2 - ENDCAP, gate["w"] / 2 + ENDCAP)

        # contacts: end strips' at the chain's ends, the others' centred
        for strip in self.strips:
            if strip["net"] is None:
                continue
            count = int((strip["w"] - 2 * CONT_IN - CONT) / (CONT + CONT_SPACE) + 1e-9) + 1
            span = (count - 1) * (CONT + CONT_SPACE)
            uc = (strip["u0"] + strip["u1"]) / 2
            if strip["k"] == 0:
                uc = strip["u0"] + CONT_IN + CONT / 2
            elif strip["k"] == last:
                uc = strip["u1"] - CONT_IN - CONT / 2
            for i in range(count):
                vc = -span / 2 + i * (CONT + CONT_SPACE)
                self.rect("Cont", uc - CONT / 2, uc + CONT / 2, vc - CONT / 2, vc + CONT / 2)
            self.rect("Metal1", uc - M1_WIDTH / 2, uc + M1_WIDTH / 2, -span / 2 - CONT / 2 - M1_END,
                      span / 2 + CONT / 2 + M1_END)
            strip["uc"] = uc
        return self

    def strip(self, net, n=0):
        return [s for s in self.strips if s["net"] == net][n]

    def gate(self, net, n=0):
        return [g for g in self.gates if g["net"] == net][n]

    def at(self, part):
        """Global centre of a strip's contacts or of a gate."""
        u = part["uc"] if "uc" in part else (part["u0"] + part["u1"]) / 2
        return self.point(u)

    def extent(self):
        """Global box of the Activ."""
        x1, y1 = self.to_global(0, -self.widest / 2)
        x2, y2 = self.to_global(self.length, self.widest / 2)
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pad(self, gate, side, out=PAD_OUT):
        """A contact on the gate's poly beyond the chain's widest Activ, side -1 or +1 in v."""
        vc = side * (self.widest / 2 + out)
        uc = (gate["u0"] + gate["u1"]) / 2
        self.rect("GatPoly", gate["u0"], gate["u1"], side * gate["w"] / 2, vc)
        half = max(gate["l"], PAD) / 2
        self.rect("GatPoly", uc - half, uc + half, vc - PAD / 2, vc + PAD / 2)
        self.rect("Cont", uc - CONT / 2, uc + CONT / 2, vc - CONT / 2, vc + CONT / 2)
        return self.to_global(uc, vc)


def down(xc, y_top):
    """Gates along x, the chain running down from y_top, centred on xc."""
    return lambda u, v: (xc + v, y_top - u)


def across(x_left, yc):
    """Gates along y, the chain running right from x_left, centred on yc."""
    return lambda u, v: (x_left + u, yc + v)


def centred(items, yc):
    """A chain with its gates along y, centred on the slice's middle."""
    length = sum(item[1] if item[0] == "n" else item[2] for item in items)
    return Chain(items, across(XC - length / 2, yc)).draw()


# --------------------------------------------------------------------------------------------------
# Seam under the array
# --------------------------------------------------------------------------------------------------
# The top edge mirrors the cell's lower edge: the VSS rail on the seam, substrate ties on the cell
# corners and the VSS shields' vias a via space below the cell's own, so that the array's ties and
# rail overlap the same shapes. The VDDP well stops NW.b1 below the array's lowest n-well (VDD).
Y_WELL_1     = Y_ARRAY_WELL - NW_APART          # -0.48
RAIL         = 0.16
Y_SHIELD_VIA = -0.205                          # a via space below the cell's own (0.11 above)
box("Metal1", -CONT / 2 - M1_END, -RAIL / 2, WIDTH + CONT / 2 + M1_END, RAIL / 2)
for x in (0.0, XC, WIDTH):
    tie(x, 0.0, "p")
    via(1, x, Y_SHIELD_VIA, "v", "v")
    box("Metal1", x - VIA / 2 - VIA_IN, Y_SHIELD_VIA, x + VIA / 2 + VIA_IN, 0.0)

# --------------------------------------------------------------------------------------------------
# R1: precharge and the write driver's PMOS, on VDDP
# --------------------------------------------------------------------------------------------------
# Band 1: each column's precharge under its bit lines on one poly line (PRE0_N left, PRE1_N right),
# contacted on a stub that rises between two devices to a pad above the band.
Y_R1       = Y_WELL_1 - NW_PMOS                 # -0.79, Activ top
BAND       = 2 * END_STRIP + L_MIN              # 0.81, one device of a band
Y_PAD_PRE  = -0.58                              # a Metal1 space above the strips' Metal1
X_PRE_STUB = 1.685                              # between XPEQ and XPBLB

PRECHARGE = [  # device, centre x in column 0, W, top net, bottom net
    ("XPBL",  0.60, W_PRE,    "BL",  "VDDP"),
    ("XPEQ",  1.27, W_PRE_EQ, "BL",  "BLB"),
    ("XPBLB", 2.27, W_PRE,    "BLB", "VDDP"),
]
for name, x, w, net_top, net_bottom in PRECHARGE:
    for column, f in ((0, same), (1, mirror)):
        nets = [net if net == "VDDP" else f"{net}{column}" for net in (net_top, net_bottom)]
        Chain([("s", nets[0], END_STRIP), ("g", f"PRE{column}_N", L_MIN, w), ("s", nets[1], END_STRIP)],
              down(f(x), Y_R1)).draw()
y_pre_gate = Y_R1 - END_STRIP - L_MIN / 2
for f in (same, mirror):
    box("GatPoly", f(0.60 - W_PRE / 2 - ENDCAP), y_pre_gate - L_MIN / 2, f(2.27 + W_PRE / 2 + ENDCAP),
        y_pre_gate + L_MIN / 2)
    box("GatPoly", f(X_PRE_STUB) - L_MIN / 2, y_pre_gate, f(X_PRE_STUB) + L_MIN / 2, Y_PAD_PRE)
    poly_pad(f(X_PRE_STUB), Y_PAD_PRE)

# Band 2: a chain each side of the data lines' equaliser: VDDP, PRED_N (XPD), DL, the hold device
# gated by DLB, VDDP; the right one for DLB. Strips beside a contacted minimum gate are long enough
# to keep their Metal1 a space from the gate's pad (0.55 and 0.60 um).
Y_R1B     = Y_R1 - BAND - ACT_SPACE             # -1.81
X_CHAIN_1 = 1.90
CHAIN_1   = [("s", "VDDP", 0.55), ("g", "PRED_N", L_MIN, W_PRE), ("s", "DL", 0.60),
             ("g", "DLB", L_MIN, W_HOLD), ("s", "VDDP", 0.40)]
left_1  = Chain(CHAIN_1, down(X_CHAIN_1, Y_R1B)).draw()
right_1 = Chain(swapped(CHAIN_1), down(mirror(X_CHAIN_1), Y_R1B)).draw()
y_pred   = left_1.at(left_1.gate("PRED_N"))[1]
y_dl_1   = left_1.at(left_1.strip("DL"))[1]
y_hold   = left_1.at(left_1.gate("DLB"))[1]
y_vddp_1 = left_1.at(left_1.strips[-1])[1]
X_PAD_1  = X_CHAIN_1 - W_PRE / 2 - PAD_OUT      # 1.27, the outer pads
for chain, side in ((left_1, -1), (right_1, 1)):
    for gate in chain.gates:
        chain.pad(gate, side)

# equaliser of the data lines, its gate hanging from the PRED_N line
peq = centred([("s", "DL", END_STRIP), ("g", "PRED_N", L_MIN, W_PRE_EQ), ("s", "DLB", END_STRIP)], y_dl_1)
box("GatPoly", X_CHAIN_1 + W_PRE / 2, y_pred - L_MIN / 2, mirror(X_CHAIN_1 + W_PRE / 2), y_pred + L_MIN / 2)

# inverter PMOS under the equaliser; a poly line beside it takes its gate to the D pad and to XNI
Y_XPI = y_dl_1 - W_PRE_EQ / 2 - ENDCAP - POLY_TO_ACT
xpi   = Chain([("s", "VDDP", END_STRIP), ("g", "D", L_MIN, W_INV_P), ("s", "DN", END_STRIP)],
              down(XC, Y_XPI)).draw()
y_xpi_gate  = xpi.at(xpi.gates[0])[1]
X_D_POLY    = XC + PAD / 2 + POLY_TO_ACT + L_MIN / 2      # 3.125
Y_R1_BOTTOM = xpi.extent().bottom
Y_PAD_D     = Y_R1_BOTTOM - GCONT_TO_ACT - CONT / 2
box("GatPoly", XC, y_xpi_gate - L_MIN / 2, X_D_POLY + L_MIN / 2, y_xpi_gate + L_MIN / 2)
poly_pad(XC, Y_PAD_D)
box("GatPoly", XC, Y_PAD_D - PAD / 2, X_D_POLY + L_MIN / 2, Y_PAD_D + PAD / 2)
Y_WELL_1_BOTTOM = Y_R1_BOTTOM - NW_PMOS

# --------------------------------------------------------------------------------------------------
# R2: the write driver's and column selects' NMOS
# --------------------------------------------------------------------------------------------------
# Write driver: a chain each side, DL (gate DN) or DLB (gate D) over the WDEN device over VSS, the
# WDEN gates one line between them; the inverter XNI between them over that line. Then the VSS rail
# with its ties, and the column selects under their bit lines, one poly line a column.
Y_R2      = Y_WELL_1_BOTTOM - NW_NMOS
X_CHAIN_2 = 1.00
NODE      = 0.50                                # uncontacted node: room for XNI over the WDEN line
CHAIN_2   = [("s", "DL", END_STRIP), ("g", "DN", L_MIN, W_WD), ("n", NODE),
             ("g", "WDEN", L_MIN, W_WD), ("s", "VSS", END_STRIP)]
left_2  = Chain(CHAIN_2, down(X_CHAIN_2, Y_R2)).draw()
right_2 = Chain([("s", "DLB", END_STRIP), ("g", "D", L_MIN, W_WD)] + CHAIN_2[2:],
                down(mirror(X_CHAIN_2), Y_R2)).draw()
y_dn, y_wden = left_2.at(left_2.gate("DN"))[1], left_2.at(left_2.gate("WDEN"))[1]
x_dn_pad = left_2.pad(left_2.gate("DN"), 1)[0]
x_d_pad  = right_2.pad(right_2.gate("D"), -1)[0]
X_WDEN_PAD = 2.02
box("GatPoly", X_CHAIN_2 + W_WD / 2, y_wden - L_MIN / 2, mirror(X_CHAIN_2 + W_WD / 2), y_wden + L_MIN / 2)
for x in (X_WDEN_PAD, mirror(X_WDEN_PAD)):
    poly_pad(x, y_wden)

XNI_STRIP = 0.37                                # the narrow gate's strips hold their contact clear of it
xni = Chain([("s", "DN", XNI_STRIP), ("g", "D", L_MIN, W_INV_N), ("s", "VSS", XNI_STRIP)],
            down(XC, Y_R2)).draw()
y_xni_gate = xni.at(xni.gates[0])[1]
x_xni_pad  = xni.pad(xni.gates[0], 1)[0]
box("GatPoly", X_D_POLY - L_MIN / 2, y_xni_gate, X_D_POLY + L_MIN / 2, y_xpi_gate)

Y_VSS_2 = y_wden - L_MIN / 2 - END_STRIP - 0.35
for x in (0.0, XC, WIDTH):
    tie(x, Y_VSS_2, "p")

# column-select NMOS
COLSEL     = [("BL0", 0.67, "DL"), ("BLB0", 2.17, "DLB"), ("BLB1", mirror(2.17), "DLB"),
              ("BL1", mirror(0.67), "DL")]
X_SEL_STUB = 1.42                               # between the columns' two devices
Y_PAD_SEL  = Y_VSS_2 - 0.42
Y_N        = Y_PAD_SEL - 0.22                   # Activ top: the strips' Metal1 a space below the pads'
for bl, x, dl in COLSEL:
    Chain([("s", bl, END_STRIP), ("g", f"SEL{bl[-1]}", L_MIN, W_SEL), ("s", dl, END_STRIP)],
          down(x, Y_N)).draw()
y_nsel = Y_N - END_STRIP - L_MIN / 2

# --------------------------------------------------------------------------------------------------
# R3: the column selects' and the amplifier's PMOS, on VDD
# --------------------------------------------------------------------------------------------------
Y_WELL_3 = Y_N - BAND - NW_NMOS
Y_P      = Y_WELL_3 - NW_PMOS
for bl, x, dl in COLSEL:
    Chain([("s", dl, END_STRIP), ("g", f"SEL{bl[-1]}_N", L_MIN, W_SEL), ("s", bl, END_STRIP)],
          down(x, Y_P)).draw()
y_psel     = Y_P - END_STRIP - L_MIN / 2
Y_PAD_SELN = y_psel - 0.68
for y_gate, y_pad in ((y_nsel, Y_PAD_SEL), (y_psel, Y_PAD_SELN)):
    for f in (same, mirror):
        box("GatPoly", f(0.67 - W_SEL / 2 - ENDCAP), y_gate - L_MIN / 2, f(2.17 + W_SEL / 2 + ENDCAP),
            y_gate + L_MIN / 2)
        box("GatPoly", f(X_SEL_STUB) - L_MIN / 2, y_gate, f(X_SEL_STUB) + L_MIN / 2, y_pad)
        poly_pad(f(X_SEL_STUB), y_pad)

# Amplifier PMOS, top to bottom: XPRE; a dummy; A (XPT and XPC on DL) and B (XPCB and XPTB on DLB);
# the same mirrored, so that each pair lies A B B A along the column; a dummy; the SAE track; XPEQ.
# A's gates are contacted on the right and its strips leave to the left (DL, SO), B's the other way:
# A and B are alike under a turn by 180 degrees that swaps the sides.
Y_PRE     = Y_P - BAND - 0.80                   # XPRE, its pad a poly space under the band
xpre      = centred([("s", "SO", END_STRIP), ("g", "PRED_N", L_MIN, W_PRE_SO), ("s", "SOB", END_STRIP)],
                    Y_PRE)
Y_PRE_PAD = xpre.pad(xpre.gates[0], 1, out=0.28)[1]

GAP_DUMMY = 0.10                                # Activ to a dummy's poly
A_P = [("s", "DL", END_STRIP), ("g", "SAE", L_MIN, W_PT), ("s", "SO", MID_STRIP),
       ("g", "SOB", L_PC, W_PC), ("s", "DL", END_STRIP)]
y = Y_PRE - W_PRE_SO / 2 - ENDCAP - POLY_SPACE
dummies_p, pmos = [], []
for part in ("dummy", A_P, swapped(A_P)[::-1], "dummy", swapped(A_P), A_P[::-1], "dummy"):
    if part == "dummy":
        dummies_p.append(y - L_MIN / 2)
        y -= L_MIN + GAP_DUMMY
        continue
    pmos.append(Chain(part, down(XC, y)).draw())
    y -= pmos[-1].length + (ACT_SPACE if len(pmos) % 2 else GAP_DUMMY)
X_PAD_P   = XC - W_PC / 2 - PAD_OUT             # 2.21, B's pads; A's at its mirror
DUMMY_PAD = (mirror(X_PAD_P), X_PAD_P, mirror(X_PAD_P))   # the side no strip leaves from
for y_dummy, x_pad in zip(dummies_p, DUMMY_PAD):
    box("GatPoly", X_PAD_P, y_dummy - L_MIN / 2, mirror(X_PAD_P), y_dummy + L_MIN / 2)
    poly_pad(x_pad, y_dummy)
p_pads = []                                     # (x, y, net) of each gate contact
for chain in pmos:
    side = 1 if chain.strips[0]["net"] == "DL" else -1
    for gate in chain.gates:
        p_pads.append(chain.pad(gate, side) + (gate["net"],))

Y_SAE = dummies_p[-1] - L_MIN / 2 - POLY_SPACE - PAD / 2     # the SAE track, on XPEQ's pad
Y_EQ  = Y_SAE - W_EQ / 2 - GCONT_TO_ACT - CONT / 2 - 0.18     # the pad's Metal1 clear of the strips'
xpeq  = centred([("s", "X", END_STRIP), ("g", "SAE", L_MIN, W_EQ), ("s", "XB", END_STRIP)], Y_EQ)
xpeq.pad(xpeq.gates[0], 1, out=Y_SAE - Y_EQ - W_EQ / 2)
Y_WELL_3_BOTTOM = Y_EQ - W_EQ / 2 - NW_PMOS

# --------------------------------------------------------------------------------------------------
# R4: the amplifier's NMOS
# --------------------------------------------------------------------------------------------------
# One element holds both sides' input and latch devices on one Activ: SO, latch (gate SOB), X, input
# (gate DLB), T, input (gate DL), XB, latch (gate SO), SOB. The latch devices are half as wide, so
# the Activ steps inside X and XB. The element is alike under a turn by 180 degrees that swaps the
# sides; two elements, the second mirrored, give A B B A along the column for both pairs. Dummy poly
# lines above, between and below them; the tail under the last.
Y_R4    = Y_WELL_3_BOTTOM - NW_NMOS
ELEMENT = [("s", "SO", END_STRIP), ("g", "SOB", L_AMP, W_LATCH), ("s", "X", MID_STRIP),
           ("g", "DLB", L_AMP, W_IN), ("s", "T", MID_STRIP), ("g", "DL", L_AMP, W_IN),
           ("s", "XB", MID_STRIP), ("g", "SO", L_AMP, W_LATCH), ("s", "SOB", END_STRIP)]
SECOND  = ELEMENT[::-1]
TAIL    = [("s", "VSS", END_STRIP), ("g", "SAE", L_MIN, W_TAIL), ("s", "T", MID_STRIP),
           ("g", "SAE", L_MIN, W_TAIL), ("s", "VSS", END_STRIP)]
y = Y_R4
dummies_n, nmos = [], []
for part in ("dummy", ELEMENT, "dummy", SECOND, "dummy", TAIL):
    if part == "dummy":
        dummies_n.append(y - L_AMP / 2)
        y -= L_AMP + GAP_DUMMY
        continue
    nmos.append(Chain(part, down(XC, y)).draw())
    y -= nmos[-1].length + GAP_DUMMY
tail = nmos.pop()
X_PAD_N  = XC - W_IN / 2 - PAD_OUT              # 1.76, DL and SO pads; DLB and SOB at its mirror
PAD_SIDE = {"DL": -1, "SO": -1, "DLB": 1, "SOB": 1}
for y_dummy in dummies_n:
    box("GatPoly", X_PAD_N - PAD / 2, y_dummy - L_AMP / 2, mirror(X_PAD_N) + PAD / 2, y_dummy + L_AMP / 2)
    for x in (X_PAD_N, mirror(X_PAD_N)):
        square("Cont", x, y_dummy, CONT)
n_pads = [chain.pad(gate, PAD_SIDE[gate["net"]]) + (gate["net"],) for chain in nmos for gate in chain.gates]

# tail: its two gates joined by poly beside the Activ, one contact each side on T's level
y_tail_t = tail.at(tail.strip("T"))[1]
y_gates  = [tail.point(g[e])[1] for g, e in ((tail.gates[0], "u0"), (tail.gates[1], "u1"))]
for side in (-1, 1):
    x_loop = XC + side * (W_TAIL / 2 + POLY_TO_ACT + L_MIN / 2)
    x_pad  = XC + side * (W_TAIL / 2 + PAD_OUT)
    box("GatPoly", x_loop - L_MIN / 2, y_gates[1], x_loop + L_MIN / 2, y_gates[0])
    box("GatPoly", x_loop, y_tail_t - PAD / 2, x_pad, y_tail_t + PAD / 2)
    poly_pad(x_pad, y_tail_t)
Y_BOTTOM = tail.extent().bottom - 0.30          # the slice's lower edge

# --------------------------------------------------------------------------------------------------
# Wells, implant and ties
# --------------------------------------------------------------------------------------------------
# The wells run past the side edges into the neighbours' same wells. VDDP's ties sit on the side
# edges, VDD's on the bit lines' columns, which end above them. pSD covers each PMOS region whole.
WELL_OUT = 0.45
Y_TIE_1  = Y_R1 - BAND - ACT_SPACE - TIE / 2    # under the VDDP rail
PSD_END  = PSD_GATE - 0.12                      # pSD past a band's Activ ends
X_TIE_3  = X_BL["BL0"]
box("NWell", -WELL_OUT, Y_WELL_1_BOTTOM, WIDTH + WELL_OUT, Y_WELL_1)
box("NWell", -WELL_OUT, Y_WELL_3_BOTTOM, WIDTH + WELL_OUT, Y_WELL_3)
for x in (0.0, WIDTH):
    tie(x, Y_TIE_1, "n")
for x in (X_TIE_3, mirror(X_TIE_3)):
    tie(x, dummies_p[1], "n")
box("pSD", -WELL_OUT, Y_R1 - BAND - PSD_END, WIDTH + WELL_OUT, Y_R1 + PSD_END)
box("pSD", X_CHAIN_1 - W_PRE / 2 - PSD_GATE, Y_R1_BOTTOM - PSD_END, mirror(X_CHAIN_1 - W_PRE / 2 - PSD_GATE),
    Y_R1B + PSD_END)
box("pSD", -WELL_OUT, Y_P - BAND - PSD_END, WIDTH + WELL_OUT, Y_P + PSD_END)
box("pSD", XC - W_PC / 2 - PSD_GATE, Y_EQ - W_EQ / 2 - PSD_GATE, mirror(XC - W_PC / 2 - PSD_GATE),
    Y_P - BAND - PSD_END)

# --------------------------------------------------------------------------------------------------
# Metal2 columns
# --------------------------------------------------------------------------------------------------
# Vertical wires, x in um of the left half; the right half mirrors them with DL and DLB, SO and SOB,
# X and XB exchanged. The bit lines run from the top edge to the column-select PMOS, VSS shields on
# the side edges from top to bottom and in the middle as far as band 1.
X_DL      = 1.23                                # DL, R1 to R4
X_SO      = X_PAD_N                             # 1.76, SO, R3 to the bottom edge
X_SAE_P   = X_PAD_P                             # 2.21, the transfer PMOS' SAE gates
X_SAE_N   = 0.82                                # the tail's SAE gates
X_X       = XC - 0.21                           # X, XPEQ to R4; X's and XB's vias more than a via space
                                                # apart, or Magic's reading of Via1 joins them
X_T       = XC - 0.625                          # T, one column each side
X_VIA     = 0.82                                # vias of pads that leave outward in R1 and R3
X_DL_VIA  = {"BL0": 0.82, "BLB0": 2.02}         # the column selects' data-line strips
X_PREDN   = XC                                  # PRED_N on Metal4, R1 to XPRE
X_D       = 3.66                                # D on Metal4, the bottom edge to R1, static in a read
X_DL_VIA.update({"BLB1": mirror(X_DL_VIA["BLB0"]), "BL1": mirror(X_DL_VIA["BL0"])})

for x in (0.0, WIDTH):
    vwire(2, x, Y_BOTTOM, 0.0)
vwire(2, XC, Y_R1 - BAND, 0.0)
y_bl_end = Y_P - BAND + CONT_IN + CONT / 2      # the column-select PMOS' bit-line strips
for x in X_BL.values():
    vwire(2, x, y_bl_end - VIA / 2 - MN_END, 0.0)

# --------------------------------------------------------------------------------------------------
# R1 wiring
# --------------------------------------------------------------------------------------------------
# band 1: bit lines on the top strips, VDDP strips down to the rail, XPEQ's lower strip over to BLB
y_t1, y_b1 = Y_R1 - CONT_IN - CONT / 2, Y_R1 - BAND + CONT_IN + CONT / 2
y_rail_1   = Y_R1B - CONT_IN - CONT / 2
box("Metal1", -CONT / 2 - M1_END, Y_TIE_1 - CONT / 2, WIDTH + CONT / 2 + M1_END, y_rail_1 + VIA / 2 + VIA_IN)
for column, f in ((0, same), (1, mirror)):
    x_bl, x_blb = X_BL[f"BL{column}"], X_BL[f"BLB{column}"]
    reach(f(0.60), x_bl, y_t1)
    box("Metal1", min(f(0.60), f(1.27)), y_t1 - CONT / 2, max(f(0.60), f(1.27)), y_t1 + CONT / 2)
    via(1, x_bl, y_t1)
    reach(f(2.27), x_blb, y_t1)
    via(1, x_blb, y_t1)
    land(x_blb, y_t1)
    via(1, f(1.27), y_b1)
    land(f(1.27), y_b1)
    hwire(2, min(f(1.27), x_blb), max(f(1.27), x_blb), y_b1)
    for x in (0.60, 2.27):
        vwire(1, f(x), y_b1, y_rail_1)

    # PRE pads: PRE0_N on their level, PRE1_N a pitch lower
    xs, y_track = f(X_PRE_STUB), Y_PAD_PRE - column * PITCH
    gate_via(xs, Y_PAD_PRE)
    piece(2, xs, y_track, Y_PAD_PRE)
    via(2, xs, y_track)
Y_PRE0, Y_PRE1 = Y_PAD_PRE, Y_PAD_PRE - PITCH
track(Y_PRE0)
track(Y_PRE1)

# band 2: DL and DLB strips to their columns and the equaliser; the outer pads to their vias; the
# lower VDDP strips up to the rail. The PRED_N track lies over band 1, away from the data lines'
# jumpers.
Y_PREDN = y_b1 + 0.05
for f in (same, mirror):
    reach(f(X_DL), f(peq.at(peq.strip("DL"))[0]), y_dl_1)
    via(1, f(X_DL), y_dl_1)
    for y_gate in (y_pred, y_hold):
        m1_pad(f(X_PAD_1), y_gate)
        reach(f(X_PAD_1), f(X_VIA), y_gate)
        via(1, f(X_VIA), y_gate)
    via(2, f(X_VIA), Y_PREDN)
    piece(2, f(X_VIA), y_pred, Y_PREDN)
    via(1, f(X_CHAIN_1), y_rail_1)
    via(1, f(X_CHAIN_1), y_vddp_1)
    vwire(2, f(X_CHAIN_1), y_vddp_1, y_rail_1)
track(Y_PREDN)

# the hold devices' gates cross over on Metal3 to the other data line's column
Y_JUMP_DLB, Y_JUMP_DL = y_hold, y_hold - PITCH
piece(2, X_VIA, y_hold, y_hold, up=False)
via(2, X_VIA, Y_JUMP_DLB)
track(Y_JUMP_DLB, X_VIA - VIA / 2 - MN_END, mirror(X_DL) + VIA / 2 + MN_END)
via(2, mirror(X_DL), Y_JUMP_DLB)
piece(2, mirror(X_VIA), Y_JUMP_DL, y_hold, up=False)
via(2, mirror(X_VIA), Y_JUMP_DL)
track(Y_JUMP_DL, X_DL - VIA / 2 - MN_END, mirror(X_VIA) + VIA / 2 + MN_END)
via(2, X_DL, Y_JUMP_DL)

# XPI: VDDP beside the chains' lower strips; DN round the D pad to XNI and the DN gate's pad
y_xpi_vddp, y_xpi_dn = xpi.at(xpi.strip("VDDP"))[1], xpi.at(xpi.strip("DN"))[1]
y_xni_dn = xni.at(xni.strip("DN"))[1]
x_round  = XC - 0.42
box("Metal1", X_CHAIN_1 - M1_WIDTH / 2, y_vddp_1 - M1_WIDTH / 2, mirror(X_CHAIN_1 - M1_WIDTH / 2),
    y_xpi_vddp + M1_WIDTH / 2)
hwire(1, x_round - M1_WIDTH / 2, XC + M1_WIDTH / 2, y_xpi_dn)
vwire(1, x_round, y_xni_dn, y_xpi_dn)
x_dn_link = x_dn_pad + 0.05                     # clear of the DL strip's via
hwire(1, x_dn_link - M1_WIDTH / 2, XC + M1_WIDTH / 2, y_xni_dn)
vwire(1, x_dn_link, y_dn, y_xni_dn)
m1_pad(x_dn_pad, y_dn)

# D: Metal4 from the bottom edge to the pad under XPI
m1_pad(XC, Y_PAD_D)
hwire(1, XC, X_D, Y_PAD_D)
for n in (1, 2, 3):
    via(n, X_D, Y_PAD_D)
land(X_D, Y_PAD_D)
piece(2, X_D, Y_PAD_D, Y_PAD_D, up=False)
piece(3, X_D, Y_PAD_D, Y_PAD_D, up=False)
vwire(4, X_D, Y_BOTTOM, Y_PAD_D + VIA / 2 + MN_END)

# --------------------------------------------------------------------------------------------------
# R2 wiring
# --------------------------------------------------------------------------------------------------
# XNI's gate pad on the D gate's pad of the DLB chain
m1_pad(x_d_pad, y_dn)
box("Metal1", x_xni_pad - CONT / 2 - M1_END, min(y_dn, y_xni_gate) - CONT / 2, x_d_pad + CONT / 2 + M1_END,
    max(y_dn, y_xni_gate) + CONT / 2)

# data lines to their columns, VSS strips down to the rail
y_wd_vss  = left_2.at(left_2.strip("VSS"))[1]
y_xni_vss = xni.at(xni.strip("VSS"))[1]
for x in (X_DL, mirror(X_DL)):
    via(1, x, y_xni_dn)
box("Metal1", -CONT / 2 - M1_END, Y_VSS_2 - 0.10, WIDTH + CONT / 2 + M1_END, Y_VSS_2 + 0.10)
for x in (X_CHAIN_2, mirror(X_CHAIN_2)):
    vwire(1, x, Y_VSS_2, y_wd_vss)
vwire(1, XC, Y_VSS_2, y_xni_vss)
for x in (0.0, WIDTH):
    via(1, x, Y_VSS_2)

# WDEN pads to the WDEN track
for x in (X_WDEN_PAD, mirror(X_WDEN_PAD)):
    gate_via(x, y_wden)
    via(2, x, y_wden)
    piece(2, x, y_wden, y_wden)
track(y_wden)

# Column selects: bit lines on the outer strips, data lines between the bands. DL and DLB cross the
# slice on two tracks of equal length side by side, between two VSS tracks.
y_nt, y_nb = Y_N - CONT_IN - CONT / 2, Y_N - BAND + CONT_IN + CONT / 2
y_pt, y_pb = Y_P - CONT_IN - CONT / 2, Y_P - BAND + CONT_IN + CONT / 2
for bl, x, dl in COLSEL:
    for y_strip in (y_nt, y_pb):
        reach(x, X_BL[bl], y_strip)
        via(1, X_BL[bl], y_strip)
    for y_strip in (y_nb, y_pt):
        reach(x, X_DL_VIA[bl], y_strip)
        via(1, X_DL_VIA[bl], y_strip)
    vwire(2, X_DL_VIA[bl], y_pt, y_nb)
y_gap = (y_nb + y_pt) / 2
Y_DL, Y_DLB = y_gap + PITCH / 2, y_gap - PITCH / 2
for y_track, net, x_column in ((Y_DL, "DL", X_DL), (Y_DLB, "DLB", mirror(X_DL))):
    track(y_track, X_DL_VIA["BL0"] - VIA / 2 - MN_END, X_DL_VIA["BL1"] + VIA / 2 + MN_END)
    for bl, x, dl in COLSEL:
        if dl == net:
            via(2, X_DL_VIA[bl], y_track)
    via(2, x_column, y_track)
for y_shield in (Y_DL + PITCH, Y_DLB - PITCH):
    track(y_shield)
    for x in (0.0, WIDTH):
        via(2, x, y_shield)

def select_pads(x_via, y_pad, tracks):
    """Each column's select gate pad, out to its via and up or down to its own track."""
    for column, f in ((0, same), (1, mirror)):
        xs = f(X_SEL_STUB)
        m1_pad(xs, y_pad)
        reach(xs, f(x_via), y_pad)
        via(1, f(x_via), y_pad)
        piece(2, f(x_via), tracks[column], y_pad)
        via(2, f(x_via), tracks[column])
    for y_track in tracks:
        track(y_track)


# SEL pads: SEL0 on their level, SEL1 a pitch higher
Y_SEL0, Y_SEL1 = Y_PAD_SEL, Y_PAD_SEL + PITCH
select_pads(X_PRE_STUB, Y_PAD_SEL, (Y_SEL0, Y_SEL1))

# --------------------------------------------------------------------------------------------------
# R3 wiring
# --------------------------------------------------------------------------------------------------
# SEL_N pads leave outward to their vias; their tracks lie under XPRE
Y_SELN0, Y_SELN1 = Y_PRE - 0.50, Y_PRE - 0.50 - PITCH
select_pads(X_VIA, Y_PAD_SELN, (Y_SELN0, Y_SELN1))

# XPRE: SO and SOB to their columns, its gate to PRED_N on Metal4
for strip, x_column in ((xpre.strip("SO"), X_SO), (xpre.strip("SOB"), mirror(X_SO))):
    reach(xpre.at(strip)[0], x_column, Y_PRE)
    via(1, x_column, Y_PRE)
m1_pad(XC, Y_PRE_PAD)
via(1, XC, Y_PRE_PAD)
land(XC, Y_PRE_PAD, 0.22, VIA / 2 + VIA_IN)
via(2, XC, Y_PRE_PAD)
piece(2, XC, Y_PRE_PAD, Y_PRE_PAD)
hwire(3, XC - MN_LENGTH / 2, XC + MN_LENGTH / 2, Y_PRE_PAD)
via(3, X_PREDN, Y_PRE_PAD)
via(3, X_PREDN, Y_PREDN)
vwire(4, X_PREDN, Y_PRE_PAD - VIA / 2 - MN_END, Y_PREDN + VIA / 2 + MN_END)

# amplifier PMOS: strips to their columns, pads to theirs
COLUMN = {"DL": X_DL, "DLB": mirror(X_DL), "SO": X_SO, "SOB": mirror(X_SO), "X": X_X, "XB": mirror(X_X)}
for chain in pmos:
    for strip in chain.strips:
        reach(chain.at(strip)[0], COLUMN[strip["net"]], chain.at(strip)[1])
        via(1, COLUMN[strip["net"]], chain.at(strip)[1])
for x, y_pad, net in p_pads:
    if net == "SAE":
        gate_via(x, y_pad)
    else:
        m1_pad(x, y_pad)
        reach(x, COLUMN[net], y_pad)
        via(1, COLUMN[net], y_pad)

# PMOS dummies and the VDD ties, up to the VDD track and the straps
Y_VDD = dummies_p[1]
for y_dummy, x_pad in zip(dummies_p, DUMMY_PAD):
    m1_pad(x_pad, y_dummy)
    x_tie = X_TIE_3 if x_pad < XC else mirror(X_TIE_3)
    hwire(1, min(x_pad, x_tie) - M1_WIDTH / 2, max(x_pad, x_tie) + M1_WIDTH / 2, y_dummy)
vwire(1, mirror(X_TIE_3), dummies_p[2] - M1_WIDTH / 2, dummies_p[0] + M1_WIDTH / 2)
for x in (X_TIE_3, mirror(X_TIE_3)):
    via(1, x, Y_VDD)
    via(2, x, Y_VDD)
    piece(2, x, Y_VDD, Y_VDD)
track(Y_VDD)
for x in X_STRAP:
    via(3, x, Y_VDD)
    vwire(4, x, Y_VDD - VIA / 2 - MN_END, 0.0)

# SAE: the transfer PMOS' gate columns, of equal length, and XPEQ's gate down to the SAE track
y_pt_top = max(y_pad for x, y_pad, net in p_pads if net == "SAE")
for x in (X_SAE_P, mirror(X_SAE_P)):
    vwire(2, x, Y_SAE - VIA / 2 - MN_END, y_pt_top + VIA / 2 + MN_END)
    via(2, x, Y_SAE)
gate_via(XC, Y_SAE)
via(2, XC, Y_SAE)
piece(2, XC, Y_SAE, Y_SAE)
track(Y_SAE)

# XPEQ's strips to the X and XB columns
for strip, x_column in ((xpeq.strip("X"), X_X), (xpeq.strip("XB"), mirror(X_X))):
    x_strip = xpeq.at(strip)[0]
    via(1, x_column, Y_EQ, "v", "v")
    x1, x2 = (x_strip - 0.08, x_column + 0.105) if x_column < XC else (x_column - 0.105, x_strip + 0.08)
    box("Metal1", x1, Y_EQ - 0.35, x2, Y_EQ + VIA / 2 + M1_END)

# --------------------------------------------------------------------------------------------------
# R4 wiring
# --------------------------------------------------------------------------------------------------
# strips and pads to their columns; T on a column each side
lowest = {}
for chain in nmos:
    for strip in chain.strips:
        (x, y_strip), net = chain.at(strip), strip["net"]
        for x_column in ((X_T, mirror(X_T)) if net == "T" else (COLUMN[net],)):
            reach(x, x_column, y_strip)
            via(1, x_column, y_strip)
        lowest[net] = min(lowest.get(net, 0.0), y_strip)
for x, y_pad, net in n_pads:
    if net in ("SO", "SOB"):
        gate_via(x, y_pad)
    else:
        m1_pad(x, y_pad)
        reach(x, COLUMN[net], y_pad)
        via(1, COLUMN[net], y_pad)
        lowest[net] = min(lowest.get(net, 0.0), y_pad)

# dummies and the tail's VSS out to the side edges, with substrate ties there
for y_dummy in dummies_n:
    for x in (X_PAD_N, mirror(X_PAD_N)):
        m1_pad(x, y_dummy)
    hwire(1, -CONT / 2 - M1_END, X_PAD_N + CONT / 2 + M1_END, y_dummy)
    hwire(1, mirror(X_PAD_N) - CONT / 2 - M1_END, WIDTH + CONT / 2 + M1_END, y_dummy)
y_tail_vss = [tail.at(strip)[1] for strip in tail.strips if strip["net"] == "VSS"]
for y_strip in y_tail_vss:
    hwire(1, -CONT / 2 - M1_END, WIDTH + CONT / 2 + M1_END, y_strip)
for x_column in (X_T, mirror(X_T)):
    reach(XC, x_column, y_tail_t)
    via(1, x_column, y_tail_t)
for y_tie in dummies_n[:2] + y_tail_vss:
    for x in (0.0, WIDTH):
        tie(x, y_tie, "p")
        via(1, x, y_tie)
for x in (0.0, WIDTH):                          # the last dummy sits too near the tail's VSS for a tie
    vwire(1, x, y_tail_vss[0], dummies_n[2])

# tail's gate pads to R4's SAE columns, up to the SAE track
for f in (same, mirror):
    m1_pad(f(X_PAD_N), y_tail_t)
    reach(f(X_PAD_N), f(X_SAE_N), y_tail_t)
    via(1, f(X_SAE_N), y_tail_t)
    vwire(2, f(X_SAE_N), y_tail_t, Y_SAE)
    via(2, f(X_SAE_N), Y_SAE)

# The long columns. A pair's columns are alike, down to the lower one's end.
for net, y_top in (("DL", y_dl_1), ("SO", Y_PRE), ("X", Y_EQ)):
    y_end = Y_BOTTOM if net == "SO" else min(lowest[net], lowest[SWAP[net]]) - VIA / 2 - MN_END
    for x in (COLUMN[net], mirror(COLUMN[net])):
        vwire(2, x, y_end, y_top + VIA / 2 + MN_END)
t_levels = [chain.at(strip)[1] for chain in nmos + [tail] for strip in chain.strips if strip["net"] == "T"]
for x in (X_T, mirror(X_T)):
    vwire(2, x, min(t_levels) - VIA / 2 - MN_END, max(t_levels) + VIA / 2 + MN_END)

# --------------------------------------------------------------------------------------------------
# Ports and boundary
# --------------------------------------------------------------------------------------------------
# Each port is labelled on its own wire: the bit lines at the top edge, the tracks and rails at the
# left edge, D, SO and SOB at the bottom edge.
PIN = 0.14


def label(level, text, x, y):
    layer = {1: "M1pin", 2: "M2pin", 3: "M3pin", 4: "M4pin"}[level]
    square(layer, x, y, PIN)
    top.shapes(L[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


for name, x in X_BL.items():
    label(2, name, x, -PIN / 2)
TRACKS = {"PRE0_N": Y_PRE0, "PRE1_N": Y_PRE1, "PRED_N": Y_PREDN, "WDEN": y_wden, "SEL0": Y_SEL0,
          "SEL1": Y_SEL1, "SEL0_N": Y_SELN0, "SEL1_N": Y_SELN1, "VDD": Y_VDD, "SAE": Y_SAE}
for name, y_track in TRACKS.items():
    label(3, name, 0.30, y_track)
label(1, "VDDP", 0.30, y_rail_1)
label(1, "VSS", 0.30, 0.0)
label(4, "D", X_D, Y_BOTTOM + PIN / 2)
label(2, "SO", X_SO, Y_BOTTOM + PIN / 2)
label(2, "SOB", mirror(X_SO), Y_BOTTOM + PIN / 2)
box("prBoundary", 0.0, Y_BOTTOM, WIDTH, 0.0)

# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
gds = write(layout, "sense_slice", globals().get("out"))
HEIGHT = -Y_BOTTOM
print(f"sense_slice: {WIDTH:.2f} um x {HEIGHT:.2f} um = {WIDTH * HEIGHT:.1f} um2, written to {gds}")

if globals().get("plot") not in (None, "", "0"):     # klayout -rd plot=1
    caption = f"sense_slice {WIDTH:.2f} x {HEIGHT:.2f} um"
    picture(gds, "sense_slice_layout.png", db.DBox(-0.5, Y_BOTTOM - 1.0, WIDTH + 0.5, 0.5),
            260, int(260 * (HEIGHT + 1.5) / (WIDTH + 1.0)), (caption, -0.3, Y_BOTTOM - 0.7, 0.45))
