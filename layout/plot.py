"""Draw the layout of me_core as a small PNG, from the GDS that layout/me_core.tcl writes.

    $PYTHON_EXE layout/plot.py build/layout/me_core.gds doc/me_core_layout.png    (make plot)

$PYTHON_EXE is a Python with the klayout module. The layers' colours come from the kit's KLayout
layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp); only the layers that show
the floorplan are drawn (wells, diffusion, poly, the high-resistance poly, local interconnect and
metals 1 to 3), with the cell flattened, and the ports' labels.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (68, 5), (69, 5), (70, 5)}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.5")
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
