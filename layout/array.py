# ==================================================================================================
# array.py: bit-cell array by abutment of mirrored cells
# ==================================================================================================
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/array.py
# reads build/layout/bitcell.gds (layout/bitcell.py) and writes build/layout/array16x16.gds;
# -rd rows=3 -rd cols=3 -rd name=bitcell_tile writes the 3 x 3 tile build/layout/bitcell_tile.gds,
# -rd plot=1 also draws doc/array_layout.png.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, ROOT, picture, write  # noqa: E402

# --------------------------------------------------------------------------------------------------
# Sizes and tracks
# --------------------------------------------------------------------------------------------------
ROWS = int(globals().get("rows") or 16)
COLS = int(globals().get("cols") or 16)
NAME = globals().get("name") or "array16x16"

PIN        = 0.20      # pin squares at the edges

# --------------------------------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------------------------------
layout = db.Layout()
layout.read(os.path.join(ROOT, "build", "layout", "bitcell.gds"))
cell = layout.cell("bitcell")
if cell is None:
    raise RuntimeError("build/layout/bitcell.gds holds no cell bitcell")
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

# Tracks from the cell's own labels, which then go: they would name every column's bit line alike in
# the flattened array.
labels = {}
for name in ("M1pin", "M2pin", "M3pin", "M4pin"):
    for shape in cell.shapes(L[name]).each():
        if shape.is_text():
            labels[shape.text_string] = shape.dtext.trans.disp
    cell.shapes(L[name]).clear()
X_BL, Y_WL, X_VDD = labels["BL"].x, labels["WL"].y, labels["VDD"].x

box_cell = cell.dbbox_per_layer(L["prBoundary"])
WIDTH, HEIGHT = box_cell.width(), box_cell.height()
top = layout.create_cell(NAME)


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    """A port: a pin square with its text, over a square of its metal in the top cell."""
    for drawn in (layer, {"M2pin": "Metal2", "M3pin": "Metal3", "M4pin": "Metal4"}[layer]):
        box(drawn, x - PIN / 2, y - PIN / 2, x + PIN / 2, y + PIN / 2)
    top.shapes(L[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# Odd columns mirrored left to right, odd rows top to bottom: neighbours share their edges
for r in range(ROWS):
    for c in range(COLS):
        flip_x, flip_y = c % 2 == 1, r % 2 == 1
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
        x = (c + 1) * WIDTH if flip_x else c * WIDTH
        y = (r + 1) * HEIGHT if flip_y else r * HEIGHT
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def column_x(c, local):
    """Array x of a cell-local x in column c."""
    return (c + 1) * WIDTH - local if c % 2 else c * WIDTH + local


def row_y(r, local):
    return (r + 1) * HEIGHT - local if r % 2 else r * HEIGHT + local


# --------------------------------------------------------------------------------------------------
# Ports and boundary
# --------------------------------------------------------------------------------------------------
# Bit lines at the lower edge, word lines at the left edge. The cells' Metal2 shields, all on VSS,
# join the VSS rails, and the Metal4 straps the VDD rails of every row pair (each n-well stripe holds
# two rows); the supplies are labelled on the first of each at the lower edge.
for c in range(COLS):
    label("M2pin", f"BL{c}", column_x(c, X_BL), PIN / 2)
    label("M2pin", f"BLB{c}", column_x(c, WIDTH - X_BL), PIN / 2)
for r in range(ROWS):
    label("M3pin", f"WL{r}", PIN / 2, row_y(r, Y_WL))
label("M2pin", "VSS", 0.0, PIN / 2)
label("M4pin", "VDD", X_VDD, PIN / 2)
box("prBoundary", 0.0, 0.0, COLS * WIDTH, ROWS * HEIGHT)

# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
gds = write(layout, NAME, globals().get("out"))
bbox = top.dbbox()
print(f"{NAME}: {ROWS} x {COLS} cells of {WIDTH:.3f} x {HEIGHT:.3f} um, {bbox.width():.2f} um x "
      f"{bbox.height():.2f} um, written to {gds}")

if globals().get("plot") not in (None, "", "0"):     # klayout -rd plot=1
    picture(gds, "array_layout.png", db.DBox(bbox.left - 0.5, bbox.bottom - 0.5, bbox.right + 0.5, bbox.top + 0.5),
            480, int(480 * (bbox.height() + 1.0) / (bbox.width() + 1.0)))
