# ------------------------------------------------------------------------------
# plot_layout.py    picture of the drawn core from its GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rx_core.gds"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
PICTURE = sys.argv[2] if len(sys.argv) > 2 else "doc/rx_core_layout.png"


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing, run make layout first")
    if not os.path.isfile(LAYERS):
        sys.exit(f"{LAYERS} is missing")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # the top cell alone, framed with a small border
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    width = 900
    height = int(width * box.height() / box.width())
    view.save_image(PICTURE, width, height)
    print(f"{PICTURE}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
