# HAARFA output stage haarfa_out: one stage, which the top cell places twice, mirrored
import sys

from draw import Block, small_row

PORTS = "VDD VSS IN OUT VBP PDN".split()
PROBES = ["MID"]

# name, type, w, l, ng, drain, gate, source
DRIVER = [
    ("MN", "n", 20, 1, 4, "OUT", "IN", "VSS"),
    ("NOFF", "n", 1, 0.13, 1, "IN", "PDN", "VSS"),
]
# XMP drawn as two halves in parallel, so that the stage is no wider than Cc and the driver
LOAD = [
    [("MPA", "p", 500, 1, 50, "OUT", "VBP", "SMP")],
    [("MPB", "p", 500, 1, 50, "OUT", "VBP", "SMP"), ("MPS", "p", 200, 0.5, 20, "SMP", "PDN", "VDD")],
]
NULLING = dict(w=2, l=15)
CC = 54


def build(path):
    block = Block("haarfa_out", PORTS, PROBES)

    # Cc beside the driver, its top plate (MID) next to the nulling resistor from IN; its plate contacts
    # symmetric about its centre line, so the mirrored stage's Cc is drawn as this one
    def driver_row(r):
        small_row(DRIVER)(r)
        r.resistor(NULLING["w"], NULLING["l"], ("IN", "MID"))
        r.cap(CC, "MID", "OUT", symmetric=True)

    block.row(driver_row, "n")
    for devices in LOAD:
        block.row(small_row(devices), "p")
    block.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/haarfa_out.gds")
