"""Renders the drawn half column to a PNG with the kit's KLayout layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawn layers only: pin, label and boundary purposes would hide the shapes under them.
SHOWN = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}


def render(gds, png, height_px):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(lyp))
    shown = set(SHOWN.values())
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    width_px = max(1, round(height_px * box.width() / box.height()))
    view.save_image_with_options(str(png), width_px, height_px, 0, 1, 0, box, False)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        sys.exit(f"plot.py: no layout at {gds}")
    if db.Layout().read(str(gds)) is None:
        sys.exit(f"plot.py: cannot read {gds}")
    render(gds, png, 2400)
    if not png.is_file() or png.stat().st_size == 0:
        sys.exit(f"plot.py: no image written to {png}")


if __name__ == "__main__":
    main(sys.argv)
