#!/usr/bin/env python3
"""Writes the plot of the drawn ring stage from its GDS (make layout_plot)."""
import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers shown, bottom to top
LAYERS = [
    ("nwell", 64, 20, "#8080ff", 0.25),
    ("diff", 65, 20, "#30c030", 0.5),
    ("tap", 65, 44, "#208020", 0.5),
    ("poly", 66, 20, "#ff4040", 0.6),
    ("li1", 67, 20, "#b080ff", 0.4),
    ("met1", 68, 20, "#4090ff", 0.35),
    ("met2", 69, 20, "#ff80c0", 0.35),
    ("met3", 70, 20, "#40c0c0", 0.3),
    ("capm", 89, 44, "#ffd040", 0.45),
    ("met4", 71, 20, "#c08040", 0.3),
    ("met5", 72, 20, "#a0a0a0", 0.25),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, opacity in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, 900, 560)


if __name__ == "__main__":
    main()
