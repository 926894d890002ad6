"""Picture of a GDS for the documents."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("text-visible", "false")

    # no boundary hatching over the drawing
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) == (235, 4):
            layer.visible = False

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(arguments.output, arguments.width, height)


if __name__ == "__main__":
    main()
