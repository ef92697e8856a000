"""Draw a small PNG of a drawn block from the GDS that `signoff extract` writes."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def draw(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        raise SystemExit(f"{layers}: no such file")
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().bbox()
    scale = size / max(box.width(), box.height())
    view.zoom_fit()
    view.save_image(str(png), max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=480, help="pixels along the longer side")
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"{args.gds}: no such file")
    draw(args.gds, args.png, args.size)


if __name__ == "__main__":
    main()
