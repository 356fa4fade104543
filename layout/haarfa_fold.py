# HAARFA folded cascode haarfa_fold: device placement and wiring with the SG13G2 PCells
import sys

from draw import Block, small_row

PORTS = "VDD VSS D1P D1N O1P O1N CMC VBN VBP VBNC VBPC PDB".split()
PROBES = ["CMS"]

# matched devices as halves in parallel: name, type, w, l, ng, drain, gate, source
HALVES = {
    "NFP": ("n", 120, 4, 12, "D1P", "CMS", "VSS"),
    "NFN": ("n", 120, 4, 12, "D1N", "CMS", "VSS"),
    "NCP": ("n", 3, 2, 1, "D1P", "CMC", "VSS"),
    "NCN": ("n", 3, 2, 1, "D1N", "CMC", "VSS"),
    "NKP": ("n", 24, 0.5, 6, "O1P", "VBNC", "D1P"),
    "NKN": ("n", 24, 0.5, 6, "O1N", "VBNC", "D1N"),
    "PLP": ("p", 120, 2, 12, "LP", "LB", "SP"),
    "PLN": ("p", 120, 2, 12, "LN", "LB", "SN"),
    "PKP": ("p", 24, 0.5, 3, "O1P", "VBPC", "LP"),
    "PKN": ("p", 24, 0.5, 3, "O1N", "VBPC", "LN"),
}

# common-centroid orders, each pair as a 2 x 2 array over two rows or ABBA in one
SINK_ROWS = [["NCP", "NFP", "NFN", "NCN"], ["NCN", "NFN", "NFP", "NCP"]]
CASCODE_N = ["NKP", "NKN", "NKN", "NKP"]
LOAD_ROWS = [["PKP", "PLP", "PLN", "PKN"], ["PKN", "PLN", "PLP", "PKP"]]

SMALL_N = [
    ("NFR", "n", 22, 4, 2, "CMR", "CMR", "VSS"),
    ("SWF", "n", 4, 0.13, 1, "CMR", "GO", "CMS"),
    ("NFD", "n", 1, 8, 1, "FAST", "VBN", "SFD"),
    ("NFS", "n", 1, 0.13, 1, "SFD", "PDB", "VSS"),
    ("IFN", "n", 0.5, 0.13, 1, "FB", "FAST", "VSS"),
    ("IGN", "n", 0.5, 0.13, 1, "GO", "FB", "VSS"),
    ("NLB", "n", 20, 4, 2, "LB", "VBN", "SLB"),
    ("NLS", "n", 10, 0.13, 1, "SLB", "PDB", "VSS"),
]
SMALL_P = [
    [("PLB", "p", 40, 2, 4, "LB", "LB", "LS"),
     ("PLBOFF", "p", 1, 0.13, 1, "LB", "PDB", "VDD"),
     ("PFP", "p", 1, 0.13, 1, "FAST", "PDB", "VDD")],
    [("PFR", "p", 40, 1, 4, "CMR", "VBP", "VDD"),
     ("IFP", "p", 1, 0.13, 1, "FB", "FAST", "VDD"),
     ("IGP", "p", 1, 0.13, 1, "GO", "FB", "VDD")],
]

# load degeneration as halves w 3 um, ABBA; the bias diode's own resistor beside them
DEGEN = {"RLP": (3, 38.3, "VDD", "SP"), "RLN": (3, 38.3, "VDD", "SN")}
DEGEN_ROW = ["RLP", "RLN", "RLN", "RLP"]
BIAS_RES = (1, 38.3, "VDD", "LS")

# the 1 MOhm lag resistor, 50 segments of 38.5 um
LAG = dict(count=50, w=0.5, l=38.5, ends=("CMC", "CMS"))

CAPS = [(74, "CMS", "VSS"), (45, "VDD", "FAST")]


def build(path):
    block = Block("haarfa_fold", PORTS, PROBES)
    row = block.row

    def halves(order):
        return small_row([(name,) + HALVES[name] for name in order])

    def cascode_row(r):
        halves(CASCODE_N)(r)
        small_row(SMALL_N)(r)

    def load_row(index):
        def fill(r):
            halves(LOAD_ROWS[index])(r)
            small_row(SMALL_P[index])(r)
        return fill

    def resistor_row(r):
        for name in DEGEN_ROW:
            w, l, a, b = DEGEN[name]
            r.resistor(w, l, (a, b))
        w, l, a, b = BIAS_RES
        r.resistor(w, l, (a, b))
        r.resistor_chain(**LAG)

    def cap_row(r):
        for size, top_net, bottom_net in CAPS:
            r.cap(size, top_net, bottom_net)

    row(halves(SINK_ROWS[0]), "n")
    row(halves(SINK_ROWS[1]), "n")
    row(cascode_row, "n")
    row(load_row(0), "p")
    row(load_row(1), "p")
    row(resistor_row)
    row(cap_row)
    block.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_fold.gds")
