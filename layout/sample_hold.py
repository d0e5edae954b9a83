# Sample-and-hold layout

from draw import Block

# Device sizes (um) of circuits/sample_hold.sp
SAMPLE_HOLD = {
    "xinvn": dict(model="nfet_01v8", d="smpb", g="smp", s="vss", w=1, l=0.15, pairs=0),
    "xpassn": dict(model="nfet_01v8", d="smpt", g="vdd", s="smp", w=0.42, l=0.3, pairs=0),
    "xswn": dict(model="nfet_01v8_lvt", d="in", g="smpt", s="held", w=0.84, l=0.15, pairs=0),
    "xdmn": dict(model="nfet_01v8_lvt", d="held", g="smpb", s="held", w=0.42, l=0.15, pairs=0),
    "xinvp": dict(model="pfet_01v8", d="smpb", g="smp", s="vdd", w=1.5, l=0.15, pairs=0),
    "xpassp": dict(model="pfet_01v8", d="smpt", g="vss", s="smp", w=0.42, l=0.3, pairs=0),
    "xswp": dict(model="pfet_01v8_lvt", d="in", g="smpb", s="held", w=1, l=0.35, pairs=0),
    "xdmp": dict(model="pfet_01v8_lvt", d="held", g="smpt", s="held", w=0.5, l=0.35, pairs=0),
}
HOLD_CAP = 22.4  # xhold, top plate held, bottom plate vss


def sample_hold(layout):
    # Put held on the lowest bus and the outer track, next to vss, where it couples to smpt and
    # smpb about equally. Keep in between the supplies and away from smp: a kick from smp onto
    # in or held just before the switches open is held as pedestal.
    block = Block(layout, "sample_hold", ["held", "vss", "in", "vdd", "smpb", "smpt", "smp"])
    devices = SAMPLE_HOLD

    # Place the NMOS beside the hold capacitor. The switch and dummy come first, so that the
    # held bus ends before the smp risers of the pass gate and inverter.
    parts = [lambda x, y: block.mim(x, y, HOLD_CAP, HOLD_CAP, "held", "vss")]
    parts += [lambda x, y, name=name: block.row(x, y, devices, [name], False, "vss") for name in ("xswn", "xdmn", "xpassn", "xinvn")]
    y, _, _ = block.parts(parts, 0.0)

    # Place the PMOS in one well
    parts = [lambda x, y, name=name: block.row(x, y, devices, [name], False, "vdd") for name in ("xswp", "xdmp", "xpassp", "xinvp")]
    _, right, top = block.parts(parts, y + 1.0)
    block.box("nwell", block.left, y + 1.0, right, top)

    block.tracks(["vdd", "vss", "in", "held", "smp"])
    return block.cell
