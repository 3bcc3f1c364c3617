"""Strip layout plot."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="strip")
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=400)
    arguments = parser.parse_args()

    for path in (arguments.gds, arguments.layers):
        if not os.path.isfile(path):
            sys.exit(f"layout_plot: missing {path}")

    # load the layout with every level of the hierarchy shown
    print(f"layout_plot: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        sys.exit(f"layout_plot: no cell {arguments.cell} in {arguments.gds}")
    view.active_cellview().cell = cell
    view.load_layer_props(arguments.layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # keep the strip's aspect ratio
    box = cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(arguments.png, arguments.width, height)
    print(f"layout_plot: wrote {arguments.png}, {arguments.width} x {height} px, "
          f"cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
