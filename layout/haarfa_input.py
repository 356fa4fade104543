# HAARFA input stage haarfa_input: device placement and wiring with the SG13G2 PCells
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# sizes, from spice/haarfa_input.spice
PAIR = dict(w=80, l=1, ng=8)
PAIR_DUMMY = dict(w=20, l=1, ng=2)
SINK = dict(w=288, l=3.5, ng=16)
SHIFT2 = dict(w=15, l=4.55)
SHIFT4 = dict(w=15, l=28.6)
DEGEN = dict(w=36, l=25.1)

# common-centroid orders, P is the GP/D1P side
PAIR_ROWS = [["P1A", "P2A", "P2B", "P1B"], ["P2C", "P1C", "P1D", "P2D"]]
SINK_ROWS = [["MSPA", "MSNA", "MSNB", "MSPB"], ["MSNC", "MSPC", "MSPD", "MSND"]]
DEGEN_ROW = ["RDP1", "RDN1", "RDN2", "RDP2", "RDN3", "RDP3", "RDP4", "RDN4"]
# the gain-4 (R4) and gain-2 (RS) shift sets in one row, ABBA in each set: the row is mirrored about its middle
SHIFT_ROW = ["R4P1", "RSP1", "RSN1", "R4N1", "R4N2", "RSN2", "RSP2", "R4P2",
             "R4P3", "RSP3", "RSN3", "R4N3", "R4N4", "RSN4", "RSP4", "R4P4"]

PORTS = "VDD VSS AP AN BP BN GP GN D1P D1N ERR CTL VBN VBP PDN PDB SEL2 SEL4".split()
PROBES = "VREF TAIL SDP SDN SWP SWN".split()

# pair: drain, gate
PAIR_NETS = {"1": ("D1P", "GP"), "2": ("D1N", "GN")}

# resistor terminals
RES = {
    "RSP1": ("BP", "RSP1"), "RSP2": ("RSP1", "RSP2"), "RSP3": ("RSP2", "RSP3"), "RSP4": ("RSP3", "R2P"),
    "RSN1": ("BN", "RSN1"), "RSN2": ("RSN1", "RSN2"), "RSN3": ("RSN2", "RSN3"), "RSN4": ("RSN3", "R2N"),
    "R4P1": ("AP", "R4P1"), "R4P2": ("R4P1", "R4P2"), "R4P3": ("R4P2", "R4P3"), "R4P4": ("R4P3", "R4P"),
    "R4N1": ("AN", "R4N1"), "R4N2": ("R4N1", "R4N2"), "R4N3": ("R4N2", "R4N3"), "R4N4": ("R4N3", "R4N"),
    "RDP1": ("SDP", "RDP1"), "RDP2": ("RDP1", "RDP2"), "RDP3": ("RDP2", "RDP3"), "RDP4": ("RDP3", "SWP"),
    "RDN1": ("SDN", "RDN1"), "RDN2": ("RDN1", "RDN2"), "RDN3": ("RDN2", "RDN3"), "RDN4": ("RDN3", "SWN"),
}

# small devices: name, type, w, l, ng, drain, gate, source
# the tap switches flank the shift row, drain and source exchanged so that each tap node stays in its lower channel
TAP_SWITCHES = [
    ("S4P", "n", 40, 0.13, 4, "GP", "SEL4", "R4P"),
    ("S2P", "n", 40, 0.13, 4, "GP", "SEL2", "R2P"),
    ("S2N", "n", 40, 0.13, 4, "GN", "SEL2", "R2N"),
    ("S4N", "n", 40, 0.13, 4, "GN", "SEL4", "R4N"),
]
SMALL_N = [
    ("SWP", "n", 120, 0.13, 12, "SWP", "PDB", "VSS"),
    ("SWN", "n", 120, 0.13, 12, "SWN", "PDB", "VSS"),
    ("NEB", "n", 20, 4, 2, "VBE", "VBN", "SEB"),
    ("NEBS", "n", 10, 0.13, 1, "SEB", "PDB", "VSS"),
    ("NAD", "n", 50, 2, 5, "EAD", "EAD", "VSS"),
    ("NAO", "n", 50, 2, 5, "ERR", "EAD", "VSS"),
    ("NCOFF", "n", 4, 0.13, 1, "CTL", "PDN", "VSS"),
    ("NTU", "n", 15, 4, 2, "BSU", "VBN", "VSS"),
    ("NDU", "n", 1, 4, 1, "BSU", "BSU", "VSS"),
    ("NMU", "n", 6, 4, 1, "BPU", "BSU", "VSS"),
    ("NUOFF", "n", 1, 0.13, 1, "BSU", "PDN", "VSS"),
    ("NT4", "n", 1, 0.13, 1, "VBE", "SEL4", "VB4"),
]
SMALL_P = [
    ("TAIL", "p", 360, 1, 36, "TAIL", "VBP", "STL"),
    ("TLS", "p", 200, 0.5, 20, "STL", "PDN", "VDD"),
    ("PEB", "p", 10, 1, 1, "VBE", "VBE", "EB"),
    ("PE4P", "p", 10, 1, 1, "GP", "VB4", "E4P"),
    ("PEP", "p", 90, 1, 9, "GP", "VBE", "EP"),
    ("PEN", "p", 90, 1, 9, "GN", "VBE", "EN"),
    ("PE4N", "p", 10, 1, 1, "GN", "VB4", "E4N"),
    ("PEOFF", "p", 1, 0.13, 1, "VBE", "PDB", "VDD"),
    ("PT4", "p", 1, 0.13, 1, "VBE", "SEL2", "VB4"),
    ("POFF4", "p", 1, 0.13, 1, "VB4", "SEL4", "VDD"),
    ("PRS", "p", 10, 0.5, 1, "RT", "PDN", "VDD"),
    ("PRI", "p", 40, 1, 4, "VREF", "VBP", "VDD"),
    ("PATS", "p", 40, 0.5, 4, "SAT", "PDN", "VDD"),
    ("PAT", "p", 120, 1, 12, "EAS", "VBP", "SAT"),
    ("PA1", "p", 40, 2, 4, "EAD", "GP", "EAS"),
    ("PA2", "p", 40, 2, 4, "EAD", "GN", "EAS"),
    ("PA3", "p", 40, 2, 4, "ERR", "VREF", "EAS"),
    ("PA4", "p", 40, 2, 4, "ERR", "VREF", "EAS"),
    ("PA5", "p", 40, 2, 4, "BSU", "VREF", "EAS"),
    ("PA6", "p", 20, 2, 2, "VSS", "GP", "EAS"),
    ("PA7", "p", 20, 2, 2, "VSS", "GN", "EAS"),
    ("PBL", "p", 4, 1, 1, "BPU", "VBP", "SPU"),
    ("PDU", "p", 4, 0.5, 1, "BPU", "BPU", "SPU"),
    ("PMU", "p", 24, 0.5, 4, "ERR", "BPU", "SPU"),
    ("PUS", "p", 40, 0.5, 4, "SPU", "PDN", "VDD"),
]
STEER = [
    ("STP", "p", 160, 1, 16, "D1P", "VCL", "TAIL"),
    ("STN", "p", 160, 1, 16, "D1N", "VCL", "TAIL"),
]
# horizontal resistors: name, w, l, ends
LONG_RES = [
    [("RR1", 1, 407.4, "RT", "VCT"), ("RR3", 1, 56.4, "VCT", "VREF")],
    [("RCL", 0.5, 385, "VCT", "VCL")],
    [("REB", 1, 155.4, "VDD", "EB"), ("REP", 9, 153.9, "VDD", "EP"), ("REN", 9, 153.9, "VDD", "EN")],
    [("RR2", 1, 87.2, "VREF", "VSS"), ("RE4P", 1, 155.4, "VDD", "E4P"), ("RE4N", 1, 155.4, "VDD", "E4N")],
]
CAPS = [("CR", 20, "VREF", "VSS"), ("CL", 40, "ERR", "VSS"), ("CCL", 45, "VCL", "VSS")]

L = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
    "m3.text": (30, 25), "m4.pin": (50, 2), "m4.text": (50, 25),
}

GRID = 0.005
STUB = 0.3        # Metal2 stubs
TRACK = 0.4       # Metal3 tracks and Metal4 trunks
PITCH = 1.0       # track and trunk pitch, keeps 0.6 um between wide lines
GAP = 4.0         # between devices in a row


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("haarfa_input")
        self.layers = {key: self.layout.layer(*value) for key, value in L.items()}
        self.pcells = {}
        self.cell = self.top

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, name, params, x, y, rotate=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        trans = db.DTrans(db.DTrans.R90 if rotate else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, kind, x, y):
        size = 0.19
        self.box(kind, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:g}u"


class Row:
    """Devices side by side, pins reach Metal3 tracks in a channel above or below."""

    def __init__(self, core, name):
        self.core = core
        self.cell = core.layout.create_cell(name)
        core.cell = self.cell
        self.y = 0.0
        self.x = 0.0
        self.top = 0.0
        self.bottom = 0.0
        self.pins = {"up": [], "down": []}

    def pin(self, direction, net, x, y, layer):
        self.pins[direction].append((net, snap(x), snap(y), layer))
        if direction == "up":
            self.top = max(self.top, y)
        else:
            self.bottom = min(self.bottom, y)

    def mos(self, kind, w, l, ng, drain, gate, source):
        core, x0, y0 = self.core, self.x + 1.0, self.y
        finger = w / ng
        pitch = l + 0.38 if l >= 0.3 else 0.51
        core.pcell("pmos" if kind == "p" else "nmos", {"w": um(w), "l": um(l), "ng": str(ng)}, x0, y0)
        strips = [x0 + k * pitch + 0.15 for k in range(ng + 1)]
        gates = [x0 + k * pitch + 0.34 + l / 2 for k in range(ng)]

        # source strips down to a bus
        for xs in strips[0::2]:
            core.box("m1", xs - 0.08, y0, xs + 0.08, y0 - 0.3)
        core.box("m1", x0 - 1.0, y0 - 0.3, strips[-1 if ng % 2 == 0 else -2] + 0.08, y0 - 0.9)
        self.pin("down", source, x0 - 0.6, y0 - 0.6, "m1")

        # gates joined by a poly bar above the fingers
        top = y0 + finger
        core.box("poly", gates[0] - 0.15, top + 0.18, gates[-1] + 0.15, top + 0.62)
        for xg in gates:
            core.box("poly", xg - l / 2, top, xg + l / 2, top + 0.2)
            core.box("cont", xg - 0.08, top + 0.32, xg + 0.08, top + 0.48)
        core.box("m1", x0 - 1.0, top + 0.27, gates[-1] + 0.15, top + 0.53)
        self.pin("up", gate, x0 - 0.6, top + 0.4, "m1")

        # drains on a Metal2 bus across the middle
        mid = y0 + finger / 2
        drains = strips[1::2]
        for xd in drains:
            core.box("m1", xd - 0.145, mid - 0.15, xd + 0.145, mid + 0.15)
            core.via("v1", xd, mid)
        core.box("m2", drains[0] - 0.15, mid - 0.2, drains[-1] + 0.15, mid + 0.2)
        self.pin("up", drain, drains[-1], mid, "m2")

        right = x0 + ng * pitch + 0.38
        self.x = right + GAP
        self.top = max(self.top, top + 0.62)

    def resistor(self, w, l, ends):
        core, x0, y0 = self.core, self.x + 1.0, self.y + 0.8
        core.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"}, x0, y0)
        middle = x0 + w / 2
        self.pin("down", ends[0], middle, y0 - 0.28, "m1")
        self.pin("up", ends[1], middle, y0 + l + 0.28, "m1")
        self.x = x0 + w + GAP

    def long_resistor(self, w, l, ends):
        core, x0, y0 = self.core, self.x + 1.0, self.y + 0.5
        # R90 puts the body at x -l..0 and y 0..w
        core.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"}, x0 + l + 0.61, y0, rotate=True)
        self.pin("up", ends[0], x0 + 0.33, y0 + w / 2, "m1")
        self.pin("up", ends[1], x0 + l + 0.89, y0 + w / 2, "m1")
        self.top = max(self.top, y0 + w)
        self.x = x0 + l + 1.22 + GAP

    def cap(self, size, top_net, bottom_net):
        core, x0, y0 = self.core, self.x + 1.6, self.y + 1.6
        core.pcell("cmim", {"w": um(size), "l": um(size)}, x0, y0)

        # bottom plate: stack from Metal5 down at the corner outside the MIM
        xb, yb = x0 - 0.3, y0 - 0.3
        for via, metal in (("v4", "m4"), ("v3", "m3"), ("v2", "m2")):
            core.via(via, xb, yb)
            core.box(metal, xb - 0.25, yb - 0.25, xb + 0.25, yb + 0.25)
        self.pin("up", bottom_net, xb, yb, "m2")

        # top plate: TopMetal1 out to a Metal5 island above the plate
        xt, yt = x0 + size / 2, y0 + size + 3.0
        core.box("tm1", xt - 1.0, y0 + size - 2.0, xt + 1.0, yt + 1.0)
        core.box("tv1", xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
        core.box("m5", xt - 1.2, yt - 1.2, xt + 1.2, yt + 1.2)
        for via, metal in (("v4", "m4"), ("v3", "m3"), ("v2", "m2")):
            core.via(via, xt, yt)
            core.box(metal, xt - 0.25, yt - 0.25, xt + 0.25, yt + 0.25)
        self.pin("up", top_net, xt, yt, "m2")
        self.top = max(self.top, yt + 1.2)
        self.x = x0 + size + 0.6 + GAP

    def ties(self, kind):
        """A tap strip under the whole row, with the N-well of a PMOS row."""
        core = self.core
        x1, x2 = -1.0, self.x - GAP + 1.0
        y2 = self.bottom - 0.8 if kind == "n" else self.y - 1.6
        width = x2 - x1
        if kind == "n":
            core.pcell("ptap1", {"w": um(snap(width)), "l": "1u"}, x1, y2 - 1.0)
            self.pin("down", "VSS", x1 - 0.6, y2 - 0.5, "m1")
            core.box("m1", x1 - 0.9, y2 - 0.75, x1 + 0.5, y2 - 0.25)
        else:
            core.pcell("ntap1", {"w": um(snap(width)), "l": "1u"}, x1, y2 - 1.0)
            self.pin("down", "VDD", x1 - 0.6, y2 - 0.5, "m1")
            core.box("m1", x1 - 0.9, y2 - 0.75, x1 + 0.5, y2 - 0.25)
            core.box("nwell", x1 - 0.6, y2 - 1.6, x2 + 0.6, self.top + 0.8)
        self.bottom = y2 - 1.6


class Router:
    """Metal2 stubs to one Metal3 track per net and channel, Metal4 trunks on the left."""

    def __init__(self, core):
        self.core = core
        self.channels = []

    def channel(self, y_start, pins, direction, dx, dy):
        self.core.cell = self.core.top
        pins = [(net, snap(x + dx), snap(y + dy), layer) for net, x, y, layer in pins]
        nets = sorted({pin[0] for pin in pins})
        step = 1 if direction == "up" else -1
        tracks = {net: snap(y_start + step * (1.5 + PITCH * i)) for i, net in enumerate(nets)}
        for net, x, y, layer in pins:
            yt = tracks[net]
            if layer == "m1":
                self.core.via("v1", x, y)
            self.core.box("m2", x - STUB / 2, y - step * 0.15, x + STUB / 2, yt + step * 0.15)
            self.core.via("v2", x, yt)
        self.channels.append((tracks, pins))
        return snap(y_start + step * (1.5 + PITCH * len(nets) + 0.5))

    def finish(self, trunk_x0):
        core = self.core
        seen = {}
        for tracks, _ in self.channels:
            for net in tracks:
                seen[net] = seen.get(net, 0) + 1
        trunk_nets = sorted(net for net, count in seen.items() if count > 1 or net in PORTS)
        trunks = {net: snap(trunk_x0 + PITCH * i) for i, net in enumerate(trunk_nets)}
        span = {}
        for tracks, pins in self.channels:
            for net, yt in tracks.items():
                xs = [pin[1] for pin in pins if pin[0] == net]
                x1, x2 = min(xs), max(xs)
                if net in trunks:
                    x1 = trunks[net]
                    core.via("v3", x1, yt)
                    low, high = span.get(net, (yt, yt))
                    span[net] = (min(low, yt), max(high, yt))
                core.box("m3", x1 - TRACK / 2, yt - TRACK / 2, x2 + 0.15, yt + TRACK / 2)
                if net in PROBES:
                    core.text("m3.text", net, x2, yt)
        for net, x in trunks.items():
            low, high = span[net]
            core.box("m4", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
            if net in PORTS:
                core.box("m4.pin", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
                core.text("m4.text", net, x, (low + high) / 2)
        return trunk_x0 + PITCH * len(trunks)


def build(path):
    core = Core()
    router = Router(core)
    rows = []

    def row(fill, ties=None):
        current = Row(core, f"row{len(rows)}")
        fill(current)
        if ties:
            current.ties(ties)
        rows.append(current)

    def pair_row(order):
        def fill(r):
            r.mos("p", PAIR_DUMMY["w"], PAIR_DUMMY["l"], PAIR_DUMMY["ng"], "VDD", "VDD", "VDD")
            for name in order:
                drain, gate = PAIR_NETS[name[1]]
                r.mos("p", PAIR["w"], PAIR["l"], PAIR["ng"], drain, gate, "TAIL")
            r.mos("p", PAIR_DUMMY["w"], PAIR_DUMMY["l"], PAIR_DUMMY["ng"], "VDD", "VDD", "VDD")
        return fill

    def sink_row(order):
        def fill(r):
            for name in order:
                side = name[2]
                r.mos("n", SINK["w"], SINK["l"], SINK["ng"], "G" + side, "CTL", "SD" + side)
        return fill

    def small_row(devices):
        def fill(r):
            for _, kind, w, l, ng, drain, gate, source in devices:
                r.mos(kind, w, l, ng, drain, gate, source)
        return fill

    def shift_row(r):
        small_row(TAP_SWITCHES[:2])(r)
        r.resistor(SHIFT4["w"], SHIFT4["l"], ("VSS", "VSS"))
        for name in SHIFT_ROW:
            size = SHIFT4 if name.startswith("R4") else SHIFT2
            # segments 2 and 4 turned over, so that each inner node stays in one channel
            ends = RES[name] if name[-1] in "13" else RES[name][::-1]
            r.resistor(size["w"], size["l"], ends)
        r.resistor(SHIFT4["w"], SHIFT4["l"], ("VSS", "VSS"))
        small_row(TAP_SWITCHES[2:])(r)

    def degen_row(r):
        for name in DEGEN_ROW:
            r.resistor(DEGEN["w"], DEGEN["l"], RES[name])

    def long_row(resistors):
        def fill(r):
            for _, w, l, a, b in resistors:
                r.long_resistor(w, l, (a, b))
        return fill

    def cap_row(r):
        for _, size, top_net, bottom_net in CAPS:
            r.cap(size, top_net, bottom_net)

    row(sink_row(SINK_ROWS[0]), "n")
    row(sink_row(SINK_ROWS[1]), "n")
    row(degen_row)
    row(small_row(SMALL_N), "n")
    row(shift_row, "n")
    row(pair_row(PAIR_ROWS[0]), "p")
    row(pair_row(PAIR_ROWS[1]), "p")
    row(small_row(SMALL_P), "p")
    row(small_row(STEER), "p")
    for resistors in LONG_RES:
        row(long_row(resistors))
    row(cap_row)

    # trunk room on the left, then the rows stacked between their channels
    nets = {}
    for current in rows:
        for direction in ("up", "down"):
            for net in {pin[0] for pin in current.pins[direction]}:
                nets[net] = nets.get(net, 0) + 1
    trunk_count = sum(1 for net, count in nets.items() if count > 1 or net in PORTS)
    dx = snap(PITCH * trunk_count + 4.0)
    y = 0.0
    for current in rows:
        if current.pins["down"]:
            count = len({pin[0] for pin in current.pins["down"]})
            y += 1.5 + PITCH * count + 1.0
        dy = snap(y - current.bottom + 1.0)
        if current.pins["down"]:
            router.channel(dy + current.bottom - 1.0, current.pins["down"], "down", dx, dy)
        core.top.insert(db.DCellInstArray(current.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        y = dy + current.top + 1.0
        if current.pins["up"]:
            y = router.channel(y, current.pins["up"], "up", dx, dy)
        y += 1.0
    router.finish(2.0)

    core.layout.flatten(core.top.cell_index(), -1, True)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    core.layout.write(path)
    box = core.top.dbbox()
    print(f"haarfa_input: {box.width():.1f} x {box.height():.1f} um, {path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_input.gds")
