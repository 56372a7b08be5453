"""PNG of the routed logic from the flow's final GDS."""

import argparse
import os
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.lay as pya

WIDTH = 900
HEIGHT = 900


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
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), WIDTH, HEIGHT)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
