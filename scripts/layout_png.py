"""Draw a GDS as a small PNG with the kit's KLayout layer colours."""

import os
import sys

import klayout.lay as lay

# shown layers: wells, diffusion, poly, li, metal 1 to 4, MIM
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png, width=1200):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um drawn")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [WIDTH]")
    main(*sys.argv[1:3], *[int(word) for word in sys.argv[3:]])
