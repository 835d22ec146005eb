# Kaurel

Kaurel is the forwarded-clock PLL of a die-to-die link on SKY130. It takes a
100 MHz reference and forwards a 0.8, 0.9 or 1.0 GHz clock (N = 8, 9 or 10)
with the data, from a 1.8 V supply. The loop is hybrid. An analog proportional
path (a delayed-input-edge dynamic PFD, a replica-biased current-steering pump,
a resistor with a ripple capacitor and a degenerated transconductor) works
beside a digital integral path (a sign flop, a reference-clocked accumulator
with a first-order modulator and an 8-bit PMOS current DAC). Both paths add
current into a three-stage current-starved ring with eight capacitor bands.

Every block is hand-written SPICE on the SKY130 kit, and the integral path is
SystemVerilog, co-simulated in ngspice through d_cosim on Icarus.

```
 ref ─┬─► PFD ──up/dn──► pump ──► vp ─┬─ R ── vcm      gm: vp-vcm ─► iprop ─┐
      │    ▲   └─► sign flop ─► sign  └─ C2 ── vss                          ├─► ring (8 bands) ─┬─► buffer ─► clk_out (300 fF)
      │    │                    │                                        │                   │
      │    └──────────── fb ◄── divider /8 /9 /10 ◄──────────────────────┼───────────────────┘
      │                          │                                       │
      └──► logic: sync, accumulator, modulator ──► DAC code ─► DAC ─► idac ─┘
```

## Results

Every figure below comes from one run of `signoff run signoff/kaurel.toml`
on commit 8a50a70 (2026-12-21), simulated on the schematic (junction areas and
estimated wire loads, no layout). The loop figures come from the transistor
loop bench (every analog block as transistors, the integral path in d_cosim)
at 1.0 GHz, N = 10, after a 1 ns phase step.

| Figure (bench) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency, band 0, code 0 (vco) | at most 0.8 GHz | 0.483 | 0.355 | 0.693 |
| Highest frequency, band 7, code 255 (vco) | at least 1.0 GHz | 1.400 | 1.073 | 1.990 |
| Least band overlap (vco) | at least 10 % | 30.9 | 23.7 | 28.8 |
| Detector range at 100 MHz (pfdcp) | at least 330 deg | 353.4 | 351.5 | 354.9 |
| Sign flop threshold (pfdcp), worst of both prior states | at most 60 ps | 1.75 (7.75 worst of 16 mismatch samples) | 1.75 | 1.75 |
| Detector reset pulse (pfdcp) | stretch 123 ps | 106.1 | 144.8, missed | 80.8 |
| Detector range at 500 MHz (pfdcp) | stretch 338 deg | 328.2, missed | 318.4, missed | 335.9, missed |
| Wrong divider periods, N = 8, 9, 10, at rest and at full capture (div) | 0 | 0 | 0 | 0 |
| Cycles held in lock at the end of the run (loop) | at least 30 | 36 | 36 | 32 |
| Static phase error (loop) | at most 60 ps | 45.6 | 44.8 | 29.8 |
| Reference spur (loop) | at most -32 dBc, stretch -38 | -45.2 | -49.2 | -45.3 |
| Power, buffer and 300 fF included (loop) | at most 12 mW | 6.86 | | |
| DAC 127/128 toggle, bits skewed 200 ps (dac, project row) | at most 3 fC | 3.43, missed | 3.52, missed | 5.18, missed |

The lock rule of the loop bench (two sign reversals within 32 cycles, skew
within 100 ps) counts the sign flop's first decision after closing as one
reversal, and the run ends while the integral path is still walking the
skew towards the flop's threshold. The datasheet explains this, and
`signoff/pending` keeps it open as `loop_lock_steady`.

The power at tt splits into 4.80 mW on vdda, 0.33 mW on vddd and 1.72 mW on
vddo; the logic's share is not in it. Each transistor loop run took about
14.5 minutes of wall time at a corner with eight runs sharing eight cores,
for 0.50 to 0.60 us of simulated time. The rows of the loop model, the logic
bench and the logic's flow are not measured yet, because those parts are not
built (see Status). `doc/datasheet.rst` has the figures per block and
`doc/plots/lock_transient_tt.png` the lock transient of the tt run above.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

## Signals

| Port | Direction | Meaning |
|---|---|---|
| vdda, vddd, vddo, vss | supply | analog (bias, pump, filter, gm, DAC cells, ring), digital (detector, sign flop, divider, DAC flops), output buffer, ground; 1.8 V +-5 % |
| ref | in | 100 MHz reference, CMOS levels |
| en | in | bias and pump enable, active high |
| ring_en | in | ring enable, active high |
| pump_en | in | detector enable, which closes the loop; low holds up and dn low while the pump stays biased |
| rstb | in | divider reset, active low |
| band[2:0] | in | ring band, 7 fastest |
| nsel[1:0] | in | feedback ratio N = 8 + nsel (0 to 2) |
| icp[2:0] | in | pump current, 25 uA x (icp + 1) |
| code[7:0] | in | DAC code from the integral path, retimed on the falling edge of ref |
| sign | out | 1 when up rose before dn in the last comparison |
| fb | out | divided clock |
| clk_out | out | forwarded clock into 300 fF |

The analog top level is `kaurel_core` in `circuits/kaurel_core.spice`. The
logic (synchroniser, accumulator and modulator today) lies outside it in
`rtl/`.

## Key parameters

| Parameter | Value |
|---|---|
| Reference | 100 MHz |
| Output | 0.8, 0.9, 1.0 GHz |
| Pump current | 100 uA (icp = 3), 25 to 200 uA |
| Loop resistor, ripple capacitor | 3 kohm, 0.7 pF |
| Transconductance | 0.67 mS nominal |
| DAC | 8 bits, about 1 uA LSB |
| Accumulator | 16 bits, step 2^ki, ki 4 in the transistor loop |
| Bands | 8, seven-segment thermometer MIM bank per stage, band 7 fastest |

## Status

| Part | State |
|---|---|
| Analog blocks | first cut, schematic with junction areas and wire estimates, every block in the transistor loop |
| Integral path RTL | synchroniser, accumulator, modulator; Icarus testbench and d_cosim check |
| Transistor loop | closes at 1.0 GHz from a 1 ns phase step at each corner with the integral path in d_cosim |
| Sequencer, band search, lock detector, registers | not built; band and preset are measured and set by the loop bench |
| Loop model | not built, so the bandwidth, peaking, lock-time and jitter rows are open |
| Detector and pump layout | not drawn |
| OpenROAD flow of the logic | not built |
| Planted faults | none yet |

`signoff/pending` lists every open row and part with its reason.

## Use

Two commands do all the set-up on a fresh machine of the `chip` kind (ngspice
with d_cosim, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`, as the
machine image provides them):

```
make loop      # transistor loop locking at tt, and doc/plots/lock_transient_tt.png
make test      # the project's tests: Python measurements, RTL testbench, d_cosim check
```

`make loop` installs the Python packages it needs (`requirements-plot.txt`),
runs the loop bench through `signoff sim` at tt and plots the lock transient.
`make signoff` runs the whole sign-off, and `make blocks CORNER=ss_hot` runs
each block bench at one corner.

The project needs the `signoff` command of this machine. `signoff run
signoff/kaurel.toml` simulates every bench at every corner and holds each
figure to the specification's limits (`signoff/kaurel.limits.toml`, an
unchanged copy of the locked limits). Only SIGNOFF PASS on its last line is
signed off. Everything not met yet is listed, with its reason, in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, SPICE subcircuits |
| rtl/ | integral path in SystemVerilog |
| benches/ | sign-off benches (vco, pfdcp, div), block benches, the loop bench's decks, the behavioural development deck |
| kaurel/ | loop bench and its measurements (Python) |
| tests/ | pytest tests, the RTL testbench and the test inputs we wrote (tests/cases/) |
| tools/ | sizing tables, corner headers, plots |
| doc/ | datasheet, design review, design failures, plots |
| signoff/ | sign-off configuration, locked limits, pending list |
