Kaurel datasheet
================

Kaurel multiplies a 100 MHz reference to 0.8, 0.9 or 1.0 GHz for the
forwarded clock of a die-to-die link on SKY130 at 1.8 V. Every figure below
names the run that made it and says whether it comes from the model or the
schematic (junction areas and estimated wire capacitors). Nothing is drawn
yet, so no figure comes from an extracted layout.

Operation
---------

The logic starts the IP in a fixed order. The bias is enabled at once, the
ring 56 reference cycles later (the bias needs up to 448 ns to start), and the divider is released two cycles after
the ring. With ``auto`` set, the sequencer then picks the band by counting fb
edges with the pump off and the DAC at mid code: two 16-cycle windows make the
coarse choice, a 32-cycle window places the target between two bands, and a
fourth window counts the neighbour on the other side, so the band whose count
is nearer 32 is kept. The accumulator is preset from that count's error and
the detector is enabled, which closes the loop.

The proportional path (detector, pump, 3.75 kohm loop resistor, transconductor)
pulls the phase in first. The accumulator holds its preset for 20 cycles while
it does, then integrates the sign flop's decision at a gain that starts at
3/4 of a code a cycle and drops by a factor of four at each sign reversal down
to the tracking gain. At each drop the accumulator steps back by what it ran
past the target while the sign was on its way, because the sign reaches the
logic about ten cycles late. At the tracking gain each reversal also moves
the accumulator back by 16 extra steps, which carries it across the dead zone
of the modulator near a whole or half code. Lock is declared at the tracking
gain once the sign has reversed twice within 64 cycles. Because only the sign is integrated,
the loop settles where the sign flop flips, and the pump's own mismatch moves
the DAC code rather than the phase.

In lock the frequency counter keeps running. Lock is lost only when a 32-cycle
count is off 32 by two or more (a stopped fb reads 0), or when the
accumulator has pressed a rail for 64 cycles. During acquisition a rail
pressed for 16 cycles moves the band by one. ``cal_fail`` is set when the top
rail is pressed in band 7 or the bottom rail in band 0, and band and code then
hold.

Registers
---------

The register port is written on the rising edge of ref with ``we`` high and
read combinationally.

.. list-table::
   :header-rows: 1

   * - Addr
     - Register
     - Reset
     - Meaning
   * - 0
     - ctrl
     - en 1, auto 1, hold 0
     - bit 0 enable, bit 1 band search, bit 2 freeze the accumulator
   * - 1
     - ndiv
     - 10
     - feedback ratio; 8 to 10, other values are refused and set err
   * - 2
     - icp
     - 3
     - pump current, 25 uA times (icp + 1)
   * - 3
     - ki
     - 2
     - tracking gain, a step of 3 x 2^ki / 16384 of a code a cycle; 0 to 6,
       other values are refused and set err
   * - 4
     - band
     - 3
     - band with auto 0, search result with auto 1; 7 is the fastest
   * - 5
     - dac
     - 128
     - accumulator preset (code) with auto 0
   * - 6
     - status
     - read only
     - bit 0 locked, bit 1 cal_fail, bit 2 err, bit 3 rail
   * - 7
     - count
     - read only
     - last frequency count

err is sticky and clears on reset or on the next accepted write to ndiv or
ki. A write to band or ndiv restarts the sequencer.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - What it is
   * - ``kaurel_bias``
     - Vgs/R reference on a high-resistance poly resistor, its PMOS diode
       level-shifted by an NMOS follower so that it regulates from 1.71 V at
       -40 C, cascoded ring current, mirrors for the pump, transconductor and
       DAC, and a two-stage vcm buffer
   * - ``kaurel_pfd``
     - delayed-input-edge dynamic PFD with a sized three-stage reset chain,
       reordered series devices, precharge on the direct input and matched
       drivers for the pump switches
   * - ``kaurel_signff``
     - symmetric sign flop on up and dn
   * - ``kaurel_cp``
     - current-steering pump, 25 uA units, dummy branch held at vp by a
       replica buffer, a start-up for its cascode bias and metered group
       switching, so that neither power-up nor an icp write can stop it
   * - ``kaurel_lf``
     - 3.75 kohm poly resistor from vp to vcm, 0.7 pF MIM from vp to ground
   * - ``kaurel_gm``
     - degenerated NMOS pair on vp and vcm, output mirrored into the ring's
       control node
   * - ``kaurel_dac``
     - 8-bit binary PMOS current DAC, 3.32 uA LSB at tt, eight
       retiming flops on the falling edge of ref
   * - ``kaurel_vco``
     - three-stage current-starved ring, thermometer band bank of seven MIM
       segments per stage
   * - ``kaurel_div``
     - TSPC 4/5 prescaler with program and swallow counters, N = 8, 9, 10
   * - ``kaurel_buf``
     - four tapered inverters into 300 fF
   * - ``kaurel_decap``
     - MIM decoupling, 80 pF on vdda and 40 pF each on vddd and vddo
   * - ``kaurel_logic``
     - registers, sequencer with band search, frequency counter, 22-bit
       accumulator with a first-order modulator, lock detector
       (SystemVerilog in ``rtl/``)

Results
-------

Unless a table says otherwise, every figure comes from ``signoff run
signoff/kaurel.toml`` inside a run of ``.ci/run`` on commit bccdeca in a fresh
clone (2026-12-22); ``signoff run signoff/kaurel.toml --only faults`` on
commit 5a2f9a2 (outside CI) simulated the whole specification again as its
clean run and printed the same figures. The layout figures come from ``signoff run
signoff/kaurel_pfdcp.toml`` on the same layout script. The
detector and pump are simulated from the extraction of their layout in every
bench that holds them (pfdcp, model and loop); every other block is a
schematic. The model's figures come from the edge-by-edge model on block
tables simulated in the same run at the same corner.

Ring (vco bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band 0, code 0 (GHz, at most 0.8)
     - 0.49
     - 0.36
     - 0.69
   * - band 7, code 255 (GHz, at least 1.0)
     - 1.80
     - 1.37
     - 2.54
   * - least overlap of adjacent bands (%, at least 10)
     - 75.9
     - 73.1
     - 76.0

.. image:: plots/tuning_bands.png

The tuning plot comes from vco bench runs of the schematic at each corner
(``signoff sim signoff/kaurel.toml vco``, circuits of commit 0fbc5d8, drawn by
``tools/plot_tuning.py``).

The DAC now spans 20.9 % up and 25.7
% down from mid code at tt, against band steps of about 13 %, so each pair of
neighbouring bands overlaps by three quarters of a band.

Drift with band and code held (drift bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench holds the band that locks 1.0 GHz at mid code while
temperature crosses -40 to 125 C and supply 1.71 to 1.89 V at the corner's
process. The margin is what the DAC has left towards the nearer rail when the
target sits half a band step from mid code and the ring then drifts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - largest rise / fall (%)
     - 3.72 / 4.60
     - 8.61 / 2.10
     - 0 / 10.7
   * - margin to the nearer rail (%, project row, at least 2)
     - 8.30
     - 8.40
     - 3.49

The DAC full scale was sized from this bench: half a band step plus the
measured drift plus 2 %. The first drift run found the ring 22 to 24 % slow at
-40 C and 1.71 V, because the bias reference ran out of headroom. With the
mended bias and the DAC at three times its first full scale, the margin holds
at every corner.

Detector, sign flop and pump (pfdcp bench, extracted)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector and pump are simulated from the extraction of their layout; the
bias, sign flop, filter and transconductor around them are schematics. The
schematic's figures from the sign-off run of commit b41c0b9 are given in
brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - range at 100 MHz (deg, at least 330)
     - 349.6 (353.4)
     - 347.4 (351.5)
     - 351.5 (354.3)
   * - range at 500 MHz (deg, stretch 338)
     - 309.1 (327.1)
     - 296.6 (317.9)
     - 318.4 (333.7)
   * - reset pulse (ps, stretch 123)
     - 210.2 (106.3)
     - 280.5 (144.8)
     - 161.3 (80.9)
   * - pump net charge at zero skew (fC)
     - 2.07
     - 2.10
     - 1.39

Over 16 mismatch samples at tt the sign threshold is 13 ps at worst (at most
60, searched in 2 ps steps; 7 ps on the schematic). The reset pulse is about
twice the schematic's, from the wiring of the detector's reset path, so the
stretch rows on the reset and on the 500 MHz range are missed. The 100 MHz
range keeps 17 deg of margin at ss_hot.

Detector and pump layout
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/layout_pfdcp.png

``tools/layout/kaurel_pfdcp.py`` draws the cell with gdstk (``make layout``,
into ``build/gds/kaurel_pfdcp.gds``). Each device kind is drawn by a small
function of the script. One detector half is drawn once and placed mirrored
for the other, and the dummy gates and the crossing of u1 and d1 sit in a
centre cell at mirror positions, so up, upb, dn and dnb see equal wiring. Each
pump sink unit sits under its source unit, with the groups placed symmetric
about the middle. The five MIM capacitors stand in a column at the right. Each
net of a stripe has a met2 track in the stripe's channel, and the tracks are
assigned by a first-fit rule in the script. The plot is drawn from the GDS by
``tools/layout/plot.py`` (``make layout-plot``).

.. list-table::
   :header-rows: 1

   * - Figure (signoff/kaurel_pfdcp.toml)
     - Value
   * - drc (KLayout deck and Magic full rules), lvs, pex
     - pass, 184 devices and 15 ports matched
   * - area
     - 14679 um2
   * - wiring capacitance
     - 1427 fF
   * - u1 and d1, a, b wiring
     - 10.7, 4.3 and 5.6 fF

Two faults are planted in copies: the via where the up switch meets vp left
out, which LVS finds as an open, and the stage-2 pull-ups of the detector drawn
1.5 um long in schematic and layout alike, which leaves no range above the
range search's 320 deg floor at tt and ss_hot.

signoff labels the extracted range row as met on the schematic, because the
bias, sign flop, filter and transconductor of its bench are not drawn, so the
row stays in ``signoff/pending`` with a reason starting ``tool:``.
``tools/extracted_range.py`` runs in ``.ci/run`` after the sign-off and holds
every corner's run to the extracted netlist and to 330 deg.

Divider (div bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

0 / 0 / 0
wrong periods at tt / ss_hot / ff_cold for N = 8, 9 and 10, with the ring at
band 7 and code 255, both at rest and with vp held at its capture value. Each
case counts at least ten whole fb periods.

Integral DAC (dac bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - LSB (uA)
     - 3.32
     - 2.70
     - 4.02
   * - monotonic
     - 1
     - 1
     - 1
   * - 127/128 toggle, bits skewed 200 ps (fC, project row, at most 3)
     - 1.61
     - 1.88
     - 2.08

Loop model (model bench)
~~~~~~~~~~~~~~~~~~~~~~~~

The model integrates the ring's phase between detector events from the ring's
table f(I) of the band in use, with I the sum of the bias current, the DAC's
current for the code and the transconductor's output for vp - vcm. The pump's
up and down currents charge the filter node, whose RC equation is solved
exactly between events, and the detector's reset width and the sign flop's
threshold come from their own simulations. The logic is the RTL itself, run in
Icarus and driven by cocotb 2.1. Every parameter comes from block simulations
made in the same run at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lowest bandwidth over N (MHz, at least 1.5)
     - 2.08
     - 1.72
     - 2.53
   * - highest bandwidth over N (MHz, at most 6)
     - 2.95
     - 2.63
     - 4.51
   * - peaking, worse of 10 and 100 ps input (dB, at most 2)
     - 0.88
     - 1.06
     - 0.66
   * - lock from reset, band search included (us, at most 5)
     - 4.00
     - 4.93
     - 3.90
   * - deterministic jitter in lock at 1.0 GHz (ps pp, stretch 20)
     - 16.1
     - 13.8
     - 19.7
   * - band and code that lock 1.0 GHz
     - 3, 149.8
     - 5, 177.4
     - 0, 145.8
   * - ring gain there (GHz/mA)
     - 0.51
     - 0.53
     - 0.47

The lock time is the worst over N = 8, 9 and 10, several start phases of the
ring and targets moved across one band step in 0.5 % steps. The deterministic
jitter is from a noiseless run and is not random jitter.
The integrated jitter estimate follows.

Jitter estimate (model bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench estimates the integrated jitter at 1.0 GHz from 10 kHz to
50 MHz, at the band and code where its nominal run locks. Every figure here
is an estimate from simulated sensitivities and device noise, not a
measurement, and comes from the model bench of the sign-off run named under
Results. The ring, bias, filter, transconductor and DAC are schematics there.

We take the ring's impulse sensitivity from 24 charge kicks of 1 fC into the
first stage's output, one every four cycles of one transient at 200 steps a
cycle, each read against a run without kicks. A second run with 2 fC kicks
shows that the shift is linear to within about 5 %. The noise of each stage
device comes from .noise at the stage's terminal voltages at each kick's point
of the cycle, with the inner nodes of the stacks left free, so that the stack
carries each device's noise to the output as it does in the ring. White noise
enters through the rms of the effective sensitivity and flicker through its
mean (Hajimiri and Lee), and the three stages add. The ring's bias line
devices, the bias, the transconductor, the loop resistor and the DAC are run
through .noise at their own operating points into the held control node. The
pump's noise comes from its schematic with both switches held on, also once
the detector and pump are drawn as one extracted cell, and is weighted by the
share of each reference period that it is on (1.1 % at tt). Each control
current noise becomes frequency noise through the ring gain at the locking
point, and every source then passes the error transfer of the loop built from
the block table. That loop is the proportional path alone, and its bandwidth
lies within 5.2 % of the model's at 100 ps. Leaving out the bang-bang integral
path can only keep more noise below a few hundred kHz.

The deterministic part comes from the model's noiseless run in lock. Its edge
times give the in-band total, the modulator's quantisation is carried through
the same loop from the code and accumulator trace, and the rest is the
bang-bang dither. It is deterministic jitter, not random jitter, and it adds
to the random part in power.

.. list-table::
   :header-rows: 1

   * - Source (ps rms, 10 kHz to 50 MHz)
     - tt
     - ss_hot
     - ff_cold
   * - ring stages, random
     - 6.82
     - 6.85
     - 6.81
   * - ring bias line (input diode, pull-up reference), random
     - 15.97
     - 16.05
     - 14.76
   * - pump, random
     - 0.61
     - 0.84
     - 0.45
   * - loop resistor, random
     - 0.38
     - 0.45
     - 0.33
   * - transconductor, random
     - 3.28
     - 3.37
     - 3.11
   * - DAC, random
     - 4.36
     - 5.49
     - 3.81
   * - bias, random
     - 33.06
     - 39.08
     - 30.31
   * - random in all
     - 37.74
     - 43.29
     - 34.74
   * - modulator quantisation, deterministic
     - 4.12
     - 2.97
     - 4.64
   * - bang-bang dither, deterministic
     - 0.00
     - 0.00
     - 0.00
   * - in all (at most 8)
     - 37.96
     - 43.39
     - 35.05
   * - band and code, ring gain (GHz/mA)
     - 3, 149.8, 0.51
     - 5, 177.4, 0.53
     - 0, 145.8, 0.47
   * - rms sensitivity of the kicked node (rad/fC)
     - 0.0082
     - 0.0096
     - 0.0073
   * - shift of a 2 fC kick against twice a 1 fC kick (%)
     - 4.6
     - 5.0
     - 4.9
   * - linear loop bandwidth (MHz), model's at 100 ps
     - 1.98, 2.08
     - 1.65, 1.72
     - 2.40, 2.53

The estimate misses the specification's 8 ps at every corner by four to five
times, so the row stays pending. The bias sets most of it. Its 10 uA
reference and bias lines are mirrored up 50 to 75 times into the ring's base
current and the DAC, and the flicker of the NMOS bias-line diode and of the
DAC's reference sink, with the thermal noise of the reference's PMOS, make up
most of its share. The ring's own bias line comes next, mainly the 6/0.3
NMOS that sets the pull-up current of every stage and the input diode. In trials on the stored tt
runs, outside the bench, an ideal 8 kHz filter on the pb and nb lines halved
the bias share (33 to 16 ps), and three times the loop bandwidth cut every
ring-side share by about 2.3 times (38 to 17 ps in all). Neither is enough
alone.

.. image:: plots/phase_noise_tt.png

The plot shows the locked phase noise by source from the tt run of the model
bench in the sign-off run (``tools/plot_phase_noise.py``; ``make phase-noise``
runs the bench and draws it anew).

Logic bench
~~~~~~~~~~~

The logic bench runs the RTL around the model on the committed block tables
of every corner: 83 cases, none failed, and no output unknown after reset in
Icarus.

Transistor loop (loop bench, extracted detector and pump)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole transistor loop takes over 30 minutes a corner, so the loop bench
makes the specification's two runs at N = 10. The settling run holds the
transistor bias, detector, pump, sign flop, filter, transconductor and DAC
around a behavioural ring and divider fitted to the corner's ring table, with
the whole logic in d_cosim, and ends when the RTL lock detector has counted 30
locked cycles with four sign reversals. Ten reference cycles then run on
transistors alone from its settled band and code with a 0.5 ns phase step,
and the model is run from the same start for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - cycles held in lock, settling run (at least 30)
     - 30
     - 30
     - 30
   * - static phase error, settling run (ps, at most 60)
     - 1.37
     - 2.69
     - 1.13
   * - reference spur, settling run, behavioural ring (dBc, at most -32)
     - -56.7
     - -59.0
     - -52.4
   * - largest gap of the model over the step, ten cycles (%, at most 20)
     - 2.1
     - 9.3
     - 3.1
   * - simulated time of the settling run (us)
     - 2.12
     - 2.25
     - 2.15

The power row is held at tt on the ten cycles: 8.33 mW in all (vdda
6.23, vddd 0.37, vddo 1.72), at most 12. The logic's share is not in it.
The model's ring is scaled to the transistor ring's open-loop frequency just
before closing, because the ring table holds a small offset at a held code;
without the scale the gap is 17.7 / 35.4 / 3.0 %. The spur is a noiseless figure from
the edge times of clk_out, not a random jitter figure. On the schematic
detector and pump (sign-off run of commit b41c0b9) the static phase error was
2.98 / 3.34 / 4.09 ps, the spur -57.2 / -60.3 / -54.0 dBc and the power
8.28 mW. The whole transistor loop settled by the logic (``make loop-whole``,
outside CI) held lock for 48 cycles at tt with 7.7 ps of static phase error
and -58.0 dBc (run of commit 6df15ce's circuits, schematic).

.. image:: plots/ten_cycles_tt.png

The plot shows the ten cycles on transistors at tt from the sign-off run: the
skew after the 0.5 ns step, vp and the DAC code (``tools/plot_lock.py``).

Sign flop offset and the spur
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop settles where the sign flop flips, so an offset in the flop becomes a
static phase error, and the pump then delivers its current for that long in
every cycle. To see what this costs in spur we repeat the loop bench's settling
run at ss_hot with the flop's inputs skewed by 13 ps, the worst of the 16
mismatch samples of the extracted detector and pump at tt (pfdcp, sample 2,
commit 827eb12). ``make loop-skewed`` runs it as the bench ``loop_skewed``,
which no row reads.

The skew is made in the bench. Each of up and dn reaches the flop through two
kit inverters with a high-resistance poly resistor between them (1 um long),
and the resistor on the slow side is made longer. A short sizing run at the
run's own corner gives the extra length (4.70 um for 13 ps at ss_hot). The
settling run then measures the skew it really got from the lines' edges over
its last 30 cycles. The product's sign flop has no such lines, so the ten
cycles on transistors are not run in this bench.

.. list-table::
   :header-rows: 1

   * - Figure (settling run, ss_hot)
     - up slowed
     - dn slowed
     - no skew (sign-off)
   * - skew of the fixture, sizing run (ps)
     - 13.0
     - -13.0
     -
   * - skew of the fixture, measured in the run (ps)
     - 12.56
     - -14.23
     -
   * - settled skew, fb after ref (ps)
     - 17.92
     - -10.80
     - 2.69 (magnitude)
   * - reference spur, behavioural ring (dBc, at most -32)
     - -54.4
     - -69.6
     - -59.0
   * - cycles held in lock
     - 30
     - 30
     - 30
   * - wall time of the settling run (s)
     - 523
     - 511
     -

The settled skew moved by 14.4 ps each way about a centre of 3.6 ps, for
13.4 ps of measured fixture skew on average, so the loop follows the flop's
threshold. The centre is near the 2.69 ps of the unskewed sign-off run. The
spur is 4.6 dB worse with up
slowed and 10.6 dB better with dn slowed, which fits the offset's pump charge
adding to the pump's own mismatch in one direction and cancelling it in the
other. Both directions meet -32 dBc and the -38 dBc stretch. These figures
come from one run of ``make loop-skewed`` on commit 4348328 (detector and pump
extracted, other blocks schematic, behavioural ring), which took 1164 s on one
core.

Known limitations
-----------------

- Only the detector and pump are drawn. An extracted ring is expected to run
  at 0.45 to 0.8 of its schematic frequency.
- The drawn detector's reset pulse is about twice the schematic's, so the
  stretch rows on the reset pulse and the 500 MHz range are missed.
- The loop bench's lock, phase error and spur come from its settling run,
  whose ring and divider are behavioural; the whole transistor loop is a make
  target (``make loop-whole``), run at tt only.
- The DAC draws its full scale at all times, which costs about 0.5 mW at tt
  over the first DAC.
- The transconductor's output cannot go below zero, so Gm holds within 10 %
  only over vp - vcm of +-0.1 V.
- The jitter estimate is an estimate from simulated sensitivities and device
  noise, and at 35 to 43 ps it misses the 8 ps of the specification.
