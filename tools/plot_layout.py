import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (name, colour, dither pattern)
LAYERS = [
    ((64, 18), "dnwell", 0x8080ff, 5),
    ((64, 20), "nwell", 0x4040c0, 5),
    ((65, 20), "diff", 0x00a000, 1),
    ((65, 44), "tap", 0x60c060, 1),
    ((66, 20), "poly", 0xd02020, 1),
    ((67, 20), "li", 0xa050f0, 1),
    ((68, 20), "met1", 0x2080ff, 1),
    ((69, 20), "met2", 0xe060e0, 1),
    ((70, 20), "met3", 0x20c0c0, 1),
    ((89, 44), "capm", 0xffb000, 1),
    ((71, 20), "met4", 0x808000, 1),
]


def main(gds="build/layout/ligaf_s1.gds", png="doc/ligaf_s1_layout.png", width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), name, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    main(*sys.argv[1:])
