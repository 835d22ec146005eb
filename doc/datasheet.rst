Kaurel datasheet
================

Kaurel multiplies a 100 MHz reference by N = 8, 9 or 10 and forwards the 0.8,
0.9 or 1.0 GHz clock with the data of a die-to-die link. It is built on
SKY130 at 1.8 V. The loop is hybrid. An analog proportional path (detector,
pump, 3.75 kohm resistor, transconductor) and a digital integral path (sign
flop, accumulator with a first-order modulator, 8-bit current DAC) add their
currents into a three-stage current-starved ring with eight capacitor bands.

The analog blocks are hand-written SPICE in ``circuits/`` under the top level
``kaurel_core``. The detector and pump are drawn together as one cell
(``kaurel_pfdcp``) and every bench that holds them simulates its extraction.
The other analog blocks are schematics with junction areas and estimated wire
capacitors. The logic ``kaurel_logic`` is SystemVerilog in ``rtl/``. Every
figure below names the run that made it and says whether it comes from the
model, a schematic or the extracted layout.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - ``kaurel_bias``
     - Vgs/R reference on a high-resistance poly resistor with a start-up
       path, mirrors for the ring, pump, transconductor and DAC, and a
       two-stage vcm buffer at 0.9 V
   * - ``kaurel_pfd``
     - delayed-input-edge dynamic detector with a sized three-stage reset
       chain, reordered series devices and precharge on the direct input
   * - ``kaurel_cp``
     - current-steering pump in 25 uA units, with a dummy branch held at vp
       by a replica buffer
   * - ``kaurel_pfdcp``
     - the detector and pump drawn as one cell
   * - ``kaurel_signff``
     - symmetric sign flop on up and dn
   * - ``kaurel_lf``
     - 3.75 kohm poly resistor from vp to vcm and 0.7 pF MIM from vp to ground
   * - ``kaurel_gm``
     - degenerated NMOS pair on vp and vcm, mirrored into the ring's control
       node
   * - ``kaurel_dac``
     - 8-bit binary PMOS current DAC (3.32 uA LSB at tt) behind eight
       retiming flops on the falling edge of ref
   * - ``kaurel_vco``
     - three-stage current-starved ring with a thermometer bank of seven MIM
       segments per stage, band 7 the fastest
   * - ``kaurel_div``
     - TSPC prescaler with program and swallow counters for N = 8, 9 and 10
   * - ``kaurel_buf``
     - four tapered inverters into 300 fF
   * - ``kaurel_decap``
     - MIM decoupling, 80 pF on vdda and 40 pF each on vddd and vddo

Operation
---------

The logic runs on ref and brings the loop up in a fixed order. After reset it
enables the bias and waits 56 reference cycles, because the bias and vcm need
up to 450 ns (ss_hot) to settle with their loads. It then enables the ring,
releases the divider two cycles later and lets the ring settle for two more.

With ``auto`` set, the band is chosen by counting fb edges with the pump off
and the accumulator at mid code. The search starts in band 4. Two 16-cycle
windows make the coarse choice, a 32-cycle window places the target between
two bands, and a fourth window counts the neighbour on the other side. The
band whose count is nearer 32 is kept. A count above the target means the ring
is too fast, so the search moves to a lower band number. The accumulator is
then preset to 128 + 18 (32 - count), which puts the DAC close to the target
code, and ``pump_en`` is asserted. This closes the loop. With ``auto`` clear,
the search is skipped and the loop closes in the band and at the code held in
the ``band`` and ``dac`` registers.

The proportional path pulls the phase in first, and the accumulator holds its
preset for 20 cycles while it does. The accumulator then integrates the sign
at 3/4 of a code a cycle (ki 12) and steps its gain down by a factor of four
at each sign reversal, at most once every eight cycles, until it reaches the
tracking gain in the ``ki`` register. The sign reaches the logic about ten cycles late, so at each gain
step the accumulator also takes back what it ran past the target in that
time. At the tracking gain every reversal moves the accumulator back by 16
extra steps, which carries it across the modulator's dead zone near a whole or
half code. Lock is declared at the tracking gain once the sign has reversed
twice within 64 cycles. Because only the sign is integrated, the loop settles
where the sign flop flips, and the pump's own mismatch moves the DAC code
rather than the phase.

Two rules move the band after closing. During acquisition, an accumulator that
has pressed a rail for 16 cycles moves the band by one towards the target. At
the point where lock would be declared, a code within 70 codes of a rail
(below 70 or above 185) also moves the band by one, so that the code keeps
room for temperature and supply drift in service. In both cases the code is
shifted by 68 codes, about one band step, and acquisition starts again at
ki 12. ``cal_fail`` is set when the top rail is pressed in band 7 or the
bottom rail in band 0. Band and code then hold and ``locked`` stays low until
a reset, ``en`` cleared, or a restart.

In lock the frequency counter keeps running in 32-cycle windows, and the last
count can be read at address 7. Lock is lost when a count is off 32 by two or
more (a stopped fb reads 0) or when the accumulator has pressed a rail for 64
cycles. The sequencer then goes back to acquisition at ki 12 in the same band.
A held sign never drops lock, because a loop whose target sits near a code can
rest on one sign for tens of cycles.

As an example, the model at tt with N = 10 on the committed tt block table
enables the ring 0.62 us after reset release. The search visits bands 4, 2, 3
and 4 and keeps band 3 at 1.96 us, the loop closes at 1.98 us with code 146,
and lock is declared at 3.335 us with the code near 150. The run is drawn
below. As in the model bench, the driver writes ``ctrl`` and ``ndiv`` just
after reset, and the ``ndiv`` write starts the bias wait again a few cycles
later.

.. image:: plots/lock_from_reset_tt.png

Lock from reset at tt, N = 10, from the edge-by-edge model with the RTL in
Icarus through cocotb, on ``tests/cases/blocks_tt.json``. That table holds
schematic blocks and was made at commit f3a5476, before the detector and pump
were drawn. The ring frequency is read from the ring table at each rising
edge of ref, from the band, the DAC code and vp. Drawn by
``tools/plot_reset_lock.py`` (``make lock-plot``) on the RTL of commit 70ad7ce
in about 2 s. The sign-off figure for lock time is the worst case over N, start phases
and targets, listed under Results.

Integration
-----------

``kaurel_logic`` drives the enables and controls of ``kaurel_core`` directly.
Its ``div_rstb`` goes to the core's ``rstb``, and the core's ``sign`` and
``fb`` come back to the logic. Both take the same ref.

The logic's ``rstb`` asserts asynchronously and is released on ref through two
flops. It must be held low for at least two ref cycles with ref running,
because the sign synchroniser has no reset of its own. Every output is known
after reset (reset test in Icarus, 0 unknown outputs).

The benches feed each supply through 1 ohm and 1 nH into the IP's own
decoupling, and the reference through two kit inverters from a source with
100 ps edges. ``clk_out`` is loaded with 300 fF.

Signals
-------

.. list-table:: kaurel_core (``circuits/kaurel_core.spice``)
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdda
     - supply
     - bias, pump, filter, transconductor, DAC cells and ring, 1.8 V +-5 %
   * - vddd
     - supply
     - detector, sign flop, divider and DAC retiming flops
   * - vddo
     - supply
     - output buffer
   * - vss
     - ground
     - common ground
   * - ref
     - in
     - 100 MHz reference, CMOS levels
   * - en
     - in
     - bias and pump enable, active high
   * - ring_en
     - in
     - ring enable, active high
   * - pump_en
     - in
     - detector enable, which closes the loop. When low, up and dn stay low
       while the pump stays biased
   * - rstb
     - in
     - divider reset, active low
   * - band2..band0
     - in
     - ring band, 7 the fastest
   * - nsel1..nsel0
     - in
     - feedback ratio N = 8 + nsel (0 to 2)
   * - icp2..icp0
     - in
     - pump current, 25 uA (icp + 1)
   * - code7..code0
     - in
     - DAC code, retimed inside the DAC on the falling edge of ref
   * - sign
     - out
     - 1 when up rose before dn in the last comparison
   * - fb
     - out
     - divided clock
   * - clk_out
     - out
     - forwarded clock, into 300 fF

.. list-table:: kaurel_logic (``rtl/kaurel_logic.sv``)
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - ref. Every register of the logic is clocked on its rising edge
   * - rstb
     - in
     - reset, asynchronous assert, released on ref through two flops
   * - fb
     - in
     - from the core. It clocks only the frequency counter
   * - sign
     - in
     - from the core, synchronised by two flops
   * - we, addr[2:0], wdata[7:0]
     - in
     - register write on the rising edge of ref
   * - rdata[7:0]
     - out
     - register read, combinational from addr
   * - en, ring_en, pump_en
     - out
     - enables to the core
   * - div_rstb
     - out
     - to the core's rstb
   * - band[2:0], nsel[1:0], icp[2:0]
     - out
     - band in use, feedback ratio and pump current to the core
   * - code[7:0]
     - out
     - DAC code from the modulator, leaving on a flop clocked by ref, so the
       core's falling-edge retiming has half a cycle of setup
   * - locked, cal_fail, err
     - out
     - status, also in the status register

Registers
---------

A register is written on the rising edge of ref with ``we`` high, and
``rdata`` follows ``addr`` combinationally. Writes to addresses 6 and 7 are
ignored.

.. list-table::
   :header-rows: 1
   :widths: 7 10 16 67

   * - Addr
     - Register
     - Reset
     - Function
   * - 0
     - ctrl
     - 0x03
     - bit 0 ``en`` enables the IP, bit 1 ``auto`` runs the band search,
       bit 2 ``hold`` freezes the accumulator
   * - 1
     - ndiv
     - 10
     - feedback ratio N. Only 8 to 10 are accepted. Another value is refused,
       the register keeps its value and ``err`` is set
   * - 2
     - icp
     - 3
     - pump current 25 uA (icp + 1), 100 uA at reset
   * - 3
     - ki
     - 2
     - tracking gain, a step of 3 x 2^ki / 16384 of a code a cycle
       (1/1365 at ki 2). Only 0 to 6 are accepted. Another value is refused
       and sets ``err``
   * - 4
     - band
     - 3
     - band used with ``auto`` clear. A read returns the band in use when
       ``auto`` is set
   * - 5
     - dac
     - 128
     - accumulator preset in codes, used with ``auto`` clear
   * - 6
     - status
     - read only
     - bit 0 locked, bit 1 cal_fail, bit 2 err, bit 3 accumulator on a rail
   * - 7
     - count
     - read only
     - fb edges in the last counting window

``err`` is sticky. It clears on reset or on the next accepted write to ndiv or
ki. An accepted write to ndiv and every write to band restart the sequencer
from the bias wait. Clearing ``en`` holds the sequencer in reset with the
ring, divider and pump off and the bias disabled.

Results
-------

Unless a row says otherwise, every figure comes from ``signoff run`` of
``signoff/kaurel.toml`` or ``signoff/kaurel_pfdcp.toml`` inside the CI run
(``.ci/run``) of commit 70ad7ce in a fresh clone with an empty HOME
(2026-12-23, 2270 s). The detector and pump are simulated from the extraction of
their layout in every bench that holds them (pfdcp, model and loop), and every
other block from its schematic. The model's figures come from the edge-by-edge
model on block tables that the same run simulated at the same corner.

The loop bench makes the specification's two runs at N = 10, because the
whole transistor loop takes over 30 minutes a corner. The settling run holds
the transistor bias, detector and pump, sign flop, filter, transconductor and
DAC around a behavioural ring and divider fitted to the corner's ring table,
with the whole logic in d_cosim. It ends once the RTL lock detector has
counted 30 locked cycles with four sign reversals. Ten reference cycles then
run on transistors alone from its settled band and code with a 0.5 ns phase
step, and the model is run from the same start for comparison.

Rows of ``signoff/kaurel.limits.toml``, the project rows of
``signoff/kaurel.toml`` and the row of ``signoff/kaurel_pfdcp.limits.toml``:

.. list-table::
   :header-rows: 1
   :widths: 17 13 9 7 7 7 20 20

   * - Row
     - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
     - Source
   * - range_low
     - lowest frequency, band 0, code 0 (GHz)
     - at most 0.8
     - 0.486
     - 0.360
     - 0.693
     - vco bench
     - schematic
   * - range_high
     - highest frequency, band 7, code 255 (GHz)
     - at least 1.0
     - 1.80
     - 1.37
     - 2.54
     - vco bench
     - schematic
   * - band_overlap
     - least overlap of adjacent bands (%)
     - at least 10
     - 75.9
     - 73.1
     - 76.0
     - vco bench
     - schematic
   * - detector_range
     - range at 100 MHz (deg)
     - at least 330
     - 349.6
     - 347.4
     - 351.5
     - pfdcp bench
     - extracted pair, other blocks schematic
   * - phase_error_mismatch
     - sign threshold, worst of 16 mismatch samples (ps)
     - at most 60
     - 13
     - not run
     - not run
     - pfdcp bench, samples at tt only
     - extracted pair, other blocks schematic
   * - reset_time_stretch
     - reset pulse (ps)
     - stretch 123
     - 210.2
     - 280.5
     - 161.3
     - pfdcp bench
     - extracted pair, missed
   * - detector_range_500mhz_stretch
     - range at 500 MHz (deg)
     - stretch 338
     - 309.1
     - 296.6
     - 318.4
     - pfdcp bench
     - extracted pair, missed
   * - divider_count
     - wrong output periods
     - 0
     - 0
     - 0
     - 0
     - div bench
     - schematic
   * - lock_typical
     - cycles held in lock
     - at least 30
     - 30
     -
     -
     - loop bench, settling run
     - transistors, behavioural ring and divider
   * - lock_corners
     - cycles held in lock
     - at least 30
     - 30
     - 30
     - 30
     - loop bench, settling run
     - transistors, behavioural ring and divider
   * - static_phase_error
     - mean skew after settling (ps)
     - at most 60
     - 1.35
     - 2.98
     - 1.67
     - loop bench, settling run
     - transistors, behavioural ring and divider
   * - reference_spur
     - spur at 100 MHz offset (dBc)
     - at most -32
     - -58.51
     - -58.18
     - -53.9
     - loop bench, settling run
     - transistors, behavioural ring and divider
   * - reference_spur_stretch
     - the same spur (dBc)
     - stretch -38
     - -58.51
     - -58.18
     - -53.9
     - loop bench, settling run
     - transistors, behavioural ring and divider
   * - power
     - power in lock, buffer and 300 fF included (mW)
     - at most 12
     - 8.33
     -
     -
     - loop bench, ten cycles
     - transistors, extracted pair
   * - model_agreement
     - largest gap over the phase step (%)
     - at most 20
     - 2.1
     - 9.3
     - 3.1
     - loop bench, ten cycles and model
     - transistors against model
   * - bandwidth_low
     - lowest bandwidth over N (MHz)
     - at least 1.5
     - 2.08
     - 1.72
     - 2.52
     - model bench
     - model
   * - bandwidth_high
     - highest bandwidth over N (MHz)
     - at most 6
     - 2.87
     - 2.74
     - 4.51
     - model bench
     - model
   * - peaking
     - peaking, worse of 10 and 100 ps input (dB)
     - at most 2
     - 0.87
     - 1.14
     - 0.69
     - model bench
     - model
   * - lock_time
     - lock from reset, band search included (us)
     - at most 5
     - 4.365
     - 4.825
     - 4.095
     - model bench
     - model with the RTL
   * - deterministic_jitter_stretch
     - peak-to-peak in lock at 1.0 GHz, noiseless (ps)
     - stretch 20
     - 16.08
     - 13.76
     - 19.39
     - model bench
     - model with the RTL
   * - jitter
     - integrated jitter, 10 kHz to 50 MHz (ps rms)
     - at most 8
     - 37.97
     - 43.39
     - 35.05
     - model bench
     - estimate from device noise, missed
   * - logic_bench
     - failed cases of the logic bench
     - 0
     - 0 of 83
     -
     -
     - logic bench, block tables of every corner
     - model with the RTL
   * - logic_reset
     - unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic bench, reset test
     - RTL in Icarus
   * - flow_violations
     - routing and antenna violations
     - 0
     - 0
     -
     -
     - flow
     - OpenROAD flow of the logic
   * - flow_slack_slow
     - worst slack at the slow corner (ss, 1.60 V, 100 C), 5 % derate (ns)
     - at least 0
     - 0.283
     -
     -
     - flow
     - OpenROAD flow of the logic
   * - flow_slack_fast
     - worst slack at the fast corner (ff, 1.95 V, -40 C), 5 % derate (ns)
     - at least 0
     - 0.109
     -
     -
     - flow
     - OpenROAD flow of the logic
   * - dac_glitch_skewed (project)
     - charge of a 127/128 toggle, bits skewed 200 ps (fC)
     - at most 3
     - 1.61
     - 1.88
     - 2.08
     - dac bench
     - schematic
   * - dac_drift_margin (project)
     - margin to the nearer DAC rail after drift (%)
     - at least 2
     - 8.30
     - 8.40
     - 3.49
     - drift bench
     - schematic
   * - detector_range_extracted (kaurel_pfdcp)
     - range at 100 MHz (deg)
     - at least 330
     - 349.6
     - 347.4
     - 351.5
     - pfdcp bench in ``signoff/kaurel_pfdcp.toml``
     - extracted pair, fixtures schematic

A row with one corner is stated at tt by the specification, is cycle based
(logic) or runs its own corners (flow). signoff runs mismatch samples at the
typical corner only.

Ring (vco bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench measures every band from DAC code 0 to 255 with the
proportional path at rest, the divider and buffer as loads. The DAC spans
20.9 % up and 25.7 % down from mid code at tt, against band steps of about
13 %, so neighbouring bands overlap by three quarters of a band.

.. image:: plots/tuning_bands.png

Band ranges at each corner from vco bench runs of the schematic
(``signoff sim signoff/kaurel.toml vco`` on the circuits of commit 0fbc5d8,
drawn by ``tools/plot_tuning.py``). The ring, bias, DAC and transconductor
are unchanged since.

Drift with band and code held (drift bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench holds the band that locks 1.0 GHz at mid code while the
temperature crosses -40 to 125 C and the supply 1.71 to 1.89 V at the corner's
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
   * - margin to the nearer rail (%, at least 2)
     - 8.30
     - 8.40
     - 3.49

The DAC full scale was sized from this bench as half a band step plus the
measured drift plus 2 %.

Detector, sign flop and pump (pfdcp bench, extracted)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias, sign flop, filter and transconductor around the extracted pair are
schematics. The schematic pair's figures from the sign-off run of commit
b41c0b9 are given in brackets.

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

Over 16 mismatch samples at tt the sign threshold is 13 ps at worst, searched
in 2 ps steps (7 ps on the schematic). The reset pulse is about twice the
schematic's because of the wiring on the detector's reset path, and this
misses the two stretch rows. The 100 MHz range keeps 17 deg of margin at
ss_hot.

Detector and pump layout
~~~~~~~~~~~~~~~~~~~~~~~~

``tools/layout/kaurel_pfdcp.py`` draws the cell with gdstk (``make layout``,
into ``build/gds/kaurel_pfdcp.gds``). One detector half is drawn once and
placed mirrored for the other, and the dummy gates and the crossing of u1 and
d1 are placed in a centre cell at mirror positions, so up, upb, dn and dnb see
equal wiring. Each pump sink unit is placed under its source unit, with the
groups symmetric about the middle. The five MIM capacitors stand in a column
at the right. Each net of a stripe has a met2 track in the stripe's channel,
assigned by a first-fit rule in the script.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - drc (KLayout deck and Magic full rules), lvs
     - no violation, 184 devices and 15 ports matched
   * - area (lvs)
     - 14679 um2
   * - wiring capacitance (pex)
     - 1427 fF
   * - wiring on u1, d1, a and b of the detector
     - 10.7, 10.6, 4.3 and 5.6 fF

These figures come from ``signoff run signoff/kaurel_pfdcp.toml --only
drc,lvs,pex`` on commit 8949f99 (5.6 s), whose layout script is the one of
827eb12. The per-net wiring is summed from the extracted netlist of that run.

.. image:: plots/layout_pfdcp.png

The detector and pump cell drawn from the GDS of ``make layout`` by
``tools/layout/plot.py`` (``make layout-plot``). The detector is at the top,
the pump stripes below it and the MIM column at the right.

Divider (div bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The div bench runs N = 8, 9 and 10 with the ring at band 7 and code 255, both
at rest and with vp held at its highest capture value. Each case counts at
least ten whole fb periods. No period was wrong at any corner.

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
     - yes
     - yes
     - yes
   * - 127/128 toggle, bits skewed 200 ps (fC, at most 3)
     - 1.61
     - 1.88
     - 2.08

Loop model (model bench)
~~~~~~~~~~~~~~~~~~~~~~~~

The model integrates the ring's phase between detector events from the ring
table f(I) of the band in use. I is the sum of the bias current, the DAC's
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
   * - band and code that lock 1.0 GHz
     - 3, 149.8
     - 5, 177.4
     - 0, 145.8
   * - ring gain there (GHz/mA)
     - 0.51
     - 0.53
     - 0.47

The lock time is the worst over N = 8, 9 and 10, three start phases of the
ring and targets moved across one band step in 0.5 % steps. The deterministic
jitter comes from a noiseless run and is not random jitter. The logic bench
runs 83 cases of the RTL around the model on the committed block tables of
every corner (search, band steps, cal_fail at both ends, refusals, restarts,
steps, hold, a stopped fb and the drift reserve), and none failed.

Jitter estimate (model bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench estimates the integrated jitter at 1.0 GHz from 10 kHz to
50 MHz at the band and code where its nominal run locks. Every figure here is
an estimate from simulated sensitivities and device noise, not a measurement.
The ring, bias, filter, transconductor and DAC are schematics in it.

We take the ring's impulse sensitivity from 24 charge kicks of 1 fC into the
first stage's output, one every four cycles of one transient at 200 steps a
cycle, each read against a run without kicks. A second run with 2 fC kicks
shows that the shift is linear to within about 5 %. The noise of each stage
device comes from .noise at the stage's terminal voltages at each kick's point
of the cycle, with the inner nodes of the stacks left free. White noise enters
through the rms of the effective sensitivity and flicker through its mean
(Hajimiri and Lee), and the three stages add. The ring's bias line, the bias,
the transconductor, the loop resistor and the DAC are run through .noise at
their own operating points into the held control node. The pump's noise comes
from its schematic with both switches held on and is weighted by the share of
each reference period that it is on (1.1 % at tt). Each source then passes the
error transfer of the proportional loop built from the block table, whose
bandwidth lies within 5.2 % of the model's at 100 ps. Leaving out the
bang-bang integral path can only keep more noise below a few hundred kHz.

The deterministic part comes from the model's noiseless run in lock. The
modulator's quantisation is carried through the same loop from the code and
accumulator trace, and the rest is bang-bang dither. It adds to the random
part in power.

.. list-table::
   :header-rows: 1

   * - Source (ps rms, 10 kHz to 50 MHz)
     - tt
     - ss_hot
     - ff_cold
   * - bias, random
     - 33.06
     - 39.08
     - 30.31
   * - ring bias line (input diode, pull-up reference), random
     - 15.97
     - 16.05
     - 14.76
   * - ring stages, random
     - 6.82
     - 6.85
     - 6.81
   * - DAC, random
     - 4.36
     - 5.49
     - 3.81
   * - transconductor, random
     - 3.28
     - 3.37
     - 3.11
   * - pump, random
     - 0.61
     - 0.84
     - 0.45
   * - loop resistor, random
     - 0.38
     - 0.45
     - 0.33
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
   * - rms sensitivity of the kicked node (rad/fC)
     - 0.0082
     - 0.0096
     - 0.0073
   * - shift of a 2 fC kick against twice a 1 fC kick (%)
     - 4.6
     - 5.0
     - 4.9
   * - linear loop bandwidth, model's at 100 ps (MHz)
     - 1.98, 2.08
     - 1.65, 1.72
     - 2.40, 2.53

.. image:: plots/phase_noise_tt.png

Locked phase noise by source at tt from the model bench of the sign-off run of
bccdeca, an estimate from simulated ring sensitivity and device noise on the
extracted detector and pump and schematic ring, bias, DAC and transconductor
(``tools/plot_phase_noise.py``, ``make phase-noise`` runs the bench and draws
it anew).

Transistor loop (loop bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - simulated time of the settling run (us)
     - 2.10
     - 2.27
     - 2.05
   * - largest model gap without scaling the ring (%)
     - 17.7
     - 35.4
     - 3.0
   * - bench wall time (s)
     - 1410
     - 1381
     - 1500
   * - model bench wall time (s)
     - 435
     - 415
     - 327

On the schematic detector and pump (sign-off run of commit b41c0b9) the static
phase error was 2.98 / 3.34 / 4.09 ps, the spur -57.2 / -60.3 / -54.0 dBc and
the power 8.28 mW. The whole transistor loop settled by the logic (``make
loop-whole``, outside CI) held lock for 48 cycles at tt with 7.7 ps of static
phase error and -58.0 dBc in 2283 s for 2.3 us of simulated time (circuits of
commit 6df15ce, schematic detector and pump).

.. image:: plots/ten_cycles_tt.png

The ten cycles on transistors at tt after the 0.5 ns phase step, with the
detector and pump extracted and every other block a schematic, from the loop
bench of the sign-off run of bccdeca: the skew at the detector, vp and the DAC
code (``tools/plot_lock.py``, ``make loop`` runs the bench and draws it anew).

Power
-----

The transistor figure is the loop bench's ten cycles on transistors at tt in
lock at 1.0 GHz, with the extracted detector and pump and every other block a
schematic, from the CI run of 70ad7ce, which prints each supply's share. The
logic's power and area come from the flow bench of the same run. Its power is
the flow's own estimate at the default switching activity with fb timed at
333 MHz, so it overstates the logic in lock, where fb runs at 100 MHz. The
flow gives it at its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C)
Liberty corners, and the table gives both. The allocation is the plan's
Budgets section.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Supply
     - Blocks
     - Allocation (mW)
     - Measured at tt (mW)
   * - vdda
     - ring with its control currents, pump, filter, transconductor, DAC,
       bias
     - 5.1
     - 6.23
   * - vddd
     - detector, sign flop, divider, DAC retiming flops
     - 1.7
     - 0.37
   * - vddo
     - buffer with its 300 fF load
     - 2.0
     - 1.72
   * - transistors in all
     -
     - 8.8
     - 8.33
   * - logic
     - ``kaurel_logic`` after the flow
     - 0.5
     - 2.45 to 3.54
   * - in all (at most 12)
     -
     - 9.3
     - 10.8 to 11.9

The power row of the specification is the transistor figure, 8.33 mW against
12. With the flow's estimate of the logic added, the IP stays under 12 mW, but
by as little as 0.1 mW at the fast Liberty corner, because the logic takes five
to seven times its allocation of 0.5 mW. The estimate is vectorless, so a run
with the logic's own switching in lock is the next step before this margin is
relied on. The logic occupies 14659 um2 of cells (2012 cells without fillers)
after the flow, and the drawn detector and pump 14679 um2.

Crossings
---------

``make crossings`` runs each block's shortest bench outside CI at the
crossings that the specification's ranges allow but the three sign-off corners
leave out: slow and cold, fast and hot at 1.71 V, the skewed processes sf and
fs, and the passives moved against the transistors. ``doc/crossings.rst`` has
the conditions and every figure. In short:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Result
   * - slow and cold (ss, 1.71 V, -40 C, passives high)
     - every row met but the DAC toggle charge, 4.46 fC skewed and 4.61 fC
       aligned against 3. Range 345.6 deg, ring 0.363 to 1.36 GHz with 56.9 %
       overlap, bias settled 524 ns after enable against the 560 ns wait
   * - fast and hot at 1.71 V (ff, 125 C, passives low)
     - every row met but the DAC toggle charge, 6.63 fC skewed and 5.97 fC
       aligned. Range 351.2 deg, ring 0.626 to 2.11 GHz, overlap 73.5 %
   * - sf and fs (1.71 V, -40 C, passives typical)
     - every row met but the DAC toggle charge, 3.50 fC skewed at sf and
       3.59 fC skewed (3.10 aligned) at fs. Range 347.7 and 348.7 deg,
       overlap 76.9 and 54.2 %
   * - passives against transistors (ss at 125 C with low passives, ff at
       -40 C and 1.89 V with high ones)
     - every row met. Range 347.4 and 351.5 deg, ring down to 0.615 and
       0.379 GHz and up to 1.78 and 1.84 GHz, DAC toggle 2.68 and 1.37 fC

The charge of the DAC's 127/128 toggle keeps its sign in both directions at
each of those crossings, so the switches' make-before-break timing is off
rather than the dump node. The switch drivers' ratio sets the crossover for a
PMOS threshold near the middle of its range, which the sign-off corners keep
because they pair slow with hot and fast with cold. By the spur budget alone
(no loop run), 6.6 fC takes the reference impulse from 0.011 to 0.015 cycle,
about -36.7 dBc, which still meets -32 dBc but not the -38 dBc stretch. The
four crossings stand in ``signoff/pending`` with their figures, and the mend we
propose (a switch gate level that tracks the switch threshold) is in the
design failures. The transconductor's Gm holds within 10 % over vp - vcm of
+-0.1 V at tt and ss_hot, and within 13.2 % at ff_cold (11.0 % at most at the
crossings). The runs are those of commit a876e56, with the detector and pump
extracted and the other blocks schematic.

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

- The integrated jitter estimate misses 8 ps at every corner (38.0 / 43.4 /
  35.1 ps at tt / ss_hot / ff_cold). At tt the bias gives 33.1 ps, the ring's
  bias line 16.0, the ring stages 6.8, the DAC 4.4, the modulator's
  quantisation 4.1 and the transconductor 3.3 ps. The bias's 10 uA reference
  is mirrored 50 to 75 times into the ring and the DAC, and its devices pass
  their relative noise on. Three attempts are recorded in ``signoff/pending``
  and under Design failures. Each carried four times the current in units of
  the same density (the NMOS bias line and DAC reference 31.0 ps, then the
  reference core 26.0 ps, then the ring's pull-up reference 23.3 / 22.9 /
  19.3 ps). None was adopted, because together they cost about 0.8 mW and
  moved the 1.0 GHz band at ss_hot and ff_cold. The row stays pending.
- The reset pulse (210.2 / 280.5 / 161.3 ps against 123) and the 500 MHz range
  (309.1 / 296.6 / 318.4 deg against 338) miss their stretch rows on the
  extraction, because of the wiring on the detector's reset path.
- The spur and static phase error come from the settling run, whose ring and
  divider are behavioural. The whole transistor loop settled by the logic was
  run once at tt outside CI.
- The model's ring is scaled to the transistor ring's open-loop frequency just
  before closing, because the ring table holds a small offset at a held code.
  Without the scale the gap is 17.7 / 35.4 / 3.0 %.
- d_cosim reports a time reversal after each step that ngspice rejects. The
  settling run counts these messages and fails on any other error line.
- ``signoff run --release`` fails ``signoff/kaurel.toml`` on the jitter row
  alone (commit 70ad7ce, 23 of 24 rows met), and passes
  ``signoff/kaurel_pfdcp.toml`` (commit 8e63e9a).
- Outside CI: the whole transistor loop (``make loop-whole``), the crossings
  (``make crossings``) and the settling run at ss_hot with the sign flop's
  inputs skewed by the worst mismatch sample (``make loop-skewed``, spur
  -54.4 dBc with up slowed and -69.6 dBc with dn slowed, see Sign flop
  offset and the spur).
- Only the detector and pump are drawn. An extracted ring is expected to run
  at 0.45 to 0.8 of its schematic frequency, so the band coverage must be
  measured again once it is drawn.
- The DAC draws its full scale at all times, about 0.5 mW at tt more than the
  first DAC.
- The transconductor's output cannot go below zero, so its Gm holds within
  10 % only over vp - vcm of +-0.1 V at tt and ss_hot, and within 13.2 % at
  ff_cold (gm bench at the crossings, commit a876e56).
