# HAARFA top cell: the six drawn blocks placed about the amplifier's axis and joined in two channels
import os
import sys

from draw import L, PITCH, TRACK, db, snap

BLOCKS = "build/layout"

# instance, cell, block port to amplifier net; the output stage below the axis is the mirrored copy
INSTANCES = [
    ("bias", "haarfa_bias", {}),
    ("gain", "haarfa_gain", {}),
    ("input", "haarfa_input", {"ERR": "CTL", "GP": None, "GN": None}),
    ("fold", "haarfa_fold", {}),
    ("cmfb", "haarfa_cmfb", {}),
    ("outp", "haarfa_out", {"IN": "O1P", "OUT": "OUTP"}),
    ("outn", "haarfa_out", {"IN": "O1N", "OUT": "OUTN"}),
]
PORTS = "VDD VSS INP INN OUTP OUTN IBIAS PD G4".split()
OUTPUTS = ("OUTP", "OUTN")

# P nets run in the channel above the axis and N nets in the one below, each pair on the same track number
P_NETS = "INP AP BP D1P O1P OUTP".split()
N_NETS = "INN AN BN D1N O1N OUTN".split()
SHARED = "VBN VBP VBNC VBPC PDN PDB SEL2 SEL4 CTL CMC IBIAS PD G4".split()
BELOW = "VBP PDN".split()
POWER = "VDD VSS".split()
POWER_WIDTH = 4.0
GAP = 8.0
CHANNEL_GAP = 3.0
WIRE_FF_PER_UM = 0.06     # Metal4 or Metal5, 0.4 um wide, to substrate, from the kit's Magic coefficients

L5 = dict(L, **{"m5.pin": (67, 2), "m5.text": (67, 25)})


class Top:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        for name in sorted({cell for _, cell, _ in INSTANCES}):
            self.layout.read(os.path.join(BLOCKS, name + ".gds"))
        self.top = self.layout.create_cell("haarfa")
        self.layers = {key: self.layout.layer(*value) for key, value in L5.items()}
        self.length = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))
        if net:
            self.length[net] = self.length.get(net, 0.0) + max(abs(x2 - x1), abs(y2 - y1))

    def via4(self, x, y):
        self.box("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pins(self, cell):
        """Port trunks of a block, from its Metal4 labels, which are then taken off: the top cell names the nets."""
        found = {}
        text_layer = self.layout.layer(*L["m4.text"])
        for shape in cell.shapes(text_layer).each():
            if shape.is_text():
                found[shape.text_string] = shape.text_dpos.x
        for index in self.layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
        return found


def build(path):
    top = Top()
    cells = {cell: top.layout.cell(cell) for _, cell, _ in INSTANCES}
    ports = {cell: top.pins(cells[cell]) for cell in cells}
    boxes = {cell: cells[cell].dbbox() for cell in cells}

    # placement: bias, gain network, core, folded cascode centred on the axis, left to right, then the
    # CMFB on the axis with the output stages above and below, shifted right past the CMFB's trunks
    place = {}
    x = 0.0
    for name, cell, _ in INSTANCES[:5]:
        box = boxes[cell]
        place[name] = (db.DTrans(db.DVector(snap(x - box.left), snap(-box.center().y))), cell)
        if name != "cmfb":
            x += box.width() + GAP
    cmfb_box = boxes["haarfa_cmfb"]
    out_box = boxes["haarfa_out"]
    trunk_edge = max(ports["haarfa_cmfb"].values()) - cmfb_box.left
    out_x = snap(x + trunk_edge + GAP - out_box.left)
    place["outp"] = (db.DTrans(db.DVector(out_x, snap(cmfb_box.height() / 2 + GAP - out_box.bottom))), "haarfa_out")
    place["outn"] = (db.DTrans(db.DTrans.M0, db.DVector(out_x, snap(-cmfb_box.height() / 2 - GAP - out_box.bottom))),
                     "haarfa_out")
    for name, (trans, cell) in place.items():
        top.top.insert(db.DCellInstArray(cells[cell].cell_index(), trans))

    extents = [trans * boxes[cell] for trans, cell in place.values()]
    y_top = max(box.top for box in extents) + CHANNEL_GAP
    y_bottom = min(box.bottom for box in extents) - CHANNEL_GAP
    x_right = max(box.right for box in extents)

    # tracks, inner to outer: the pairs on the same number, then the shared nets, power outermost
    above = P_NETS + SHARED
    below = N_NETS + BELOW
    tracks = {}
    for side, nets, y0, step in (("above", above, y_top, 1), ("below", below, y_bottom, -1)):
        for index, net in enumerate(nets):
            tracks[(side, net)] = snap(y0 + step * (1.0 + PITCH * index))
        for index, net in enumerate(POWER):
            tracks[(side, net)] = snap(y0 + step * (1.0 + PITCH * len(nets) + 1.0 + (POWER_WIDTH + 1.0) * index
                                                     + POWER_WIDTH / 2))

    # trunks out of each block to the channels it joins
    reach = {}
    for name, cell, nets in INSTANCES:
        trans, _ = place[name]
        box = trans * boxes[cell]
        for port, x_local in ports[cell].items():
            net = nets.get(port, port)
            if net is None:
                continue
            x = (trans * db.DPoint(x_local, 0)).x
            if name == "outp":
                sides = ["above"]
            elif name == "outn":
                sides = ["below"]
            else:
                sides = [side for side, joined in (("above", above + POWER), ("below", below + POWER)) if net in joined]
            low, high = box.bottom, box.top
            for side in sides:
                y = tracks[(side, net)]
                if side == "above":
                    high = y + (POWER_WIDTH / 2 if net in POWER else TRACK / 2)
                else:
                    low = y - (POWER_WIDTH / 2 if net in POWER else TRACK / 2)
                top.via4(x, y)
                span = reach.setdefault((side, net), [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
            top.box("m4", x - TRACK / 2, low, x + TRACK / 2, high, net)

    # the channel tracks on Metal5, ports labelled at their outer ends
    for (side, net), (x1, x2) in reach.items():
        y = tracks[(side, net)]
        width = POWER_WIDTH if net in POWER else TRACK
        if net in PORTS:
            x1 = min(x1, -GAP) if net not in OUTPUTS else x1
            x2 = max(x2, x_right + GAP) if net in OUTPUTS else x2
        top.box("m5", x1 - TRACK / 2, y - width / 2, x2 + TRACK / 2, y + width / 2, net)
        if net in PORTS:
            end = x2 if net in OUTPUTS else x1
            top.box("m5.pin", end - TRACK / 2, y - width / 2, end + TRACK / 2, y + width / 2)
            top.top.shapes(top.layers["m5.text"]).insert(db.DText(net, db.DTrans(db.DVector(end, y))))

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    top.layout.write(path)
    box = top.top.dbbox()
    print(f"haarfa: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2, {path}")
    for name, cell, _ in INSTANCES:
        size = boxes[cell]
        print(f"  {name:6s} {cell:13s} {size.width():6.1f} x {size.height():6.1f} um")
    print("  wires between the blocks, um and estimated fF:")
    for p_net, n_net in zip(P_NETS, N_NETS):
        print(f"    {p_net:5s} {top.length.get(p_net, 0):7.1f} {top.length.get(p_net, 0) * WIRE_FF_PER_UM:5.1f}"
              f"   {n_net:5s} {top.length.get(n_net, 0):7.1f} {top.length.get(n_net, 0) * WIRE_FF_PER_UM:5.1f}")
    for net in SHARED + POWER:
        print(f"    {net:5s} {top.length.get(net, 0):7.1f} {top.length.get(net, 0) * WIRE_FF_PER_UM:5.1f}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa.gds")
