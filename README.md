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

RESULTS_TABLE

## Signals

| Port | Direction | Meaning |
|---|---|---|
| vdda, vddd, vddo, vss | supply | analog (bias, pump, filter, gm, DAC cells, ring), digital (detector, sign flop, divider, DAC flops), output buffer, ground; 1.8 V +-5 % |
| ref | in | 100 MHz reference, CMOS levels |
| en | in | bias enable, active high |
| ring_en | in | ring enable, active high |
| pump_en | in | detector and pump enable; low holds up and dn low |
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
| Bands | 8, binary MIM bank |

## Status

STATUS_TABLE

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
