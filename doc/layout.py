"""Layout picture of aac_detect."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/aac_detect.gds"
PNG = "doc/aac_detect_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200

# Layers shown, as GDS layer and datatype: wells, diffusion, poly, poly resistor, local interconnect, metals, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    print(f"reading {GDS}")

    layout = db.Layout()
    layout.read(GDS)
    bbox = layout.top_cell().dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    # Hide the implants and markers
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    height = int(WIDTH * bbox.height() / bbox.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, bbox.enlarged(1.0, 1.0), True)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
