# ------------------------------------------------------------------------------
# floorplan.py -- bias beside the core, as doc/layout.png
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

# The bias is mirrored so that its line pins face the core's left edge, and raised so
# that each pin lane spans the height of the core bus it feeds. The wiring estimate
# of netlist/bobpga.sp is the straight Metal4 run between the two.
GAP = 5.0
BIAS_RISE = 45.0
LINES = ["vbn", "vcas", "vbp"]
PICTURE = "doc/layout.png"


def pins(cell):
    found = {}
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, shape.dtext.position())
    return found


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    placed = {}
    for name in ("core", "bias"):
        source = db.Layout()
        source.read(f"build/layout/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        placed[name] = cell

    core, bias = placed["core"], placed["bias"]
    right = core.dbbox().left - GAP
    trans = db.DTrans(db.DTrans.M90, right + bias.dbbox().left, BIAS_RISE)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(bias.cell_index(), trans))

    core_pins, bias_pins = pins(core), pins(bias)
    for net in LINES:
        start = trans * bias_pins[net]
        print(f"{net}: {core_pins[net].x - start.x:.1f} um from the bias pin to the core pin")

    layout.write("build/layout/floorplan.gds")
    view = lay.LayoutView()
    view.load_layout("build/layout/floorplan.gds", True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PICTURE, 1400, 520)


if __name__ == "__main__":
    sys.exit(main())
