"""Picture of the drawn ring core, from build/layout/ring_core.gds to doc/plots/ring_core_layout.png."""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/ring_core.gds"
PNG = "doc/plots/ring_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers from diffusion to metal4 and the MIM top plate, none of the labels or markers
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1000, 640)
    size = os.path.getsize(PNG)
    print(f"wrote {PNG}, {size // 1024} kB")
    return 0 if size < 150 * 1024 else 1


if __name__ == "__main__":
    sys.exit(main())
