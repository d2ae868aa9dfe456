import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, name)
LAYERS = [
    (64, 20, 0xE0E0B0, "nwell"),
    (65, 20, 0x3CB043, "diff"),
    (65, 44, 0x2E7D32, "tap"),
    (66, 20, 0xD32F2F, "poly"),
    (67, 20, 0x8E24AA, "li"),
    (68, 20, 0x1E88E5, "met1"),
    (69, 20, 0xF06292, "met2"),
    (70, 20, 0x00ACC1, "met3"),
    (89, 44, 0xFDD835, "capm"),
    (71, 20, 0x6D4C41, "met4"),
    (72, 20, 0x9E9E9E, "met5"),
]
HATCHED = (64, 71, 72, 89)
WIDTH = 700  # pixels; the height follows the block's aspect


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    cv = view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, dtype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@{cv + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in HATCHED else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(cv).layout().top_cell().dbbox()
    height = max(200, min(1400, round(WIDTH * box.height() / box.width())))
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    for cell in sys.argv[1:] or ["dublo_core"]:
        picture(Path("build/layout") / f"{cell}.gds", Path("doc") / f"{cell}_layout.png")
