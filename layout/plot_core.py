# ============================================================================
# plot_core.py : picture of the drawn array's replica corner
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/array.gds"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Window in um: the replica and right dummy columns, from the bottom pins
# and the RBLR strap up through the bottom dummy row and data rows 0 to 2
WINDOW = (88.3, -0.75, 116.35, 10.5)
PIXELS = (900, 361)


def main(out):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # implants and markers hide the devices at this scale
    hidden = {(93, 44), (94, 20), (95, 20), (235, 4), (81, 4)}
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        if key in hidden:
            layer.visible = False

    view.zoom_box(db.DBox(*WINDOW))
    view.save_image(out, *PIXELS)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/layout_core.png")
