#!/usr/bin/env python3
"""Ring frequency, supply current and duty cycle against control current, one band at a time."""
import argparse
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]

DECK = """* ring f(I) table {corner}
.include {root}/build/hdr/{corner}.spice
.include {circuit}
.option method=trap
vdd vdda 0 {{vdd}}
vctl vctlsup 0 {{vdd}}
iin vctlsup isense dc 1m
vsense isense ictl 0
ven en 0 {{vdd}}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
xdut vdda 0 ictl band2 band1 band0 en out_div out_buf kaurel_vco {params}
* Hold one ring node low at the operating point, so the slow bands start at once.
.ic v(xdut.n1)=0

* loads: a divider input and a buffer input
xldp ld out_div vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn ld out_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbp lb out_buf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbn lb out_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
foreach band {bands}
  let b2 = floor($band / 4)
  let b1 = floor(($band - 4 * b2) / 2)
  let b0 = $band - 4 * b2 - 2 * b1
  let v2 = b2 * {vdd}
  let v1 = b1 * {vdd}
  let v0 = b0 * {vdd}
  alter vb2 dc = v2
  alter vb1 dc = v1
  alter vb0 dc = v0
  foreach current {currents}
    alter iin dc = $current
    tran 5p 40n 0 5p
    meas tran t1 when v(out_buf)={half} rise=1 td=6n
    meas tran t11 when v(out_buf)={half} rise=11 td=6n
    meas tran tf when v(out_buf)={half} fall=1 from=t1
    meas tran ring avg i(vdd) from=t1 to=t11
    meas tran vctl avg v(ictl) from=t1 to=t11
    let freq = 10 / (t11 - t1)
    let duty = (tf - t1) * freq
    let iring = -ring
    echo "row $band $current $&freq $&iring $&vctl $&duty"
    destroy all
  end
end
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--circuit", default=str(ROOT / "circuits" / "kaurel_vco.spice"))
    parser.add_argument("--params", default="")
    parser.add_argument("--bands", default="0 1 2 3 4 5 6 7")
    parser.add_argument("--currents", default="0.6m 0.8m 0.85m 1m 1.105m 1.3m 1.5m")
    parser.add_argument("--out", default=str(ROOT / "build" / "work" / "vco" / "ftable"))
    args = parser.parse_args()
    args.circuit = str(pathlib.Path(args.circuit).resolve())
    vdd = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}[args.corner]
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(corner=args.corner, root=ROOT, circuit=args.circuit, params=args.params,
                       bands=args.bands, currents=args.currents, vdd=vdd, half=vdd / 2)
    deck_path = out.with_suffix(".sp")
    deck_path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out.parent, capture_output=True, text=True)
    rows = []
    for line in run.stdout.splitlines():
        match = re.match(r"row (\d) (\S+) (\S+) (\S+) (\S+) (\S+)", line.strip())
        if match:
            band, current, freq, iring, vctl, duty = match.groups()
            scale = {"m": 1e-3, "u": 1e-6}.get(current[-1], 1)
            current_ma = float(current.rstrip("mu")) * scale * 1e3
            rows.append((int(band), current_ma, float(freq) / 1e9, float(iring) * 1e3, float(vctl), float(duty)))
    if not rows:
        print(run.stdout[-3000:], run.stderr[-3000:])
        raise SystemExit("no rows")
    text = "band ictl_ma f_ghz iring_ma vctl_v duty\n"
    text += "\n".join(f"{b} {i:.3f} {f:.4f} {r:.3f} {v:.3f} {d:.3f}" for b, i, f, r, v, d in rows) + "\n"
    out.with_suffix(".txt").write_text(text)
    with open(out.with_suffix(".csv"), "w") as handle:
        handle.write(text.replace(" ", ","))
    print(text)


if __name__ == "__main__":
    main()
