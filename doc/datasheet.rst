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

RESULTS_BY_CORNER

Known limitations
-----------------

LIMITATIONS
