Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in
it, working concrete cases through it with numbers. A second review of the plan
added four cases. The tables keep what each case showed, what we changed, and
the test or run that covers it now. Runs outside CI are named with their make
target.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - With the accumulator's top byte on the DAC, lock rests on a code
       boundary and every sign reversal moves one whole LSB (about 50 ps of
       settled phase). A per-cycle model gave 7 to 10 dB of peaking and a
       26 to 44 ps limit cycle.
     - blocks peaking
     - First-order modulator from the accumulator to the 8-bit code
       (``kaurel_sdm``), so the code dithers between neighbours. The
       accumulator then grew 14 fractional bits below the code, because
       the larger DAC LSB left 4 to 6 dB of peaking at 10 ps.
     - ``tests/rtl/tb_logic.sv`` checks the code's mean and the dither.
       ``model.peaking_db`` at 10 and 100 ps, every N, every corner
       (0.88 / 1.06 / 0.66 dB).
   * - DR2
     - A binary bank gives band steps from 7.6 to 14 %, and at ss_hot the
       ring's frequency follows current to about the power 0.8, so a 15 %
       current span leaves a gap between the fast bands.
     - blocks band overlap
     - DAC full scale at 25 % of the control current, bands sized from the
       exponent measured on the ring. The binary bank then still left
       0.85 GHz as the lowest frequency at ff_cold, so the bank became seven
       MIM segments per stage in a geometric series, decoded from band[2:0]
       as a thermometer, with equal steps of about 13 %. This change to the
       plan was reviewed on its own (see the band bank review below).
     - ``vco`` bench prints the overlap of each pair and the exponent of
       each band at every corner (least overlap 75.9 / 73.1 / 76.0 %).
       ``make crossings`` runs it at the corner crossings outside CI
       (least overlap 54.2 % at fs_cold, commit a876e56, ``doc/crossings.rst``).
   * - DR3
     - Acquisition at ki 8 overshoots by 5 to 12 LSB, and a sudden drop to
       ki 2 walks back over 2 to 4 us. Lock took 6.5 us in the model.
     - blocks lock time
     - ki steps down by 2 at each sign reversal. Lock is declared at the
       tracking gain after two reversals within 64 cycles (32 at first, see
       Design failures, "Lock held off by sparse reversals at ss_hot").
     - ``tests/rtl/tb_logic.sv`` checks the gain sequence. ``model.lock_us``
       over N, start phases and targets across a band step (4.00 / 4.94 /
       3.91 us). The sequencer also holds the preset through the
       proportional pull-in and steps the accumulator back at each gear
       change, because the sign arrives about ten cycles late (Design
       failures, "Integral path wound up during the pull-in").
   * - DR4
     - A noiseless loop at the tracking gain can hold one sign for 17 to 71
       cycles, so a 16-cycle sign-hold rule drops lock in ngspice.
     - blocks locked cycles
     - Loss of lock rests on the frequency count and the accumulator rails
       only (see case 1 of the second review).
     - ``kaurel_lockdet`` has no sign-hold rule. The logic bench's cases
       ``locked_on_code`` and ``locked_off_code`` hold 3000 cycles of lock.
       The loop bench's settling run ends on the RTL lock detector.
   * - DR5
     - The binary search ends on the faster band around the target, and
       about 40 % of targets then need a slow band hop.
     - blocks lock time
     - A fourth window counts the slower neighbour and the nearer band is
       kept, with the accumulator preset from the count error.
     - ``model.lock_us`` with targets across a band step in 0.5 % steps;
       the logic bench's ``band_step`` cases at every corner.
   * - DR6
     - cal_fail was set while the DAC could still reach the target, and the
       wrapping band field then swept every band.
     - lock time at the corners
     - cal_fail only on the outer rail of band 0 or 7, saturating band
       arithmetic, no hops after cal_fail.
     - Logic-bench cases ``cal_fail_slow`` and ``cal_fail_fast`` at every
       corner, band and code held for 10 us.
   * - DR7
     - Only N was checked on a register write, so ki of 16 froze the
       integral path and a band write while locked was undone by a hop.
     - minor
     - ki outside 0 to 6 is refused and sets err; a write to band or ndiv
       restarts the sequencer.
     - Logic-bench cases ``refuse_ki``, ``refuse_ndiv``, ``restart_band``
       and ``restart_ndiv``.
   * - DR8
     - The spur budget left out the pump charge of the static offset itself.
       At a 60 ps offset with 5 fC of mismatch the spur reaches -31.4 dBc.
     - spur margin
     - Spur budgeted through the offset plus mismatch charge, with the
       R C2 pole's credit. Sign offset 20 ps nominal, mismatch 2 fC.
     - ``loop.spur_dbc`` at every corner, with the detector and pump
       simulated from their extraction; ``pfdcp.mismatch_fc`` and the sign
       threshold over 16 mismatch samples on the extracted cell (worst
       13 ps). ``make loop-skewed`` (bench ``loop_skewed``, read by no row)
       repeats the settling run at ss_hot with the sign flop's inputs
       skewed 13 ps each way by a kit fixture. On commit 4348328 it settled
       at 17.9 and 10.8 ps with -54.4 and -69.6 dBc, against 2.69 ps and
       -59.0 dBc unskewed.
   * - DR9
     - The transistor loop from a rough preset needs 2 to 3.5 us of
       simulated time, up to 31 minutes a corner.
     - CI margin
     - Start from the model's settled band and code, time a slice first.
       The whole transistor loop still took about 40 minutes a corner, so
       the loop bench runs the specification's two runs: a settling run
       with a behavioural ring and divider fitted to the corner's ring
       table, and ten reference cycles on transistors from its settled
       state.
     - ``loop`` prints ``settle_sim_us``, ``settle_wall_s``,
       ``tran_wall_s`` and ``locked_wall_s``, and ``make loop-slice``
       times 100 ns of the open-loop transistor deck (``slice_wall_s``).
       ``make loop-whole`` runs the
       whole transistor loop settled by the logic; at tt it took 2283 s for
       2.3 us.
   * - DR10
     - A ring gain of 1 GHz/mA fixes about 1 mA of control current, so the
       first power table was 15 % short of its margin.
     - power margin
     - Budget redone at 9.3 mW with the logic; the control current can be
       mirrored 1 to 4 into the stages.
     - ``loop.power_mw`` at tt with each supply's share (8.33 mW).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Locked at ki 2, the integral path moves 1/64 LSB a cycle, so a supply
       step that shifts the ring by 0.5 % needs about 320 cycles of one sign
       to recover. A 128-cycle sign-hold rule reports a healthy clock lost.
     - false loss of lock
     - The lock detector has no sign-hold rule. Loss of lock rests on a
       32-cycle count off by 2 or more (the count cleared before each
       window, so a stopped fb reads zero) and on a rail pressed for 64
       cycles.
     - Logic-bench cases ``step_1pct`` and ``hold_in_lock``, and
       ``fb_stopped`` for a real loss.
   * - 2
     - Bit skew between DAC inputs from routed logic switches off most of
       the DAC current during a 127/128 toggle; 24 ps of skew spends the
       DAC's spur allocation, and d_cosim drives all bits together.
     - spur
     - Eight matched retiming flops inside ``kaurel_dac`` on the falling
       edge of ref, so the switches move together half a period after the
       logic.
     - ``dac`` block bench toggles 127/128 with skewed inputs and prints the
       glitch charge; the transistor loop drives the DAC through those
       flops.
   * - 3
     - After band choice only about 3 % of tuning is left for temperature
       and supply drift, so a ring drifting over 180 ppm/C from -40 to
       125 C presses a rail and loses lock in service.
     - lock in service
     - DAC range and band steps sized for half a band step, one count of
       error and the measured drift (see BB2).
     - ``drift.margin_pct`` at every corner (project row
       ``dac_drift_margin``, 8.30 / 8.40 / 3.49 %).
   * - 4
     - The divider bench ran the fastest band with the proportional path at
       rest, but capture can push the ring about 20 % faster, where a missed
       edge latches the loop up.
     - capture latch-up
     - The ``div`` bench also holds vp at its highest capture value with the
       fastest band and code, for N = 8, 9 and 10.
     - ``div.count_errors`` at every corner (0 / 0 / 0).

Review of the band bank change
------------------------------

The thermometer band bank was reviewed on its own, with the ring's netlist and
its measured tuning figures, by a reviewer who had no part in it. This review
also closes ``review_band_bank``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - BB1
     - The built decode makes band 7 the fastest, but the search, hop and
       cal_fail rules were written for the binary convention. From band 3
       at tt and N = 10 the search walked to band 0 and set cal_fail.
     - blocks lock
     - The rules are written in frequency: a count above 32 moves to a
       lower, slower band, and cal_fail needs the top rail in band 7 or the
       bottom rail in band 0. The register table says that 7 is the fastest.
     - ``tests/rtl/tb_logic.sv`` checks the search direction and both
       cal_fail ends on a behavioural ring. The logic bench's search cases
       run against each corner's table, and the planted slip
       ``logic_search_direction`` fails 18 of its cases.
   * - BB2
     - At ss_hot the DAC reached 7.9 % up and 8.5 % down from mid code
       against a 6.5 % half band step, so a 1.4 % drift could press a rail
       for 64 cycles and drop lock in service.
     - lock in service
     - A drift bench was built first. It showed the ring 22 to 24 % slow at
       -40 C and 1.71 V at every process, because the bias reference ran out
       of headroom, so the bias was mended before the DAC was sized. The DAC
       full scale was then raised from 258 to 848 uA at tt (LSB 1.01 to
       3.33 uA), which leaves at least 3.4 % after the drift. The settled
       code picks the final band before lock is declared.
     - ``drift.margin_pct`` at every corner (project row
       ``dac_drift_margin``); ``dac.glitch_skew_fc`` at the new LSB; the
       model's lock time with targets across a band step.
   * - BB3
     - The datasheet took the ring gain from band 5 at every corner, though
       1 GHz locks in band 7 at ss_hot and band 2 at ff_cold, which would
       put the model's fc 27 % high at ff_cold.
     - minor
     - The ring gain is taken at the band and code that lock each output
       frequency at each corner.
     - The ``model`` bench prints ``kico_n8``, ``kico_n9`` and ``kico_n10``
       at the locking band and code of each corner, and the model uses the
       ring's own table there.

Repairs after the first loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Repair
     - Test or run
   * - The loop bench's lock rule counted the sign flop's first decision as
       a reversal, and the run ended while the integral path still walked.
     - The production logic in d_cosim now ends the loop bench's settling
       run: registers written for auto 0 with the model's settled band and
       code, the sequencer closing with its ki gear, and the run stopped once
       the RTL lock detector has held lock for 30 cycles with four sign
       reversals in them. The static phase error and spur are read over
       those 30 cycles. The whole transistor run with the logic stays a make
       target because it takes over 30 minutes a corner.
     - ``loop.locked_cycles``, ``loop.phase_error_ps`` and
       ``loop.spur_dbc`` (settling run) at every corner; ``make
       loop-whole`` at tt (48 locked cycles, 7.7 ps, -58.0 dBc).
   * - ``make test`` installed nothing on a fresh machine.
     - ``make test`` installs ``requirements.txt`` first.
     - ``.ci/run`` in a fresh clone with an empty HOME
   * - The bandwidth at ss_hot fell to 1.40 MHz once the larger DAC had
       raised the control current at the locking band.
     - Loop resistor 3.75 kohm (from 3 kohm).
     - ``model.bw_min_mhz`` at every corner; the planted pump mirror slip
       takes it to 1.19 / 1.00 / 1.45 MHz at tt / ss_hot / ff_cold
       (``signoff run --only faults`` on commit 5a2f9a2).
   * - The sequencer's codes per count, band step and drift reserve were
       set for an earlier DAC step, and its 160 ns bias wait was shorter
       than the bias's start.
     - Constants set again from the three corners' block tables (18 codes a
       count, 68 a band step, 70 of drift reserve); the bias wait is 56
       cycles from a start-up run of the bias with its loads (448 ns at
       ss_hot).
     - ``model.lock_us`` and the logic bench on the committed tables;
       ``bias_start`` (its start time).

Drawing the detector and pump
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Repair
     - Test or run
   * - The planned detector fault, a precharge device on the delayed
       input, left the range at 354.0 deg (tt) and 351.8 deg (ss_hot), so
       no row could catch it. Most timing slips in the detector move the
       100 MHz range by 6 deg or less.
     - The detector fault is now the stage-2 pull-ups drawn 1.5 um long
       (width typed into the length), in the schematic and the layout
       alike. Every slip tried is listed under Design failures.
     - Fault ``detector_stage2_length`` in ``signoff/kaurel_pfdcp.toml``,
       caught by ``detector_range_extracted``.
   * - A layout slip must be seen by LVS.
     - Fault ``layout_vp_via``: the via where the up switch meets vp is
       left out of the layout script.
     - Caught by ``lvs`` in ``signoff/kaurel_pfdcp.toml``.
   * - The pump's characterisation decks set initial conditions on inner
       nets of the pump, which the flat extraction does not have, and
       instantiated the pump alone, which is no longer a cell.
     - The pump is characterised through the drawn cell from its ports, and
       the run fails if the bias comes up in its state without current.
     - ``model`` bench at every corner on the extraction.
   * - Magic's full rules flag the kit's minimum 0.5 um high-resistance
       poly body.
     - The pump buffer's series resistor is 0.51 um long in schematic and
       layout.
     - ``drc`` in ``signoff/kaurel_pfdcp.toml``.
   * - signoff labelled the extracted range row as met on the schematic
       while the pfdcp bench's bias, sign flop, filter and transconductor
       had no layout.
     - ``signoff/kaurel_pfdcp.toml`` lists the drawn cell alone, and its
       pfdcp deck includes the bias, sign flop, filter and transconductor as
       fixtures, so signoff judges the row on the extraction.
     - ``detector_range_extracted`` in ``signoff/kaurel_pfdcp.toml``
       (349.6 / 347.4 / 351.5 deg at tt / ss_hot / ff_cold on the extraction in
       ``signoff run signoff/kaurel_pfdcp.toml`` on 8e63e9a).
   * - The jitter budget (4 to 6 ps) took the bias and the ring's bias line
       as small. The estimate from device noise finds them the largest
       sources, because a 10 uA reference is mirrored 50 to 75 times into
       the ring and the DAC.
     - Three recorded attempts, listed under Design failures; the row stays
       pending with its best figure.
     - ``model.jitter_ps`` and one figure per source at every corner
       (38.0 / 43.4 / 35.1 ps, row pending).
   * - The modulator's code was combinational from the accumulator to the
       DAC's falling-edge flops, 9.2 ns against 3.9 ns at the slow Liberty
       corner of the logic's flow.
     - The code leaves the logic on a flop clocked by ref, one ref cycle
       later than before, and the DAC still retimes it on the falling edge.
     - ``flow_slack_slow`` and ``flow_slack_fast`` in the flow bench;
       ``model.lock_us``, peaking and bandwidth at every corner, and the
       loop bench's rows, all with the registered code.
   * - At the corner crossings the DAC's 127/128 toggle leaves 3.5 to 6.6 fC
       against 3 fC at ss_cold, ff_hot_low, sf_cold and fs_cold, because the
       switch drivers' crossover follows the PMOS threshold.
     - None yet. The proposed mend is a switch gate level that tracks the
       switch threshold, and the four cases stand in ``signoff/pending``
       with their figures.
     - ``make crossings`` (``doc/crossings.rst``, commit a876e56).

Review of the noise change
--------------------------

The plan's Noise section was reviewed against the specification, the circuits and
the committed block tables. The model figures below are from the model bench at
every corner on commit 55f634a (schematic blocks, detector and pump from their
extraction); CI of this round reran them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - NR1
     - icp 7 gave only 2.0 to 2.1 times the crossover of icp 3, so the
       pump's eight codes could not reach the planned window at ss_hot.
     - blocks the jitter budget
     - The transconductor now takes both drains onto the ring node and is
       degenerated by legs of the filter's own resistor, so R Gm is 4.2 to
       4.4 over the corners (2.4 to 2.7 before). The sequencer chooses icp
       after every search and hop from a table indexed by N, band and the
       preset code's top four bits (``tools/make_icp_table.py``). The
       model, the jitter estimate and the loop bench take the icp that the
       logic chose. The largest icp in use is 4 (ss_hot, N = 9 and 10).
     - ``icp_n8``, ``icp_n9``, ``icp_n10`` in the model bench (2 / 3 / 3 at
       tt, 3 / 4 / 4 at ss_hot, 2 / 2 / 3 at ff_cold, CI of 7666b50); the logic bench's
       icp cases after the search, after a hop and with auto clear at
       every corner's table; a copy of the cp bench's deck at icp 3, 4 and
       5 (within 0.33 % from vcm - 0.3 V to vcm + 0.3 V, on commit 8adc7cc,
       before the bias and ring changes).
   * - NR2
     - The sampled loop's bandwidth runs above its crossover, so a crossover
       window of 3.5 to 5.7 MHz would cross the 6 MHz row.
     - blocks bandwidth_high
     - The window is written in the model's closed-loop bandwidth, 4.0 to
       5.4 MHz, as two project rows. The table holds it at every corner
       (4.16 to 4.87, 4.53 to 4.95 and 4.51 to 5.33 MHz at tt, ss_hot and
       ff_cold in CI of 7666b50). An earlier table held ff_cold's N = 8 at
       icp 1 by hand for the 10 ps peaking, which today's tables no longer
       need (Design failures). The tracking gain resets to 1, because at 2
       the bang-bang path lifted the 10 ps response at ss_hot to 7.2 MHz.
     - ``bandwidth_held_low`` and ``bandwidth_held_high`` in
       ``signoff/kaurel.toml``, met at every corner; ``model.bw_max_mhz``
       and ``model.peaking_db`` at every corner.
   * - NR3
     - The first-order modulator's phase error is bounded by one LSB in
       hertz times one reference period, and its share does not fall with
       the crossover.
     - thin jitter margin
     - The modulator steps twice a reference cycle (RV2), and the DAC is
       sized by the drift bench (RV1). The share then follows the code
       fraction at the lock point, because a first-order pattern's tone
       lies at the fraction times 200 MHz and leaves the 50 MHz band only
       for fractions of about 0.3 to 0.7. It stays over its 2 ps allocation
       at ss_hot (Design failures, "Quantisation over its 2 ps share").
     - ``model.jitter_dj_quantisation_ps`` at every corner and crossing;
       ``model.dj_pp_ps``; ``tools/tables/modulator.py`` for the share
       against the fraction
   * - NR4
     - A switch across a filter resistor leaves the filter capacitor to be
       slewed by a 10 uA line, microseconds past the bias wait.
     - blocks lock_time
     - While bias_fast is high (reset to the end of the bias wait), each
       filtered gate is driven from a copy of its reference diode at 10 to
       40 times its current, through T switches whose outer half sees no
       voltage once open. The wait is 58 cycles.
     - ``bias_start_dac`` and ``bias_start_lines`` at every corner, 100 ns
       after bias_fast falls after a supply ramp and after a restart: DAC
       0.09 / 0.33 / 0.10 LSB at tt / ss_hot / ff_cold, ring and
       transconductor lines within 0.21 LSB; ``model.lock_us``; the drift bench.

The jitter estimate by source against the plan's allocation is in the
datasheet. At tt the ring stages give 3.52 ps, the ring's bias line 2.88, the
base current with its bias 1.02, the DAC 0.56, the transconductor 1.61, pump and
resistor 0.98 and the modulator's quantisation 5.06 ps, 7.18 ps in all.

Review of the landed logic
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - LK1
     - Run around a behavioural loop written apart from the project's
       model, the RTL never declared lock in 30 us for three of 41 ring
       spreads, and took 6.2 and 16.7 us for two more, although the loop
       had settled: its noiseless limit cycle reversed the sign only every
       240 to 280 cycles.
     - blocks lock_time for some targets
     - Lock is also declared at the tracking gain once two back-to-back
       count windows read 31 to 33 while the accumulator's top byte stayed
       within one code. The reversal rule and both loss-of-lock rules
       stay, and there is no sign-hold rule.
     - The logic bench sweeps the target across one code in 0.05-code steps
       and across a band step in 0.5 % steps at each corner's table, and
       every case must lock within 4.5 us of reset (246 cases, no listed
       miss). ``tests/rtl/tb_logic.sv`` checks the new rule. The sweeps
       run on the project's own model, where the reversal rule alone also
       locked every case in time, so they exercise the new rule little;
       the review's 0.80 to 1.20 sweep around the outside loop was not
       run again.

The model at the crossings and the integral step
------------------------------------------------

The model bench was run once at the crossings on an earlier design, and a
further review read the plan's changes for the integral step, the clock spine
and the drawn ring. The cases that bear on the PLL are below. The spine's
(RV4) and the drawn ring's (RV3) come with those blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - XC1
     - The icp table was written from the tt, ss_hot and ff_cold block
       tables, so at sf_cold the same entry gave 7.47 MHz and 2.63 dB of
       peaking, and at fs_cold 3.32 MHz.
     - misses two binding rows at a crossing
     - After each search and hop the sequencer counts the prescaler output
       (``pre``, two edges an fb period) over 24 cycles at the preset code
       less and plus 64 codes, and a rule on the count difference gives
       icp. Such a window holds about 48 counts in lock, not the 800 the
       plan once gave, and the difference is 9 to 12 counts on the smaller
       DAC, so one count moves icp by a code at some lock points. The pump's
       eight codes step by 1.25 to 1.5 times against a window 1.35 wide, so
       the rule alone could not hold the window at the three corners (3.75
       MHz at ss_hot, N = 10, in this round's runs). The table therefore
       stays first, and the rule takes over where it parts from the table
       by two codes or more, a gain far from the corners the table was
       written for. A gain count that holds the window alone needs finer
       pump codes (a smaller unit or a fourth bit), which is not built.
     - logic bench gain cases at 0.7 to 1.8 times tt's ring gain (14
       listed misses, each with its reason); ``make crossings-model``
   * - XC2
     - At sf_cold the ring's gain is a third higher than at tt, which
       raises the quantisation and the ring's shares: 10.05 ps of jitter.
     - misses the jitter row at a crossing
     - The quantisation is cut by the two-step modulator (below). The ring's
       stage is now twice its size (every device and capacitor, with the
       PMOS reference at one quarter of the control current behind a wider
       enable switch), which costs about 1.2 mW at tt (10.02 mW in the loop
       bench at tt before CI, 12 mW row). The model bench on its own
       regenerated tables (outside CI) put the stage and line shares at
       2.33 and 2.08 ps at tt, against 3.43 and 2.92 before, and jitter at
       4.39 / 4.77 / 4.24 ps at tt / ss_hot / ff_cold. A longer NMOS
       starving device failed the drift row. Source degeneration was not
       tried, because the jitter estimate's noise deck copies only the
       stage's four devices.
     - ``model.jitter_ps`` at every crossing (``make crossings-model``)
   * - XC3
     - At ff, 1.71 V, 125 C the DAC's code 255 sat 0.53 LSB off the sum of
       its bits, so the block table refused it.
     - the model cannot run at a crossing
     - Switches at 0.42/0.3 in place of the minimum length, whose leakage
       and channel modulation against the rising ring node caused the gap.
     - project row ``dac_sum_gap`` (at most 0.5 LSB) on the dac bench at
       every corner; 0.20 LSB at ff_hot_low in the dac bench
   * - RV1
     - The DAC cannot shrink 1.5 to 2 times: the upward reach binds at
       ss_hot.
     - fails the drift row and lock in service
     - The DAC is 1.05 times smaller than before this round (3.81 uA
       LSB by design, 3.98 uA at tt in the dac bench) with 38 LSB of fixed
       cells, so the ring current at the new lock centre, code 96, equals
       what code 128 gave. The 1.4 times smaller DAC (2.86 uA) read 3.12 %
       at ss_hot only because the drift bench started the DAC from a wrong
       latch state; with the code held in both latch banks from the
       operating point it read -2.12 %, as cooling from 125 C to -40 C
       slows the ring 12.7 % at ss_hot (Design failures, "Drift margin
       read on a DAC kicked at the operating point"). Each rail has its
       own drift reserve (97 codes under the top for the 11.4 % fall at
       ss_hot, 24 over the bottom for its 7.2 % rise).
     - ``dac_drift_margin`` at every corner (10.45 / 3.86 / 17.60 % at tt /
       ss_hot / ff_cold in the drift bench, schematic); ``model.lock_band_moves``
       and the model's hop cases
   * - RV2
     - A modulator stepping on both edges puts the 7 ns carry path
       between a rising and a falling edge, and at a code fraction of 0.5
       the dither's tone moves to the reference offset.
     - blocks the modulator lever; erodes the spur budget
     - Both half-cycle codes are computed from one rising edge and
       registered there; the second leaves through a falling-edge register
       with nothing in front of it (``code_fall``). The DAC retimes it in a
       second latch bank, and one output stage shows ``code`` while ref is
       low and ``code_fall`` while it is high.
     - ``flow_slack_slow`` and ``flow_slack_fast``; the dac bench's halves
       and toggle figures through both banks; ``loop_half`` (the ten
       locked cycles at a code fraction of 0.5, outside CI); the sign
       threshold with the DAC toggling beside the detector
       (``pfdcp_dac``, outside CI)
   * - RV5
     - CI's time budget left out the new configurations, and the settling
       run simulates past its stop point.
     - misses the CI aim
     - Left for the release work.
     - CI wall time in the closing record
