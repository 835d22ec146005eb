#!/usr/bin/env python3
"""Gate voltage, gm/ID and relative drain current noise of diode-connected kit devices."""
import argparse
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]

DECK = """* line flicker {corner}
.include {root}/build/hdr/{corner}.spice
vdd vdda 0 {vdd}
{device}
.control
set num_threads=1
op
let low = v(g)
set low = "$&low"
alter iin dc = {higher}
op
let high = v(g)
set high = "$&high"
alter iin dc = {current}
noise v(g) iin dec 1 1e4 1e6
setplot previous
let at10k = onoise_spectrum[0]
let at1m = onoise_spectrum[2]
echo "row $low $high $&at10k $&at1m"
.endc
.end
"""

NFET = "xd g g 0 0 sky130_fd_pr__nfet_01v8 {size}\niin 0 g dc {current} ac 1"
PFET = "xd g g vdda vdda sky130_fd_pr__pfet_01v8 {size}\niin g 0 dc {current} ac 1"

# diode, PMOS reference and PMOS diode of the ring's bias line, then and now
CASES = [
    ("n", 1e-3, 48, 0.3), ("n", 1e-3, 220, 2), ("n", 1.7e-3, 48, 0.3), ("n", 1.7e-3, 220, 2),
    ("n", 0.125e-3, 6, 0.3), ("n", 0.125e-3, 27.5, 2),
    ("p", 0.125e-3, 20, 0.25), ("p", 0.125e-3, 120, 1.5),
]


def measure(corner, vdd, kind, current, width, length):
    size = "w=%g l=%g ad=%g as=%g pd=%g ps=%g" % (width, length, 0.29 * width, 0.29 * width,
                                                 2 * width + 0.58, 2 * width + 0.58)
    device = (NFET if kind == "n" else PFET).format(size=size, current=current)
    deck = DECK.format(corner=corner, root=ROOT, vdd=vdd, device=device, current=current,
                       higher=1.01 * current)
    with tempfile.TemporaryDirectory() as work:
        (pathlib.Path(work) / "line.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "line.sp"], cwd=work, capture_output=True, text=True)
    match = re.search(r"^row (\S+) (\S+) (\S+) (\S+)", run.stdout, re.M)
    if not match:
        raise SystemExit(f"{kind} {width}/{length}: no result\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    low, high, at10k, at1m = (float(value) for value in match.groups())

    # A mirror of the diode passes on its gate noise times its own gm/ID.
    gm_id = 0.01 / abs(high - low)
    gate = low if kind == "n" else vdd - low
    return gate, gm_id, at10k * gm_id, at1m * gm_id


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    vdd = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}[args.corner]
    rows = []
    for kind, current, width, length in CASES:
        gate, gm_id, at10k, at1m = measure(args.corner, vdd, kind, current, width, length)
        rows.append(f"{kind},{current * 1e3:g},{width:g},{length:g},{gate:.4f},{gm_id:.2f},{at10k:.4e},{at1m:.4e}")
    out = ROOT / "build" / "tables" / f"line_flicker_{args.corner}.csv"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "type,id_ma,w_um,l_um,vgs,gm_id,rel_noise_10khz,rel_noise_1mhz\n" + "\n".join(rows) + "\n"
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
