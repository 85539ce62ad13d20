#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS_HEADER = b"\x00\x06\x00\x02"
SIZE_LIMIT = 200_000


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    return 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS top cell as a PNG in the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--pdk", default="ihp-sg13g2")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    arguments = parser.parse_args(argv)

    properties = os.path.join(arguments.pdk_root, arguments.pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        return fail(f"no layer properties for kit {arguments.pdk} at {properties}")
    if not os.path.isfile(arguments.gds):
        return fail(f"{arguments.gds}: no such file")
    with open(arguments.gds, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            return fail(f"{arguments.gds}: not a GDS stream")

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        index = view.load_layout(arguments.gds, True)
    except RuntimeError as error:
        return fail(f"{arguments.gds}: unreadable ({str(error).splitlines()[0]})")
    cellview = view.cellview(index)
    if not cellview.layout().has_cell(arguments.top):
        return fail(f"{arguments.gds}: no cell {arguments.top}")
    cellview.set_cell_name(arguments.top)
    view.load_layer_props(properties)
    view.max_hier()

    # Keep the cell's aspect with a 3 % margin all round
    box = cellview.cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        return fail(f"{arguments.top} is empty")
    box = box.enlarged(0.03 * box.width(), 0.03 * box.height())
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.zoom_box(box)

    folder = os.path.dirname(os.path.abspath(arguments.png))
    os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, box, False)

    size = os.path.getsize(arguments.png)
    if size > SIZE_LIMIT:
        os.remove(arguments.png)
        return fail(f"{arguments.png} came out at {size} bytes, above {SIZE_LIMIT}; draw it narrower with --width")
    print(f"layout_png: {arguments.png} {arguments.width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
