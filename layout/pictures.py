# Layout pictures of the first integrator core
#
# Run from the project root after `make layout`:
#   klayout -zz -r layout/pictures.py
# Writes doc/layout-{cell}.png from build/layout/{cell}.gds with the kit's layer colours.
import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = 900

for cell in ("ota1", "caps1", "mirror1"):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/layout-{cell}.png"
    print(f"drawing {gds} -> {png}")

    # Load the cell with every level of the hierarchy shown
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Keep the aspect ratio of the cell within SIZE pixels
    box = view.active_cellview().cell.dbbox()
    scale = SIZE / max(box.width(), box.height())
    view.save_image(png, max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))
