"""Picture of a layout with the kit's layer colours: plot_layout.py GDS CELL PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, cell, png = sys.argv[1:4]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.zoom_fit()
    view.save_image(png, 1000, 740)


if __name__ == "__main__":
    main()
