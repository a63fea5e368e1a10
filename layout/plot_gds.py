import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH_PX = 900


def main(gds, png, pdk_root):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(f"{pdk_root}/{LAYER_PROPERTIES}")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_gds.py GDS PNG PDK_ROOT")
    main(*sys.argv[1:])
