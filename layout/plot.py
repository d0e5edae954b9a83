# Core layout pictures

import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layer properties from the kit, so that the colours are the usual ones
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def plot(gds, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(PROPERTIES), True)
    view.max_hier()

    # Hide implants, cuts and markers
    walker = view.begin_layers()
    while not walker.at_end():
        node = walker.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(walker, node)
        walker.next()

    view.zoom_fit()
    box = view.box()
    scale = pixels / max(box.width(), box.height())
    view.save_image(str(png), round(box.width() * scale), round(box.height() * scale))
    print(f"{png}: {png.stat().st_size // 1024} KB")


if __name__ == "__main__":
    gds_folder, png_folder = Path(sys.argv[1]), Path(sys.argv[2])
    for name, pixels in (("ctia_core", 900), ("sample_hold", 700)):
        plot(gds_folder / f"{name}.gds", png_folder / f"layout_{name}.png", pixels)
