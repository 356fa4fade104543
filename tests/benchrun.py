"""Runs a bench deck of the project on a stand-in netlist, the way signoff runs it, and reads its figures."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"""
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchFailed(Exception):
    pass


def run(bench, standin, params=None, models=False, folder=None):
    """Figures {name: value} that bench/BENCH.sp prints with the top cell taken from tests/cases/STANDIN."""
    deck = (ROOT / "bench" / f"{bench}.sp").read_text()
    if ".include ../spice/haarfa.spice" not in deck:
        raise BenchFailed(f"{bench}.sp does not include the top cell where expected")
    deck = deck.replace(".include ../spice/haarfa.spice", f".include {CASES / standin}")
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    head, _, tail = deck.partition("\n")
    deck = head + "\n" + (MODELS if models else "") + tail.replace("\n.control", "\n" + extra + ".control", 1)
    with tempfile.TemporaryDirectory() as scratch:
        folder = folder or scratch
        if models:
            shutil.copy(KIT / ".spiceinit", folder)
        Path(folder, "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if re.search(r"^\s*Error|error:|failed!|Timestep too small|not available", line)]
    if done.returncode or errors:
        raise BenchFailed("; ".join(errors[:3]) or f"ngspice exited with {done.returncode}")
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures
