# ============================================================================
# cdac_array_png.py   a small picture of the drawn array
# ============================================================================
"""Render build/layout/cdac_array.gds to a PNG for the datasheet.

    python layout/cdac_array_png.py GDS PNG

Run by `make layout` with a Python that has KLayout's module.
"""
import sys

import klayout.lay as lay

# ---- layers drawn, bottom first --------------------------------------------
# (GDS layer, datatype, fill colour, dither pattern, name)
LAYERS = [
    (69, 20, 0x1040ff, 0, "met2 leads"),
    (70, 20, 0x60c060, 0, "met3 bottom plates"),
    (89, 44, 0xf0d000, 0, "capm"),
    (71, 20, 0x808080, 1, "met4 shield and top plates"),
    (72, 20, 0xe02020, 3, "met5 TOP and VREFN lines"),
]
WIDTH, HEIGHT = 640, 400


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    if view.cellview(index).layout().top_cell() is None:
        raise SystemExit(f"{gds}: no cell")
    for layer, datatype, colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: cdac_array_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
