# Analog column assembly

import sys
from pathlib import Path

import klayout.db as db

from draw import LABELS
from pinplan import BOTTOM_EDGE, JUNCTIONS, LANE, ORDER, RAILS, WIDTH, lane_x

# Column ports that enter at the bottom edge on the lane
LANE_PORTS = [net for net in LANE if net not in ("vss", "bias_dac")]


def stack(folder):
    """Read the drawn cells and place them from column_bias up, each on the one below."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column_analog")
    places, y = {}, 0.0
    for name in reversed(ORDER):
        source = db.Layout()
        source.read(str(Path(folder) / f"{name}.gds"))
        cell = source.cell(name)
        box = cell.dbbox()
        if abs(box.left) > 1e-6 or abs(box.right - WIDTH) > 1e-6 or abs(box.bottom) > 1e-6:
            raise SystemExit(f"column_analog: {name} spans x {box.left} to {box.right}, y from {box.bottom}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(0, y))))
        places[name] = (y, box.height())
        y = round(y + box.height(), 3)
    return layout, top, places


def label(layout, top, layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))


def assemble(folder):
    layout, top, places = stack(folder)

    # Flatten, keeping only the column's own port labels
    top.flatten(True)
    for layer in LABELS.values():
        top.shapes(layout.layer(*layer)).clear()

    # Label the supplies on their rails
    height = top.dbbox().height()
    for net, spans in RAILS.items():
        for left, right in spans:
            label(layout, top, "met3", net, (left + right) / 2, height / 2)

    # Label the ports at the bottom edge, on their tracks and the lane
    for net, (x, _) in BOTTOM_EDGE.items():
        label(layout, top, "met2", net, x, 0.2)
    for k, net in enumerate(LANE):
        if net in LANE_PORTS:
            label(layout, top, "met2", net, lane_x(k), 0.2)

    # Label pix at the top edge, and the blind pixel's line on vg where the DAC meets the pixel switch
    label(layout, top, "met2", "pix", JUNCTIONS[("skim_dac", "pixel_switch")]["pix"][0], height - 0.2)
    vg_x = JUNCTIONS[("skim_dac", "pixel_switch")]["vg"][0]
    junction_y = places["skim_dac"][0]
    label(layout, top, "met2", "blind", vg_x, junction_y - 0.2)
    return layout, top, places


def main(folder):
    layout, top, places = assemble(folder)
    path = Path(folder) / "column_analog.gds"
    layout.write(str(path))
    for name in ORDER:
        y, height = places[name]
        print(f"column_analog: {name} from y = {y:.2f} um, {height:.2f} um tall")
    box = top.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
