#!/usr/bin/env python3
# Driver core layout picture

import argparse
import os
from pathlib import Path

import klayout.lay as lay
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers worth seeing at this scale, lowest first
SHOWN = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20), (72, 20)]


def main():
    parser = argparse.ArgumentParser(description="Draw build/gds/driver_core.gds into doc/layout.png.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "driver_core.gds")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.exists():
        raise SystemExit(f"{args.gds} is missing; run make layout first")

    # load the cell with the kit's colours, only the main layers shown
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if TECH.exists():
        view.load_layer_props(str(TECH))
    layout = view.cellview(0).layout()
    shown = {layout.find_layer(*number) for number in SHOWN} - {None}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = node.layer_index() in shown
        view.set_layer_properties(iterator, node)
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect that of the cell
    box = layout.top_cell().dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.width, height)

    # stamp the file with its generator
    stamp = PngInfo()
    stamp.add_text("Software", "layout/plot.py, from the GDS that layout/driver_core.py draws")
    with Image.open(args.output) as picture:
        picture.load()
    picture.save(args.output, pnginfo=stamp, optimize=True)
    print(f"wrote {args.output} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
