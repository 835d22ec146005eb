Kaurel datasheet
================

Kaurel multiplies a 100 MHz reference to 0.8, 0.9 or 1.0 GHz for the
forwarded clock of a die-to-die link on SKY130 at 1.8 V. Every figure below
comes from the schematic (junction areas and estimated wire capacitors, no
layout yet) and names the run that made it. None comes from an extracted
layout.

Operation
---------

At start the bias comes up first, then the ring, then the divider is released
and the proportional path is enabled. The detector compares ref and fb, and
the pump drives its pulses into the 3 kohm loop resistor, whose voltage the
transconductor turns into ring current. This path alone would settle with a
static phase error that grows with the ring's frequency error. The sign flop
records which edge came first, the logic integrates that sign on the
reference clock, and the DAC adds current until the sign flips back and forth.
So the loop settles where the sign flop decides, and the pump's own mismatch
moves the DAC code rather than the phase.

The band (eight, from a seven-segment thermometer MIM bank per stage) and the
DAC preset are chosen before the loop closes. In the transistor bench they
are measured on the ring at that corner, as the band search will do later.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - What it is
   * - ``kaurel_bias``
     - Vgs/R reference on a high-resistance poly resistor, mirrors for the
       pump, transconductor, DAC and ring, and a two-stage vcm buffer
   * - ``kaurel_pfd``
     - delayed-input-edge dynamic PFD with a sized three-stage reset chain,
       reordered series devices, precharge on the direct input and matched
       drivers for the pump switches
   * - ``kaurel_signff``
     - symmetric sign flop on up and dn
   * - ``kaurel_cp``
     - current-steering pump, 25 uA units, dummy branch held at vp by a
       transistor replica buffer
   * - ``kaurel_lf``
     - 3 kohm poly resistor from vp to vcm, 0.7 pF MIM from vp to ground
   * - ``kaurel_gm``
     - degenerated NMOS pair on vp and vcm, output mirrored into the ring's
       control node
   * - ``kaurel_dac``
     - 8-bit binary PMOS current DAC, 1 uA LSB, eight retiming flops on the
       falling edge of ref
   * - ``kaurel_vco``
     - three-stage current-starved ring, stages at half the control current,
       thermometer band bank
   * - ``kaurel_div``
     - TSPC 4/5 prescaler (2/3 core and a divide-by-2) with the program and
       swallow counters, N = 8, 9, 10
   * - ``kaurel_buf``
     - four tapered inverters into 300 fF
   * - ``kaurel_decap``
     - MIM decoupling, 80 pF on vdda and 40 pF each on vddd and vddo

Results
-------

All figures are from ``signoff run signoff/kaurel.toml`` on commit 8a50a70
(2026-12-21), on the schematic. The same figures came out of ``.ci/run`` in a
fresh clone of 67e50e9, which has the same circuits and benches. Block
benches that no row reads (bias, gm, cp, buf) were run by hand with
``signoff sim`` and are marked so.

Ring (vco bench)
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band 0, code 0 (GHz)
     - 0.483
     - 0.355
     - 0.693
   * - band 7, code 255 (GHz)
     - 1.400
     - 1.073
     - 1.990
   * - least overlap of adjacent bands (%)
     - 30.9
     - 23.7
     - 28.8
   * - ring gain at 1 GHz, band 5 (GHz/mA)
     - 0.74
     - 0.69
     - 0.85

.. image:: plots/tuning_bands.png

Each band spans about 20 % in frequency over the DAC's 256 codes, and
neighbouring bands sit about 13 % apart, so each pair overlaps by a quarter
to two fifths of a band.

Detector, sign flop and pump (pfdcp bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - range at 100 MHz (deg)
     - 353.4
     - 351.5
     - 354.9
   * - range at 500 MHz (deg, stretch 338)
     - 328.2
     - 318.4
     - 335.9
   * - reset pulse (ps, stretch 123)
     - 106.1
     - 144.8
     - 80.8
   * - sign flop threshold, worse prior state (ps)
     - 1.75
     - 1.75
     - 1.75
   * - sign flop hysteresis (ps)
     - 1.5
     - 1.5
     - 2.0
   * - pump net charge at zero skew (fC)
     - 1.78
     - 1.12
     - 1.79

Over 16 mismatch samples at tt the sign threshold is 7.75 ps at worst. The
pump's net charge at zero skew reaches 8.3 fC in one of 16 samples of an
earlier hand run (``signoff sim`` with ``--samples 16``), against the 2 fC
of the spur budget; the loop's spur row still holds with 13 dB of margin at
tt on the nominal schematic.

Divider (div bench)
~~~~~~~~~~~~~~~~~~~

Zero wrong periods for N = 8, 9 and 10 at every corner, with the ring at
band 7 and code 255, both at rest (1.40, 1.07 and 1.99 GHz) and with vp held
at its capture value of vcm + 0.6 V (1.52, 1.16 and 2.15 GHz).

Integral DAC (dac bench, project row)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Monotonic at every corner, worst DNL under 0.001 LSB without mismatch, LSB
1.01 uA at tt. A 127/128 toggle injects 3.20 fC with aligned bits and 3.43 fC
with the rising bits 200 ps late at tt, and 5.18 fC at ff_cold, against the
3 fC share of the spur budget.

Transistor loop (loop bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band and DAC preset found for 1.0 GHz
     - 5, 98
     - 7, 128
     - 2, 118
   * - lock declared after closing (ns)
     - 157
     - 197
     - 142
   * - cycles held in lock at the end
     - 36
     - 36
     - 32
   * - static phase error (ps)
     - 45.6
     - 44.8
     - 29.8
   * - reference spur (dBc)
     - -45.2
     - -49.2
     - -45.3
   * - power, vdda / vddd / vddo (mW)
     - 4.80 / 0.33 / 1.72
     - 3.78 / 0.33 / 1.58
     - 6.10 / 0.36 / 1.87
   * - simulated time (us)
     - 0.56
     - 0.60
     - 0.50
   * - wall time of the bench (s)
     - 854
     - 867
     - 886

The run stops 36 cycles after the lock rule first holds, so the static phase
error is the mean of a skew that the integral path is still walking towards
the sign flop's threshold (about 2 ps). Note that the rule counts the sign
flop's first decision after closing, against the state it held before
closing, as one of its two reversals. At tt the second reversal came 15
cycles after closing, and the sign then held 0 for the last 35 cycles while
the skew walked from -67 ps to -12 ps, because the tuned preset was about
one LSB off and the integral path moves 1/16 LSB a cycle at ki 4. Reversals
in the settled state are not shown yet (``loop_lock_steady`` in
``signoff/pending``). The spur is a noiseless figure from
the edge times of clk_out, not a random jitter figure.

Block benches run by hand
~~~~~~~~~~~~~~~~~~~~~~~~~

These come from ``signoff sim BENCH --corner C`` runs of the block benches on
commit cf2645b, whose circuits are those of 8a50a70, not from the sign-off run.
They are schematic figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ib_cp, ib_gm (uA)
     - 24.1
     - 19.4
     - 29.2
   * - ib_vco (uA)
     - 698
     - 565
     - 838
   * - vcm (V)
     - 0.899
     - 0.854
     - 0.944
   * - Gm (mS)
     - 0.686
     - 0.629
     - 0.795
   * - pump up / dn current at icp 3 (uA)
     - 96.1 / 96.5
     - 77.7 / 78.0
     - 116.4 / 117.0
   * - pump current error over vcm +-0.3 V, up / dn (%)
     - 0.26 / 0.09
     - 0.44 / 0.07
     - 0.17 / 0.12
   * - buffer rise / fall at 300 fF (ps)
     - 50.8 / 44.5
     - 60.2 / 57.5
     - 41.7 / 33.4
   * - buffer duty (%)
     - 50.1
     - 50.1
     - 50.5

Known limitations
-----------------

- Nothing is drawn yet, so no figure is extracted. An extracted ring is
  expected to run at 0.45 to 0.8 of its schematic frequency, and the band
  plan will move with it.
- Every current follows the poly resistor of the bias, about -19 % at ss_hot
  and +20 % at ff_cold, so Icp, Gm and the ring's control current all move
  together.
- The transconductor's output cannot go below zero, so Gm holds within
  10 % only over vp - vcm of +-0.1 V and iprop clips near -0.22 V. This
  limits the proportional path only during large capture steps.
- The detector range at 500 MHz misses the paper's 338 degrees (318 to 336).
  Most of the lost band is input latency (about 130 ps to stage 3 at tt)
  rather than the reset pulse.
- The DAC's 127/128 glitch is over its 3 fC share at every corner.
- Random jitter, bandwidth, peaking and lock time need the loop model, which
  is not built.
