import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["beta_ref", "startup", "cascode_bias", "sink_bank"]
GAP_UM = 10.0


def main(build, output):
    layout = db.Layout()
    for cell in CELLS:
        path = os.path.join(build, cell + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"layout plot: {path} is missing (run make layout)")
        layout.read(path)

    # FOUR CELLS SIDE BY SIDE
    # Cells are aligned on their bottom edges in the order of the signal flow.
    top = layout.create_cell("housekeeping_core")
    x = 0.0
    for cell in CELLS:
        child = layout.cell(cell)
        if child is None:
            sys.exit(f"layout plot: no cell {cell} in its GDS")
        box = child.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(child.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    bounds = top.dbbox()
    width = 1600
    height = max(200, int(width * bounds.height() / bounds.width()) + 40)
    view.save_image(output, width, height)
    print(f"layout plot: {output}, {bounds.width():.1f} x {bounds.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py BUILD_FOLDER OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
