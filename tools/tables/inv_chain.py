#!/usr/bin/env python3
"""Inverter delay and edge table for the divider and buffer chains."""

import csv
import itertools
import os
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
NMOS_WIDTHS = [0.65, 2.0, 6.5, 20.0]
RATIOS = [2.0, 2.3, 2.6]
FANOUTS = [3.0, 4.0]
PERIOD_NS = 1.0

DECK = """* inverter table point
.include {header}
.param vsup={vdd}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 30p 30p {half}n {period}n)
* predriver sized for the stage under test
xpp a in vdd vdd sky130_fd_pr__pfet_01v8 w={wpd} l=0.15
xpn a in 0 0 sky130_fd_pr__nfet_01v8 w={wnd} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={ap} as={ap} pd={pp} ps={pp}
xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={an} as={an} pd={pn} ps={pn}
cl y 0 {load}f
.option method=trap
.control
set num_threads=1
tran 1p {stop}n
meas tran tplh trig v(a) val={mid} fall=2 targ v(y) val={mid} rise=2
meas tran tphl trig v(a) val={mid} rise=2 targ v(y) val={mid} fall=2
meas tran trise trig v(y) val={lo} rise=2 targ v(y) val={hi} rise=2
meas tran tfall trig v(y) val={hi} fall=2 targ v(y) val={lo} fall=2
.endc
.end
"""


def point(corner, wn, ratio, fanout):
    vdd = CORNERS[corner]
    wp = wn * ratio
    # load: fanout times the stage's own gate area at about 1.5 fF/um, so 4 means FO4
    load = fanout * 1.5 * (wn + wp)
    text = DECK.format(
        header=ROOT / "build" / "hdr" / f"{corner}.spice", vdd=vdd, half=PERIOD_NS / 2 - 0.03,
        period=PERIOD_NS, wn=wn, wp=wp, wnd=max(wn / fanout, 0.42), wpd=max(wn / fanout, 0.42) * ratio,
        an=wn * 0.29, pn=2 * (wn + 0.29), ap=wp * 0.29, pp=2 * (wp + 0.29),
        load=load, stop=3.5 * PERIOD_NS, mid=vdd / 2, lo=0.2 * vdd, hi=0.8 * vdd)
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "point.cir"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = {}
    for name in ("tplh", "tphl", "trise", "tfall"):
        match = re.search(rf"^{name}\s*=\s*([-0-9.eE+]+)", result.stdout, re.M)
        if not match:
            raise RuntimeError(f"{corner} wn={wn} ratio={ratio}: no {name}\n{result.stdout[-2000:]}")
        values[name] = float(match.group(1)) * 1e12
    return load, values


def main():
    out = ROOT / "build" / "tables" / "inv_chain.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wn_um", "ratio", "fanout", "load_ff",
                         "tplh_ps", "tphl_ps", "rise_ps", "fall_ps"])
        for corner, wn, ratio, fanout in itertools.product(CORNERS, NMOS_WIDTHS, RATIOS, FANOUTS):
            load, v = point(corner, wn, ratio, fanout)
            writer.writerow([corner, wn, ratio, fanout, f"{load:.1f}", f"{v['tplh']:.1f}",
                             f"{v['tphl']:.1f}", f"{v['trise']:.1f}", f"{v['tfall']:.1f}"])
            handle.flush()
    print(out)


if __name__ == "__main__":
    os.environ.setdefault("TMPDIR", "/tmp")
    main()
