"""PNG of the routed logic from the flow's final GDS."""

import argparse
import os
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.lay as pya

WIDTH = 700
HEIGHT = 700

# routing metals M2 to M7 of the kit's GDS map, with the cells' own layers hidden
ROUTING_LAYERS = {20: 0x1f5fbf, 30: 0xc0392b, 40: 0x27ae60, 50: 0xd68910, 60: 0x7d3c98, 70: 0x5d4037}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"plot_layout: missing {arguments.gds}")
    layer_properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layer_properties.is_file():
        sys.exit(f"plot_layout: missing {layer_properties}")

    view = pya.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    shown = 0
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        layer.visible = layer.source_layer in ROUTING_LAYERS and layer.source_datatype == 0
        if layer.visible:
            layer.fill_color = ROUTING_LAYERS[layer.source_layer]
            layer.frame_color = ROUTING_LAYERS[layer.source_layer]
            layer.dither_pattern = 0
        shown += layer.visible
        properties.next()
    if shown == 0:
        sys.exit("plot_layout: no routing layer in the layer properties")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), WIDTH, HEIGHT)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
