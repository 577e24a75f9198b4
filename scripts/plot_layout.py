#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py: PNG plot of a drawn layout
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top (GDS layer, datatype)
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (66, 44),   # licon
    (67, 20),   # li
    (67, 44),   # mcon
    (68, 20),   # met1
    (68, 44),   # via
    (69, 20),   # met2
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=420)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"plot_layout: no layer properties {layer_file}")

    view = lay.LayoutView()
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if args.cell is not None:
        if not layout.has_cell(args.cell):
            sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
        view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.load_layer_props(layer_file)
    view.max_hier()

    # only the drawn layers that the plot needs
    shown = set(SHOWN)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        node.next()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: empty layout in {args.gds}")
    height = int(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: {args.png}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
