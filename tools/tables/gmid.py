#!/usr/bin/env python3
"""gm/ID and current density of the 1.8 V devices at |Vds| = 0.6 V, one CSV a corner in build/."""
import csv
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_hot", "ff_cold"]
LENGTHS = [0.15, 0.3, 0.5, 1.0]
WIDTH = 2.0

DECK = """* gm/ID sweep
.include {header}
vd d 0 {vds}
vg g 0 0
vb b 0 0
xm d g 0 b sky130_fd_pr__{kind}_01v8 w={w} l={l} ad={ad} as={ad} pd={pd} ps={pd}
.control
set num_threads=1
dc vg 0 1.8 0.01
let idrain = abs(i(vd))
let gm = abs(deriv(idrain))
wrdata {out} idrain gm
.endc
.end
"""


def sweep(header, kind, length, folder):
    out = folder / f"{kind}_{length}.txt"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    deck = DECK.format(header=header, kind=kind, w=WIDTH, l=length, ad=area, pd=perimeter,
                       vds=0.6 if kind == "nfet" else -0.6, out=out)
    # pfet: source and body at ground, so gate and drain go negative
    if kind == "pfet":
        deck = deck.replace("dc vg 0 1.8 0.01", "dc vg 0 -1.8 -0.01")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode:
        sys.exit(deck + result.stdout[-2000:] + result.stderr[-2000:])
    data = np.loadtxt(out)
    return np.abs(data[:, 0]), data[:, 1], data[:, 3]


def main():
    corners = sys.argv[1:] or CORNERS
    build = ROOT / "build"
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        for corner in corners:
            header = ROOT / "build" / "hdr" / f"{corner}.spice"
            rows = []
            for kind in ("nfet", "pfet"):
                for length in LENGTHS:
                    vgs, current, gm = sweep(header, kind, length, folder)
                    for v, i, g in zip(vgs, current, gm):
                        if i > 1e-9:
                            rows.append([kind, length, round(v, 3), i / WIDTH, g / i])
            target = build / f"gmid_{corner}.csv"
            with open(target, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["device", "l_um", "vgs_v", "id_per_um_a", "gm_over_id"])
                writer.writerows(rows)
            print(f"wrote {target}")


if __name__ == "__main__":
    main()
