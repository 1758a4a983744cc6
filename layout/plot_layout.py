"""Write a small PNG of a GDS cell with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, cell, png, width=900, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(*sys.argv[1:4])
