"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS into a PNG in the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=800, help="pixels on the long side")
    arguments = parser.parse_args()

    # find the kit's layer colours
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for needed in (arguments.gds, properties):
        if not needed.is_file():
            sys.exit(f"render_layout: {needed} does not exist")

    # load the layout with every level shown
    print(f"render_layout: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # size the picture to the layout's shape
    top = view.active_cellview().cell
    box = top.dbbox()
    if box.empty():
        sys.exit(f"render_layout: the top cell {top.name} of {arguments.gds} is empty")
    scale = arguments.size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))

    # write the picture
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.png), width, height, 0, 0, 0, box, False)
    print(f"render_layout: wrote {arguments.png}, {width} x {height} px, "
          f"top cell {top.name} of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
