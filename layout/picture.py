# Layout picture
#
# Writes a PNG of build/layout/dsm_int1.gds for the documents, with KLayout in batch:
#   $PYTHON_EXE layout/picture.py build/layout/dsm_int1.gds doc/dsm_int1_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# Colour the layers that show the plan: wells, diffusion, poly, metals and MIM
COLOURS = {
    (64, 20): 0x70d070,  # nwell
    (65, 20): 0x208020,  # diffusion
    (66, 20): 0xd03030,  # poly
    (68, 20): 0x4070ff,  # metal1
    (69, 20): 0xe070e0,  # metal2
    (70, 20): 0x30c0c0,  # metal3
    (71, 20): 0xf0a030,  # metal4
    (89, 44): 0xc8c800,  # MIM
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    size = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    print(f"picture: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    # Show only the coloured layers
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = 1
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    view.save_image(png, size, size)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main()
