#!/usr/bin/env python3
"""Start-up verdict from the figures that bench/startup.sp prints, with the tail's design value read from the sized netlist."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SIZE = re.compile(r"\b([wl])=([\d.]+)u\b")
IBIAS = re.compile(r"^IBIAS\s+\S+\s+\S+\s+(?:dc\s+)?([\d.]+)u\s*$", re.IGNORECASE | re.MULTILINE)
NEEDED = ("idd_pd_ua", "iinp_pd_ua", "iinn_pd_ua", "ocm_err_mv", "vod_mv", "gate_cm_err_mv", "isink_min_ua", "tail_ua")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError as error:
                raise ValueError(f"garbled figure: {line.strip()!r}") from error
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    return found


def ratio(netlist, name):
    """W/L of the device NAME in a SPICE file."""
    for line in Path(netlist).read_text().splitlines():
        if line.split() and line.split()[0].upper() == name.upper():
            sizes = dict(SIZE.findall(line))
            if "w" not in sizes or "l" not in sizes:
                raise ValueError(f"{name} in {netlist} has no w and l in um")
            return float(sizes["w"]) / float(sizes["l"])
    raise ValueError(f"{name} is not in {netlist}")


def design_tail(input_netlist, bias_netlist, ibias_ua):
    """Tail current the sizes set: IBIAS copied into the VBP diode, then mirrored into the tail."""
    vbp_ua = ibias_ua * ratio(bias_netlist, "XNP") / ratio(bias_netlist, "XNREF")
    return vbp_ua * ratio(input_netlist, "XTAIL") / ratio(bias_netlist, "XPD")


def working(found, tail_design_ua):
    return int(abs(found["ocm_err_mv"]) < 20 and abs(found["vod_mv"]) < 10 and abs(found["gate_cm_err_mv"]) < 15
               and found["isink_min_ua"] >= 10 and abs(found["tail_ua"] - tail_design_ua) < 0.1 * tail_design_ua
               and found["idd_pd_ua"] <= 1 and found["iinp_pd_ua"] <= 1 and found["iinn_pd_ua"] <= 1)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    found = figures((folder / "run.log").read_text())
    match = IBIAS.search((folder / "run.sp").read_text())
    if not match:
        raise ValueError("the deck has no IBIAS source in uA")
    tail = design_tail(ROOT / "spice" / "haarfa_input.spice", ROOT / "spice" / "haarfa_bias.spice", float(match[1]))
    print(f"tail_design_ua = {tail:.4g}")
    print(f"working = {working(found, tail)}")


if __name__ == "__main__":
    main(sys.argv)
