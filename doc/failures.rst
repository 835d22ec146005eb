Design failures
===============

Each entry is a failure met while building Kaurel, with its cause and the fix
that is now in the design or the benches.

Behavioural loop: DAC code stuck at zero
----------------------------------------

The first closing of the loop on behavioural blocks settled 7.5 ns away from
lock with the DAC at code 0. d_cosim maps the nodes of a vector port MSB
first, so listing ``[ref sign rstb hold]`` put ref on ``din[3]`` and the
accumulator was never clocked out of reset. The decks now list every vector
MSB first (``[hold rstb sign ref]`` and ``[c7 ... c0]``). The accumulator's
reset must also span a whole ref edge after time zero, because the edge at
t = 0 is not seen as a rising edge.

Integral path stepping twice a cycle
------------------------------------

With ``adc_bridge in_low=0.6 in_high=1.2`` each rising ref passed through X,
and Icarus saw 0 to X and X to 1 as two rising edges, so the accumulator
stepped twice per reference cycle. Every bridge into the logic now uses one
threshold, ``in_low = in_high = vdd/2``.
