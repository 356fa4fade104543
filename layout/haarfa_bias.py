# HAARFA bias lines haarfa_bias: reference and its copies, decoding inverters, cascode lines
import sys

from draw import Block, long_row, small_row

PORTS = "VDD VSS IBIAS PD G4 VBN VBP VBNC VBPC PDN PDB SEL2 SEL4".split()

# small devices: name, type, w, l, ng, drain, gate, source
# the 10 uA mirrors side by side with their cascodes at either end
MIRRORS = [
    ("NPK", "n", 10, 1, 1, "VBP", "IBIAS", "NP"),
    ("NP", "n", 20, 4, 2, "NP", "VBN", "SNP"),
    ("NREF", "n", 20, 4, 2, "VBN", "VBN", "VSS"),
    ("NPC", "n", 20, 4, 2, "NPC", "VBN", "SNPC"),
    ("NPCK", "n", 10, 1, 1, "VBPC", "IBIAS", "NPC"),
    ("NRK", "n", 10, 1, 1, "IBIAS", "IBIAS", "VBN"),
]
SMALL_N = [
    ("NNC", "n", 8, 0.5, 1, "NCD", "NCD", "VSS"),
    ("NPS", "n", 10, 0.13, 1, "SNP", "PDB", "VSS"),
    ("NPCS", "n", 10, 0.13, 1, "SNPC", "PDB", "VSS"),
    ("NOFF", "n", 2, 0.13, 1, "IBIAS", "PDN", "VSS"),
    ("NOFF2", "n", 1, 0.13, 1, "VBN", "PDN", "VSS"),
    ("NNCOFF", "n", 1, 0.13, 1, "VBNC", "PDN", "VSS"),
    ("IN1", "n", 0.5, 0.13, 1, "PDB", "PD", "VSS"),
    ("IN2", "n", 0.5, 0.13, 1, "PDN", "PDB", "VSS"),
    ("IN3", "n", 0.5, 0.13, 1, "SEL2", "G4", "VSS"),
    ("IN4", "n", 1, 0.13, 1, "SEL4", "SEL2", "VSS"),
]
SMALL_P = [
    ("PD", "p", 40, 1, 4, "VBP", "VBP", "VDD"),
    ("PNC", "p", 40, 1, 4, "VBNC", "VBP", "VDD"),
    ("PPC", "p", 8, 0.5, 1, "PCD", "PCD", "VDD"),
    ("POFF", "p", 2, 0.13, 1, "VBP", "PDB", "VDD"),
    ("PPCOFF", "p", 1, 0.13, 1, "VBPC", "PDB", "VDD"),
    ("IP1", "p", 1, 0.13, 1, "PDB", "PD", "VDD"),
    ("IP2", "p", 1, 0.13, 1, "PDN", "PDB", "VDD"),
    ("IP3", "p", 1, 0.13, 1, "SEL2", "G4", "VDD"),
    ("IP4", "p", 2, 0.13, 1, "SEL4", "SEL2", "VDD"),
]
# horizontal resistors: name, w, l, ends
LONG_RES = [
    [("RNC", 1, 96.5, "VBNC", "NCD")],
    [("RPC", 1, 154.1, "PCD", "VBPC")],
]


def build(path):
    block = Block("haarfa_bias", PORTS)
    block.row(small_row(MIRRORS + SMALL_N), "n")
    block.row(small_row(SMALL_P), "p")
    for resistors in LONG_RES:
        block.row(long_row(resistors))
    block.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_bias.gds")
