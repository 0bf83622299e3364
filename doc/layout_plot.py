"""Generates doc/layout.png, a picture of the oscillator cell's layout, from the built GDS."""
import sys

import klayout.lay as lay

LAYERS = [
    ((1, 0), "#20a020"), ((5, 0), "#d03030"), ((128, 0), "#ff8080"), ((31, 0), "#a0a0ff"), ((32, 0), "#6060c0"),
    ((8, 0), "#2060ff"), ((10, 0), "#c040c0"), ((30, 0), "#40c0c0"), ((50, 0), "#c0c040"),
    ((67, 0), "#e08020"), ((36, 0), "#ff4040"), ((126, 0), "#909090"), ((134, 0), "#606060"),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (number, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
