# HAARFA input stage haarfa_input: device placement and wiring with the SG13G2 PCells
import sys

from draw import Block, long_row, small_row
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

def build(path):
    block = Block("haarfa_input", PORTS, PROBES)
    row = block.row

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
    block.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_input.gds")
