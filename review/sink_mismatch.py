#!/usr/bin/env python3
"""Offset with mismatch left only on the adapter sinks and their degeneration resistors.

Reruns the dc bench's 30 fixed-seed samples at tt (schematic decks written by `signoff sim`), with
mm_ok=0 on every other kit device, and prints the sigma of the offsets and of their change over the
source common-mode sweep.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "signoff" / "haarfa.sim.dc"
OUT = ROOT / "build" / "review" / "sink_mismatch"
KEEP = re.compile(r"^X(MS[PN][A-D]|RD[PN][1-4])$", re.IGNORECASE)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")
FIGURE = re.compile(r"^\s*(vos_cm0_mv|vos_mid_mv|vos_vdd_mv)\s*=\s*(\S+)\s*$")


def keep_only_sinks(text):
    """The netlist with mismatch switched off on every MOS and rppd but the sinks of haarfa_input and their resistors."""
    cell = None
    kept = 0
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "xX" and any(model in words for model in MODELS):
            if cell == "haarfa_input" and KEEP.match(words[0]):
                kept += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    if kept != 16:
        raise ValueError(f"expected the 8 sink units and 8 resistor segments of haarfa_input, found {kept}")
    return "\n".join(lines) + "\n"


def sigma(values):
    if len(values) < 2:
        raise ValueError("need at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    if len(found) != 3:
        raise ValueError("the dc bench did not print its three offsets")
    return found


def main():
    subprocess.run(["signoff", "sim", "signoff/haarfa.toml", "dc", "--corner", "tt", "--samples", "30", "--schematic"],
                   cwd=ROOT, check=False, capture_output=True)
    samples = sorted((DECKS / "spec" / "dc").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if len(samples) != 30:
        raise SystemExit(f"expected 30 sample decks in {DECKS}, found {len(samples)}")
    shutil.rmtree(OUT, ignore_errors=True)
    results = []
    for folder in samples:
        target = OUT / folder.name
        shutil.copytree(folder, target)
        shutil.copy(DECKS / "spice" / ".spiceinit", target)
        (target / "cells.spice").write_text(keep_only_sinks((folder / "cells.spice").read_text()))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True, timeout=900)
        if done.returncode:
            raise SystemExit(f"{folder.name}: ngspice failed")
        results.append(figures(done.stdout))
    for name in ("vos_cm0_mv", "vos_mid_mv", "vos_vdd_mv"):
        print(f"{name}_sigma = {sigma([result[name] for result in results]):.4g}")
    print(f"vos_change_mv_sigma = {sigma([r['vos_vdd_mv'] - r['vos_cm0_mv'] for r in results]):.4g}")


if __name__ == "__main__":
    sys.exit(main())
