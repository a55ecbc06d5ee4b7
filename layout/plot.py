# Op-amp layout picture
import sys

import klayout.db as db
import klayout.lay as lay

# drawing order and colours, lowest layer first
STYLE = [
    ((64, 20), 0x9ec9e2, 1),   # nwell
    ((65, 20), 0x2e9e4f, 0),   # diff
    ((65, 44), 0x7a5a2b, 0),   # tap
    ((66, 20), 0xd6322d, 0),   # poly
    ((86, 20), 0xe88b2e, 1),   # rpm
    ((67, 20), 0x8e5ac8, 0),   # li
    ((68, 20), 0x3f6fd1, 0),   # met1
    ((69, 20), 0xd14fb8, 0),   # met2
    ((70, 20), 0x2bb3b0, 0),   # met3
    ((89, 44), 0xd8c23a, 0),   # capm
    ((71, 20), 0x777777, 0),   # met4
]


def draw(source, target):

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, False)
    view.clear_layers()

    # add the layers in drawing order
    for (layer, datatype), colour, hollow in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if hollow else 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "68/5@%d" % (index + 1)
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 700, 812)
    print("wrote " + target)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/opamp-layout.png")
