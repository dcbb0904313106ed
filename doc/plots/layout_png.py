"""Generates doc/plots/gibat_vga_layout.png from build/gds/gibat_vga.gds."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/gibat_vga.gds"
PNG = "doc/plots/gibat_vga_layout.png"
# sky130 GDS layer, colour and name, drawn bottom to top; the MIM layers hollow
LAYERS = [
    ((64, 20), "#c8c8a0", "nwell"),
    ((65, 20), "#30a030", "diff"),
    ((66, 20), "#d03030", "poly"),
    ((67, 20), "#a060c0", "li"),
    ((68, 20), "#3060e0", "met1"),
    ((69, 20), "#e0a020", "met2"),
    ((70, 20), "#20b0b0", "met3"),
    ((89, 44), "#8040a0", "capm"),
    ((71, 20), "#c05090", "met4"),
]


def main() -> int:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, False)
    view.max_hier()
    view.clear_layers()
    for (layer, dtype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in (70, 71, 89) else 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(PNG, 1400, 520)
    return 0


if __name__ == "__main__":
    sys.exit(main())
