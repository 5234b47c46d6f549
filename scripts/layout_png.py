# ==============================================================================
#  layout_png.py  render one GDS cell to a PNG
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1600


def fail(message):
    sys.stderr.write("layout_png.py: " + message + "\n")
    sys.exit(1)


def main(arguments):
    if len(arguments) != 3:
        sys.stderr.write("usage: layout_png.py GDS CELL PNG\n")
        sys.exit(2)
    gds, cell_name, png = arguments

    if not os.path.isfile(gds):
        fail("no such file: " + gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read " + gds + ": " + str(error))
    cell = layout.cell(cell_name)
    if cell is None:
        fail("no cell " + cell_name + " in " + gds)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("cell " + cell_name + " is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.cellview(index).cell_name = cell_name

    # Kit colours where the PDK has them
    properties = os.path.join(os.environ.get("PDK_ROOT", ""),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.add_missing_layers()

    view.max_hier()
    view.zoom_fit()
    height = min(MAX_HEIGHT, max(100, round(WIDTH * box.height() / box.width())))
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail("no image written to " + png)


if __name__ == "__main__":
    main(sys.argv[1:])
