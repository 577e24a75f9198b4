#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py: PNG plot of a drawn layout
# ----------------------------------------------------------------------------

import argparse
import math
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

# A layout taller than this many widths is cut into side-by-side pieces.
TALL = 3.0
PIECE_GAP_UM = 1.0


def piece_count(width, height):
    """Pieces that bring a tall layout nearest to a square plot."""
    if width <= 0 or height <= 0:
        raise ValueError("empty layout")
    if height <= TALL * width:
        return 1
    return max(2, round(math.sqrt(height / width)))


def cut_into_pieces(layout, top, count, gap=PIECE_GAP_UM):
    """A new cell holding the top cell cut into count pieces along y, the
    lowest piece on the left and each next one to its right, all at one
    scale. Returns the new cell."""
    box = top.dbbox()
    if count == 1:
        return top
    height = box.height() / count
    plot = layout.create_cell(top.name + "_pieces")
    for index in range(count):
        low = box.bottom + index * height
        window = db.DBox(box.left, low, box.right, low + height)
        piece = layout.cell(layout.clip(top.cell_index(), window))
        shift = db.DTrans(index * (box.width() + gap) - box.left, box.bottom - low)
        plot.insert(db.DCellInstArray(piece.cell_index(), shift))
    return plot


def main():
    parser = argparse.ArgumentParser(description="PNG plot of a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"plot_layout: no layer properties {layer_file}")

    layout = db.Layout()
    layout.read(args.gds)
    if args.cell is not None:
        if not layout.has_cell(args.cell):
            sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
        top = layout.cell(args.cell)
    else:
        top = layout.top_cell()
    drawn = top.dbbox()
    if drawn.empty():
        sys.exit(f"plot_layout: empty layout in {args.gds}")
    count = piece_count(drawn.width(), drawn.height())
    plot = cut_into_pieces(layout, top, count)

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.select_cell(plot.cell_index(), index)
    view.load_layer_props(layer_file)
    view.max_hier()

    # only the drawn layers that the plot needs
    shown = set(SHOWN)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        node.next()

    box = plot.dbbox()
    height = int(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: {args.png}, {drawn.width():.2f} x {drawn.height():.2f} um"
          + (f" in {count} pieces" if count > 1 else ""))


if __name__ == "__main__":
    main()
