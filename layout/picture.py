"""Slice layout picture."""

import argparse
import os
import pathlib

import klayout.lay as lay

LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render a GDS with the kit's layer colours.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    options = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(options.gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # Keep the block's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = round(options.width * box.height() / box.width())
    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), options.width, height)
    print(f"picture: wrote {options.png}, {options.width} x {height} pixels, {options.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
