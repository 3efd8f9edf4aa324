"""Writes doc/plots/layout_CELL.png from build/layout/CELL.gds, with the PDK's layer colours."""

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {"14/0", "7/0", "111/0", "28/0", "128/0", "189/4", "129/0", "36/0", "52/0", "6/0", "19/0", "29/0", "49/0", "66/0", "125/0"}

for cell in sys.argv[1:]:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(f"build/layout/{cell}.gds", PROPERTIES, True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = node.source.split("@")[0]
        if source in HIDDEN or not node.source:
            node.visible = False
        layers.next()
    view.zoom_fit()
    view.save_image(f"doc/plots/layout_{cell}.png", 900, 500)
