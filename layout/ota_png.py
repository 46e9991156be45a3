"""Generates doc/ota_layout.png from build/layout/ota.gds (run with $PYTHON_EXE from the project root)."""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/ota.gds"
PNG = "doc/ota_layout.png"
WIDTH, HEIGHT = 1400, 1000

# GDS layer, purpose and colour of the layers shown, bottom first
LAYERS = [
    (64, 20, "#7f7f7f", "nwell"),
    (65, 20, "#00a000", "diff"),
    (66, 20, "#c00000", "poly"),
    (67, 20, "#a0a0ff", "li1"),
    (68, 20, "#3060ff", "met1"),
    (69, 20, "#ff40ff", "met2"),
    (70, 20, "#00d0d0", "met3"),
    (89, 44, "#ffd000", "capm"),
    (71, 20, "#ff9000", "met4"),
]


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    for layer, purpose, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{purpose}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    size = os.path.getsize(PNG)
    if size > 300_000:
        sys.exit(f"{PNG} is {size} bytes, over 300 kB")
    print(f"wrote {PNG} ({size} bytes)")


if __name__ == "__main__":
    main()
