#!/usr/bin/env python3
"""Drain current and gm/ID of the 1.8 V kit devices against Vgs, per um of width."""
import argparse
import pathlib
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]

DECK = """* mos_iv {corner}
.include {root}/build/hdr/{corner}.spice
.option method=trap
vd d 0 {vds}
vg g 0 0
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l={length} ad=2.9 as=2.9 pd=20.58 ps=20.58
vdp dp 0 {vdsp}
vgp gp 0 {vdd}
vs sp 0 {vdd}
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=10 l={length} ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg 0 {vdd} 0.01
let vgs = v(g)
let idn = -i(vd) / 10
let gmidn = deriv(idn) / idn
wrdata {out}_n.txt vgs idn gmidn
dc vgp {vdd} 0 -0.01
let vsg = {vdd} - v(gp)
let idp = i(vdp) / 10
let gmidp = deriv(idp) / idp
wrdata {out}_p.txt vsg idp gmidp
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    out_dir = ROOT / "build" / "tables"
    out_dir.mkdir(parents=True, exist_ok=True)
    rows = []
    for length in (0.15, 0.3, 0.5):
        with tempfile.TemporaryDirectory() as work:
            stem = pathlib.Path(work) / "iv"
            deck = DECK.format(corner=args.corner, root=ROOT, vds=args.vdd / 2, vdsp=args.vdd / 2,
                               vdd=args.vdd, length=length, out=stem)
            (pathlib.Path(work) / "iv.sp").write_text(deck)
            subprocess.run(["ngspice", "-b", "iv.sp"], cwd=work, check=True, capture_output=True)
            for kind in ("n", "p"):
                lines = (stem.parent / f"iv_{kind}.txt").read_text().split("\n")[1:]
                for line in lines:
                    if line.strip():
                        vgs, current, gmid = (float(x) for x in line.split()[1:])
                        rows.append(f"{kind},{length},{vgs:.3f},{current:.4e},{gmid:.2f}")
    path = out_dir / f"mos_iv_{args.corner}.csv"
    path.write_text("type,l_um,vgs,id_per_um,gm_id\n" + "\n".join(rows) + "\n")
    print(path)


if __name__ == "__main__":
    main()
