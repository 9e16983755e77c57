"""Draws a GDS cell to a PNG with the kit's KLayout layer colours (run with $PYTHON_EXE)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, as GDS layer/datatype: drawn device and wiring layers only
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (93, 44), (94, 20), (95, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="lo_core")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"error: no GDS at {args.gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"error: no layer properties at {properties}")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"error: {args.gds} has no cell {args.cell}")
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    index = view.active_cellview_index
    view.cellview(index).cell = view.cellview(index).layout().cell(args.cell)

    # hide everything but the drawn layers
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(item, node)
        item.next()

    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px) from {args.gds} cell {args.cell}")


if __name__ == "__main__":
    main()
