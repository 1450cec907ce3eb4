"""Layout picture from a GDS file."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    gds, png = sys.argv[1:]

    # Load the layout with the kit's layer colours when they are there
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    view.max_hier()

    # Keep the aspect ratio of the top cell
    top = view.active_cellview().cell
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(png, WIDTH, height)
    print(f"plot_layout: {top.name} {box.width():.2f} x {box.height():.2f} um -> {png}")


if __name__ == "__main__":
    main()
