"""Renders each drawn block's GDS to a small PNG for the datasheet: python3 layout/png.py GDS... OUTDIR"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"png: no layer properties at {layers}")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: python3 layout/png.py GDS... OUTDIR")
    folder = arguments[-1]
    os.makedirs(folder, exist_ok=True)
    for gds in arguments[:-1]:
        if not os.path.isfile(gds):
            raise SystemExit(f"png: {gds} is missing")
        name = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join(folder, f"layout_{name}.png"))
        print(f"png: {folder}/layout_{name}.png")


if __name__ == "__main__":
    main(sys.argv[1:])
