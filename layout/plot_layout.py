"""Renders a GDS cell to PNG with the kit's layer colours: $PYTHON_EXE layout/plot_layout.py GDS PNG [CELL]."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "69/44", "70/20", "70/44", "71/20"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("cell", nargs="?", default="cero_ring")
    parser.add_argument("--width", type=int, default=1600)
    options = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(options.gds), True)
    view.max_hier()
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if layers.exists():
        view.load_layer_props(str(layers))

    # only the drawing layers, so implants and markers do not hide the devices
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layer.next()

    layout = view.cellview(index).layout()
    view.cellview(index).cell = layout.cell(options.cell)
    view.zoom_fit()
    box = layout.cell(options.cell).dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), options.width, height)
    print(f"{options.png}: {options.cell} from {options.gds}, {options.width} x {height} pixels")


if __name__ == "__main__":
    main()
