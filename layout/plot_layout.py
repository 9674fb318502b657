import os
import sys

import klayout.lay as lay

# Layers shown, with the kit's colours; implants and markers would hide the devices.
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vga_cascade.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout_cascade.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 700, 1000)


if __name__ == "__main__":
    main()
