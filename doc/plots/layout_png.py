"""Write a small PNG of a drawn cell's layout from build/layout/CELL.gds."""

import argparse
import os
import sys

import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers shown, as gds layer/datatype
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (65, 44),   # tap
    (66, 20),   # poly
    (66, 44),   # licon
    (67, 20),   # li1
    (67, 44),   # mcon
    (68, 20),   # met1
    (68, 44),   # via1
    (69, 20),   # met2
    (69, 44),   # via2
    (70, 20),   # met3
    (89, 44),   # capm
    (67, 5),    # li1 labels
    (68, 5),    # met1 labels
    (69, 5),    # met2 labels
    (70, 5),    # met3 labels
}

# markers drawn as outlines only
OUTLINED = {
    (75, 20),   # thick oxide
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/CELL_layout.png")
    parser.add_argument("--size", type=int, default=400, help="width in pixels")
    args = parser.parse_args()

    gds = args.gds or f"build/layout/{args.cell}.gds"
    out = args.out or f"doc/{args.cell}_layout.png"
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYERS)
    for path in (gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"{path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    view.load_layer_props(properties)
    cell = view.active_cellview().layout().cell(args.cell)
    if cell is None:
        sys.exit(f"{gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), index)

    # hide the rest, so that the wiring stays readable
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        layer = (node.source_layer, node.source_datatype)
        node.visible = layer in SHOWN or layer in OUTLINED
        if layer in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
        layers.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box().enlarged(0.1 * view.box().width(), 0.1 * view.box().height())
    view.zoom_box(box)
    height = max(1, round(args.size * box.height() / box.width()))
    view.save_image(out, args.size, height)
    size = cell.dbbox()
    print(f"wrote {out}, {args.cell} {size.width():.3f} x {size.height():.3f} um")


if __name__ == "__main__":
    main()
