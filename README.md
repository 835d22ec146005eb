# Kaurel

Kaurel is the forwarded-clock PLL of a die-to-die link on SKY130. It takes a
100 MHz reference and forwards a 0.8, 0.9 or 1.0 GHz clock (N = 8, 9 or 10)
with the data, from a 1.8 V supply. The loop is hybrid. An analog proportional
path (a delayed-input-edge dynamic PFD, a replica-biased current-steering pump,
a resistor with a ripple capacitor and a degenerated transconductor) works
beside a digital integral path (a sign flop, a reference-clocked accumulator
with a first-order modulator and an 8-bit PMOS current DAC). Both paths add
current into a three-stage current-starved ring with eight capacitor bands.

Every block is hand-written SPICE on the SKY130 kit. The logic (registers,
sequencer with band search, frequency counter, accumulator with modulator,
lock detector) is SystemVerilog. An edge-by-edge Python model closes the loop
around that RTL in Icarus through cocotb.

```
 ref ─┬─► PFD ──up/dn──► pump ──► vp ─┬─ R ── vcm      gm: vp-vcm ─► iprop ─┐
      │    ▲   └─► sign flop ─► sign  └─ C2 ── vss                          ├─► ring (8 bands) ─┬─► buffer ─► clk_out (300 fF)
      │    │                    │                                        │                   │
      │    └──────────── fb ◄── divider /8 /9 /10 ◄──────────────────────┼───────────────────┘
      │                          │                                       │
      └──► logic: sequencer, band search, accumulator, lock ──► DAC code ─► DAC ─► idac ─┘
```

## Results

Every figure below comes from `signoff run` of `signoff/kaurel.toml` and
`signoff/kaurel_pfdcp.toml` inside the CI run (`.ci/run`) of commit 70ad7ce in
a fresh clone with an empty HOME (2026-12-23). The commits after it change
only documents and a plot.
The detector and pump are drawn, and every bench that holds them (pfdcp,
model, loop) simulates their extraction. The other blocks are schematics.
Model figures come from the edge-by-edge model on block tables that the same
run simulated at the same corner. The loop bench uses the specification's two
runs, because the whole transistor loop takes over 30 minutes a corner. The
settling run holds the transistor bias, detector, pump, filter,
transconductor and DAC around a behavioural ring and divider fitted to the
corner's ring table, with the whole logic in d_cosim, and ends once the RTL
lock detector has counted 30 locked cycles with four sign reversals. Ten
reference cycles then run on transistors alone from its settled state with a
0.5 ns phase step. The jitter is an estimate from simulated ring sensitivity
and device noise.

| Figure (bench, run) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency, band 0, code 0 (vco) | at most 0.8 GHz | 0.486 | 0.360 | 0.693 |
| Highest frequency, band 7, code 255 (vco) | at least 1.0 GHz | 1.80 | 1.37 | 2.54 |
| Least band overlap (vco) | at least 10 % | 75.9 | 73.1 | 76.0 |
| Detector range at 100 MHz (pfdcp, extracted) | at least 330 deg | 349.6 | 347.4 | 351.5 |
| Detector range at 100 MHz (pfdcp in `signoff/kaurel_pfdcp.toml`, extracted) | at least 330 deg | 349.6 | 347.4 | 351.5 |
| Sign flop threshold (pfdcp, extracted), worst of 16 mismatch samples at tt, 2 ps steps | at most 60 ps | 13 |  |  |
| Detector reset pulse (pfdcp, extracted) | stretch 123 ps | 210.2 | 280.5 | 161.3 |
| Detector range at 500 MHz (pfdcp, extracted) | stretch 338 deg | 309.1 | 296.6 | 318.4 |
| Wrong divider periods (div) | 0 | 0 | 0 | 0 |
| Cycles held in lock by the RTL lock detector (loop, settling run) | at least 30 | 30 | 30 | 30 |
| Static phase error over those cycles (loop, settling run) | at most 60 ps | 1.35 | 2.98 | 1.67 |
| Reference spur (loop, settling run, behavioural ring) | at most -32 dBc, stretch -38 | -58.51 | -58.18 | -53.9 |
| Power, buffer and 300 fF included (loop, ten cycles on transistors) | at most 12 mW | 8.33 |  |  |
| Model against transistors, largest gap over the step (loop, ten cycles) | at most 20 % | 2.1 | 9.3 | 3.1 |
| Lowest bandwidth over N (model) | at least 1.5 MHz | 2.08 | 1.72 | 2.52 |
| Highest bandwidth over N (model) | at most 6 MHz | 2.87 | 2.74 | 4.51 |
| Peaking, worse of 10 and 100 ps (model) | at most 2 dB | 0.87 | 1.14 | 0.69 |
| Lock from reset, band search included (model) | at most 5 us | 4.365 | 4.825 | 4.095 |
| Deterministic jitter in lock, noiseless (model) | stretch 20 ps | 16.08 | 13.76 | 19.39 |
| Integrated jitter 10 kHz to 50 MHz, estimate from device noise and ring sensitivity (model) | at most 8 ps | 37.97 | 43.39 | 35.05 |
| Failed cases of the logic bench, around the model | 0 | 0 of 83 | | |
| Unknown outputs after reset (logic, Icarus) | 0 | 0 | | |
| Routing and antenna violations (flow, routed logic) | 0 | 0 | | |
| Worst setup or hold slack, slow Liberty (ss, 1.60 V, 100 C), 5 % derate (flow) | at least 0 ns | 0.283 | | |
| Worst setup or hold slack, fast Liberty (ff, 1.95 V, -40 C), 5 % derate (flow) | at least 0 ns | 0.109 | | |
| Logic power, default switching activity, slow / fast Liberty (flow, no row) | | 2.45 / 3.54 mW | | |
| Logic cell area, 2012 cells without fillers (flow, no row) | | 14659 um2 | | |
| Drift margin to the nearer DAC rail (drift, project row) | at least 2 % | 8.30 | 8.40 | 3.49 |
| DAC 127/128 toggle, bits skewed 200 ps (dac, project row) | at most 3 fC | 1.61 | 1.88 | 2.08 |

The model's ring is scaled to the transistor ring's open-loop frequency just
before closing. Without that the gap is 17.7 / 35.4 / 3.0 %, from the ring
table's small offset at a held code. The integrated jitter misses its row at
every corner, mostly from the bias's 10 uA lines mirrored into the ring and
the DAC, and three attempts are recorded in `signoff/pending`. The reset pulse
and the 500 MHz range miss their stretch rows on the extraction. d_cosim
reports a time reversal after each step that ngspice rejects. The settling
run counts these messages and fails on any other error line. With the sign
flop's inputs skewed 13 ps each way (the worst mismatch sample, DR8 of the
design review), the settling run at ss_hot held lock with -54.4 and -69.6 dBc
(`make loop-skewed` on commit 4348328, before the code register). At the
corner crossings (`make crossings`, `doc/crossings.rst`) every row holds
except the DAC's 127/128 toggle charge, 3.5 to 6.6 fC against 3 fC at four
crossings, which stand in `signoff/pending`.

Wall times in the CI run of 70ad7ce: loop 1410 / 1381 / 1500 s, model 435 /
416 / 327 s, flow 348 s, and 2270 s for the whole of CI (181.7 CPU-minutes of
bench runs). The whole transistor loop settled by the logic (`make
loop-whole`) ran at tt in 2283 s for 2.3 us: lock held 48 cycles, 7.7 ps
static phase error, -58.0 dBc (run of commit 6df15ce's schematic circuits
outside CI). `doc/datasheet.rst` has the operation, the registers, the
figures per block, the power, the layout, the jitter by source, the crossings
and the known limits.

## Signals

The analog top level is `kaurel_core` in `circuits/kaurel_core.spice`, and the
logic is `kaurel_logic` in `rtl/kaurel_logic.sv`, which drives the core's
enables and controls.

| Port of kaurel_core | Direction | Meaning |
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
| code[7:0] | in | DAC code from the logic, retimed on the falling edge of ref |
| sign | out | 1 when up rose before dn in the last comparison |
| fb | out | divided clock |
| clk_out | out | forwarded clock into 300 fF |

| Port of kaurel_logic | Direction | Meaning |
|---|---|---|
| ref_clk | in | ref; every register is on its rising edge |
| rstb | in | reset, asynchronous assert, synchronous release |
| fb, sign | in | from the core; fb clocks only the frequency counter |
| we, addr[2:0], wdata[7:0] | in | register write on ref |
| rdata[7:0] | out | register read |
| en, ring_en, pump_en, div_rstb, band, nsel, icp, code | out | to the core |
| locked, cal_fail, err | out | status |

The register map is in `doc/datasheet.rst`.

## Key parameters

| Parameter | Value |
|---|---|
| Reference | 100 MHz |
| Output | 0.8, 0.9, 1.0 GHz |
| Pump current | 100 uA (icp = 3), 25 to 200 uA |
| Loop resistor, ripple capacitor | 3.75 kohm, 0.7 pF |
| Transconductance | 0.67 mS at tt |
| DAC | 8 bits, 3.32 uA LSB at tt |
| Accumulator | 22 bits (8 code bits and 14 fractional), step 3 x 2^ki / 16384 of a code, ki 12 down to 2 by 2 at each sign reversal |
| Bands | 8, seven-segment thermometer MIM bank per stage, band 7 fastest |

## Status

| Part | State |
|---|---|
| Analog blocks | schematic with junction areas and wire estimates; the detector and pump drawn as one cell and simulated from its extraction |
| Logic | registers, sequencer, band search, frequency counter, accumulator, modulator, lock detector; Icarus testbench, reset test, d_cosim check, logic bench around the model |
| Loop model | edge by edge on block tables simulated at each corner, with the RTL in Icarus through cocotb 2.1 |
| Transistor loop | the specification's two runs at each corner: a settling run with the whole logic in d_cosim around a behavioural ring, then ten cycles on transistors; the whole transistor loop settled by the logic is `make loop-whole`, outside CI |
| Jitter estimate | built in the model bench (ring impulse sensitivity, device noise from .noise, quantisation from the noiseless model); misses 8 ps, see `signoff/pending` |
| Detector and pump layout | `make layout` (gdstk script), drc, lvs and pex pass in `signoff/kaurel_pfdcp.toml`; the loop, model and pfdcp benches simulate its extraction |
| OpenROAD flow of the logic | `make flow` (stock OpenROAD-flow-scripts, sky130hd, slow and fast Liberty corners, 5 % derate, the flow's own `make lvs` left out because it fails as installed); the flow bench in sign-off reads its reports |
| Corner crossings | `make crossings`, outside CI: each block's shortest bench at six crossings, in `doc/crossings.rst`; the DAC's 127/128 toggle misses its 3 fC row at four of them, see `signoff/pending` |
| Planted faults | search direction slip (logic bench row); detector stage-2 pull-ups drawn long (extracted range row); via left out at vp (LVS); pump mirror slip, patched into schematic and layout script (model bandwidth row: 1.00 to 1.45 MHz over the corners against at least 1.5, in the CI run of 70ad7ce); all four are caught there |

`signoff/pending` lists every open row and part with its reason. With the
release bars, `signoff run --release` ends in SIGNOFF PASS for
`signoff/kaurel_pfdcp.toml` (commit 8e63e9a) and in SIGNOFF FAIL for
`signoff/kaurel.toml` (commit 70ad7ce, 23 of 24 rows), failed only by the
jitter row, which has no out-of-reach entry.

## Use

On a fresh machine of the `chip` kind (ngspice with d_cosim, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`, OpenROAD with Yosys and the
OpenROAD-flow-scripts under `$FLOW_HOME`, as the machine image provides them):

```
make test      # installs requirements.txt, then pytest, the RTL testbench and the reset test
make layout    # build/gds/kaurel_pfdcp.gds, the detector and pump (make build includes it)
make loop      # the loop bench at tt, and doc/plots/ten_cycles_tt.png
make phase-noise   # the model bench at tt, and doc/plots/phase_noise_tt.png
make lock-plot     # lock from reset at tt, N = 10, model on the committed block table, doc/plots/lock_from_reset_tt.png
make flow      # the logic through the stock OpenROAD flow in build/flow, and its figures
make loop-skewed   # settling runs at ss_hot with the sign flop skewed 13 ps each way (DR8), outside CI
make signoff   # the whole sign-off
make cpu-minutes   # wall time of every bench run of the last sign-off, in CPU-minutes
make crossings     # block benches at the corner crossings into doc/crossings.rst, about 26 minutes
```

`make blocks CORNER=ss_hot` runs each block bench at one corner, and
`python3 tools/make_block_tables.py` writes the block tables in tests/cases
that the logic bench uses.

The project needs the `signoff` command of this machine. `signoff run
signoff/kaurel.toml` simulates every bench at every corner and holds each
figure to the specification's limits (`signoff/kaurel.limits.toml`, an
unchanged copy of the locked limits); `signoff/kaurel_pfdcp.toml` holds the
detector and pump to their own row on their extraction, with drc, lvs and pex.
Only SIGNOFF PASS on its last line is signed off. Everything not met yet is
listed, with its reason, in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, SPICE subcircuits |
| rtl/ | the logic in SystemVerilog |
| benches/ | sign-off decks (vco, pfdcp, div, drift, dac), block decks, the loop bench's decks, the characterisation decks, the d_cosim check |
| kaurel/ | loop, model, logic and flow benches, block characterisation, the loop model and its cocotb driver, measurements (Python) |
| tests/ | pytest tests, the RTL testbenches, planted faults (tests/faults/) and the test inputs we wrote (tests/cases/) |
| tools/ | the detector and pump layout script (tools/layout/), sizing tables, corner headers, plots, the crossings runner |
| crossings/ | the configuration with the crossing corners, which CI does not run, and the notes written into doc/crossings.rst |
| doc/ | datasheet, design review, design failures, corner crossings, plots |
| flow/ | the logic's OpenROAD flow script, configuration and constraints |
| signoff/ | sign-off configuration, locked limits, pending list |
