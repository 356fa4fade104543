# Drawing primitives of the HAARFA layout scripts: PCells, ties, vias, Metal2 stubs, Metal3 tracks, Metal4 trunks
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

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
CHAIN_PITCH = 1.4 # SalBlock 0.5 um apart (Sal.b 0.42), 0.7 um to the next poly (Sal.d 0.2)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Core:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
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
        self.last = None  # the last transistor's left and right edges, finger top and drain strips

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
        self.last = (x0, right, top, drains)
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

    def cap(self, size, top_net, bottom_net, symmetric=False):
        """A square MIM. With symmetric, each plate contact is drawn again mirrored about the cap's
        horizontal centre line, so a copy mirrored about a horizontal axis has the same cap and contacts."""
        core, x0, y0 = self.core, self.x + 1.6, self.y + 1.6
        core.pcell("cmim", {"w": um(size), "l": um(size)}, x0, y0)

        def places(y):
            """y, and with symmetric also its mirror about the cap's centre line."""
            return (y, 2 * y0 + size - y) if symmetric else (y,)

        # bottom plate: stack from Metal5 down at the corner outside the MIM
        xb, yb = x0 - 0.3, y0 - 0.3
        for y in places(yb):
            for via, metal in (("v4", "m4"), ("v3", "m3"), ("v2", "m2")):
                core.via(via, xb, y)
                core.box(metal, xb - 0.25, y - 0.25, xb + 0.25, y + 0.25)
        self.pin("up", bottom_net, xb, yb, "m2")

        # top plate: TopMetal1 out to a Metal5 island above the plate (and below it)
        xt, yt = x0 + size / 2, y0 + size + 3.0
        for y1, y2 in zip(places(y0 + size - 2.0), places(yt + 1.0)):
            core.box("tm1", xt - 1.0, y1, xt + 1.0, y2)
        for y in places(yt):
            core.box("tv1", xt - 0.21, y - 0.21, xt + 0.21, y + 0.21)
            core.box("m5", xt - 1.2, y - 1.2, xt + 1.2, y + 1.2)
        for via, metal in (("v4", "m4"), ("v3", "m3"), ("v2", "m2")):
            core.via(via, xt, yt)
            core.box(metal, xt - 0.25, yt - 0.25, xt + 0.25, yt + 0.25)
        self.pin("up", top_net, xt, yt, "m2")
        self.top = max(self.top, yt + 1.2)
        self.x = x0 + size + 0.6 + GAP

    def resistor_chain(self, count, w, l, ends):
        """Upright rppd segments side by side, joined in series by Metal1 at alternate heads."""
        core, x0, y0 = self.core, self.x + 1.0, self.y + 0.8
        bottom, top = (y0 - 0.43, y0 - 0.13), (y0 + l + 0.13, y0 + l + 0.43)
        for k in range(count):
            core.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"}, x0 + k * CHAIN_PITCH, y0)
            if k < count - 1:
                y1, y2 = top if k % 2 == 0 else bottom
                core.box("m1", x0 + k * CHAIN_PITCH + 0.02, y1, x0 + (k + 1) * CHAIN_PITCH + w - 0.02, y2)
        self.pin("down", ends[0], x0 + w / 2, y0 - 0.28, "m1")
        last = x0 + (count - 1) * CHAIN_PITCH + w / 2
        if count % 2 == 0:
            self.pin("down", ends[1], last, y0 - 0.28, "m1")
        else:
            self.pin("up", ends[1], last, y0 + l + 0.28, "m1")
        self.top = max(self.top, top[1])
        self.x = x0 + (count - 1) * CHAIN_PITCH + w + GAP

    def tap(self, kind, x1, x2, y, net, x_pin):
        """A short tap strip above one tall device, for the latch-up rule, with its pin at x_pin."""
        self.core.pcell("ntap1" if kind == "p" else "ptap1", {"w": um(snap(x2 - x1)), "l": "1u"}, x1, y)
        self.pin("up", net, x_pin, y + 0.5, "m1")
        self.top = max(self.top, y + 1.0)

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

    def __init__(self, core, ports, probes=()):
        self.core = core
        self.ports = ports
        self.probes = probes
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
        trunk_nets = sorted(net for net, count in seen.items() if count > 1 or net in self.ports)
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
                if net in self.probes:
                    core.text("m3.text", net, x2, yt)
        for net, x in trunks.items():
            low, high = span[net]
            core.box("m4", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
            if net in self.ports:
                core.box("m4.pin", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
                core.text("m4.text", net, x, (low + high) / 2)
        return trunk_x0 + PITCH * len(trunks)


def small_row(devices):
    """Fill for a row of (name, kind, w, l, ng, drain, gate, source) devices."""
    def fill(r):
        for _, kind, w, l, ng, drain, gate, source in devices:
            r.mos(kind, w, l, ng, drain, gate, source)
    return fill


def long_row(resistors):
    """Fill for a row of (name, w, l, a, b) resistors lying on their side."""
    def fill(r):
        for _, w, l, a, b in resistors:
            r.long_resistor(w, l, (a, b))
    return fill


class Block:
    """Rows stacked bottom to top between their channels, trunks on the left, written flat."""

    def __init__(self, name, ports, probes=()):
        self.core = Core(name)
        self.ports = ports
        self.router = Router(self.core, ports, probes)
        self.rows = []

    def row(self, fill, ties=None):
        current = Row(self.core, f"row{len(self.rows)}")
        fill(current)
        if ties:
            current.ties(ties)
        self.rows.append(current)
        return current

    def write(self, path):
        core, router = self.core, self.router

        # trunk room on the left, then the rows stacked between their channels
        nets = {}
        for current in self.rows:
            for direction in ("up", "down"):
                for net in {pin[0] for pin in current.pins[direction]}:
                    nets[net] = nets.get(net, 0) + 1
        trunk_count = sum(1 for net, count in nets.items() if count > 1 or net in self.ports)
        dx = snap(PITCH * trunk_count + 4.0)
        y = 0.0
        for current in self.rows:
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
        print(f"{core.name}: {box.width():.1f} x {box.height():.1f} um, {path}")
