# =====================================================================
# png.py                 Layout picture for the datasheet
# =====================================================================

import sys

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (32, 0), (50, 0), (67, 0), (126, 0), (36, 0)}


def main(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()

    # active, poly, metals one to five, wells, MIM and TopMetal1
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) not in SHOWN:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
