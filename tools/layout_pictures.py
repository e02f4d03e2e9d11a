"""Draws the datasheets' layout pictures from the GDS that 'make views' writes.

Run from the project's root after 'make views':
    .venv/bin/python tools/layout_pictures.py [--gds build/gds] [--out doc/figures]
It writes ota5t_layout.png, slope_comparator_layout.png, trimmed_comparator_layout.png and flash_adc_layout.png with
KLayout's layout view, every cell flattened into the picture, each drawing layer in a fixed colour.
"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# layer, datatype: colour, hatched
COLOURS = {
    (64, 20): (0xb0b0ff, False),   # nwell
    (65, 20): (0x00a000, True),    # diff
    (65, 44): (0x60e060, True),    # tap
    (66, 20): (0xe00000, True),    # poly
    (66, 13): (0xff8000, True),    # poly resistor
    (67, 20): (0x9090ff, True),    # li
    (68, 20): (0x2040ff, True),    # met1
    (69, 20): (0xe000e0, True),    # met2
    (70, 20): (0x00c0c0, True),    # met3
    (89, 44): (0x808080, True),    # capm
    (71, 20): (0xffa000, True),    # met4
}
PICTURES = {"ota5t": (1600, 900), "slope_comparator": (1400, 1400), "trimmed_comparator": (1600, 1000),
            "flash_adc": (2000, 400)}


def picture(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (colour, hatched) in COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if hatched else 1
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), *size)


def main():
    parser = argparse.ArgumentParser(description="draw the layout pictures of the datasheets")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, size in PICTURES.items():
        gds = Path(arguments.gds) / f"{cell}.gds"
        if not gds.is_file():
            print(f"layout_pictures: no {gds}; run 'make views' first", file=sys.stderr)
            return 2
        picture(gds, out / f"{cell}_layout.png", size)
        print(f"wrote {out / f'{cell}_layout.png'} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
