# ==================================================================================================
# bitcell.py: layout of the 6T bit cell under logic rules
# ==================================================================================================
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bitcell.py
# writes build/layout/bitcell.gds; -rd out=PATH writes elsewhere, -rd plot=1 also draws
# doc/bitcell_layout.png.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, picture, rules, write  # noqa: E402

# --------------------------------------------------------------------------------------------------
# Rules
# --------------------------------------------------------------------------------------------------
RULE = rules()

ACT_SPACE    = RULE["Act_b"]      # 0.21
ENDCAP       = RULE["Gat_c"]      # 0.18, poly past Activ
SD_EXT       = RULE["Act_c"]      # 0.23, Activ past a gate
POLY_TO_ACT  = RULE["Gat_d"]      # 0.07
CONT         = RULE["Cnt_a"]      # 0.16
CONT_IN      = RULE["Cnt_c"]      # 0.07, Activ and GatPoly around Cont
GCONT_TO_ACT = RULE["Cnt_e"]      # 0.14, Cont on GatPoly to Activ
CONT_TO_GATE = RULE["Cnt_f"]      # 0.11, Cont on Activ to GatPoly
M1_SPACE     = RULE["M1_b"]       # 0.18
M1_END       = RULE["M1_c1"]      # 0.05, Metal1 endcap over Cont and Via1
VIA          = RULE["V1_a"]       # 0.19, Via1 and Via2
VIA_IN       = RULE["V1_c"]       # 0.01, Metal1 beside Via1
VIA_SPACE    = RULE["V1_b"]       # 0.22
MN_WIDTH     = RULE["Mn_a"]       # 0.20, Metal2 and Metal3
MN_SPACE     = RULE["Mn_b"]       # 0.21
MN_IN        = RULE["Mn_c"]       # 0.005, Metal2 and Metal3 beside a via
NW_TIE       = RULE["NW_e"]       # 0.24, NWell around its tie
PSD_P        = RULE["pSD_c"]      # 0.18, pSD around P+ Activ in NWell
PSD_GATE     = RULE["pSD_i"]      # 0.30, pSD around PMOS gates and from NMOS gates
PAD          = CONT + 2 * CONT_IN  # 0.30, Activ or GatPoly square around one contact

# Devices of cells/bitcell.sp, W x L in um (LVS compares them)
W_PD, L_PD = 0.60, 0.13           # pull-down
W_PU, L_PU = 0.15, 0.25           # pull-up
W_PG, L_PG = 0.30, 0.13           # access

# --------------------------------------------------------------------------------------------------
# Grid
# --------------------------------------------------------------------------------------------------
# x runs along WL, y along BL. The cell is mirrored about its centre XC: BL on the left, BLB on the
# right. Neighbours are flipped copies: the left and right edges carry Metal2 shields on VSS between
# two columns' bit lines, and the bottom and top edges the VSS and VDD rails, all shared.
# NMOS row, left to right: BL | access | Q | pull-down | VSS | pull-down | QB | access | BLB.
# The word line's poly is one stub a gate, strapped on Metal3 along the row: Metal1 holds the rails
# and the cross-couple, Metal2 the bit lines, so Metal3 is the first layer free along the row.
X_BL_ACT   = 0.25                               # BL Activ's left edge: sets X_BL_M2 a Metal2 space from the shield
X_BL_CONT  = X_BL_ACT + CONT_IN                 # 0.32
X_PG       = X_BL_CONT + CONT + CONT_TO_GATE    # 0.59, access gate's left edge
X_Q_CONT   = X_PG + L_PG + CONT_TO_GATE         # 0.83
X_PD       = X_Q_CONT + CONT + CONT_TO_GATE     # 1.10, pull-down gate's left edge
X_VSS_CONT = X_PD + L_PD + CONT_TO_GATE         # 1.34
XC         = X_VSS_CONT + CONT / 2              # 1.42
WIDTH      = 2 * XC                             # 2.84

# Bottom to top: VSS rail and substrate ties on the edge; NMOS row (access devices top-aligned, the
# word-line contacts under them); a band holding the two cross-coupled poly contacts on two Metal1
# tracks; PMOS row (gates along its lower edge, contacts padded upward); VDD rail and n-well ties
# on the edge.
RAIL       = 0.16                               # VDD and VSS Metal1 rails, centred on the edges
Y_WL       = RAIL / 2 + M1_SPACE + VIA / 2 + VIA_IN   # 0.365, word-line contact, via stack and Metal3
Y_N        = Y_WL + VIA / 2 + VIA_IN + M1_SPACE + M1_END - CONT_IN - (W_PD - W_PG)  # 0.33, BL Metal1 clears the WL pad
Y_N_TOP    = Y_N + W_PD                         # 0.93
Y_PG       = Y_N_TOP - W_PG                     # 0.63, access Activ's lower edge
Y_TRACK_A  = Y_N_TOP + GCONT_TO_ACT             # 1.07, contact on the QB gate (QB link)
Y_TRACK_B  = Y_TRACK_A + CONT + M1_SPACE        # 1.41, contact on the Q gate (Q link)
Y_P        = Y_TRACK_B + CONT + GCONT_TO_ACT    # 1.71, PMOS Activ's lower edge
HEIGHT     = Y_P + CONT_IN + CONT + M1_SPACE + RAIL / 2   # 2.20

Y_N_CONT   = Y_N_TOP - CONT_IN - CONT           # 0.70, contacts of the access devices' row
Y_P_CONT   = Y_P + CONT_IN                      # 1.78
Y_WL_CONT  = Y_WL - CONT / 2                    # 0.285, word-line contacts under the access Activ

# Tracks of the left half (the right half mirrors them about XC)
X_Q_STRAP  = X_PD + L_PD / 2 - CONT / 2 - M1_END - M1_SPACE - CONT   # 0.695, Q strap, clear of the QB gate contact
X_BL_M2    = X_Q_STRAP - M1_SPACE - VIA_IN - VIA / 2   # 0.41, BL Metal2 and Via1 centre, a Metal1 space from Q
X_WL_VIA   = X_BL_M2 + MN_WIDTH / 2 + MN_SPACE + MN_IN + VIA / 2   # 0.82, word-line Via1, a Metal2 space from BL
X_STEP     = X_PD - SD_EXT                      # 0.87, NMOS Activ full height (pull-down W) from here
X_WL_CONT  = X_STEP - GCONT_TO_ACT - CONT       # 0.57, word-line contact's left edge

PU_OUT     = 0.03                               # pull-up gates moved outward: the VDD pad between them
WL_PAD_OUT = 0.30                               # word-line Metal1 pad past its via (M1.d area)
VDD_PAD    = 0.36                               # VDD stack's Metal2 and Metal3 pads, each way from the rail (Mn.d area)
TIE        = 0.36                               # tie Activ square (Act.d area), centred on a cell corner
PSD_TIE_SQ = 0.52                               # substrate tie's pSD square (pSD.k area)

# --------------------------------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bitcell")
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    """Draw one rectangle in um."""
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pair(layer, x1, y1, x2, y2):
    """Draw a rectangle of the left half and its mirror about XC."""
    box(layer, x1, y1, x2, y2)
    box(layer, 2 * XC - x1, y1, 2 * XC - x2, y2)


def square(layer, xc, yc, side):
    box(layer, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)


# --------------------------------------------------------------------------------------------------
# Wells, implant and ties
# --------------------------------------------------------------------------------------------------
# The ties sit on the four corners, whole in the cell: each neighbour draws the same square there.
y_nwell = Y_N_TOP + (Y_P - Y_N_TOP) / 2
edge = TIE / 2 + NW_TIE
box("NWell", -edge, y_nwell, WIDTH + edge, HEIGHT + edge)
for x in (0.0, WIDTH):
    square("Activ", x, 0.0, TIE)
    square("pSD", x, 0.0, PSD_TIE_SQ)
    square("Cont", x, 0.0, CONT)
    square("Activ", x, HEIGHT, TIE)
    square("Cont", x, HEIGHT, CONT)

# --------------------------------------------------------------------------------------------------
# Activ
# --------------------------------------------------------------------------------------------------
# NMOS: one polygon, access parts at W_PG along the upper edge, pull-downs at full W_PD
pair("Activ", X_BL_ACT, Y_PG, X_STEP, Y_N_TOP)
box("Activ", X_STEP, Y_N, WIDTH - X_STEP, Y_N_TOP)

# PMOS: W_PU along the lower edge, a contact pad at Q, VDD and QB
x_pu = X_PD + L_PD - L_PU - PU_OUT               # pull-up gate's left edge, widened outward
x_q_pad = x_pu - POLY_TO_ACT - PAD
box("Activ", x_q_pad + PAD, Y_P, WIDTH - x_q_pad - PAD, Y_P + W_PU)
pair("Activ", x_q_pad, Y_P, x_q_pad + PAD, Y_P + PAD)
square("Activ", XC, Y_P + PAD / 2, PAD)
box("pSD", x_q_pad - PSD_P, Y_P - PSD_GATE, WIDTH - x_q_pad + PSD_P, HEIGHT)

# --------------------------------------------------------------------------------------------------
# GatPoly
# --------------------------------------------------------------------------------------------------
# Access gates run down to the word-line contact pad under the access Activ
y_wl_pad = Y_WL_CONT - CONT_IN
pair("GatPoly", X_PG, y_wl_pad, X_PG + L_PG, Y_N_TOP + ENDCAP)
pair("GatPoly", X_WL_CONT - CONT_IN, y_wl_pad, X_WL_CONT + CONT + CONT_IN, y_wl_pad + PAD)

# Inverter gates: pull-down part, contact pad in the band, pull-up part at L_PU
for x_nmos, x_pmos, y_cont in ((X_PD, x_pu, Y_TRACK_A), (WIDTH - X_PD - L_PD, WIDTH - x_pu - L_PU, Y_TRACK_B)):
    y_top = Y_P + W_PU + ENDCAP
    box("GatPoly", x_nmos, Y_N - ENDCAP, x_nmos + L_PD, Y_P - POLY_TO_ACT)
    xm = x_nmos + L_PD / 2
    box("GatPoly", xm - PAD / 2, y_cont - CONT_IN, xm + PAD / 2, y_cont + CONT + CONT_IN)
    box("GatPoly", x_pmos, y_cont - CONT_IN, x_pmos + L_PU, y_top)
    square("Cont", xm, y_cont + CONT / 2, CONT)

# --------------------------------------------------------------------------------------------------
# Contacts and Metal1
# --------------------------------------------------------------------------------------------------
# Rails on the edges
rail_end = CONT / 2 + M1_END
box("Metal1", -rail_end, -RAIL / 2, WIDTH + rail_end, RAIL / 2)
box("Metal1", -rail_end, HEIGHT - RAIL / 2, WIDTH + rail_end, HEIGHT + RAIL / 2)

# VSS and VDD straps from the centre contacts
x1, x2 = X_VSS_CONT, X_VSS_CONT + CONT
box("Cont", x1, Y_N + CONT_IN, x2, Y_N + CONT_IN + CONT)
box("Metal1", x1, 0.0, x2, Y_N + CONT_IN + CONT + M1_END)
box("Cont", x1, Y_P_CONT, x2, Y_P_CONT + CONT)
box("Metal1", x1 - M1_END, Y_P_CONT, x2 + M1_END, HEIGHT)

# Bit-line contacts, Metal1 up into the band to Via1
pair("Cont", X_BL_CONT, Y_N_CONT, X_BL_CONT + CONT, Y_N_CONT + CONT)
y_bl_via = Y_N_TOP + M1_END                      # Via1 just above the Activ, clear of the Q jog
pair("Metal1", X_BL_M2 - VIA / 2 - VIA_IN, Y_N_CONT - M1_END, X_BL_M2 + VIA / 2 + VIA_IN, y_bl_via + VIA + M1_END)

# Storage nodes: NMOS contact, jog, strap up to the PMOS contact
pair("Cont", X_Q_CONT, Y_N_CONT, X_Q_CONT + CONT, Y_N_CONT + CONT)
pair("Metal1", X_Q_STRAP, Y_N_CONT, X_Q_CONT + CONT + M1_END, Y_N_CONT + CONT)
pair("Metal1", X_Q_STRAP, Y_N_CONT, X_Q_STRAP + CONT, Y_P_CONT + CONT)
x_p_cont = x_q_pad + CONT_IN
pair("Cont", x_p_cont, Y_P_CONT, x_p_cont + CONT, Y_P_CONT + CONT)
pair("Metal1", x_p_cont - M1_END, Y_P_CONT, x_p_cont + CONT + M1_END, Y_P_CONT + CONT)

# Cross-couple: QB strap to the QB gate on track A, Q strap to the Q gate on track B
x_gate_a = X_PD + L_PD / 2 - CONT / 2
box("Metal1", x_gate_a - M1_END, Y_TRACK_A, WIDTH - X_Q_STRAP, Y_TRACK_A + CONT)
box("Metal1", X_Q_STRAP, Y_TRACK_B, WIDTH - x_gate_a + M1_END, Y_TRACK_B + CONT)

# Word line: poly contact, Via1 pad
pair("Cont", X_WL_CONT, Y_WL_CONT, X_WL_CONT + CONT, Y_WL_CONT + CONT)
pair("Metal1", X_WL_CONT - M1_END, Y_WL - VIA / 2 - VIA_IN, X_WL_VIA + WL_PAD_OUT, Y_WL + VIA / 2 + VIA_IN)

# --------------------------------------------------------------------------------------------------
# Vias, Metal2 and Metal3
# --------------------------------------------------------------------------------------------------
# BL and BLB along the column
pair("Metal2", X_BL_M2 - MN_WIDTH / 2, 0.0, X_BL_M2 + MN_WIDTH / 2, HEIGHT)
pair("Via1", X_BL_M2 - VIA / 2, y_bl_via, X_BL_M2 + VIA / 2, y_bl_via + VIA)

# Shields between columns, both on VSS through Via1 to the lower rail. Without them, BL faced the next
# column's BL 0.28 um away and took 0.44 of its 0.79 fF a cell from it: a falling neighbour pulled a
# floating bit line by about 40 % of its own swing. A shield on VDD would let a step between the
# supplies enter the column as a split.
assert X_BL_M2 - MN_WIDTH / 2 >= MN_WIDTH / 2 + MN_SPACE - 1e-9, "BL too close to the shield"
box("Metal2", -MN_WIDTH / 2, 0.0, MN_WIDTH / 2, HEIGHT)
box("Metal2", WIDTH - MN_WIDTH / 2, 0.0, WIDTH + MN_WIDTH / 2, HEIGHT)
y_shield_via = VIA_SPACE / 2                     # 0.11, from the mirrored neighbour's via
for x in (0.0, WIDTH):
    box("Via1", x - VIA / 2, y_shield_via, x + VIA / 2, y_shield_via + VIA)
    box("Metal1", x - VIA / 2 - VIA_IN, -RAIL / 2, x + VIA / 2 + VIA_IN, y_shield_via + VIA + M1_END)

# VDD strap on Metal4 along the column, on a via stack at the centre of the upper rail: with both
# shields on VSS, the VDD rails of the row pairs meet only here. The Metal2 and Metal3 pads are long
# enough for the metals' least area with the mirrored row's half.
box("Metal4", XC - MN_WIDTH / 2, 0.0, XC + MN_WIDTH / 2, HEIGHT + VIA / 2 + M1_END)
for via in ("Via1", "Via2", "Via3"):
    square(via, XC, HEIGHT, VIA)
box("Metal1", XC - CONT / 2 - M1_END, HEIGHT - VIA / 2 - M1_END, XC + CONT / 2 + M1_END, HEIGHT + VIA / 2 + M1_END)
for metal in ("Metal2", "Metal3"):
    box(metal, XC - MN_WIDTH / 2, HEIGHT - VDD_PAD, XC + MN_WIDTH / 2, HEIGHT + VDD_PAD)

# Word line: Via1 on both access gates, one Metal2 bar, Via2 at the centre, Metal3 along the row
pair("Via1", X_WL_VIA - VIA / 2, Y_WL - VIA / 2, X_WL_VIA + VIA / 2, Y_WL + VIA / 2)
pair("Metal2", X_WL_VIA - VIA / 2 - MN_IN, Y_WL - VIA / 2 - M1_END, X_WL_VIA + VIA / 2 + MN_IN, Y_WL + VIA / 2 + M1_END)
box("Metal2", X_WL_VIA - VIA / 2 - MN_IN, Y_WL - MN_WIDTH / 2, WIDTH - X_WL_VIA + VIA / 2 + MN_IN, Y_WL + MN_WIDTH / 2)
square("Via2", XC, Y_WL, VIA)
box("Metal3", 0.0, Y_WL - MN_WIDTH / 2, WIDTH, Y_WL + MN_WIDTH / 2)

# --------------------------------------------------------------------------------------------------
# Ports and boundary
# --------------------------------------------------------------------------------------------------
# Q and QB are labelled too: the extracted netlist names them q and qb, as the schematic does.
PORTS = [  # name, pin layer, x, y
    ("BL",  "M2pin", X_BL_M2,             Y_TRACK_B),
    ("BLB", "M2pin", WIDTH - X_BL_M2,     Y_TRACK_B),
    ("WL",  "M3pin", XC,                  Y_WL),
    ("VDD", "M1pin", XC,                  HEIGHT),
    ("VSS", "M1pin", XC,                  0.0),
    ("Q",   "M1pin", X_Q_STRAP + CONT / 2, Y_TRACK_A + CONT / 2),
    ("QB",  "M1pin", WIDTH - X_Q_STRAP - CONT / 2, Y_TRACK_B + CONT / 2),
]
for name, layer, x, y in PORTS:
    square(layer, x, y, 0.14)
    top.shapes(L[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
box("prBoundary", 0.0, 0.0, WIDTH, HEIGHT)

# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
gds = write(layout, "bitcell", globals().get("out"))
print(f"bitcell: {WIDTH:.3f} um x {HEIGHT:.3f} um = {WIDTH * HEIGHT:.3f} um2 between mirror lines, written to {gds}")

if globals().get("plot") not in (None, "", "0"):     # klayout -rd plot=1
    caption = f"bitcell, drawn layout ({WIDTH:.2f} x {HEIGHT:.2f} um), from layout/bitcell.py -rd plot=1"
    picture(gds, "bitcell_layout.png", db.DBox(-0.5, -0.9, WIDTH + 0.5, HEIGHT + 0.5),
            600, int(600 * (HEIGHT + 1.4) / (WIDTH + 1.0)), (caption, -0.4, -0.7, 0.12))
