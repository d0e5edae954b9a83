# Column bias layout

from draw import Block, snap
from pinplan import LANE, LANE_WIDTH, RAIL_CENTRES, WIDTH, edge_pins, edge_shields, frame, lane_x

# Column nets that take another name in this cell
PORTS = {"bias_dac": "ibias", "bias_ctia": "ictia", "bias_cmp": "icmp"}

# Unit sizes of circuits/column_bias.sp (um)
PMOS = dict(w=8.0, l=8.0)
NMOS = dict(w=4.0, l=16.0)

# PMOS rows from the bottom, left and right unit, and the nets of the left, middle and right strips
PMOS_ROWS = [
    ("xpd0", "xpd1", ("vdd", "ibias", "vdd")),
    ("xpc0", "xpc1", ("vdd", "icmp", "vdd")),
    ("xpn0", "xpn1", ("vdd", "nstack", "nd")),
    ("xpc2", "xpc3", ("vdd", "icmp", "vdd")),
    ("xpd2", "xpd3", ("vdd", "ibias", "vdd")),
]

# NMOS units from the bottom, drains on the left
# Every unit has a diffusion of its own and of the same length, so the end units differ from
# the others only at one width edge, and the row has no dummies.
NMOS_ROW = ["xnc0", "xnc1", "xnc2", "xnc3", "xnd", "xnc4", "xnc5", "xnc6", "xnc7"]

# Strip, diffusion gap and tap widths (um)
STRIP = 0.45
GAP = 0.27
TAP = 0.5

# Gate columns: the NMOS gate and the PMOS left gate start right of the smp shield
NMOS_GATE_X = 6.0
PMOS_GATE_X = 5.6

# Rows (um)
STRAP_BOTTOM_Y = 1.0
NMOS_Y = 1.6
# Room between the NMOS and PMOS diffusions for the NMOS gate bar and the ictia crossing
PMOS_GAP = 1.44

# Vertical met1 lines
ICTIA_X = 5.775
ND_LEFT_X = 6.3
ND_RIGHT_X = 22.275
ICMP_X = 13.2
IBIAS_X = 15.0

# met1 vss cover over the gates, kept at the wide-metal space from the met1 lines
COVER_RIGHT = 21.8
COVER_SPACE = 0.45


class Bias(Block):
    """The column bias cell, its units in columns that share their gate poly."""

    def __init__(self, layout):
        super().__init__(layout, "column_bias", [])

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def strip(self, left, y1, y2):
        """Contact a source or drain strip on li1. Returns its centre."""
        centre = snap(left + STRIP / 2)
        self.cuts("licon", centre - 0.085, y1 + 0.1, centre + 0.085, y2 - 0.1)
        self.box("li1", centre - 0.125, y1, centre + 0.125, y2)
        return centre

    def tap(self, left, y1, y2):
        """A vertical well or substrate tie, contacted along its length. Returns its centre."""
        centre = snap(left + TAP / 2)
        self.box("tap", left, y1, left + TAP, y2)
        self.cuts("licon", centre - 0.085, y1 + 0.12, centre + 0.085, y2 - 0.12)
        self.box("li1", centre - 0.125, y1, centre + 0.125, y2)
        return centre

    def gate_bar(self, x1, x2, y):
        """A row of poly contacts along y over the gate poly from x1 to x2, under one li1 bar."""
        self.cuts("licon", x1 + 0.1, y - 0.085, x2 - 0.1, y + 0.085, pitch=0.5)
        self.box("li1", x1, y - 0.165, x2, y + 0.165)
        self.box("npc", x1 - 0.05, y - 0.185, x2 + 0.05, y + 0.185)


def column_bias(layout):
    cell = Bias(layout)
    box, vertical, horizontal = cell.box, cell.vertical, cell.horizontal

    # Check the pins against the plan
    top, bottom = edge_pins("column_bias", "top"), edge_pins("column_bias", "bottom")
    assert top["bias_ctia"] == (3.5, 0.14) and top["bias_cmp"] == (6.0, 0.14)
    assert lane_x(LANE.index("bias_dac")) == 25.52
    assert "bias_ctia" not in bottom and "bias_cmp" not in bottom
    shields_top, shields_bottom = edge_shields("column_bias", "top"), edge_shields("column_bias", "bottom")
    assert set(shields_bottom) <= set(shields_top)
    switch_shields = [x for x in shields_bottom if bottom["rst"][0] - 0.5 < x < bottom["smp"][0] + 0.5]
    assert switch_shields == [4.0, 5.35]

    # Place the NMOS units and the PMOS rows
    nmos_pitch, pmos_pitch = NMOS["w"] + GAP, PMOS["w"] + GAP
    nmos_units = [snap(NMOS_Y + nmos_pitch * k) for k in range(len(NMOS_ROW))]
    nmos_top = snap(nmos_units[-1] + NMOS["w"])
    pmos_y = snap(nmos_top + PMOS_GAP)
    pmos_rows = [snap(pmos_y + pmos_pitch * k) for k in range(len(PMOS_ROWS))]
    pmos_top = snap(pmos_rows[-1] + PMOS["w"])
    nmos_bar, pmos_bar = snap(nmos_top + 0.55), snap(pmos_top + 0.55)

    # Set the channels above the PMOS and the cell height
    ibias_y = snap(pmos_bar + 0.85)
    icmp_y = snap(ibias_y + 0.6)
    strap_top_y = snap(icmp_y + 0.8)
    height = snap(strap_top_y + 0.75)

    # Draw the rails and the lane
    frame(cell, height, "column_bias")

    # NMOS x positions
    nmos_drain = snap(NMOS_GATE_X - STRIP)
    nmos_source = snap(NMOS_GATE_X + NMOS["l"])
    nmos_left_tap = snap(nmos_drain - GAP - TAP)
    nmos_right_tap = snap(nmos_source + STRIP + GAP)

    # Draw the NMOS diffusions under one gate column
    for y in nmos_units:
        box("diff", nmos_drain, y, nmos_source + STRIP, y + NMOS["w"])
    box("poly", NMOS_GATE_X, NMOS_Y - 0.13, nmos_source, nmos_top + 0.8)
    box("nsdm", nmos_drain - 0.135, NMOS_Y - 0.125, nmos_source + STRIP + 0.135, nmos_top + 0.125)
    cell.gate_bar(NMOS_GATE_X, nmos_source, nmos_bar)

    # Tie the substrate on both sides, down to the vss strap
    tap_bottom = snap(STRAP_BOTTOM_Y - 0.25)
    for left in (nmos_left_tap, nmos_right_tap):
        centre = cell.tap(left, tap_bottom, nmos_top)
        box("psdm", left - 0.135, tap_bottom - 0.125, left + TAP + 0.135, nmos_top + 0.125)
        cell.mcon(centre, STRAP_BOTTOM_Y)

    # Join the sources to the right tie
    source_centre = snap(nmos_source + STRIP / 2)
    for y in nmos_units:
        cell.strip(nmos_source, y, y + NMOS["w"])
    box("li1", source_centre - 0.125, NMOS_Y, nmos_right_tap + TAP / 2 + 0.125, nmos_top)

    # Strap the ictia drains on met1 and take the diode's drain to the gate bar
    for name, y in zip(NMOS_ROW, nmos_units):
        centre = cell.strip(nmos_drain, y, y + NMOS["w"])
        if name == "xnd":
            middle = snap(y + NMOS["w"] / 2)
            box("li1", centre - 0.125, middle - 0.3, ND_LEFT_X + 0.2, middle + 0.3)
            cell.mcon(ND_LEFT_X, middle)
            vertical("met1", ND_LEFT_X, middle - 0.16, nmos_bar + 0.16)
            cell.mcon(ND_LEFT_X, nmos_bar)
        else:
            cell.cuts("mcon", centre - 0.085, y + 0.1, centre + 0.085, y + NMOS["w"] - 0.1)
    ictia_y = snap(nmos_bar + 0.54)
    vertical("met1", ICTIA_X, NMOS_Y, ictia_y + 0.16)

    # PMOS x positions
    pmos_left = snap(PMOS_GATE_X - STRIP)
    pmos_right_gate = snap(PMOS_GATE_X + PMOS["l"] + STRIP)
    pmos_right = snap(pmos_right_gate + PMOS["l"])
    pmos_left_tap = snap(pmos_left - GAP - TAP)
    pmos_right_tap = snap(pmos_right + STRIP + GAP)

    # Draw the PMOS diffusions under two gate columns joined by a bar
    for y in pmos_rows:
        box("diff", pmos_left, y, pmos_right + STRIP, y + PMOS["w"])
    for x in (PMOS_GATE_X, pmos_right_gate):
        box("poly", x, pmos_y - 0.13, x + PMOS["l"], pmos_top + 0.8)
    box("poly", PMOS_GATE_X, pmos_top + 0.3, pmos_right, pmos_top + 0.8)
    box("psdm", pmos_left - 0.135, pmos_y - 0.125, pmos_right + STRIP + 0.135, pmos_top + 0.125)
    box("lvtn", pmos_left - 0.18, pmos_y - 0.18, pmos_right + STRIP + 0.18, pmos_top + 0.18)
    cell.gate_bar(PMOS_GATE_X, pmos_right, pmos_bar)

    # Tie the well on both sides, up to the vdd strap
    tap_top = snap(pmos_bar + 0.4)
    for left in (pmos_left_tap, pmos_right_tap):
        cell.tap(left, pmos_y, tap_top)
        box("nsdm", left - 0.135, pmos_y - 0.125, left + TAP + 0.135, tap_top + 0.125)
    box("nwell", pmos_left_tap - 0.18, pmos_y - 0.18, pmos_right_tap + TAP + 0.18, tap_top + 0.18)

    # Contact the strips, the left ones all on vdd
    left_centre = snap(pmos_left + STRIP / 2)
    middle_centre = snap(pmos_right_gate - STRIP / 2)
    right_centre = snap(pmos_right + STRIP / 2)
    assert right_centre == ND_RIGHT_X
    right_tap_centre = snap(pmos_right_tap + TAP / 2)
    box("li1", snap(pmos_left_tap + TAP / 2) - 0.125, pmos_y, left_centre + 0.125, pmos_top)
    for (_, _, nets), y in zip(PMOS_ROWS, pmos_rows):
        cell.strip(pmos_left, y, y + PMOS["w"])
        cell.strip(pmos_right_gate - STRIP, y, y + PMOS["w"])
        cell.strip(pmos_right, y, y + PMOS["w"])
        middle = snap(y + PMOS["w"] / 2)
        _, middle_net, right_net = nets

        # Take each drain to its met1 line over the gates
        if middle_net == "ibias":
            box("li1", middle_centre - 0.125, middle - 0.3, IBIAS_X + 0.2, middle + 0.3)
            cell.mcon(IBIAS_X, middle)
        elif middle_net == "icmp":
            box("li1", ICMP_X - 0.2, middle - 0.3, middle_centre + 0.125, middle + 0.3)
            cell.mcon(ICMP_X, middle)
        if right_net == "vdd":
            box("li1", right_centre - 0.125, y, right_tap_centre + 0.125, y + PMOS["w"])
        else:
            cell.mcon(ND_RIGHT_X, middle)
            nd_top = middle

    # Run the drains' met1 lines
    icmp_rows = [snap(y + PMOS["w"] / 2) for (_, _, nets), y in zip(PMOS_ROWS, pmos_rows) if nets[1] == "icmp"]
    ibias_rows = [snap(y + PMOS["w"] / 2) for (_, _, nets), y in zip(PMOS_ROWS, pmos_rows) if nets[1] == "ibias"]
    vertical("met1", ICMP_X, min(icmp_rows) - 0.16, icmp_y + 0.15)
    vertical("met1", IBIAS_X, min(ibias_rows) - 0.16, ibias_y + 0.15)
    cell.mcon(IBIAS_X, pmos_bar)

    # Take nd from the stack down to the NMOS gate bar
    vertical("met1", ND_RIGHT_X, nmos_bar - 0.16, nd_top + 0.16)
    box("li1", nmos_source, nmos_bar - 0.165, ND_RIGHT_X + 0.145, nmos_bar + 0.165)
    cell.mcon(ND_RIGHT_X, nmos_bar)

    # Cover the gates with met1 vss between the met1 lines
    # held, vref, cmp_clk and cmp_out pass over the gates. With only a 2 um strip under cmp_clk
    # and cmp_out, the extraction still had 0.94 fF from cmp_clk to ibias, around its edges.
    split = snap(min(ibias_rows) - 0.6)
    cover_top = snap(pmos_bar + 0.4)
    box("met1", ND_LEFT_X + COVER_SPACE, STRAP_BOTTOM_Y - 0.25, COVER_RIGHT, split)
    for left, right in ((PMOS_GATE_X - 0.1, ICMP_X - COVER_SPACE), (ICMP_X + COVER_SPACE, IBIAS_X - COVER_SPACE),
                        (IBIAS_X + COVER_SPACE, COVER_RIGHT)):
        box("met1", left, split - 0.3, right, cover_top)

    # Tie the left well tap to the left vdd rail, and the right one to a met3 strap
    vdd_y = pmos_bar
    left_tap_centre = snap(pmos_left_tap + TAP / 2)
    cell.mcon(left_tap_centre, vdd_y)
    horizontal("met1", RAIL_CENTRES["vdd"][0] - 0.16, left_tap_centre + 0.145, vdd_y, 0.32)
    cell.via(RAIL_CENTRES["vdd"][0], vdd_y, "met1", "met3")
    cell.mcon(right_tap_centre, vdd_y)
    cell.via(right_tap_centre, vdd_y, "met1", "met3")
    box("met3", 1.2, vdd_y - 0.4, 32.8, vdd_y + 0.4)

    # Take ibias under the lane to track 3 and up to the top edge
    ibias_track = lane_x(LANE.index("bias_dac"))
    horizontal("met1", IBIAS_X - 0.145, ibias_track + 0.145, ibias_y, 0.3)
    cell.via1(ibias_track, ibias_y)
    vertical("met2", ibias_track, ibias_y - 0.16, height, LANE_WIDTH)
    cell.label("met2", "ibias", ibias_track, height - 0.3)

    # Take icmp left to its track and up to the top edge
    icmp_x, icmp_width = top["bias_cmp"]
    horizontal("met1", icmp_x - 0.145, ICMP_X + 0.145, icmp_y, 0.3)
    cell.via1(icmp_x, icmp_y)
    vertical("met2", icmp_x, icmp_y - 0.16, height, icmp_width)

    # Take ictia under rst and smp on li1, below a met1 vss patch tied to their shields
    ictia_x, ictia_width = top["bias_ctia"]
    box("li1", ictia_x - 0.145, ictia_y - 0.125, ICTIA_X + 0.145, ictia_y + 0.125)
    cell.mcon(ICTIA_X, ictia_y)
    cell.mcon(ictia_x, ictia_y)
    cell.via1(ictia_x, ictia_y)
    box("met1", switch_shields[0] - 0.13, ictia_y - 0.3, switch_shields[1] + 0.13, ictia_y + 0.3)
    for x in switch_shields:
        box("via", x - 0.075, ictia_y - 0.075, x + 0.075, ictia_y + 0.075)
        box("met2", x - 0.13, ictia_y - 0.16, x + 0.13, ictia_y + 0.16)

    # Run ictia up to the top edge
    vertical("met2", ictia_x, ictia_y - 0.16, height, ictia_width)

    # Run the tracks that pass the cell, and label the pins
    for net, (x, width) in top.items():
        if net in bottom:
            assert bottom[net] == (x, width), f"{net} moves between the edges"
            vertical("met2", x, 0.0, height, width)
        cell.label("met2", PORTS.get(net, net), x, height - 0.3)

    # Run the shields, the top-only one down past icmp's via
    for x in shields_top:
        low = 0.0 if x in shields_bottom else snap(icmp_y - 0.5)
        vertical("met2", x, low, height, 0.14)

    # Strap vss across the cell at both ends, to the rails, the shields and the lane's vss tracks
    lane_vss = [lane_x(k) for k, net in enumerate(LANE) if net == "vss"]
    for y, shields in ((STRAP_BOTTOM_Y, shields_bottom), (strap_top_y, shields_top)):
        horizontal("met1", 0.1, WIDTH - 0.1, y, 0.5)
        for x in RAIL_CENTRES["vss"]:
            cell.via(x, y, "met1", "met3")
        for x in list(shields) + lane_vss:
            cell.via1(x, y)

    return cell.cell
