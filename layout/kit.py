# ==================================================================================================
# kit.py: layers, rules and pictures shared by the layout scripts
# ==================================================================================================
import json
import os

import klayout.db as db

# --------------------------------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------------------------------
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "NWell":      (31, 0),
    "M1pin":      (8, 2),
    "M2pin":      (10, 2),
    "M3pin":      (30, 2),
    "M4pin":      (50, 2),
    "Polypin":    (5, 2),
    "HeatTrans":  (51, 0),
    "TEXT":       (63, 0),
    "prBoundary": (189, 4),
}

TECH = os.environ["KLAYOUT_PATH"].split(":")[0]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rules():
    """The kit's rule values by name (Act_b, Gat_c, ...), in um."""
    with open(os.path.join(TECH, "tech", "drc", "rule_decks", "sg13g2_tech_default.json")) as handle:
        return json.load(handle)["drc_rules"]


# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
def write(layout, name, out=None):
    """Writes build/layout/NAME.gds, or OUT (klayout -rd out=PATH); returns the path."""
    gds = os.path.abspath(out) if out else os.path.join(ROOT, "build", "layout", f"{name}.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    return gds


def picture(gds, png, shown, width, height, caption=None):
    """A PNG of the written GDS over the box `shown`, width x height pixels, in doc/. A caption
    (text, x, y, size) is drawn in the picture only, not in the GDS."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if caption:
        text, x, y, size = caption
        layout = view.cellview(0).layout()
        label = db.DText(text, db.DTrans(db.DVector(x, y)))
        label.size = size
        layout.top_cell().shapes(layout.layer(10, 2)).insert(label)
    view.max_hier()
    view.zoom_box(shown)
    path = os.path.join(ROOT, "doc", png)
    view.save_image(path, width, height)
    print(f"picture written to {path}")
