# HAARFA output common-mode feedback haarfa_cmfb: sense, half-supply reference and error amplifier
import sys

from draw import Block, small_row

PORTS = "VDD VSS OUTP OUTN CMC VBN PDN PDB".split()
PROBES = "VOCM VHALF".split()

# matched sets: the pair in halves ABBA, the loads in halves ABCCBA
PAIR_ROW = ["N1", "N2", "N2", "N1"]
LOAD_ROW = ["PA", "PB", "PC", "PC", "PB", "PA"]
# sense and divider segments, ABBA BAAB in each set
SENSE_ROW = ["RSP1", "RSN1", "RSN2", "RSP2", "RSN3", "RSP3", "RSP4", "RSN4"]
HALF_ROW = ["RH1A", "RH2A", "RH2B", "RH1B", "RH2C", "RH1C", "RH1D", "RH2D"]

# halves of XN1, XN2 (40/1, ng 4) and of XPA, XPB, XPC (10/0.5, ng 2): drain, gate
PAIR = dict(w=20, l=1, ng=2)
LOAD = dict(w=5, l=0.5, ng=1)
PAIR_NETS = {"N1": ("CA", "VOCM"), "N2": ("CB", "VHALF")}
LOAD_NETS = {"PA": ("CA", "CA"), "PB": ("CB", "CB"), "PC": ("CMC", "CB")}

# name, type, w, l, ng, drain, gate, source
TAIL = [
    ("NT", "n", 80, 4, 8, "CT", "VBN", "STS"),
    ("NTS", "n", 40, 0.13, 4, "STS", "PDB", "VSS"),
]
DIODE = [
    ("ND", "n", 22, 2, 1, "CMC", "CMC", "VSS"),
    ("NDOFF", "n", 1, 0.13, 1, "CMC", "PDN", "VSS"),
]
SWITCH = [("PHS", "p", 20, 0.13, 1, "VDD", "PDN", "HT")]

# segment terminals
SENSE = dict(w=1, l=48.25)
HALF = dict(w=0.5, l=48.6)
RES = {
    "RSP1": ("OUTP", "RSP1"), "RSP2": ("RSP1", "RSP2"), "RSP3": ("RSP2", "RSP3"), "RSP4": ("RSP3", "VOCM"),
    "RSN1": ("OUTN", "RSN1"), "RSN2": ("RSN1", "RSN2"), "RSN3": ("RSN2", "RSN3"), "RSN4": ("RSN3", "VOCM"),
    "RH1A": ("HT", "RH1A"), "RH1B": ("RH1A", "RH1B"), "RH1C": ("RH1B", "RH1C"), "RH1D": ("RH1C", "VHALF"),
    "RH2A": ("VHALF", "RH2A"), "RH2B": ("RH2A", "RH2B"), "RH2C": ("RH2B", "RH2C"), "RH2D": ("RH2C", "VSS"),
}
CAPS = [("CSP", 26, "OUTP", "VOCM"), ("CSN", 26, "OUTN", "VOCM")]


def build(path):
    block = Block("haarfa_cmfb", PORTS, PROBES)

    # the diode's 22 um finger reaches past 20 um from the tie strip below, so it gets one above as well;
    # that strip's pin stands between the diode's gate and drain stubs
    def amplifier_row(r):
        small_row(TAIL)(r)
        for name in PAIR_ROW:
            drain, gate = PAIR_NETS[name]
            r.mos("n", PAIR["w"], PAIR["l"], PAIR["ng"], drain, gate, "CT")
        small_row(DIODE[:1])(r)
        left, right, top, _ = r.last
        r.tap("n", left, right, top + 1.2, "VSS", left + 1.0)
        small_row(DIODE[1:])(r)

    # second and fourth segments turned over, so that each inner node stays in one channel
    def resistor_row(r):
        for order, size in ((SENSE_ROW, SENSE), (HALF_ROW, HALF)):
            for name in order:
                ends = RES[name] if name[-1] in "13AC" else RES[name][::-1]
                r.resistor(size["w"], size["l"], ends)

    # the switch's 20 um finger reaches past 20 um from the tie strip below, so it gets one above as well;
    # its pin sits on the switch's own VDD drain stub
    def load_row(r):
        small_row(SWITCH)(r)
        left, _, top, drains = r.last
        r.tap("p", left - 0.5, left + 1.5, top + 1.2, "VDD", drains[0])
        for name in LOAD_ROW:
            drain, gate = LOAD_NETS[name]
            r.mos("p", LOAD["w"], LOAD["l"], LOAD["ng"], drain, gate, "VDD")
        for _, size, top_net, bottom_net in CAPS:
            r.cap(size, top_net, bottom_net)

    block.row(amplifier_row, "n")
    block.row(resistor_row)
    block.row(load_row, "p")
    block.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_cmfb.gds")
