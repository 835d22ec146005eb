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
`signoff/kaurel_pfdcp.toml` inside the CI run (`.ci/run`) of commit cedcbc5 in a
fresh clone with an empty HOME (2026-12-25), called CI of cedcbc5 here. It
exited 0 after 2771 s, and signoff's last line was SIGNOFF PASS for both
configurations (kaurel: spec 29 of 29 items, faults 2 of 2; kaurel_pfdcp: drc,
lvs, pex, spec 2 of 2 and faults 2 of 2).
The detector and pump are drawn, and every bench that holds them (pfdcp,
model, loop) simulates their extraction. The other blocks are schematics.
Model figures come from the edge-by-edge model on block tables that the same
run simulated at the same corner, with the pump code that the logic chose. The
loop bench uses the specification's two runs, because the whole transistor loop
takes over 30 minutes a corner. The settling run holds the transistor bias,
detector, pump, filter, transconductor and DAC around a behavioural ring and
divider fitted to the corner's ring table, with the whole logic in d_cosim,
and ends once the RTL lock detector has counted 30 locked cycles with four
sign reversals. Both start from the band and code that the model settles at on
the committed block table of the corner, and the bench simulates the ring in
that band alone beside the other blocks. Two runs of ten reference cycles on
transistors alone start in that band: a stepped one with a 0.5 ns phase step
beside the settling run (count, sign, power, model agreement) and an unstepped
one after it, started in lock at its settled skew (static phase error, spur).
The jitter is an estimate from simulated ring sensitivity and device noise.

| Figure (bench, run) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency, band 0, code 0 (vco) | at most 0.8 GHz | 0.430 | 0.317 | 0.609 |
| Highest frequency, band 7, code 255 (vco) | at least 1.0 GHz | 1.86 | 1.42 | 2.65 |
| Least band overlap (vco) | at least 10 % | 75.7 | 69.8 | 77.9 |
| Detector range at 100 MHz (pfdcp, extracted) | at least 330 deg | 349.6 | 347.4 | 351.5 |
| Detector range at 100 MHz (pfdcp in `signoff/kaurel_pfdcp.toml`, extracted) | at least 330 deg | 349.6 | 347.4 | 351.5 |
| Sign flop threshold (pfdcp, extracted), worst of 16 mismatch samples at tt, 2 ps steps | at most 60 ps | 19 |  |  |
| Detector reset pulse (pfdcp, extracted) | stretch 123 ps | 210.2 | 280.5 | 161.3 |
| Detector range at 500 MHz (pfdcp, extracted) | stretch 338 deg | 309.1 | 296.6 | 318.4 |
| Wrong divider periods (div) | 0 | 0 | 0 | 0 |
| Cycles held in lock by the RTL lock detector (loop, settling run) | at least 30 | 30 | 38 | 41 |
| Static phase error (loop, unstepped ten cycles on transistors) | at most 60 ps | 1.17 | 3.31 | 6.12 |
| Reference spur (loop, unstepped ten cycles on transistors) | at most -32 dBc, stretch -38 | -61.79 | -61.33 | -49.53 |
| Power, buffer and 300 fF included (loop, stepped ten cycles on transistors) | at most 12 mW | 10.021 |  |  |
| Model against transistors, largest gap over the step (loop, stepped ten cycles) | at most 20 % | 6.3 | 10.5 | 4.9 |
| Lowest bandwidth over N (model) | at least 1.5 MHz; project row at least 4.0 | 4.51 | 4.80 | 4.14 |
| Highest bandwidth over N (model) | at most 6 MHz; project row at most 5.4 | 4.66 | 5.14 | 5.03 |
| Peaking, worse of 10 and 100 ps (model) | at most 2 dB | 0.35 | 0.24 | 0.24 |
| Lock from reset, band search included (model) | at most 5 us | 4.035 | 4.005 | 3.775 |
| Deterministic jitter in lock, noiseless (model) | stretch 20 ps | 15.12 | 10.39 | 17.31 |
| Integrated jitter 10 kHz to 50 MHz, estimate from device noise and ring sensitivity (model) | at most 8 ps | 4.39 | 4.78 | 4.24 |
| Failed cases of the logic bench, around the model | 0 | 0 of 265 (12 listed misses) |  |  |
| Unknown outputs after reset (logic, Icarus) | 0 | 0 |  |  |
| Routing and antenna violations (flow, routed logic) | 0 | 0 |  |  |
| Worst setup or hold slack, slow Liberty (ss, 1.60 V, 100 C), 5 % derate (flow) | at least 0 ns | 0.265 |  |  |
| Worst setup or hold slack, fast Liberty (ff, 1.95 V, -40 C), 5 % derate (flow) | at least 0 ns | 0.070 |  |  |
| Drift margin to the nearer DAC rail (drift, project row) | at least 2 % | 12.48 | 6.68 | 18.23 |
| DAC 127/128 toggle, bits skewed 200 ps (dac, project row) | at most 3 fC | 1.89 | 2.28 | 1.21 |
| DAC gap to the sum of its bits, over the codes (dac, project row) | at most 0.5 LSB | 0.057 | 0.194 | 0.039 |
| DAC current 100 ns after bias_fast falls, worse of a supply ramp and a restart (bias_start, project row) | at most 1 LSB | 0.090 | 0.333 | 0.101 |
| Ring base and transconductor lines at the same instants (bias_start, project row) | at most 1 LSB | 0.208 | 0.170 | 0.190 |
| Logic power, default switching activity, slow / fast Liberty (flow, no row) | | 4.17 / 6.03 mW | | |
| Logic power, its own switching in lock, typical Liberty (flow, no row) | | 3.10 mW | | |
| Transistors at tt and the logic's activity figure (no row, the specification's 12 mW is on transistors) | | 13.13 mW | | |
| Logic cell area, 3691 cells without fillers (flow, no row) | | 26266 um2 | | |

Every binding row and every project row is met at every corner, and so are the
spur and deterministic jitter stretch rows. The ring's stage is now twice its size,
with the PMOS reference at one quarter of the control current, and the block
tables, the icp table and the drift reserves were taken again for it. The pump
code that the logic takes holds the model's closed-loop bandwidth within 4.14 to
5.14 MHz over every corner and N. The bias repair of this round moved the block
tables by under 0.1 % (the DAC's by 2e-5), yet at ss_hot the model's bandwidth
went from 4.62 to 4.93 MHz in CI of c2175d5 to 4.80 to 5.14 MHz and its lock time
from 3.935 to 4.005 us. Swapping the ring's or the DAC's table alone into the old
table set moved them as much, so the model's figures shift by a few percent with
changes of that size. We have not traced why. The jitter estimate is 4.39 / 4.78 / 4.24 ps
against 8 ps (5.21 / 5.71 / 5.65 ps in CI of 577c4dd, before the doubled stage),
and `doc/jitter_budget.rst` sets each source beside the plan's allocation. The
modulator's quantisation is 1.71 / 2.69 / 1.81 ps against the 2 ps allocated to it,
over it at ss_hot. Lock from reset takes 4.035 us at tt and 4.005 us at ss_hot, over
the 4.0 us we aim for, and the 5 us row holds. The bias start-up bench holds the
DAC's current within 0.33 LSB and the ring's base current within 0.21 LSB of their
settled values 100 ns after `bias_fast` falls, after a supply ramp and after a
restart. The static phase error and the spur come from the
unstepped ten cycles on transistors, and the settling run's own figures
(behavioural ring) are listed apart. The reset pulse and the 500 MHz range miss
their stretch rows on the extraction. The transistor power meets 12 mW (vdda
7.873, vddd 0.420, vddo 1.728 mW at tt). The flow's vectorless estimate of the
logic at the default switching activity (4.17 / 6.03 mW at the slow / fast
Liberty corner) takes the sum to 14.19 / 16.05 mW, while the flow's power run with
the logic's own switching in lock (RTL around the model at tt, N = 10) gives
3.10 mW at the typical Liberty corner, 13.13 mW with the transistors, over 12 mW
(11.88 mW before the doubled stage). The transistors alone draw 12.555 mW at
ff_cold, which no row reads, since the specification states power at tt. The
logic
bench ran 265 cases with no failure and 12 listed misses, each with its reason in
`tests/cases/logic_misses.txt`. d_cosim reports a time reversal after each step
that ngspice rejects. The settling run counts these messages and fails on any
other error line.

The corner crossings were run outside CI. The model bench at the six crossings
(`make crossings-model` on c2175d5, `doc/crossings.rst`) met every binding row at
five of them; at ss_lowrc it did not run, because one ring run of the block
characterisation found no operating point and the DAC's top code sits 0.63 LSB
off the sum of its bits there. The held window's low edge is missed at ss_cold,
ff_hot_low and sf_cold (3.67, 2.85 and 3.66 MHz), and the quantisation share is
over 2 ps at every crossing (2.05 to 3.32 ps). The block benches at the crossings
(`make crossings`) were last run on commit a876e56, the DAC bench again at five
crossings, where the 127/128 toggle misses 3 fC. The skewed sign flop runs
(`make loop-skewed`, commit 4348328) and the locked ten cycles at a code fraction
of 0.5 (`make loop-half`, commit 08b50ab) were not repeated on this design. Every
open item is listed in `signoff/pending`.

CI of cedcbc5 took 2771 s on an otherwise idle machine, over the 30 minutes that
CI aims at. Wall times: loop 1829 / 1759 / 1976 s, model bench 629 / 659 / 713 s,
bias start-up 691 / 563 / 862 s, flow 761 s, logic bench 136 s, pfdcp 255 / 238 /
262 s and 16 mismatch samples of 67 to 121 s. The bench runs' wall times add up to
274.54 minutes, and the 8 runs with a CPU record (loop, model, flow, logic) used
155.47 CPU-minutes (`make cpu-minutes`). The whole transistor loop settled by the logic
(`make loop-whole`, outside CI) ran at tt on commit 695b1d7, before the doubled
stage, in 2725 s for 2.2 us: lock declared 1.21 us after closing and held 30
cycles, 11.7 ps static phase error, -53.8 dBc. `doc/datasheet.rst` has the
operation, the registers, the figures per block, the power, the layout, the
jitter by source, the crossings and the known limits.

## Signals

The analog top level is `kaurel_core` in `circuits/kaurel_core.spice`, and the
logic is `kaurel_logic` in `rtl/kaurel_logic.sv`, which drives the core's
enables and controls.

| Port of kaurel_core | Direction | Meaning |
|---|---|---|
| vdda, vddd, vddo, vss | supply | analog (bias, pump, filter, gm, DAC cells, ring), digital (detector, sign flop, divider, DAC retiming latches), output buffer, ground; 1.8 V +-5 % |
| ref | in | 100 MHz reference, CMOS levels |
| en | in | bias and pump enable, active high |
| bias_fast | in | fast start of the filtered bias lines, high during the bias wait |
| ring_en | in | ring enable, active high |
| pump_en | in | detector enable, which closes the loop; low holds up and dn low while the pump stays biased |
| rstb | in | divider reset, active low |
| band[2:0] | in | ring band, 7 fastest |
| nsel[1:0] | in | feedback ratio N = 8 + nsel (0 to 2) |
| icp[2:0] | in | pump current, 25 uA x (icp + 1); with auto set the logic takes it from its icp table, or from the ring gain it counts where the two part by two codes or more |
| code[7:0] | in | DAC code for the low half of ref, retimed on its falling edge |
| codef[7:0] | in | DAC code for the high half of ref, retimed on its rising edge |
| sign | out | 1 when up rose before dn in the last comparison |
| fb | out | divided clock |
| pre | out | prescaler output, two rising edges an fb period, for the gain count |
| clk_out | out | forwarded clock into 300 fF |

| Port of kaurel_logic | Direction | Meaning |
|---|---|---|
| ref_clk | in | ref; every register is on its rising edge except the one that launches code_fall on its falling edge |
| rstb | in | reset, asynchronous assert, synchronous release |
| fb, pre, sign | in | from the core; fb and pre clock only the frequency counters |
| we, addr[2:0], wdata[7:0] | in | register write on ref |
| rdata[7:0] | out | register read |
| en, bias_fast, ring_en, pump_en, div_rstb, band, nsel, icp, code, code_fall | out | to the core |
| locked, cal_fail, err | out | status |

The register map is in `doc/datasheet.rst`.

## Key parameters

| Parameter | Value |
|---|---|
| Reference | 100 MHz |
| Output | 0.8, 0.9, 1.0 GHz |
| Pump current | 25 uA x (icp + 1), 25 to 200 uA, chosen by the logic after each band search and hop (icp 3 for every N at tt, 4 at ss_hot, 2 or 3 at ff_cold in CI of cedcbc5) |
| Loop resistor, ripple capacitor | 3.75 kohm, 0.7 pF |
| Transconductance | 1.16 mS at tt, one tail, degenerated by legs of the loop resistor, R Gm 4.22 to 4.40 over the corners (block tables of CI of c2175d5, unchanged since CI of 56b34be) |
| Ring base current | 0.63 mA at tt (block table of CI of c2175d5), a 16/1 reference at 8.75 uA copied 75 times through a gate filter into a degenerated 1200/1 output |
| DAC | 8 bits, 3.81 uA LSB by design (3.98 / 3.26 / 4.81 uA at tt / ss_hot / ff_cold, dac bench in CI of cedcbc5), 17.14 uA filtered reference, 38 LSB of fixed cells always on, lock centre at code 96 |
| Accumulator | 22 bits (8 code bits and 14 fractional), step 3 x 2^ki / 16384 of a code, ki 12 down to 1 (12, 10, 8, 6, 4, 1) at sign reversals, 4 extra steps back at each reversal at the tracking gain |
| Bias wait | 58 reference cycles with bias_fast high |
| Bands | 8, seven-segment thermometer MIM bank per stage, band 7 fastest |

## Status

| Part | State |
|---|---|
| Analog blocks | schematic with junction areas and wire estimates; the detector and pump drawn as one cell and simulated from its extraction; filtered, degenerated currents into the ring with a bias_fast start |
| Logic | registers, sequencer with bias_fast and the generated icp table (`make icp-table`), band search, frequency counter, accumulator, modulator, lock detector with two lock rules; Icarus testbench, reset test, d_cosim check, logic bench around the model |
| Loop model | edge by edge on block tables simulated at each corner, with the RTL in Icarus through cocotb 2.1 and the icp it chooses |
| Transistor loop | the specification's two runs at each corner: a settling run with the whole logic in d_cosim around a behavioural ring, then ten cycles on transistors, stepped and unstepped; `make loop-slice` times 100 ns of the transistor deck; the whole transistor loop settled by the logic is `make loop-whole`, outside CI |
| Jitter estimate | built in the model bench (ring impulse sensitivity, device noise from .noise, quantisation from the noiseless model); 4.39 / 4.78 / 4.24 ps against 8 ps in CI of cedcbc5; by source in `doc/jitter_budget.rst` (`make jitter-budget`) |
| Detector and pump layout | `make layout` (gdstk script), drc, lvs and pex pass in `signoff/kaurel_pfdcp.toml`; the loop, model and pfdcp benches simulate its extraction |
| OpenROAD flow of the logic | `make flow` (stock OpenROAD-flow-scripts, sky130hd, slow and fast Liberty corners, 5 % derate, the flow's own `make lvs` left out because it fails as installed); the flow bench in sign-off reads its reports |
| Corner crossings | `make crossings`, outside CI: each block's shortest bench at six crossings, in `doc/crossings.rst`, run on commit a876e56 before the bias, transconductor, ring and DAC changes; the DAC bench run again at five crossings on the 3.81 uA DAC, where the 127/128 toggle misses its 3 fC row (3.91 to 12.68 fC); the model bench at the six crossings on commit c2175d5 (`make crossings-model`); see `signoff/pending` |
| Planted faults | search direction slip (logic bench row); detector stage-2 pull-ups drawn long (extracted range row); via left out at vp (LVS); pump mirror slip, patched into schematic and layout script, aimed at the held bandwidth's low edge (bandwidth_held_low); all four caught in CI of cedcbc5 |

`signoff/pending` lists every open row and part with its reason, and CI of
cedcbc5 printed it as it stands. The model bench's crossing rows come from
`make crossings-model` on c2175d5, before the bias repair. The list holds the
DAC's 127/128 toggle at five crossings, the clock spine's and the drawn ring's
configurations, which wait for those blocks, the model at ss_lowrc, which does not
run, and the held window's low edge at ss_cold, ff_hot_low and sf_cold.
`signoff run --release` was not run in this round.

## Use

On a fresh machine of the `chip` kind (ngspice with d_cosim, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`, OpenROAD with Yosys and the
OpenROAD-flow-scripts under `$FLOW_HOME`, as the machine image provides them):

```
make test      # installs requirements.txt, then pytest, the RTL testbench and the reset test
make layout    # build/gds/kaurel_pfdcp.gds, the detector and pump (make build includes it)
make loop      # the loop bench at tt, and doc/plots/ten_cycles_tt.png and locked_cycles_tt.png
make loop-slice    # 100 ns of the loop bench's open-loop transistor deck, timed
make icp-table     # rtl/kaurel_icp_table.sv from the committed block tables
make jitter-budget RUN="CI of HASH"   # doc/jitter_budget.rst from the model bench logs in build/signoff/kaurel
make phase-noise   # the model bench at tt, and doc/plots/phase_noise_tt.png
make lock-plot     # lock from reset at tt, N = 10, model on the committed block table, doc/plots/lock_from_reset_tt.png
make flow      # the logic through the stock OpenROAD flow in build/flow, and its figures
make loop-skewed   # settling runs at ss_hot with the sign flop skewed 13 ps each way (DR8), outside CI
make loop-half CORNER=ff_cold   # the loop bench's locked ten cycles at code fraction 0.5, for the spur, outside CI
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
