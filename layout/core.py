# ==================================================================================================
# core.py: bit-cell array over eight sense slices by abutment
# ==================================================================================================
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
# reads build/layout/array16x16.gds (layout/array.py) and build/layout/sense_slice.gds
# (layout/sense_slice.py) and writes build/layout/core.gds; -rd source=DIR reads both from DIR,
# -rd out=PATH writes elsewhere, -rd plot=1 also draws doc/core_layout.png.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LAYERS, ROOT, picture, write  # noqa: E402

# --------------------------------------------------------------------------------------------------
# Sizes and ports
# --------------------------------------------------------------------------------------------------
SOURCE     = globals().get("source") or os.path.join(ROOT, "build", "layout")
SLICES     = 8
PIN        = 0.20      # largest pin square
EDGE_STEP  = 0.10      # a control's label, in from the left end of its track
TOLERANCE  = 0.0005    # on the pitch and the seam, in um

ROWS       = 16
CONTROLS   = ["PRE0_N", "PRE1_N", "PRED_N", "SEL0", "SEL0_N", "SEL1", "SEL1_N", "WDEN", "SAE"]
SUPPLIES   = ["VDDP", "VDD", "VSS"]
PER_SLICE  = ["D", "SO", "SOB"]
METALS     = {"M1pin": "Metal1", "M2pin": "Metal2", "M3pin": "Metal3", "M4pin": "Metal4"}

# --------------------------------------------------------------------------------------------------
# Sources
# --------------------------------------------------------------------------------------------------
layout = db.Layout()
L = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
top = layout.create_cell("core")


def place_copy(name):
    """Copies the cell NAME of SOURCE/NAME.gds, with its subcells, into this layout."""
    path = os.path.join(SOURCE, f"{name}.gds")
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        raise RuntimeError(f"{path} holds no cell {name}")
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise RuntimeError(f"{path} has a database unit of {source.dbu} um, not {layout.dbu}")
    copy = layout.create_cell(name)
    copy.copy_tree(cell)
    return copy


def boundary(cell):
    box = cell.dbbox_per_layer(L["prBoundary"])
    if box.empty():
        raise RuntimeError(f"{cell.name} has no prBoundary: its pitch is unknown")
    return box


def take_labels(cell):
    """Texts of the cell's own level {name: (pin layer, position)}; every text in the cell and its
    subcells then goes, since the flattened core would join the repeated names."""
    names = {layout.get_info(index).to_s(): name for name, index in L.items()}
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (names.get(layout.get_info(index).to_s()), shape.dtext.trans.disp)
    for inner in [cell.cell_index(), *cell.called_cells()]:
        for index in layout.layer_indexes():
            shapes = layout.cell(inner).shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
    return found


array = place_copy("array16x16")
slice_cell = place_copy("sense_slice")
array_labels = take_labels(array)
slice_labels = take_labels(slice_cell)
box_array, box_slice = boundary(array), boundary(slice_cell)

# --------------------------------------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------------------------------------
# The slice's top edge is the seam at y = 0, under the array's lower edge; slice k serves columns 2k
# and 2k + 1, so its pitch is the array's width over eight.
PITCH = box_array.width() / SLICES
if abs(box_slice.width() - PITCH) > TOLERANCE:
    raise RuntimeError(f"sense_slice is {box_slice.width():.3f} um wide; the core needs {PITCH:.3f} um, "
                       f"two cells of the array")
if abs(box_slice.top) > TOLERANCE or abs(box_array.bottom) > TOLERANCE or abs(box_array.left) > TOLERANCE:
    raise RuntimeError(f"the seam is not at y = 0: slice top {box_slice.top:.3f} um, array bottom "
                       f"{box_array.bottom:.3f} um")

top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DVector(0.0, 0.0))))
for k in range(SLICES):
    top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(db.DVector(k * PITCH - box_slice.left, 0.0))))

# --------------------------------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------------------------------
# Each port is labelled in the top cell, on the metal of the placed copy where that copy had its label,
# with a pin shape cut from that metal. The controls and supplies run across every slice on one track
# each: their labels move to the left end of slice 0's track, inside the core's edge.
metal = {pin: db.Region(top.begin_shapes_rec(L[drawn])).merged() for pin, drawn in METALS.items()}


def piece(pin, point, box):
    """The polygon of the pin's metal, cut to `box`, that holds `point`."""
    here = db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(layout.dbu)
    for polygon in (metal[pin] & db.Region(box.to_itype(layout.dbu))).each():
        if polygon.inside(here.center()):
            return polygon
    raise RuntimeError(f"no {METALS[pin]} under the label at {point}")


def port(text, labels, offset, left_end=False):
    if text not in labels or labels[text][0] not in METALS:
        raise RuntimeError(f"no label {text} on a pin layer of metal in the placed cell")
    pin, position = labels[text]
    point = db.DPoint(position.x + offset.x, position.y + offset.y)
    if left_end:
        track = piece(pin, point, db.DBox(box_array.left - PITCH, point.y - 0.001, box_array.right, point.y + 0.001))
        point = db.DPoint(max(track.bbox().left * layout.dbu, box_array.left) + EDGE_STEP, point.y)
    square = db.DBox(point.x - PIN / 2, point.y - PIN / 2, point.x + PIN / 2, point.y + PIN / 2)
    top.shapes(L[pin]).insert(piece(pin, point, square))
    top.shapes(L[pin]).insert(db.DText(text, db.DTrans(point - db.DPoint(0.0, 0.0))))


# Word lines at the array's left edge, as the array labels them
for r in range(ROWS):
    port(f"WL{r}", array_labels, db.DVector(0.0, 0.0))

# Controls and supplies once, at the core's left edge
for name in CONTROLS + SUPPLIES:
    port(name, slice_labels, db.DVector(-box_slice.left, 0.0), left_end=True)

# Data ports at each slice
for k in range(SLICES):
    for name in PER_SLICE:
        labels = {f"{name}{k}": slice_labels[name]} if name in slice_labels else {}
        port(f"{name}{k}", labels, db.DVector(k * PITCH - box_slice.left, 0.0))

# --------------------------------------------------------------------------------------------------
# Boundary and output
# --------------------------------------------------------------------------------------------------
outline = db.DBox(box_array.left, box_slice.bottom, box_array.right, box_array.top)
top.shapes(L["prBoundary"]).insert(outline)

gds = write(layout, "core", globals().get("out"))
print(f"core: {SLICES} slices of {box_slice.width():.3f} x {box_slice.height():.3f} um under the "
      f"{box_array.width():.2f} x {box_array.height():.2f} um array, {outline.width():.2f} x "
      f"{outline.height():.2f} um = {outline.area():.1f} um2, written to {gds}")

if globals().get("plot") not in (None, "", "0"):     # klayout -rd plot=1
    caption = (f"core, drawn layout ({outline.width():.2f} x {outline.height():.2f} um), "
               "from layout/core.py -rd plot=1")
    picture(gds, "core_layout.png", db.DBox(outline.left - 1.0, outline.bottom - 4.0, outline.right + 1.0, outline.top + 1.0),
            600, int(600 * (outline.height() + 5.0) / (outline.width() + 2.0)),
            (caption, outline.left, outline.bottom - 2.5, 1.2))
