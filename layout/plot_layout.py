import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with the kit's colours; implants and markers would hide the devices.
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
GAP = 10.0    # um between blocks placed side by side


def side_by_side(paths, out):
    """One GDS with the top cell of each file in a row, for a single picture."""
    layout = db.Layout()
    row = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        top = part.top_cell()
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        box = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    layout.write(out)
    return out


def main():
    args = sys.argv[1:] or ["build/layout/vga_cascade.gds", "doc/layout_cascade.png"]
    *sources, png = args
    gds = sources[0] if len(sources) == 1 else side_by_side(sources, "build/layout/blocks.gds")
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
    width, height = (700, 1000) if len(sources) == 1 else (1400, 500)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
