"""Small PNG of a drawn block: its GDS through KLayout's renderer with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width):
    view = lay.LayoutView()
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layout(str(gds), True)
    if props.exists():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = max(int(width * box.height() / box.width()), 100)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    render(args.gds, args.png, args.width)
