#!/usr/bin/env python3
"""Detector range on the extracted detector and pump, from a signoff run of kaurel_pfdcp.

signoff labels the row as met on the schematic while the bench's bias, sign flop, filter and
transconductor have no layout, even though the kaurel_pfdcp it simulates is the extraction.
This check stands in: every corner's run must hold the extracted subcircuit and print a
range of at least the row's limit.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
LIMIT_DEG = 330.0
RANGE = re.compile(r"^range_deg\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CheckError(ValueError):
    pass


def subcircuit(text, name):
    """Body of one .subckt, whitespace folded, comments dropped."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(" ".join(words).lower())
            if words[0].lower() == ".ends":
                return lines
    raise CheckError(f"no complete .subckt {name}")


def corner_range(run, extracted):
    """Range printed by one corner's run, after holding its netlist to the extraction."""
    cells, log = run / "cells.spice", run / "run.log"
    for path in (cells, log):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    if subcircuit(cells.read_text(), "kaurel_pfdcp") != extracted:
        raise CheckError(f"{cells}: kaurel_pfdcp is not the extraction")
    found = RANGE.findall(log.read_text())
    if len(found) != 1:
        raise CheckError(f"{log}: {len(found)} range_deg lines, expected one")
    return float(found[0])


def check(folder, limit=LIMIT_DEG):
    folder = Path(folder)
    netlist = folder / "netlists" / "kaurel_pfdcp.spice"
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing")
    text = netlist.read_text()
    if "extracted" not in text.splitlines()[0].lower():
        raise CheckError(f"{netlist} is not an extraction")
    extracted = subcircuit(text, "kaurel_pfdcp")
    ranges = {corner: corner_range(folder / "spec" / "pfdcp" / corner, extracted) for corner in CORNERS}
    misses = [corner for corner, value in ranges.items() if value < limit]
    return ranges, misses


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: extracted_range.py build/signoff/kaurel_pfdcp")
    try:
        ranges, misses = check(argv[1])
    except (CheckError, OSError, ValueError) as error:
        print(f"extracted range: FAIL, {error}")
        return 1
    for corner, value in ranges.items():
        print(f"extracted range at {corner}: {value:.1f} deg (at least {LIMIT_DEG:g})")
    print("extracted range: " + ("FAIL at " + ", ".join(misses) if misses else "met at every corner"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
