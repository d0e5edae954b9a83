# CTIA core layout

import klayout.db as db

from draw import LAYERS, Block, snap, spread

# Device sizes (um) of circuits/ctia_core.sp. A row's fingers share drains in pairs, so a
# device's finger width is w / (2 * pairs); pairs 0 is one finger.
CTIA = {
    "xpb": dict(model="pfet_01v8_lvt", d="ibias", g="ibias", s="vdd", w=12, l=3, pairs=1),
    "xpt": dict(model="pfet_01v8_lvt", d="tail", g="ibias", s="vdd", w=72, l=3, pairs=6),
    "xp7": dict(model="pfet_01v8_lvt", d="amp", g="ibias", s="vdd", w=144, l=3, pairs=12),
    "xp1": dict(model="pfet_01v8_lvt", d="n1", g="vg", s="tail", w=120, l=6, pairs=4),
    "xp2": dict(model="pfet_01v8_lvt", d="n2", g="vcm", s="tail", w=120, l=6, pairs=4),
    "xn3": dict(model="nfet_01v8_lvt", d="n1", g="n1", s="s3", w=12, l=6, pairs=2),
    "xn4": dict(model="nfet_01v8_lvt", d="n2", g="n1", s="s4", w=12, l=6, pairs=2),
    "xn6": dict(model="nfet_01v8_lvt", d="amp", g="n2", s="s6", w=48, l=6, pairs=2),
    "xrst": dict(model="nfet_01v8", d="out", g="rst", s="vg", w=2, l=0.15, pairs=0),
}
MILLER_RES = dict(w=0.69, l=38)  # xrz, n2 to nz
LOAD_RES = dict(w=0.69, l=20)  # xr3 s3, xr4 s4 and the four units of xr6 s6, to vss
MILLER_CAP = dict(w=42, l=42)  # xcc, top plate nz, bottom plate amp
CINT_UNIT = 22.2  # 4 x 4 units, top plates vg, bottom plates out, in a ring of dummies


def ctia_core(layout):
    # Keep vg away from rst
    nets = ["rst", "s3", "s4", "s6", "vss", "vdd", "ibias", "tail", "vcm", "vg", "n1", "n2", "nz", "amp", "out"]
    block = Block(layout, "ctia_core", nets)
    devices = CTIA

    # Place the Miller network and reset switch
    parts = [lambda x, y: block.mim(x, y, MILLER_CAP["w"], MILLER_CAP["l"], "nz", "amp"),
             lambda x, y: block.resistor(x, y, MILLER_RES["w"], MILLER_RES["l"], ["n2", "nz"]),
             lambda x, y: block.row(x, y, devices, ["xrst"], False, "vss")]
    y, _, _ = block.parts(parts, 0.0)

    # Place the degeneration resistors, the load's pair side by side
    resistors = [("s6", "vss"), ("s3", "vss"), ("s4", "vss"), ("s6", "vss")]
    parts = [lambda x, y, ends=ends: block.resistor(x, y, LOAD_RES["w"], LOAD_RES["l"], list(ends)) for ends in resistors]
    y, _, _ = block.parts(parts, y + 1.0)
    parts = [lambda x, y: block.resistor(x, y, LOAD_RES["w"], LOAD_RES["l"], ["s6", "vss"]) for _ in range(2)]
    y, _, _ = block.parts(parts, y + 1.0)

    # Place the NMOS load and second stage
    # The load's halves have their own sources, so each pair of fingers is a row of its own,
    # in ABBA order across the band.
    load = centroid("xn3", "xn4", devices["xn3"]["pairs"])
    parts = [lambda x, y, name=name: block.row(x, y, devices, [name], True, "vss") for name in load]
    parts += [lambda x, y: block.row(x, y, devices, ["xn6"] * devices["xn6"]["pairs"], True, "vss")]
    y, _, _ = block.parts(parts, y + 1.0)

    # Place the input pair in two common-centroid rows, then the mirrors in two interleaved rows
    well = y + 1.0
    pair = devices["xp1"]["pairs"] // 2
    mirrors = {name: devices[name]["pairs"] for name in ("xpb", "xpt", "xp7")}
    split = [{name: (count + k) // 2 for name, count in mirrors.items()} for k in (1, 0)]
    right = 0.0
    for order in [centroid("xp1", "xp2", pair), centroid("xp2", "xp1", pair), spread(split[0]), spread(split[1])]:
        y, end, top = block.parts([lambda x, y, order=order: block.row(x, y, devices, order, True, "vdd")], y + 1.0)
        right = max(right, end)
    block.box("nwell", block.left, well, right, top)

    # Add the integration capacitor, 4 x 4 units in a ring of dummies
    array(block, block.left + 3.0, y + 7.0)

    block.tracks(["vdd", "vss", "vcm", "vg", "out", "amp", "rst", "ibias"])
    return block.cell


def centroid(a, b, pairs):
    """A row with pairs of each of two devices in ABBA order, repeated."""
    assert pairs % 2 == 0, "a common-centroid row needs an even number of pairs per device"
    return [a, b, b, a] * (pairs // 2)


def array(block, x, y):
    """Cint: 6 x 6 unit capacitors from the lower-left capm corner (x, y); the inner 4 x 4 are vg over out."""
    unit, pitch = CINT_UNIT, snap(CINT_UNIT + 1.6)
    outer = (x - 3.0, y - 3.0, x + 5 * pitch + unit + 3.0, y + 5 * pitch + unit + 3.0)
    inner = (x + pitch - 0.2, y + pitch - 0.2, x + 4 * pitch + unit + 0.2, y + 4 * pitch + unit + 0.2)

    # Draw the out plate inside a vss frame for the dummies
    block.box("met3", *inner)
    hole = [value + step for value, step in zip(inner, (-1.2, -1.2, 1.2, 1.2))]
    frame = db.Region(db.DBox(*outer).to_itype(0.001)) - db.Region(db.DBox(*hole).to_itype(0.001))
    block.cell.shapes(block.layout.layer(*LAYERS["met3"])).insert(frame)

    # Draw the units, tying each dummy's top plate to the frame outside its capm
    for i in range(6):
        for j in range(6):
            cx, cy = x + i * pitch, y + j * pitch
            block.box("capm", cx, cy, cx + unit, cy + unit)
            if 0 < i < 5 and 0 < j < 5:
                block.top_plate(cx, cy, unit, unit)
                continue
            block.cuts("via3", cx + 0.5, cy + 0.5, cx + unit - 0.5, cy + unit - 0.5, pitch=1.0)
            plate = [cx + 0.3, cy + 0.3, cx + unit - 0.3, cy + unit - 0.3]
            tie = [cx + 1.0, cy + 1.0, cx + unit - 1.0, cy + unit - 1.0]
            if j == 0:
                plate[1], tie[1], tie[3] = cy - 2.7, cy - 2.5, cy - 0.6
            elif j == 5:
                plate[3], tie[1], tie[3] = cy + unit + 2.7, cy + unit + 0.6, cy + unit + 2.5
            elif i == 0:
                plate[0], tie[0], tie[2] = cx - 2.7, cx - 2.5, cx - 0.6
            else:
                plate[2], tie[0], tie[2] = cx + unit + 2.7, cx + unit + 0.6, cx + unit + 2.5
            block.box("met4", *plate)
            block.cuts("via3", *tie, pitch=1.0)

    # Join the 16 top plates with narrow met4 across the gaps, to keep vg off the out plate there
    for j in range(1, 5):
        centre = y + j * pitch + unit / 2
        block.box("met4", x + pitch + 1.0, centre - 0.5, x + 4 * pitch + unit - 1.0, centre + 0.5)
    spine = x + 2 * pitch + unit / 2
    block.box("met4", spine - 0.5, y + pitch + unit / 2, spine + 0.5, y + 4 * pitch + unit / 2)

    # Bring vg out on met4 and out on met2 through the middle gap of the bottom dummies
    middle = x + 2 * pitch + unit + 0.8
    runs = {"vss": y - 4.0, "out": y - 5.0, "vg": y - 6.0}
    block.box("met4", middle - 0.3, runs["vg"] - 0.3, middle + 0.3, y + pitch + unit / 2 + 0.5)
    block.box("met4", block.track_x["vg"] - 0.3, runs["vg"] - 0.3, middle + 0.3, runs["vg"] + 0.3)
    block.via(block.track_x["vg"], runs["vg"], "met3", "met4")
    block.track_y["vg"].append(runs["vg"])
    block.cuts("via2", middle - 0.1, y + pitch, middle + 0.1, y + 4 * pitch + unit, pitch=1.0)
    block.box("met2", middle - 0.3, runs["out"] - 0.25, middle + 0.3, y + 4 * pitch + unit)
    block.box("met2", block.track_x["out"] - 0.25, runs["out"] - 0.25, middle + 0.3, runs["out"] + 0.25)
    block.cuts("via2", block.track_x["out"] - 0.1, runs["out"] - 0.1, block.track_x["out"] + 0.1, runs["out"] + 0.1)
    block.track_y["out"].append(runs["out"])

    # Tie the dummy frame to vss
    corner = x - 1.8
    block.cuts("via2", corner - 0.5, y - 2.5, corner + 0.5, y - 1.5)
    block.box("met2", corner - 0.6, runs["vss"] - 0.25, corner + 0.6, y - 1.4)
    block.box("met2", block.track_x["vss"] - 0.25, runs["vss"] - 0.25, corner + 0.6, runs["vss"] + 0.25)
    block.cuts("via2", block.track_x["vss"] - 0.1, runs["vss"] - 0.1, block.track_x["vss"] + 0.1, runs["vss"] + 0.1)
    block.track_y["vss"].append(runs["vss"])
