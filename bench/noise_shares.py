#!/usr/bin/env python3
"""Each device's share of the input noise, from the vectors that bench/noise.sp writes to noise.txt."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\S+(?: [^=]*?)?)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^onoise_(?:[a-z]\.(\S+)\.(?:nsg13_lv_[np]mos|nr1)|r\.([\w.]+)|(r[^_.\s]+))(?<!_thermal)(?<!_1overf)$")


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not 'name = value': {line!r}")
        values[match[1].strip()] = float(match[2])
    return values


def shares(values):
    """Input-referred nV/rtHz of each device, largest first."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ValueError(f"{name} is missing")
    if values["inoise_spectrum"] <= 0 or values["onoise_spectrum"] <= 0:
        raise ValueError("the total noise is not positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    found = {}
    for name, value in values.items():
        match = DEVICE.match(name)
        if match:
            label = (match[1] or match[2] or match[3]).removeprefix("xdut.").replace(".", "_")
            found[label] = 1e9 * value / gain
    if not found:
        raise ValueError("no device noise was found")
    return sorted(found.items(), key=lambda item: -item[1])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    table = shares(read(folder / "noise.txt"))
    total = math.sqrt(sum(share ** 2 for _, share in table))
    for label, share in table[:16]:
        print(f"share_{label}_nv = {share:.4g}")
    print(f"shares_rss_nv = {total:.4g}")


if __name__ == "__main__":
    main(sys.argv)
