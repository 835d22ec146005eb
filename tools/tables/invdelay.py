#!/usr/bin/env python3
"""Inverter delay table on SKY130: rise and fall delay against fanout and P/N width ratio."""

import csv
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ["tt", "ss_hot", "ff_cold"]
NMOS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"]
RATIOS = [1.5, 2.0, 2.5, 3.0]
FANOUTS = [1.0, 1.3, 2.0, 3.0, 4.0]
WN = 0.42


def mos(name, model, drain, gate, source, body, width):
    # width is a parameter expression, so areas are written as expressions too
    return (f"{name} {drain} {gate} {source} {body} {model} w={{{width}}} l=0.15 "
            f"ad={{{width}*0.29}} as={{{width}*0.29}} pd={{2*({width}+0.29)}} "
            f"ps={{2*({width}+0.29)}}\n")


def inverter(prefix, nmos, inp, out, wn, wp):
    return (mos(f"xn{prefix}", nmos, out, inp, "0", "0", wn)
            + mos(f"xp{prefix}", "sky130_fd_pr__pfet_01v8", out, inp, "vdd", "vdd", wp))


def deck(corner, nmos):
    text = f"* inverter delay {corner}\n.include {ROOT}/build/hdr/{corner}.spice\n"
    text += f".param wn={WN} ratio=2 fanout=1\n"
    text += "vs vdd 0 {vdd}\n"
    text += "vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)\n"

    # shaping stage, device under test, its load, the load's load
    text += inverter("s", nmos, "in", "a", "wn", "wn*ratio")
    text += inverter("d", nmos, "a", "b", "wn", "wn*ratio")
    text += inverter("l", nmos, "b", "c", "wn*fanout", "wn*fanout*ratio")
    text += inverter("m", nmos, "c", "e", "wn*fanout*fanout", "wn*fanout*fanout*ratio")

    text += ".option method=trap\n.control\nset num_threads=1\n"
    for ratio in RATIOS:
        for fanout in FANOUTS:
            text += f"alterparam ratio={ratio}\nalterparam fanout={fanout}\nreset\n"
            text += "tran 0.5p 4n\nlet half = 0.5 * v(vdd)[0]\n"
            text += "meas tran tphl trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1\n"
            text += "meas tran tplh trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1\n"
            text += f"echo result {ratio} {fanout} $&tphl $&tplh\n"
    text += ".endc\n.end\n"
    return text


def run(corner, nmos):
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as handle:
        handle.write(deck(corner, nmos))
        path = handle.name
    output = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True).stdout
    os.unlink(path)
    rows = re.findall(r"result (\S+) (\S+) (\S+) (\S+)", output)
    if len(rows) != len(RATIOS) * len(FANOUTS):
        sys.exit(f"missing results for {corner} {nmos}")
    return [[float(value) for value in row] for row in rows]


def main():
    target = os.path.join(ROOT, "build", "invdelay.csv")
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "nmos", "ratio", "fanout", "tphl_ps", "tplh_ps"])
        for corner in CORNERS:
            for nmos in NMOS:
                for ratio, fanout, fall, rise in run(corner, nmos):
                    writer.writerow([corner, nmos.split("__")[1], ratio, fanout,
                                     f"{fall * 1e12:.1f}", f"{rise * 1e12:.1f}"])
    print(target)


if __name__ == "__main__":
    main()
