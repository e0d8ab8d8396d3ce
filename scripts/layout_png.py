# ------------------------------------------------------------------------------
# layout_png.py   picture of the drawn core from its GDS
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# metals, MIM and poly resistors, bottom up (GDS layer, datatype)
LAYERS = [
    ("diffusion", (65, 20), 0x9a9a9a),
    ("poly",      (66, 20), 0xc03030),
    ("resistor",  (95, 20), 0xe08020),
    ("li",        (67, 20), 0x8050c0),
    ("metal1",    (68, 20), 0x3070e0),
    ("metal2",    (69, 20), 0x30b0b0),
    ("metal3",    (70, 20), 0x50b030),
    ("mim",       (89, 44), 0xd0d030),
    ("metal4",    (71, 20), 0xb050b0),
    ("metal5",    (72, 20), 0xe05050),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{args.gds} holds no drawn cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(args.gds, False)
    view.clear_layers()
    for name, (layer, datatype), color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = int(args.pixels * box.height() / box.width())
    view.save_image(args.png, args.pixels, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
