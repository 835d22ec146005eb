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

Sign flop dead band
-------------------

The first sign flop put a metastability filter between the arbiter and the
hold latch. For skews of about 10 to 20 ps either way no grant got through
within the 90 ps reset pulse, because the filter needs about one PMOS
threshold of difference between the arbiter outputs, so the flop kept its old
decision. The filter was removed and the arbiter outputs now pull the latch
sides up directly against weak keepers.

Detector range read too early
-----------------------------

The first pfdcp bench read the pump charge over the second period after the
phase step and reported 359.6 degrees at every corner. Near 360 degrees the
detector still gives the right sign in the second period and reverses only in
the third, so the charge is now read over the third period.

Sign offset from uneven pump loads
----------------------------------

The pump hangs 8 um PMOS gates on up and upb and 4 um NMOS gates on dn and
dnb. The two loads change differently with voltage and moved the sign flop's
flip point by tens of ps. Dummy gates in ``kaurel_pfdcp`` now balance the two
sides (1.4 um NMOS on up and upb, 2.8 um PMOS on dn and dnb), which brought
the offset to 1.4 to 2.9 ps.

Pump dummy ran to the rail
--------------------------

With dn alone on, the dummy branch takes the whole up current. The first
replica buffer had a fixed 50 uA sink and could not take 100 uA, so the dummy
ran to 1.66 V. The buffer's sink now follows the pump code.

Pump buffer too slow
--------------------

The replica buffer slewed at 25 mV/ns and took about 8 ns to settle, longer
than the pump pulses are apart at capture. A smaller input pair, a 0.1 pF
Miller capacitor with a series resistor and a smaller dummy capacitor brought
settling under 6 ns.

Pump switch drop at ss_hot
--------------------------

The 4/0.15 PMOS steering switch dropped 0.3 V at ss_hot and pushed the
cascodes out of saturation at vp = 1.2 V. It was widened to 8/0.15.

Transconductor mirror at minimum length
---------------------------------------

With L = 0.15 in the output mirror, iprop at rest moved from 152 uA at tt to
199 uA at ff_cold, because the output sits a few hundred mV below the diode
and the short channel copies unevenly. An 80/0.3 mirror holds it at 149 to
156 uA. The tails, which see only about 0.2 V, got L = 1 for the same reason.

DAC built from a thousand devices
---------------------------------

The DAC's binary weights were first repeated unit instances, because the kit
device's ``mult`` parameter does not scale the current. With about 1000
devices the loop deck cost 28 ms a time point. The kit device's instance
multiplier ``m`` does scale it (``tests/test_kit_multiplier.py``), so the
weights now use ``m`` with ``mult`` set alike for the mismatch spread.

DAC glitch from flop and driver skew
------------------------------------

A 127/128 toggle injected 11.6 fC in both directions. In each retiming flop
qb came one inverter after q, and a bit turning on reached its switches 80 to
100 ps before a bit turning off, so the MSB and the 127 LSB cells drove idac
together. A pass gate now matches q to qb, and the slave, output and driver
devices were re-ratioed, which gives 3.2 fC at tt. That is still just over the
DAC's 3 fC share of the spur budget (see the status table).

Ring PMOS starving device out of saturation
-------------------------------------------

At L = 0.15 the PMOS starving device left saturation at 0.35 V and gave
half its current, so the rising edges were not current controlled. L = 0.25
fixed it.

Ring enable in the wrong place
------------------------------

The ring's first enable switch sat in the source of the PMOS reference leg and
degenerated it, so the PMOS side ran 25 % short. A later version shorted ictl
to stop the ring, which pushed the bias, gm and DAC outputs out of saturation.
The stop switches now act on the gate lines through a pass device, with
200 fF decoupling on both bias lines against edge kickback, which had raised
the low-code frequencies by 7 %.

Binary band bank could not cover 0.8 GHz at ff_cold
---------------------------------------------------

With a binary 3-bit bank the lowest frequency at ff_cold was 0.847 GHz, over
the 0.8 GHz of the range row. The bank adds equal capacitance, so its steps
run from 8 % at the slow end to 14 % at the fast end, and stretching it down
closes the band 6/7 overlap at ss_hot. The bank is now seven MIM segments per
stage in a geometric series (each 1.135 times the one below), decoded from
band[2:0] as a thermometer, so every band step is about 13 % and the range is
0.69 to 1.99 GHz at ff_cold and 0.36 to 1.07 GHz at ss_hot.

Bias slow to start in the loop deck
-----------------------------------

The first loop decks started with the bias off and enabled it after 1 ns. The
vcm amplifier's 5 uA tail then needed over 100 ns to slew its large output
device on, and vcm sat near 0 V for the whole tuning run. The bias now comes
up at the operating point, and the ring has its own enable (``ring_en``), as
a sequencer would drive them.

Tuning segments shorter than the DAC's retiming
-----------------------------------------------

The loop bench's first tuning run stepped the DAC code every 12 ns and read
each frequency over the last 8 ns. The DAC retimes on the falling edge of
ref, so a step could land up to 10 ns late, inside the reading window, and
codes 96 and 128 read almost alike. Segments are now 20 ns long and read over
their last 7 ns.

Detector drive too weak for the pump switches
---------------------------------------------

With the first output inverters (3/1.5) the detector could not swing the
25 fF of pump switch gates, dummies and wire within a 70 to 130 ps pulse, so
upb reached only 0.3 to 0.58 V and the true path ran 28 to 31 ps early on the
trailing edge. Up charge leaked into the dummy branch and the pump delivered
-3.4 to -5.0 fC a cycle at zero skew. Each side now drives the pump through a
buffer that splits into two inverters (upb, dnb) and a pass gate plus one
inverter (up, dn), and the pairs cross within 6 ps at every corner. A first
try with a small inverter straight off stage 3 swallowed the pulse.

Sign flop kept its old decision in the loop
-------------------------------------------

In the first closed transistor loop the sign stayed 0 for ten cycles while fb
was 30 to 44 ps late, and switched only twice in 1.5 us, so the integral path
walked across a dead band of about 80 ps and the loop never met the lock
rule. Near a tie both grants of the first flop pulled both latch sides up and
the keepers' old state won. The pfdcp bench had reported about 1 ps of offset
because each trial started from the operating point. The bench now sets the
opposite decision before each trial and bisects from both prior states, and
the flop erases the old decision at a tie (both writes pull the latch nodes
low) and resolves from the order in which the writes let go.

Divider bench lost its ring period between runs
-----------------------------------------------

The first div deck kept the ring period in a ``let`` vector, which ngspice
drops with its plot at the next ``tran``, so the N = 9 and 10 runs failed. It
then took 45 minutes a corner in six separate runs. The bench is now one run
that steps N and vp through six segments with PWL sources behind kit
inverters, and the period passes between runs as a ``set`` variable.

Capture stimulus dragged vcm
----------------------------

An ideal 200 uA source into vp, standing for the pump at its largest current,
dragged vcm to 2.29 V at ss_hot because the vcm buffer cannot sink it, and
the ring barely moved. vp is now held 0.6 V above vcm by a source through
10 ohm, so the current loops through the loop resistor only.

Loop run lost to a time-out
---------------------------

The loop deck wrote its waveforms only at the end, so a run stopped by the
bench's time limit left nothing to look at. It now pauses every 200 ns and
writes what it has.

Pump weak for 15 cycles after closing
-------------------------------------

The first closed loop corrected a 1 ns phase step by only 30 to 40 ps a cycle,
a quarter of the design value. The pump's en cut its mirrors, and enabling
it dumped the group gates' charge onto ib_cp, which rose by 0.36 V and took
about 15 reference cycles to settle back, so vp rose by 15 mV instead of
100 mV per pulse. The pump now stays biased with the IP's en and steers into
its dummy branch while the detector's own enable (``loop_en`` of
``kaurel_pfdcp``) holds up and dn low.

Two Icarus co-simulations in one run
------------------------------------

The loop deck first ran the lock watch as a second d_cosim instance beside
the integral path. ngspice loads one Icarus simulation per process, so the
second instance stopped with "This VVP simulation has already run", and the
run never stopped at lock. Both now sit under one bench top
(``benches/loop/loop_cosim.sv``) with one input and one output vector.

Ring table measured the start-up
--------------------------------

The ring's f(I) table script gave no start kick, so the slow bands were still
starting (duty 0.11 to 0.25) in their measuring window, and a 0.35 GHz point
at ss_hot ran past it. One ring node is now held low at the start and the
window opens after 6 ns of a 40 ns run.

Bias reference out of headroom when cold at low supply
------------------------------------------------------

The drift bench showed the ring 22 to 24 % slow at -40 C and 1.71 V at every
process, with band and code held. The reference stacked the PMOS diode (up to
1.21 V of Vsg at ss and -40 C), the follower and Vgs of M1 (0.70 V) in one
branch, which does not fit in 1.71 V, so the resistor node fell from 0.68 to
0.52 V and ib_vco from 695 to 561 uA. The PMOS diode now drains into its own
node and an NMOS follower level-shifts it onto pb, which leaves the follower
0.5 V of headroom, and the ring current is cascoded. The resistor node now
holds within 3 mV from 1.71 to 1.89 V at every temperature and process.

Bias cascode line with a second zero-current state
--------------------------------------------------

The first cascode line for the bias took pcas from a separate diode whose
sink hung on nb, while nb was itself cascoded by pcas. The operating point
found a state with nb, pcas and every output at zero. pcas now hangs on a
resistor below pb, so with its sink off it equals pb and current still flows.

Bias start-up blind to the new stack
------------------------------------

With the level shifter in place the operating point found states with fb at
0.6 V or at vdda and no current, which the start-up inverter on fb took for a
running reference. The inverter now watches the resistor node, which the
resistor holds at 0 V whenever no current flows. Its first sizing (2/0.5
against a 0.42/8 load) kicked during normal operation at -40 C and 1.89 V,
so it now matches M1's density (6/0.5) against a 0.42/12 load.

DAC unit widened instead of repeated
------------------------------------

The first try at a larger DAC LSB widened each unit source from 1 to 1.7 um
and gained only 22 %, because a narrow PMOS does not carry current in
proportion to its width. Each weight is now two 1.1 uA units, repeated through
the kit device's multiplier.

DAC glitch at the larger LSB
----------------------------

At the new 2.24 uA LSB a 127/128 toggle injected 12 fC at tt, because a bit
turning on broke its dump path 30 to 45 ps before a bit turning off broke its
output path (q rose before qb). A fully symmetric slave with weak keepers was
tried first and failed, because the operating point parked the keeper pair at
its metastable point and every bit sat half on. The slave now has a second
write gate on its other side, with its NMOS at 0.84 um, which brings the
glitch to 0.7, 1.6 and 1.1 fC at tt, ss_hot and ff_cold.

Drift bench search looping
--------------------------

ngspice's ``continue`` inside a nested ``while`` jumped to the outer loop, so
the drift bench's band choice repeated forever. The loop body now uses
if and else instead.

Pump cascode bias with no start-up
----------------------------------

The block characterisation found that the pump's own cascode bias (pcas,
ncas, nbias from ib_cp) has a state with no current. A power-up from 0 V with
en high ended with ib_cp at 0 V for 3 us, and stepping icp from 3 to 4 in one
transient dumped the group gates' charge onto the bias lines and stopped the
pump for good. Each icp code gets its own transient from the operating point,
which the pump's start-up brings to the working state from the ports alone.

Characterisation sweeps lost the bias
-------------------------------------

A 256-code DC sweep of the DAC at ff_cold lost the bias, and ngspice's
fallback ran for over 5 CPU-minutes. The DAC and transconductor tables now
come from transients that hold each code or level, the DAC's from its eight
bits and code 0, and a session is stopped as soon as the operating-point
fallback starts. Currents read through zero-volt sense sources into held
nodes rang from point to point by 5 to 20 % under trapezoidal integration,
which ``xmu=0.4`` on those decks removes.

Pump start-up that stalled
--------------------------

The first start-up for the pump's cascode bias was an en-gated NMOS diode
from pcas into nbias. It stopped with pcas at 1.08 V and 0.17 uA in the pump
after 1 us, because nbias rose with the kick while ncas stayed low and kept
the NMOS diode's cascode off. The start-up now pulls pcas to vss through a
sense device that follows pcas while ib_cp is low. The group pass devices
that meter gate charge onto the bias lines were first 0.42/2, which left the
icp 3 to 4 step 8 % short after 200 ns at ss_hot, so they are 0.42/1.

DAC dump node off the ring node
-------------------------------

At the 3.3 uA LSB the 8/0.15 dump load sat 53 mV above the ring node at
ss_hot, because its length differed from the ring diode's, so every cell's
mid node moved charge on a 127/128 toggle (5.5 fC). The dump load is now
18/0.3 and tracks the ring node within 1.2 mV at every corner. The flop's
rising outputs still led its falling ones by about 70 ps at ss_hot, so both
switches of a cell were open for about 50 ps. The switch drivers' pull-down
was made 1.6 times stronger so that a switch turns on before its partner
turns off (2 times overshot at ff_cold).

Detector node left floating at the operating point
--------------------------------------------------

Eight of the 16 mismatch samples of the pfdcp bench converged only by
ngspice's supply-ramp fallback, which left the pump's bias off, so their
figures came from a dead pump. With ref and fb low and the detector enabled,
node b of each detector side touches only devices that are off. The bench now
enables the detector 0.5 ns after the operating point, as the sequencer does
when it closes the loop, and every sample converges by gmin stepping.

Logic writes lost after reset
-----------------------------

The model's first register writes came one cycle after rstb rose, while
kaurel_logic still held its registers in reset for two ref edges, so auto 0
runs still searched and hold froze nothing. Writes now start three cycles
after release, and the model reads every written register back.

Model reset pulse placed late
-----------------------------

The first model carried its integration on to the next fixed event after an
fb edge, so the detector's reset and the sign came late. A test with unequal
pump currents caught the wrong net charge. The integrator now returns at
every fb edge and the reset is planned from it.

Integral path wound up during the pull-in
-----------------------------------------

With the whole logic in the transistor loop at tt the proportional path was
still pulling in a 4 ns skew when the accumulator started at the acquisition
gain, so the code ran 30 codes past its target, the skew overshot to -580 ps
and walked back at 12 ps a cycle, and there was no lock 0.5 us after closing.
The model showed the same overshoot at every gear step, because the sign
arrives about ten cycles late. The sequencer now holds the preset for 20
cycles after closing, blocks gain steps for 8 more, and steps the accumulator
back at each gear change by what it ran past the target.

Lock detection stalled at a fine tracking step
----------------------------------------------

At a tracking step of 1/1024 of a code the modulator settled into long
repeating patterns whenever the target sat near a whole or half code, and the
sign then held for 32 cycles or more, so lock was not declared (9.1 us at tt).
A step of 1/512 of a code cured it but gave 2.03 dB of peaking at tt. The
accumulator's step is now three times a power of two, 1/1365 of a code at
ki 2.

Divider check counted one period short
--------------------------------------

The shortened divider bench at first found the second fb edge of a segment
with a different threshold than its count used, so it dropped a period and
reported a segment short. The count now starts halfway between the first two
edges, with a test.

Frequency counter hung on a stopped fb
--------------------------------------

When fb stopped while the count gate was open, the gate's return through
the fb-clocked flops never came back, so no count was ever reported and a
stopped ring could not be seen as lost lock. The counter now takes its count
a fixed number of ref cycles after the gate closes, whether or not the
handshake has returned. The testbench's stopped-ring case found it.

Logic outputs low through the operating point
---------------------------------------------

d_cosim holds every output of the co-simulated logic at 0 through the
operating point, so with the whole logic driving the transistor loop the
bias started from off and vp was still 0.14 V at 220 ns. Carrying en
inverted through the bridge brings the bias up at the operating point; that
deck waits for the logic to end the transistor run (``loop_logic_lock``).
The same run showed that the bias needs over 300 ns to come up from off
against the sequencer's 160 ns bias wait (``bias_wait`` in the pending list).

Loop deck stalled with the ring off
-----------------------------------

With a d_cosim delay of 10 ps, bridge delays of 5 ps and a 5 ps largest step,
the whole-logic loop deck crawled at the fifth falling edge of ref. Any delay
that does not line up with the others cures it, so that deck uses a d_cosim
delay of 7 ps.

Transistor loop slow to settle at the larger LSB
------------------------------------------------

After the DAC's LSB grew from 1.0 to 3.3 uA, the transistor loop at its fixed
gain (ki 4) overshot further and rang with a period of about 40 cycles, and
met its lock rule only about 1 us after closing. Closing at ki 2 instead,
which keeps the first loop's integral step in current, was tried and was
worse: at ss_hot the integral path walked about 2 codes of preset error so
slowly that the skew sat near -310 ps for 40 cycles at 0.6 us, with no lock
in sight. The bench stays at ki 4 and its run may take 100 minutes. The real
repair is the logic ending this run from the model's settled code
(``loop_logic_lock``).

Slow-corner bandwidth below 1.5 MHz after the DAC grew
------------------------------------------------------

With the DAC's LSB at 3.3 uA the control current at the locking band rose,
so the ring gain fell to about 0.53 GHz/mA and the model gave a lowest
bandwidth of 1.40 MHz at ss_hot (1.62 at tt, 2.00 at ff_cold) with the plan's
3 kohm. The crossover follows Icp R Gm Kico, and of those R is one device
that sets nothing else, so it went to 3.75 kohm (two legs of 0.35/6.58).
On block tables made again on that circuit the model gives 2.06, 1.77 and
2.48 MHz, the highest bandwidth 2.58, 2.63 and 4.02 MHz and peaking 0.98,
1.55 and 0.87 dB at tt, ss_hot and ff_cold (model runs on the committed
tables). The pump current register was left at its reset value, because the
plan keeps it for trimming over N and bands.

Tracking gain stuck near a whole or half code
---------------------------------------------

On the tables of the 3.75 kohm resistor one target at tt (N = 9, 0.905 of a
band step) took 9.1 us to lock in the model. It settled at code 146.5, where
the first-order modulator holds one 146/147 pattern until the count has moved
far enough, and each slip of the pattern jolted the skew by about 8 ps, so one
sign held for 32 to 57 cycles and the two-reversals-in-32 rule was met only by
chance. A scan of 201 targets at tt found the same near about 2 % of them. A
sign that chattered at a crossing also took the gear down two or three steps
in as many cycles. Each gear step now holds the gain for the hold-off, and at
the tracking gain each reversal moves the count back by 16 extra steps, which
carries it across the modulator's dead zone. Kicks of 8 extra steps were not
enough, and 32 raised the highest bandwidth at ff_cold to 5.1 MHz. The lock
rule is unchanged.

Bias slower to start than the sequencer waited
----------------------------------------------

A start-up run of the bias with its real loads (detector and pump, filter,
transconductor, DAC at mid code, ring off) put every bias current and vcm
within 1 % of final 369, 448 and 326 ns after en at tt, ss_hot and ff_cold,
against the sequencer's 160 ns. The wait is now 56 cycles, a quarter over the
slowest corner, which added 0.4 us to the model's lock time.

Whole transistor loop too slow for a sign-off run
-------------------------------------------------

The transistor loop took about 40 minutes a corner at 2000 s per simulated
microsecond, over the 30 minutes at which the specification lets two runs
stand in for it. The loop bench now makes a settling run, with a behavioural
ring and divider fitted to the corner's ring table and every other block as
transistors, and then ten reference cycles on transistors alone from the
settled state. The whole transistor loop settled by the logic is kept as
``make loop-whole``; at tt it took 2283 s for 2.3 us.

Settling run closed 1.2 ns from ref instead of 1 ns
----------------------------------------------------

The behavioural divider's reset phase was first set from a guessed 110 ps
delay from ref to the divider's release, which is 211 ps, and from the ring
table's frequency, which the ring ran 0.5 % below before closing. A short
open-loop run up to just before the closing edge now measures the phase
reached, the ring's frequency and the delay to the fb pin, and sets the reset
phase from them. Closing skews are now within 25 ps of 1 ns.

Behavioural divider's phase node singular in the operating point
----------------------------------------------------------------

The divider's hold term drops out of the phase node's current whenever the
reset reads high in an iteration, which left the node without a DC path and
needed gmin stepping. A 1e12 ohm resistor to ground gives it one; its leak is
a few ppm of the ring frequency.

Lock count one short at the end of the settling run
---------------------------------------------------

The settling run's lock count dropped the last ref edge with the incomplete
cycles and read 29 on a run that the logic had stopped after 30 locked
cycles. Lock is now sampled at every ref edge after closing, and only the
skew window keeps to whole cycles.

Ten-cycle run closed before the ring had settled
------------------------------------------------

Closing at 50 ns, as the old loop bench did, the fb period still moved by 5
to 9 ps a cycle, because bias, vcm and the control current settle for about
80 ns after the ring starts. The ten-cycle run now closes after 100 ns. At
ss_hot the period still moves about 3 ps a cycle there, which is most of its
larger model error.

Model against transistors read a frequency offset as a gap
----------------------------------------------------------

With the DAC code held, the transistor ring ran 0.14 % (tt) and 0.22 %
(ss_hot) faster than the ring table gives at that code, and the skew drifted
by that much in the ten cycles. Compared literally, the gap was 20.8 and
34.6 % of the step. The integral path nulls such an offset in lock, so the
model's ring is scaled to the transistor ring's open-loop frequency measured
just before closing, and the unscaled figure is printed beside it. The model
also placed its first comparison about 5 ps short, because the pump acts
during the skew itself; it now trims the ring's phase with the loop closed
until the first comparison reads the transistor run's skew.

Pump table at ss_hot read from a settling bias
----------------------------------------------

The pump deck used to start the cascode bias from levels scaled from tt,
which sat 80 to 90 mV off the ss_hot working levels. The 2 pF holding
capacitors were still settling in the held window, so up at code 3 drifted
from 90.8 to 82.2 uA and codes 4 to 7 read up to 12 % high. The pump is now
characterised through the detector and pump cell with no inner-net initial
condition, and the run fails if ib_cp leaves its working range or a held
current is far off 25 uA a unit. Held and swept currents now agree within
0.01 %.

Planned detector fault caught nothing
-------------------------------------

The planned slip, a precharge device on the delayed input, left the range at
354.0 deg (tt) and 351.8 deg (ss_hot). We tried more slips on the schematic at
tt, and each moved the 100 MHz range by a few degrees at most: the input delay
device at L 1.5 (355.9 deg) or 5 um (358.3 deg, where the detector fires twice
per edge pair and the range even looks better), the evaluation pair not
reordered (352.7), the direct-input precharge left out (353.7), the precharge
header gated by its own output (352.4), the delayed precharge on the inverted
delay line (355.9), the dummy gates on the wrong lines (353.4) and the stage-3
NMOS at L 1.5 (343.7). The reset chain without its series device leaves one
output stuck on, which the range search reads as 359.6 deg and only the sign
search sees. Swapping up and upb at the steering switch, or ref and fb at the
detector, kills the range figure altogether. At 100 MHz, 30 deg is 830 ps of
blind zone, which only a reset about six times slower reaches. The fault is the
stage-2 pull-ups drawn 1.5 um long, which gave 332.5 / 325.0 / 339.0 deg on the
schematic and no range above the search's 320 deg floor at two corners on the
extraction.

Shorts between the stacked MIM capacitors
-----------------------------------------

The first draws shorted vdda to vss, vdda to ib_cp and bz to dummy, because
MIM bottom plates placed at the pump stripes' heights overlapped, two risers of
one capacitor shared an x, and a met4 line into an upper capacitor crossed a
lower one's riser. The capacitors now stand in one column with a riser x of
their own each, the upper ones taking the outer risers, and the script raises
on any overlap of placed devices.

Reset pulse stretched by the detector's wiring
----------------------------------------------

On the first extraction the reset pulse was 259 ps at tt against 106 ps on the
schematic. By-hand runs of the extracted tt deck gave 113 ps with every wiring
capacitor removed, 169 ps with only u1 and d1 kept and 224 ps with all but u1
and d1 kept. Each net of the first draw had a channel track of its own, so u1
and d1 carried 15.8 fF. The 100 MHz range still held at 343.7 deg (ss_hot),
but the 500 MHz range fell about 30 deg. The detector half was redrawn with
0.14 um tracks, the pump drive's buffer at the inner end next to stage 3, the
series nodes strapped in met1 without a track, and u1 beside d1. That cut u1
to 10.7 fF, a to 4.3 fF and b to 5.6 fF, and the reset to 210 / 280 / 161 ps
at tt / ss_hot / ff_cold (pfdcp bench on the extraction). It is still about
twice the schematic's, because every pin still reaches its net through a
channel seven rows tall.

Minimum-length poly resistor flagged by Magic
---------------------------------------------

Magic's full rules read the high-resistance poly body as the marker less
0.08 um at each end and want 0.35 um of it, so they flag the kit's own 0.5 um
minimum, its PCell included. The pump buffer's series resistor is drawn and
simulated at 0.51 um.

Jitter estimate: devices alone and off by 2 pi
----------------------------------------------

The first ring noise run took each device alone at its terminal voltages, which
ignored that the stage's series stack damps the switch device's noise, and read
12.7 ps for one device that gives 3.3 ps inside its stage. The stage is now run
whole at each point of the cycle with its inner nodes free. The linear loop's
open-loop gain first lacked 2 pi, which its known-answer test caught, and
ngspice names a kit resistor's noise onoise_r.NAME, so the resistor was missed
until the parser took both forms. The quantisation estimate read 5.06 ps
against the 4.10 ps that the model's edges show, because the held frequency
ramps the time error between edges; the hold's sinc squared now brings them
within 1.5 %.

Integrated jitter over its row
------------------------------

The first estimate gave 38.0 / 41.9 / 35.0 ps at tt / ss_hot / ff_cold against
8 ps. The bias gave 33 ps of it at tt, from the flicker of the NMOS bias-line
diode and the DAC's reference sink and the thermal noise of the reference's
PMOS, because a 10 uA reference is mirrored 50 to 75 times into the ring and
the DAC. The ring's bias line gave 16 ps. Three attempts were made on the model
bench at tt, each carrying four times the current in four units of the same
density, so every mirror ratio and operating point held: the NMOS bias line
and DAC reference (31.0 ps), then also the reference core (26.0 ps), then also
the ring's pull-up reference (23.3 ps, and 22.9 / 19.3 ps at ss_hot /
ff_cold). Drawing the devices four times wider instead moved every NMOS output
by 7 to 13 %, because the wider devices fall in another model bin. None was
adopted. Together they cost about 0.8 mW and moved the band that locks
1.0 GHz at ss_hot and ff_cold, and with the first alone the kick run's
operating point did not solve at ff_cold. The ring stages and the modulator's
quantisation alone come near 8 ps, so the row needs the ring and a higher
bandwidth as well as the bias.

Lock held off by sparse reversals at ss_hot
-------------------------------------------

With the detector and pump simulated from their extraction, the model's worst
lock at ss_hot rose from 4.46 to 6.13 us (N = 9, a target 6.2 % above the
band's centre, ring started at a third of a cycle). The loop had settled by
about 1 us after closing, but at the tracking gain the sign reversed only every
40 to 90 cycles, and lock waited for two reversals within 32 cycles. The lock
rule's span is now 64 cycles, which gave 4.94 us for that case on the same
block tables and left tt and ff_cold at 4.00 and 3.91 us. The margin at ss_hot
is small, because the reversals there still come as far as 90 cycles apart.

Pump mirror fault blind on the extracted pump
---------------------------------------------

Once the detector and pump were simulated from their extraction, the planted
pump mirror slip changed only the schematic, which the simulation no longer
read, and signoff found the bandwidth row unmoved. The patch now draws the
reference diode 40 um wide in the layout script as well, with the layout
rebuilt in the fault's copy. With it the model bench stops at its pump-size
check (13.6 uA at icp 0 against 25 uA), so the bandwidth row got no value,
and signoff did not count that as caught. The check judged the pump's size,
which is the bandwidth rows' work, when its purpose is to refuse a bias that
came up without current. It now checks the table's shape: every code's
current per unit within 20 % of the table's median, up and dn within 15 %, and
the median at least a fifth of 25 uA. A dead code or a dead table still fails
the run; the fault now reaches the bandwidth row (1.19 / 1.00 / 1.45 MHz at
tt / ss_hot / ff_cold against at least 1.5) and is caught.

Frequency counter too slow for fb with the kit flow's adder map
---------------------------------------------------------------

The first run of the logic through the stock OpenROAD flow mapped every adder
to ripple chains of the platform's ha and fa cells. At the slow Liberty corner
(ss, 1.60 V, 100 C, 5 % derate) the fb-side edge counter took 4.6 ns against
fb's 3.0 ns period, and the code path to the DAC took 11.6 ns. The flow
configuration now leaves ADDER_MAP_FILE empty, so ABC builds the adders. The
counter then closed with 0.25 ns to spare after routing.

Code path too long for the DAC's falling-edge retiming
------------------------------------------------------

The modulator's code is combinational from the accumulator and the residue
register (a 14-bit carry, an 8-bit increment and the saturation at 255), and
the DAC retimes it on the falling edge of ref. With the code due 1 ns before
that edge, the routed logic arrives at 9.2 ns against 3.9 ns at the slow
corner, a slack of -5.3 ns. At the fast corner the same path meets.
Kogge-Stone adders (SWAP_ARITH_OPERATORS) brought the path to about -1.8 ns
after clock tree synthesis, but the accumulator's own update fell to -4.3 ns
at global routing, so we did not keep them. Floor plan, density and repair
settings cannot recover a gap of this size.

The modulator now registers its code on the rising edge of ref, and the DAC
still retimes it on the falling edge, half a cycle later. The code reaches the
ring one ref cycle later than before, which is small against the integral
path's lag of about ten cycles. We did not try a faster form of the same
combinational code in the flow, because on the routed path clock latency and
clock-to-output alone take 1.7 ns of the 3.9 ns. With the register, the model
bench on the committed circuits gave lock in 4.37 / 4.83 / 4.10 us at tt /
ss_hot / ff_cold (against 4.00 / 4.93 / 3.91 before), with bandwidth within
5 %, peaking within 0.1 dB and the jitter estimate unchanged. The flow's worst
slow-corner path then became the register read (addr to rdata, combinational
through the port), 0.08 ns short, because half a period for the inputs and 30 %
for the outputs left it 1.9 ns. Neither a setup repair margin of 0.2 ns
(-0.057 ns) nor a denser floor plan (-0.062 ns) closed it. The inputs now get
the first 40 % of the period, as a host's flops on ref need, which leaves the
read 2.9 ns, and the flow bench gave 0.283 ns at the slow corner and 0.109 ns
at the fast one. The setup margin of 0.2 ns was kept.

DAC toggle charge at the corner crossings
-----------------------------------------

At the crossings (``make crossings``) the 127/128 toggle of the DAC bench left
4.5 fC at ss_cold, 6.6 fC at ff_hot_low, 3.5 fC at sf_cold and 3.6 fC at
fs_cold against the 3 fC project row, which it meets at the sign-off corners.
The charge keeps its sign in both directions, so it is a timing error between
the bit turning on and the bits turning off. The drivers' 1.6 to 1 pull-down
ratio places the switches' crossover for a PMOS threshold that the sign-off
corners hold near its middle, because they pair slow with hot and fast with
cold, while a fast hot or slow cold corner moves it a long way. No circuit was
changed. The mend we propose is a switch gate level that tracks the switch
threshold (from a replica of a unit's source node), with the driver ratio sized
again on all nine corners of ``doc/crossings.rst``.

Oscillator bench window at ff_highrc
------------------------------------

At ff, 1.89 V, -40 C with high resistors the vco bench printed no figures,
because code 0 of band 2 ran at 0.55 of code 255's frequency and its ninth
edge fell outside a window sized for 1/1.45. The window for code 0 is now
twice code 255's period, which leaves every figure at tt, ss_hot and ff_cold
unchanged.

Frequency counter after the icp table
-------------------------------------

With the icp table and the second lock rule in the logic, the flow gave
-0.098 ns of setup slack at the slow corner on the fb side of the frequency
counter (the 333 MHz fb clock), from one count flop to the next, while the fast
corner and every ref path met. The logic on that path had not changed. Its
enable held a compare of all eight bits against 255, which the new placement
left in series with the carry. The counter now saturates through a flop of its
own that is set when the count steps to 255, so the enable is one gate deep.
The count is the same in every case, including the 8 to 10 times ref cases of
the RTL testbench that saturate it.

icp table with the loop gain raised 1.75 times
----------------------------------------------

The icp table's generator (``tools/make_icp_table.py``) was run on the
committed block tables with the loop resistor scaled by 1.75, the gain rise
proposed for the crossover. Of the 101 pairs of lock point and table entry that
the three corners bind, 26 fell outside 4.0 to 5.4 MHz (generator of commit
a0716c5). With that gain the
lock points need icp 2 to 4, where one pump code moves the bandwidth by 1.25 to
1.5 times, and the estimate itself spans 1.2 times (the 10 ps figure above the
100 ps one), while the window is only 1.35 wide. For example tt at N = 9 in band
3 at code 94 gave 4.75 to 5.55 MHz at icp 3 and about 3.6 to 4.2 MHz at icp 2.
At the gain we have (scale 1.0) all but one lock point land inside at icp 4
to 7 (ff_cold at N = 9 in band 0, 3.96 MHz), and at 1.1 too, while 1.2 and 1.3
left 11 and 12 outside. A rise in R Gm only
helps if the pump's low codes get finer steps (a smaller unit with more
codes), or if the gain rises far enough to use icp 1 to 3 with a window that
the 10 ps excess leaves room for. Note that at today's gain icp 7 puts 0.72 V
across the loop resistor for a long pump pulse, well past the 0.3 V that the
pump's compliance was planned for, so the low gain is not a free choice.

icp table entries that no lock point binds
------------------------------------------

The first icp table bound each table entry only from lock codes within one
count's worth of codes (18) of it, and set every other entry for the middle of
its region at N = 10. At ff_cold and N = 8 the search counts 38.6 in band 0 at
mid code, so the preset is 128 - 7 x 18 = 2, while the loop locks at code 49,
because one count there is only 11 codes. The entry for band 0 at codes 0 to
15 was one of the unbound ones and held icp 7, so the model bench (commit
072a6a5, schematic blocks with the drawn detector and pump from extraction)
measured 10.1 MHz at 10 ps and 8.9 MHz at 100 ps for N = 8 at ff_cold, past
the 6 MHz row. The generator now binds the presets that the search itself
loads (the count at mid code read either side of its expected value), fills
an unbound entry from the band's nearest bound one, and counts a lock code
inside the drift reserve as a final lock in band 0 or 7, where no hop follows.
The entry for band 0 at codes 0 to 15 now holds icp 4.

Held bandwidth window on today's circuits
-----------------------------------------

With the icp table of commit a0716c5 the model bench (schematic blocks, the
drawn detector and pump from extraction) chose icp 7 / 6 / 7 at tt, 6 / 6 / 7
at ss_hot and 4 / 5 / 6 at ff_cold for N = 8 / 9 / 10, and measured 4.43 to
5.63 MHz at tt, 3.60 to 5.79 MHz at ss_hot and 4.73 to 5.88 MHz at ff_cold,
against the held window of 4.0 to 5.4 MHz. The table's estimate holds the
100 ps figure well at tt and ff_cold (4.50 estimated and 4.47 measured at tt,
N = 8), but two things put the loop outside. At N = 8 the 10 ps figure ran
1.26 times the 100 ps one at tt and 1.40 times at ss_hot, where the generator
allows 1.2, so the high edge is missed at every corner (5.63, 5.79 and 5.88
MHz). At ss_hot and N = 10 the 100 ps figure came 10 % under the estimate
(3.60 against 4.00 MHz at icp 7), and icp 7 is the last code. Nothing was
changed for this. The window is 1.35 wide, the 10 to 100 ps spread alone takes
1.26 to 1.40 of it, and one pump code is 1.14 to 1.25, so no table can hold
every point. The spread comes from the bang-bang path's gain at small amplitude,
so it has to shrink in the loop (a smaller integral step against the
proportional path) before a table can hold the window.

Transconductor output carrying the tail's bias
----------------------------------------------

With iprop taken from one drain, the 150 uA at rest was a copy of the tails, so
the relative noise of the tails' gate line and of the bias block's ib_gm sink
reached the ring whole. A .noise run of the transconductor with the bias block
at tt, weighted by a 4.8 MHz proportional loop, gave 2.45 ps for the block
itself (the tails' diode alone 1.9 ps) and 4.6 ps for ib_gm. Both drains are
now mirrored onto the ring node with opposite signs, so iprop rests near zero
and a common-mode change cancels. In the same run the block gave 1.8 ps and
ib_gm 1.5 ps.

Two tails with the degeneration between them
--------------------------------------------

The first differential version kept one tail per side with the resistor
between the sources. Each tail's own noise is then split unevenly between the
drains and reached iprop at about three quarters of its value times the 1 to 3
mirrors, 2.0 ps of the block's 2.8 ps. One tail under two source resistors
makes it common mode. The resistors' drop leaves the tail at 0.10 to 0.17 V,
at the edge of saturation, which was accepted because only the end of the gm
table bends.

Longer pair in the transconductor
---------------------------------

A 160/0.3 or 240/0.5 pair halved its flicker, but R Gm then spread 7.6 to
8.5 % over tt, ss_hot and ff_cold against 4.5 % with 160/0.15, so the short
pair was kept. A pull-up resistor on the drain a mirror did not fit either,
because at vp = vcm + 0.3 V and 1.71 V the pair keeps only about 0.2 V of
drain above its source.

Long starving devices flatten the ring
--------------------------------------

The first quiet ring took every starving and bias line device to a long L at
its old W/L (xns 150/3, xps 240/0.75, the ictl diode 300/3). In the vco bench
at tt band 7 then ran at 3.27 GHz at code 255 and 3.18 GHz at code 0. The
starving devices' drain junctions sit on the inverters' sources and hold the
charge of each edge, so the stages no longer starve and the current hardly
sets the delay. Even xns alone at 46/0.6 lowered band 7's f(I) exponent from
0.63 to 0.50 in ``tools/tables/ring_ftable.py``. Only the bias line is now
long, and the starving devices keep about their old drain junction area,
sized for the line's new gate levels.

Ring mirror across lengths drifts with temperature
--------------------------------------------------

With the ictl diode at 400/4 and xns at 36/0.4, the stage's share of ictl rose
28 % from -40 to 125 C, because the two lengths have different thresholds and
temperature slopes. The drift bench's margin fell to 1.38 % at tt and -1.03 %
at ss_hot against the 2 % project row (commit b9e0fe6). The NMOS line is now
at L 2 (diode 220/2, reference 27.5/2) with xns at 36/0.5, which rises 9 %
over the same range, and the margin came back to 5.01 % at tt and 2.93 % at
ss_hot.

Ring PMOS reference at one quarter
----------------------------------

Doubling the PMOS side's reference (xref 55/2 with the diode at 240/1.5, one
quarter of ictl) cut the ring line's share of the jitter estimate from 4.31 to
3.46 ps at tt (model bench), but the drift bench's margin at tt fell from 5.01
to 1.69 % against the 2 % project row, because the ring at -40 C and 1.71 V ran
8.8 % below its nominal frequency instead of 5.9 %. At that condition the
reference's drain sits at 0.34 V against 0.37 V at one eighth, behind the
4/0.15 enable switch. The cause was not isolated further in the time
available. The reference is back at one eighth (commit a1ecdad).

Filtered bias lines and leakage
-------------------------------

The first filtered ring line was 42.8 uA (7 %) short of its settled value at
ss_hot in the bias start-up bench. A disable PMOS on the filtered gate and
the open fast switch leaked about 3 nA into the filter's 9.6 Mohm, which moved
the gate by 27 mV. The disable now acts on the copy node, and the fast switch
is a T whose middle is held at the reference once it opens, so no device with
a voltage across it touches the filtered gate.

The same bench showed nb dipping 36 mV for about 100 ns when bias_fast fell,
because the fast sinks had drain switches and their channel charge went back
into nb as they dropped into triode. Their gates are now switched instead
(nbfast is tied to nb while bias_fast is high and grounded after it), which
also removed a 0.5 % ratio error that the drain switch's drop had left in the
fast copy.

Kit devices of 100 um width and more are binned to another threshold than the
16 um finger of the line's reference, which left the copy 0.4 % off. Every
device of the ring line is now a 16/1 finger with the kit multiplier.

The DAC's filtered gate line first missed by 3.6 uA at ss_hot although its
fast copy matched the diode within 25 uV. The fast switch's diffusion on the
filtered node leaks about 11 pA per um of width to the substrate at 125 C, and
an 8 um switch into 14 Mohm moved the node by 1.4 mV. The filter resistor is now
7 Mohm with the corner at about 1 kHz and the switch 4 um wide, which leaves
2.0 uA at ss_hot with a 600 ns wait. The ring and transconductor lines use T
switches whose outer half is 2 um wide for the same reason.

Unstepped ten cycles at ss_hot not in lock
------------------------------------------

The loop bench's unstepped ten cycles at ss_hot (commit 9d48fca, extracted
detector and pump, every other block a schematic) drifted from -8.3 to -65.8 ps
of skew, so their 41.76 ps of static phase error is mostly drift. The fb period
of the open-loop probe still fell by 3.9 ps over its three periods (1.5 ps at
tt), because the bias had not settled 80 ns after the ring started. The
modulator's fraction taken from that probe left the ring about 6.8 ps a cycle
fast. The fix we propose is a later probe and closing at ss_hot, or a probe
period taken forward along its own trend. At tt the same run drifted by 1.8 ps.

Small-signal peaking at ff_cold with N = 8
------------------------------------------

With the first table from the three corners' block tables (commit ac022d3), ff_cold
locked N = 8 in band 0 near code 106 at icp 2, and the model's response to 10 ps of
input peaked 5.07 dB at 4 MHz against the 2 dB row (100 ps: 0.45 dB). Running the
same transfer case alone on that block table with the modulated run less an
unmodulated one gave the same gains, so the excess is the loop's response and not
the limit cycle read beside it. At this corner one DAC code is about 2 MHz, so the
first-order modulator's steps are as large as the input. ki 1 left 2.64 dB and ki 0
1.60 dB; icp 3 gave 4.96 dB and icp 1 1.08 dB. The table now holds that entry at
icp 1 by hand (PINNED in tools/make_icp_table.py), which meets the peaking row and
leaves 2.9 MHz at 100 ps, under the held window. The modulator that steps twice a
reference cycle is the planned mend.

On the block tables of the CI run of 7be7677 (DAC reference 12 uA and base current
7/8 of the unit since commit eac3555) the table's own icp 2 at those presets gives
4.51 MHz at 10 ps with 0.38 dB of peaking and 4.57 MHz at 100 ps (model figures on
the committed tables with the logic of commit 4ef3164, ``modelbench.figures`` at
ff_cold), so the hand-set entries were dropped in commit 4ef3164 and the held
window's low edge is met at every N there in that run. The model's other corners
did not change. The earlier 5.07 dB was not rerun on today's tables with the
entry at icp 1, so which change removed it is not known.

Drift margin with the quiet currents
------------------------------------

Each helper branch kept the drift bench's margin on its own (ring 5.01 / 2.93 /
8.73 %, bias 5.55 / 8.78 / 3.07 % at tt / ss_hot / ff_cold), but the merged
circuits at commit ac022d3 gave 2.77 / -0.39 / 8.42 %. At ss_hot, band 6 and code
128 the ring ran 9.5 % slower at -40 C than at 125 C and 1.71 V, because the long
ring diode against short starving devices and the base current taken from an nb
sink both give the control current a positive temperature coefficient, and the
transconductor no longer adds its 143 uA at rest. The DAC reference is now 12 uA
and the base current 7/8 of the 10 uA unit, so the DAC reaches a fifth further at
about the same control current. The drift bench then gave 5.41 % at ss_hot (tt and
ff_cold higher). The larger LSB raises the modulator's share of the jitter by about
the same fifth.

DAC toggle with the long ring diode
-----------------------------------

The DAC's dump diode had been sized against the ring's 48/0.3 diode. With the ring
diode at 220/2, the 127/128 toggle left 3.44 / 3.87 / 3.35 fC at tt / ss_hot /
ff_cold against 3 fC. At L = 2 the charge moved with the width and did not fall
evenly: 48 um gave 9.4 to 14.1 fC, 72 um 2.5 to 3.0, 80 um 1.6 to 2.5, 86 um 1.1
to 3.6 and 96 um 0.6 to 5.2 fC. At 80 um the blocks bench's ring deck at ss_hot
found no operating point by gmin or source stepping, with KLU or with more steps,
though the sparse solver found one. The dump is 76/2, which gave 2.07 / 1.96 /
2.03 fC and solved at ss_hot.

Integrated jitter, the fourth attempt
-------------------------------------

After the three attempts above, this round built the plan's Noise section
instead of more current in units of the same density: filtered and degenerated
base current and filtered DAC and transconductor gate lines, a differential
transconductor with 1.75 times the gain per pump unit, a long ring bias line,
and icp chosen by the logic. Each part was measured on its own branch with the
model bench at tt against 37.97 ps on commit 9e552a1: the bias and DAC lines
alone gave 18.37 ps (bias 33.06 to 3.06 ps, DAC 4.36 to 0.70), the ring alone
30.03 ps (line 15.97 to 4.31, stages 6.82 to 5.11), the transconductor alone
21.62 ps at a 4.5 MHz loop. Together, with the DAC's reach raised for the drift
and the tracking gain at 1, the model bench on commit 55f634a gave 7.18 /
7.18 / 6.96 ps at tt / ss_hot / ff_cold, which meets the 8 ps row. The
modulator's quantisation is now the largest share (5.06 / 5.11 / 5.02 ps,
against 3 ps allotted), then the ring stages (3.52 / 3.56 / 3.36 ps, 3.5
allotted) and the ring's bias line (2.88 / 2.66 / 2.81 ps, 1.5 allotted). The
margin is thin, and the modulator that steps twice a reference cycle is the next
step. The held window note above was written on the earlier transconductor; with
the gain raised, the window holds at tt and ss_hot, and at ff_cold only N = 8 is
outside it.

Settling run stopped short of 30 locked cycles at ff_cold
---------------------------------------------------------

In CI of a478e2d the loop bench's settling run at ff_cold held lock for 5
cycles against the 30 of ``lock_corners``, while tt and ss_hot held 30. With
the tracking gain at 1 the sign reverses as little as every 40 cycles at
ff_cold, so lock came 2.47 us after release, and the run stopped at its 2.5 us
limit (the settling run's comment in commit 7be7677). Commit 7be7677 raises
the limit to 3.0 us of simulated time after release.

CI over its time and CPU budget
-------------------------------

With the unstepped ten cycles and the settling run's 3.0 us limit, CI of
7be7677 took 2779 s (139 minutes at three times, against 120) and its bench
runs added up to 227.98 minutes against 171. The loop bench alone took 1758 to
1941 s a corner, of which about 340 s went to block runs of every ring band,
and the unstepped run waited about 180 s for the stepped run's probe. Four
changes brought CI of 7666b50 to 1781 s and 161.29 minutes, and the divider,
detector and DAC benches gave the same figures to the digits that the
datasheet lists. KLU in
the divider, detector-and-pump and DAC decks (the divider took 149 s at tt
against 370 s). The drawn cell's deck runs the 100 MHz range alone, its
configuration's one row (95 to 106 s against 262 to 284 s). The loop bench
takes its start from the model on the committed block table of its corner and
runs the ring in that band alone (74 to 89 s of block runs). Its stepped ten
cycles run beside the settling run, which shortens its wall time but not the
CPU it uses. The loop bench's own CPU count fell from 1838 to 2048 s a corner
to 1146 to 1236 s. A second sign-threshold search started near the first
threshold saved three of twelve trials a sample, but moved the worst of 16
samples at tt from 7 to 12 ps within the flop's few-ps fuzz, so it was not
kept.

First half-cycle code alone is not the accumulator
--------------------------------------------------

With the modulator stepping twice a reference cycle, the logic testbench's
modulator checks failed on code alone: at a fraction of 0.5 the residue
advances by a whole code each cycle, so code stays at the lower neighbour and
only code_fall carries the bump (mean 127.0 for 127.5, and no toggle from
cycle to cycle). The checks now average both half-cycle codes, read just after
the falling edge so that code_fall belongs to the same cycle, and at 0.5 they
ask for the two codes to differ within each cycle. Anything that takes the
settled code from the logic must average both codes too, as the model bench's
settled code now does.

Writes refused after reading code_fall
--------------------------------------

The model driver first read code_fall in the read-only phase after the
falling edge and stayed there. The logic bench's driver writes the register
port from the model's advance to the next rising edge, and cocotb refused it
("Attempting settings a value during the ReadOnly phase"). The driver now
leaves the read-only phase 1 ps after the read.

Quantisation series a cycle out of step
---------------------------------------

The logicsim trace reads the accumulator after the rising edge that has
already taken it into the modulator, so the deterministic split compared each
code with the accumulator of the next cycle. With the small tracking steps the
error was small, but the split now pairs each cycle's two codes with the
reading a cycle before, and a test of the trace against the serial two-step
modulator from reset holds it so.

Held bandwidth over its row at ss_hot with 10 ps of input
---------------------------------------------------------

With the modulator stepping twice a cycle, the model bench at ss_hot read
5.58 MHz for N = 8 with 10 ps of input modulation, over the project's 5.4 MHz
row (the 100 ps input gave 4.96 MHz, and tt and ff_cold held the window).
The 10 ps response is not smooth: it read −2.59 dB at 4 MHz, −0.59 dB at
5 MHz and −5.50 dB at 6.25 MHz, and the bandwidth is read where it first falls
under −3 dB after its peak. The lock point there is code 102.96, so the
modulator's tone sits near 7.4 MHz, and the noiseless loop's deterministic
pattern (10 ps peak to peak) is as large as the input. The same case on the
single-step modulator was no smoother (+1.33 dB at 3 MHz, −1.86 dB at
6.25 MHz) but happened to cross −3 dB at 4.58 MHz. No fix is in yet: the 10 ps
tone measurement needs to be read apart from the modulator's tones before the
row can judge the loop at this lock point.

Rising-edge bank switched with the clock phases in the wrong order
------------------------------------------------------------------

The first two-edge DAC kept the old clock, ckb from ref through one inverter
and ck through a second. Its output stage is written from the falling-edge
bank's latch while ref is low and from the rising-edge bank's latch while ref
is high. ckb led ck on both edges, so the two write gates of each output
node handed over in one order on the falling edge and in the reverse order on
the rising edge. A 127/128 toggle through the rising-edge bank took -65 and
-70 fC at tt (both signs negative, so current was lost on every toggle)
against about +6 and +3 fC through the falling-edge bank. ck and ckb now come
from cross-coupled NANDs, so the clock that rises leads the one that falls on
both edges. Their series NMOS width sets the overlap, and 1.5 um gave 1.2 and
-1.8 fC at tt on both banks (DAC bench, schematic).

DAC toggle after the LSB shrank
-------------------------------

With the LSB at 2.67 uA and 96 LSB of fixed cells, the 127/128 toggle of the DAC
bench left 3.63 / 7.98 / 1.96 fC at tt / ss_hot / ff_cold against 3 fC. The dump
diode (76/2) now carried 341 uA instead of 508 uA while the bench's ring node
carried more, so dump sat 65 mV below it and every mid node moved charge on the
toggle. Narrowing the dump back to the current density it had before (50/2 at that
LSB) brought the gap under 8 mV and the toggle to 0.92 / 1.04 / 0.72 fC. The dump
is 54/2 at the 2.86 uA LSB that was kept.

DAC 1.5 times smaller than its drift reach
------------------------------------------

A DAC 1.5 times smaller (2.67 uA LSB, lock centre at code 96, 96 LSB of fixed
cells) left the drift bench 1.80 % at ss_hot against 2 % (up 1.80 %, down
2.65 %), though the block tables had promised about 2.6 %. The ring's drift
with band and code held rose from 6.77 to 7.76 % (fall) and from 5.87 to 6.32 %
(rise) at ss_hot. Units of twice that current density (one 2.67 uA unit a LSB)
gave 1.75 %, so the density was not the cause. The DAC is now 1.4 times smaller
(2.86 uA LSB, 83 LSB of fixed cells), which left 3.28 % at ss_hot.

Lock time of targets inside the bottom drift reserve
----------------------------------------------------

With the lock centre at code 96 and one drift reserve of 76 codes for both rails
(the top rail needs 58 to 76 codes for the largest fall, 8.3 % at tt, the bottom
only 8 to 31 for the largest rise, 6.2 % at ss_hot), a target about 3 % below a
band's centre settles inside the bottom reserve and moves one band slower before
lock. The logic bench on the first tables of this DAC missed the 4.5 us lock budget
in five of its band-step cases, and on the tables with the longer switches in 14
(``lock_step_tt_0.9521`` to ``0.9290``, ``lock_step_ss_hot_0.9478`` and ``0.9160``,
``lock_step_ff_cold_1.0923`` to ``1.1360``). Each settled at code 56 to 75 and moved
one band slower (at ff_cold 1.1360 from band 1 to 0 at code 56, lock at 5.23 us). The
model bench at tt on the first tables counted 40 band moves in 255 lock cases and a
slowest lock of 5.45 us against the 5 us row (3.94 us without a move). The mend we
propose is a reserve for each rail, so that the bottom one follows the rise alone,
and a hop preset that saves the walk after it.

DAC top code off the sum of its bits at ff_hot_low
--------------------------------------------------

At ff, 1.71 V, 125 C the block table refused the DAC again after it shrank: code 255
sat 1.72 uA (0.61 LSB) off the sum of its bits in the characterisation's held
transients, while the dac bench's operating points gave 0.40 LSB. Sources of twice
the area at L = 2 moved it only to 1.60 uA, so the cells' output conductance was
not the cause. The switches at twice the minimum length (0.42/0.3, their dummy
loads with them) brought it to 0.31 LSB, so the short switches' leakage and channel
modulation against the ring node's rise was. The 127/128 toggle then left 1.73 /
2.86 / 1.80 fC at tt / ss_hot / ff_cold.

Run-time report gave wall time as CPU time
------------------------------------------

``make cpu-minutes`` added up the wall time of every bench run and printed the
sum as CPU-minutes. The loop, model and logic benches run two or more
simulations at a time, so their CPU time is well above their wall time (the
logic bench under ``signoff sim`` here took 41 s of wall time and 78 s of
CPU). The report now prints the wall-time sum as wall-minutes, and the
CPU-minutes only from the ``bench_cpu_s`` figure that a command bench prints
(user and system time of its own process and of every process it waited
for). ngspice's log of a deck run holds no CPU time, so the report lists the
deck benches as having no CPU record instead of counting their wall time.

Logic power was read without switching activity
-----------------------------------------------

The flow bench gave only OpenSTA's vectorless power of the logic, 3.03 / 4.37
mW at the slow and fast Liberty corners, and the SDC times fb at 3 ns for the
band search's fastest ring, so the fb clock tree was costed at 3.3 times its
rate in lock. The flow now goes on to an Icarus run of the RTL around the model
at N = 10 on the committed tt block table, dumps 400 reference cycles from 50
cycles after lock, and reads that activity into the routed netlist at the
typical Liberty corner with every clock at its period in the VCD. Register
names are matched through the instance names that synthesis builds from the
RTL, because the flow buffers register outputs onto new nets, and the one-hot
state registers that synthesis re-encoded are left to propagation. The run of
``make flow`` on 03d27a7 gave 2.02 mW (2.72 mW vectorless with the same
clocks), with 94 % of the registers and 12.7 % of all cell outputs carrying
activity from the VCD.

Gain count too coarse on the prescaler in the planned window
------------------------------------------------------------

The plan expected about 800 prescaler counts in a 32-cycle window. The
prescaler output rises twice an fb period, so in lock it runs at 200 MHz and a
window of 32 reference cycles holds 200 MHz x 320 ns = 64 counts (80 at
250 MHz). A code step of 64 in such a window moves the count by 6 to 9 at the
committed tables, so one count is 11 to 16 % of the gain. The gain windows now
sit 128 codes apart about the preset, which cancels the ring's curvature to
first order (its gain falls by about 0.4 % a code along a band), and each
counts 24 cycles. The difference at the lock points is then 12.3 to 22.4
counts, so one count is 4.5 to 8 % of the gain (``make icp-table`` on the
committed tables).

Loop closed on the high gain code
---------------------------------

The first gain sequencer started the pump on the edge that loaded the preset
back, so the DAC still ran the high window's code for a cycle and a half after
closing, and the RTL testbench read code 210 at the closing for a preset of
150. The sequencer now holds the pump off for two cycles with the preset back
at the DAC. The same testbench's loop model kept pairing fb edges with ref
edges from before a pump-off gap, so after a hop it pulled the ring the wrong
way and never locked again. It now pairs edges afresh while the pump is off,
as the detector does in reset.

Lock time with the gain count
-----------------------------

The two gain windows cost 2 x 31 cycles plus 2 after the search, and moving
the last two search windows onto the prescaler (16 cycles against fb's 32,
with the same counts) saved 32. The model's lock sweep on the committed tables
then gave 4.695 / 4.185 / 4.205 us at tt / ss_hot / ff_cold against 4.485 /
4.155 / 3.925 us before. A gear step of 3 instead of 2 gave 4.745 / 4.725 /
4.775 us, and a gear that also stepped down after 32 cycles without a reversal
at ki 4 and below gave 4.685 / 4.645 / 4.635 us, so neither was kept. The
pull-in hold went from 20 to 12 cycles (four of sign latency and two of the
proportional path's time constants, as its comment says), which gave 4.235 /
4.155 / 4.205 us, still over the 4.0 us aim. The lock detector's two quiet
windows of fb take 76 cycles of that and are the next place to look.

Pump codes too coarse for a steep ring
--------------------------------------

With ring gains bent to 1.6 and 1.8 times the tt table's about the 1.0 GHz lock
point, the rule needs 2.2 to 2.5 pump units, and 2 or 3 units leave the
estimate under 4.0 or over 5.4 MHz (the logic bench's ring_gain cases, listed
as misses). The window is 1.35 wide and the estimate's 10 and 100 ps figures
span 1.16 of it, so a pump step must be at most about 1.16, which linear codes
give only from 6 units up. A pump unit of about 0.7 of today's (ib_cp) puts the
tt lock points near 5 to 6 units and the 1.8 ring near 3, and the whole range
of 0.7 to 1.8 needs about 6 to 16 units, a fourth icp bit.

Deterministic jitter dropped the 50 MHz tone at tt
--------------------------------------------------

With the modulator stepping twice a cycle, the model bench at tt stopped because
the quantisation (1.80 ps) exceeded the in-band jitter of the model's own ring edges
(0.38 ps). In lock the bang-bang dither alternates every cycle, and near code 107.75
the two half-cycle codes repeat every two cycles, so both put a tone at exactly
50 MHz, the top of the band. The edge spectrum takes its frequency axis from the
fitted edge period. In the logic run on the committed tt table that period was
0.24 ppm under 1 ns, so the 50 MHz bin sat at 50.00001 MHz and was dropped. The
quantisation kept its bin only by the last digit of the bin frequency (at 996 half
cycles it rounds over 50 MHz and is dropped too). The model loop run directly with
the two-step codes at fraction 0.75 gives 1.85 ps from its edges with that bin
counted and 1.82 ps from the quantisation, so the quantisation was the right figure.
Both spectra now count a bin within half its spacing of a band edge as on the edge.
The logic run on the committed tt table then gives 2.04 ps from the edges (1.86 ps
before) against 1.72 ps of quantisation.
The model bench at tt then gave 1.77 ps of deterministic jitter from the edges, all of
it counted as quantisation, and 5.32 ps in all (model, random part an estimate from
device noise).

Gain count alone could not hold the window at the corners
---------------------------------------------------------

With the smaller DAC the gain count's rise fell to 9 to 12 counts over two
24-cycle windows 128 codes apart, so one count is 8 to 11 % of the gain. With
the rule alone the model bench at ss_hot read 3.75 MHz at N = 10 (icp 3 where
icp 4 was needed), under the 4.0 MHz held window. Windows 192 codes apart
doubled as a bias, because near a rail the pair moves inward and then measures
the gain away from the preset (ss_hot's N = 8 and N = 10 lock points read the
same rise while needing different codes). A 32-cycle window cost 0.16 us of
lock time and still left a miss at ss_hot, N = 9. The pump's codes step by 1.25
to 1.5 times against a window 1.35 wide, which leaves no room for a count
error. The table now comes first, and the rule takes over only where it parts
from the table by two codes or more. The model bench then held 4.25 to 5.13,
4.52 to 5.15 and 4.38 to 5.40 MHz at tt, ss_hot and ff_cold (runs of this
design outside CI). The held window at 10 ps of input at ss_hot, which the
two-step modulator had taken to 5.58 MHz, reads 5.15 MHz on this design.

DAC toggle after the rising-edge bank and the longer switches
-------------------------------------------------------------

With the rising-edge bank and the 0.42/0.3 switches together, the skewed 127/128
toggle of the DAC bench left 2.70 / 3.62 / 1.92 fC at tt / ss_hot / ff_cold
against 3 fC. The two halves had opposite signs (+1.34 fC up and -3.62 fC down at
ss_hot), so most of it was not the make-before-break overlap, which gives one sign
both ways, but a delay between bit 7 and bits 0 to 6. The dummy gates that load
bits 0 to 6 up to 128 switches had their channels at vdda, so they inverted early
in the gate's fall and loaded their drivers more than real switches, whose
channels sit near the ring node. The longer switches doubled that gate charge and
the delay with it. With every dummy's channel moved to the dump node the halves
swapped sign (-2.45 and +0.69 fC at ss_hot). Three fifths of each dummy on dump and
two fifths on vdda gave 1.08 / 1.19 / 0.60 fC at tt / ss_hot / ff_cold (DAC bench,
schematic), with sum_gap_lsb unchanged at 0.030 / 0.112 / 0.021 LSB.
At the crossings the toggle still keeps one sign both ways, the driver ratio's
overlap error noted above: 4.22 fC at ff_hot_low and 7.16 fC at ss_cold (6.43 and
8.28 fC before the change), with sum_gap_lsb 0.199 and 0.027 LSB.

Operating point of the DAC characterisation at tt
-------------------------------------------------

After the DAC's dummy switch gates moved onto dump, CI's model and loop benches
stopped at tt: the operating point of the characterisation's DAC transient failed
gmin and source stepping and fell back to a transient operating point, which the
block runs refuse. ss_hot and ff_cold were not affected. The same deck without KLU
and the deck with KLU and a shunt of 1 Tohm on every node both converged; the shunt
was kept (under 2 pA against a 2.86 uA LSB). The blocks bench at tt then ran
through (dac_lsb_ua 2.857).

Held bandwidth at ff_cold moved by the DAC's dummy gates
--------------------------------------------------------

The model bench at ff_cold read 5.40 MHz at N = 10 with 10 ps of input before the
DAC's dummy switch gates moved partly onto dump and its characterisation deck got
a shunt, and 5.89 MHz after (100 ps of input: 5.29 and 5.30 MHz), over the 5.4 MHz
project row. Band, code and icp were the same in both runs. The 10 ps transfer is
read amid the two-step modulator's own deterministic pattern (about 9.5 ps peak to
peak), so a small change of the DAC table moves it by a tenth. Not mended yet: the
10 ps point needs a reading that keeps the modulator's tones out of the fit.

Flow power run without the prescaler clock
------------------------------------------

CI's flow bench stopped at the power step (``power: clock pre has no period in the
VCD``), so the three flow rows were not measured. The model drives the gain
counter's clock ``pre`` only while the pump is off, when the logic counts it, and the
flow's activity run starts its dump in lock. The prescaler runs whenever the divider
does, so the activity run now asks the model to keep ``pre`` running in lock
(``pre_always`` in the model and the logic simulation). The flow bench at tt then
ran through: activity power 2.99 mW against 2.02 mW before ``pre`` existed.

Drift margin read on a DAC kicked at the operating point
--------------------------------------------------------

CI gave ``dac_drift_margin`` -5.41 % at ss_hot, where the dacsize work had read
3.12 %. The drift and vco benches drive the DAC through its two latch banks. One
bank is closed for each half of ref's cycle, and the operating point found the
closed bank holding 0 whatever the code, so the DAC stepped from 0 to the code at
ref's first edge and kicked its filtered gate line, whose 175 us time constant
holds the kick through the run. At ss, 1.71 V, -40 C the ring ran 3.4 % slow at code
96 (0.834 against 0.863 GHz). The old single-bank DAC had the same fault the other
way: its flops came up between the rails at the operating point and kicked the line
up, so its 3.12 % was high too. With initial conditions that hold the code in both
banks (both benches, reset per run) the margin read -2.12 / 4.12 / 10.69 % at
ss_hot / tt / ff_cold: cooling from 125 C to -40 C slows the ring 12.7 % at ss_hot
with band and code held, beyond the 1.4 times smaller DAC's reach. The LSB went
back up 1.33 times to 3.81 uA (ib_dac 17.14 uA, 38 LSB of fixed cells, dump load
72/2 for the same density); the drift bench then read 3.86 / 10.45 / 17.60 %
(schematic, drift bench at each corner).

Held bandwidth at ff_cold: the tracking kick
--------------------------------------------

After the DAC went back to a 3.81 uA LSB the model bench at ff_cold locked N = 9
in band 0 at code 113 with icp 3 and read 5.16 MHz at 100 ps of input but 5.58 MHz
at 10 ps, over the 5.4 MHz project row (icp 2 rates under 4.0 MHz there). Trials of
that transfer run alone with the logic changed in a copy put the 10 ps figure at
5.58 / 5.32 / 5.11 / 4.91 MHz for a tracking kick of 16 / 8 / 4 / 0 steps: the
kick that each sign reversal gives the accumulator at the tracking gain was the
largest part of the bang-bang path's gain at small amplitude. The kick is now 4
steps. The model bench then read 5.11 / 5.12 MHz (N = 9) and 5.22 / 5.21 MHz
(N = 10) at ff_cold and every model row held at the three corners; the peaking at
ff_cold, N = 8, 10 ps rose to 1.64 dB at 0.25 MHz (0.24 dB at 100 ps), under the
2 dB row. Generator trials of the loop resistor at 0.85 to 1.1 times its value
left 3 to 22 table lines outside the window in every case, so no single R Gm
scale fits every lock point with the pump's 1.33 step from 3 to 4 units.

The model at the crossings on the 3.81 uA DAC
---------------------------------------------

``make crossings-model`` on commit 56b34be met every binding row at ss_cold,
ff_hot_low and fs_cold, where the 1.4 times smaller DAC had missed 6 MHz at
ss_cold. It missed the 6 MHz row at sf_cold (6.84 MHz at N = 9, which locks in
band 5 at code 85 with icp 4, the code that the table holds there for ss_hot's
lock) and the 8 ps jitter row at ff_highrc (8.074 ps, 3.36 ps of it
quantisation), and it did not run at ss_lowrc, where one ring run of the block
characterisation failed gmin and source stepping and fell back to a transient
operating point, which the block runs refuse. A 1 Tohm shunt on every node of
the ring deck, as in the DAC deck, only moved the failure to another ring run
(tried on a copy, not kept). Not mended yet; each is listed in
``signoff/pending``. The run's report line for ss_lowrc carried this checkout's
absolute path into the crossings document, so the generator now writes paths
relative to the repository.

Logic bench cases and CI time on the 3.81 uA DAC
------------------------------------------------

With the new constants two logic bench cases missed and are listed with their
reasons: the hop case now places its code in the middle of a 97-code top reserve,
so it locks in band 5 at code 131 with an icp written for ss_hot's lock (5.51 to
5.81 MHz against the window), and a target between bands 6 and 7 at ss_hot makes
the search take two more windows (4.715 us against the bench's 4.5 us budget, the
5 us row holds). A tracking kick of 0 or 4 steps changed neither. CI of 56b34be took
3921 s. Its loop bench took 2623 to 2817 s a corner, the model bench 1002 to
1113 s, the flow 981 s and the logic bench 151 s, so at three times each is over
its time-out (100, 40, 35 and 5 minutes) and CI over 120 minutes. The loop
bench's settling run took 794 s a simulated microsecond at tt against 336 s in CI
of 7666b50; the cause is not found yet, and the fix belongs to the CI-time work
of the release.

Lock time over the 4.0 us aim
-----------------------------

CI of 56b34be gave a slowest lock of 4.155 / 4.335 / 4.265 us at tt / ss_hot /
ff_cold against the aim of 4.0 us, a fifth under the 5 us row. The search and the
gain count close the loop after 232 to 236 cycles in every case, so the spread is
in the acquisition (a median of 110 to 127 cycles after closing, the slowest 185
to 204). Lock sweeps of the model alone on the committed block tables (the model
bench's lock cases, run outside CI) showed four causes in the slowest cases. A
gear step taken while the sign chattered about the target after a step back, with
nothing to take back, still took back eight steps, and the next gear then needed 60
to 80 cycles to return. The step from gain 4 to 2 waited about 20 cycles for its
reversal. At the tracking gain the lock rule waited for two fresh reversals,
although the one that stepped the gain down already showed the target crossed. And
a preset from the search's one count could be 10 to 15 codes off, or clamped at a
rail. The sequencer now takes nothing back after a run of under eight cycles, goes
from gain 4 straight to the tracking gain, and presets from the line through the
two gain counts. The lock rule counts the step-down reversal as the older of its
two, and its quiet windows before lock count the prescaler over 16 cycles instead of
fb over 32. Together they gave 3.855 / 3.965 / 3.845 us in the same sweeps. Leaving
out any one of the first four gave 3.975 to 4.005 us at one corner or more, and the
prescaler windows took ss_hot from 3.995 to 3.955 us. Trials that did not help: a
hold-off of 4, 6, 12 or 16 cycles against 8 (4.25 to 4.74 us), a gear step of 3, a
step back of 5 or 13 steps instead of 9, and a band settle of one cycle, which moved
the tt search for N = 8 onto another band by one count.

The line's first form, a combinational divide, left the flow at -18.1 ns of slack at
the slow Liberty corner (a 28 ns path, 4443 cells against 3063). A reciprocal table
with the multiply in the same cycle left -2.9 ns, and with the product registered
-0.8 ns, so the counts and the product are now registered in turn after the high
window ends, and the preset moves two cycles later, which costs those cycles.

Quantisation over its 2 ps share at ss_hot and ff_cold
------------------------------------------------------

CI of 56b34be gave a quantisation share of 1.17 / 2.78 / 2.93 ps at tt / ss_hot /
ff_cold against the 2 ps allotted. The share follows the accumulator's fraction at
the N = 10 lock point (code 99.3, 101.1 and 105.2). A first-order modulator at a
fraction a puts its tone at a times its 200 MHz rate, so fractions of 0.3 to 0.7 put
it above the 50 MHz band, while fractions near 0.1 or 0.9 leave it in band, just
above the loop. ``tools/tables/modulator.py`` (the modulator alone, through a
second-order loop at 5 MHz and 2.5 MHz a code, not the model bench) gives 1.2 to
1.4 ps at fractions of 0.3 to 0.5 and 2.6 to 3.3 ps at 0.02 to 0.2 and at 0.9. The
earlier attempts cut the step itself: the modulator stepping twice a cycle, and a
DAC 1.5 and 1.4 times smaller, which the drift bench refused at ss_hot (see above),
so the LSB stays where the drift margin puts it. A MASH 1-1 modulator gives 1.9 to
2.0 ps at every fraction in the same script, but twice the open-loop peak-to-peak
time error (24.6 against 12.5 ps), and the link tracks random jitter better than a
deterministic pattern, so it was not built. The share stays over its allocation at
ss_hot and ff_cold, and the jitter row holds with it (5.71 and 5.65 ps against 8).
The deterministic jitter's peak to peak in the model (12.14 / 10.74 / 16.22 ps in CI
of 56b34be, against the 12 ps aim) has the same root, because the first-order
pattern alone spans 12.5 ps open loop at every fraction in the same script.

With the doubled ring stage the lock points moved (code 100.5, 100.0 and 112.6 at
N = 10), and CI of c2175d5 gave 1.71 / 2.70 / 1.81 ps at tt / ss_hot / ff_cold, so
the share now meets its allocation at tt and ff_cold and stays over it at ss_hot,
where the fraction is near 0. At the crossings it is 2.05 to 3.32 ps. The
deterministic jitter's peak to peak is 15.11 / 10.37 / 17.33 ps against the 12 ps
aim. A fraction-independent share needs a finer LSB at the same reach (a ninth DAC
bit, which the specification's 8-bit DAC rules out) or a modulator clocked faster
than twice the reference, neither of which was tried.

Ring PMOS reference at one quarter: the enable switch
-----------------------------------------------------

The drift bench now holds the DAC code from the operating point, so we ran the
quarter reference again (xref 55/2, PMOS diode 240/1.5). With the 4/0.15 enable
switch it read 3.35 % at ss_hot and 10.14 % at tt, against 3.86 and 10.45 % at one
eighth. With the switch at 16/0.15 it read 4.00 / 10.60 / 17.70 % at ss_hot / tt /
ff_cold. The slowdown from 125 to -40 C was the same in both (7.22 and 7.17 % at
ss_hot), but the DAC's upward reach was 25.0 % with the narrow switch and 25.8 %
with the wide one. At ss, 1.71 V and -40 C, pbias sits at 0.35 V with 1.4 mA of
ictl (operating point of the ring alone), so the narrow switch's drop at twice the
current takes the reference's drain towards triode at the top of the DAC range and
trims the reach there. The 1.69 % of the first trial was read before the drift
bench held the DAC code, so it cannot be compared. The model bench with the wide
switch gave a line share of 2.35 ps at tt and 2.64 ps at fs_cold (crossings
configuration), against 2.92 and 3.24 ps.

Longer NMOS starving device
---------------------------

Split by device with a scratch script, the model bench's own ring noise run
(quarter reference, tt and fs_cold) puts the NMOS starving device at 63 % of the
stage's phase noise at 1 MHz at tt and 90 % at fs_cold, mostly flicker. We gave
it more gate area at the diode's current density, 52/1 and 88/2, folded so that the drain junction stayed
near its 10 um2 (ad 7.54 and 12.76). A test deck at tt put the relative flicker
current at 1 MHz 3.6 and 11 times lower. Both missed the drift bench at ss_hot
(-11.73 and -12.94 % against the 2 % row): the ring slowed 14.3 and 11.8 % from 125
to -40 C against 7.2 %, and the DAC's upward reach fell from 25.8 to 16.3 and
14.8 %, because the larger device flattens f(I) as in the note on long starving
devices. With 88/2 the model bench at fs_cold gave 1.64 ps of stage share and
2.58 ps in all, but at a ring gain of 0.289 against 0.487 GHz/mA, and missed the
5 us lock row (7.3 us). Neither was kept.

Source degeneration of the starving devices was not tried. The jitter estimate
copies only the stage's xpi, xni, xps and xns and the line's xdiode, xref and
xpdiode into its noise deck, so a source resistor would be left out and the
device's source would float there.

Doubled ring stage that ran fast
--------------------------------

Doubling every device and capacitor of the stage (with the quarter reference at
55/4 twice) left the model bench's jitter at 4.45 / 5.05 / 4.15 ps at tt / ss_hot /
ff_cold and 4.01, 4.80 and 5.44 ps at fs_cold, ff_hot_low and ff_highrc, but the
ring ran 5 to 8 % fast in the vco bench, because the wire and the taps did not
double and the long reference gives the PMOS side about 8 % more current. It
locked at lower codes, where the ring's gain is higher, and missed the held
bandwidth's 5.4 MHz at ss_hot (5.42 MHz) and at ff_highrc (5.53 MHz, with 5.025 us
of lock time against 5 us). The same stage with the reference at
55/2 stopped the model bench at ss_hot, where one ring run of the block
characterisation found no operating point by gmin or source stepping. Trimming
the bank to 2.1 times its unit sizes, the fixed load to 6.22 x 2.75 and the wire
to 4 fF put every band within about 1 % of its old place. That held every row at
ss_hot but missed the held bandwidth at tt, 5.59 MHz at N = 9 with 10 ps of input,
where the lock sat at code 114.0 (4.45 MHz with 100 ps). A fixed load of
6.02 x 2.75 moved the lock to another code and held it.

Held bandwidth at ff_highrc with the doubled stage
--------------------------------------------------

With the doubled stage, the quarter reference at 55/4 twice and the fixed load at
6.02 x 2.75, the crossings' model bench at ff_highrc met the 8 ps jitter row
(6.36 ps against 8.07 ps) but read 3.80 MHz against the held bandwidth's 4 MHz low
edge, where it had read 4.11 MHz. It locked N = 10 in band 5 at code 79.9 with
icp 2 and a ring gain of 0.821 GHz/mA. The icp table and the block tables were
not regenerated for the new ring, and that is the fix we propose. The doubled stage
has since gone into the committed ring with those tables regenerated (Doubled ring
stage on its own tables). At fs_cold the same run now holds the window (4.31 to 4.87 MHz, 2.84 MHz before), and at sf_cold
the 6 MHz row holds (4.50 MHz, 6.84 MHz before).

Ring operating point and the DAC's top code at ss_lowrc
-------------------------------------------------------

``make crossings-model`` on 8ad9039 again stopped at ss_lowrc (ss, 1.71 V, 125 C,
low wiring RC) in the ring's block characterisation: band 6 at code 0, run in the
same ngspice session after the band's probe at code 255, failed gmin stepping and
source stepping and fell back to the transient operating point. The same deck run
alone converged by source stepping, so the failure depends on the state the session
left. With 1000 iterations a gmin step (``itl1``) in place of the default 100, gmin
stepping itself converged in both orders, and the ring runs at ss_lowrc now finish.
The model bench then stopped one step later, at the DAC's table: code 255 sat
2.79 uA off the sum of its bits (0.63 of a 4.43 uA LSB). The dac bench at ss_lowrc
reads 0.568 LSB against the 0.5 LSB row and a 127/128 toggle of 5.03 fC against
3 fC. It looks like the top-code compression of the design review's XC3 at the
other hot, low-supply corner, but its cause was not isolated. Not mended yet, and
listed in ``signoff/pending``.

With the doubled ring stage, ``make crossings-model`` on c2175d5 stopped at
ss_lowrc in the ring's characterisation again, now in band 3 at code 0, with the
1000 iterations in place. A batch replay of that session's commands converged by
source stepping with the deck as it is, and without the ``gminsteps`` option, so
with ngspice's dynamic gmin stepping, every operating point of the replay converged
at the first step. That option was not changed, because the model bench at ss_lowrc
stops at the DAC's top code past this point anyway, and the change would need the
block tables of the three corners and CI run again.

Doubled ring stage on its own tables
------------------------------------

With the doubled stage in the ring we regenerated the block tables and the icp
table and took the sequencer's constants from them and from the drift bench. The
ring now slows by up to 8.9 % at ss_hot with band and code held (11.4 % before),
so the top drift reserve went from 97 to 79 codes. The other constants kept their
values. The model bench (schematic) then met every row at tt, ss_hot and
ff_cold, but lock took 4.025 us at tt against the 4.0 us we aim for (3.855 us
before). The slowest case is N = 10 with the ring scaled by 1.1385, which locks in
band 3 at code 101 with icp 4 and 171 cycles after closing. A count step of 14
codes instead of 13 gave the same 4.025 us, so it was not kept. In that case the
gear reaches the tracking gain 127 cycles after closing, and lock comes 43 cycles
later without a fresh reversal. Lock sweeps of the model on the new tables (outside
CI) with other constants gave 4.005 / 3.955 / 3.955 us at tt / ss_hot / ff_cold for
a pull-in of 10 cycles, 4.045 / 3.915 / 3.775 us for 14, 4.435 / 4.265 / 3.895 us for
a hold-off of 6 and 4.295 / 4.165 / 3.945 us for 10, and a count tolerance of 3
instead of 2 in the quiet windows changed nothing. None met 4.0 us at every corner,
so the constants stay, and the 4.025 us at tt stays over the aim (the 5 us row
holds).

The logic bench has one new listed miss, icp_hop_ff_cold. With the smaller
reserve the case places its code at 216 in band 1 and, after the hop, locks at
code 149.0 in band 2 with a ring slowed to fit, where icp 3 rates 3.96 to 4.24 MHz
and icp 4 would rate over 5.4 MHz. The pump's step from 3 to 4 units is 1.31, and
the estimate's own spread leaves room for a step of only 1.26 in the window. Two
listed misses now pass (icp_search_ff_cold_n10 and ring_gain_n10_0.70) and left the
list. In ring_gain_n10_1.60 the gain count's rule no longer takes over from the
table (icp 3 at 8.13 MHz against icp 1 before), which we have not traced either.
One candidate: the regenerated rule's second threshold moved from 22 to 23 counts,
so a rise of exactly 23 now gives icp 2, one code from the table's 3, and the table
holds. The case's own rise was not read out, so this is not confirmed.

Settling run at ff_cold that ran to its limit
---------------------------------------------

In CI of c2175d5 the loop bench's settling run at ff_cold, on the doubled ring
stage, declared lock at 1759.9 ns and held it, but the sign reversed only twice
in the locked cycles that followed, so the run's stop rule (30 locked cycles and
four reversals) was never met and it ran to its 3.0 us limit (3.020 us simulated,
2761 s, 57 cycles held). The lock row counts held cycles and is met, and the
unstepped ten cycles started from the settled skew (2.87 ps). Why the sign
reversed so rarely there was not looked into. The stop rule was not changed in this
round; it belongs to the CI-time work, where the settling run is to stop at lock
plus 30 cycles.

DAC line a quarter low after the bias wait
------------------------------------------

When the DAC's reference sink xdac grew from 5.143/1 to 6.857/1 for the 3.81 uA
LSB, its fast sink stayed at nine fingers of the old width. While bias_fast was
high the DAC's reference then carried 7.75 times its current into a diode
widened ten times, so the filtered gate was driven to the gate voltage of 0.775
of the diode's density. After bias_fast fell only the 7 Mohm and 25 pF filter
brought it back, with a time constant of about 200 us. In the bias start-up
bench at tt the DAC gave 34.0 LSB (135 uA) less than its settled current 100 ns
after the fall. The loop declares lock at about 3.4 us, so the integral path was
left chasing the line for most of a millisecond after lock while the
proportional path carried the difference as static phase error. None of our rows
saw it, because the settling run, the
ten-cycle runs and the model's block tables all start from settled bias, and no
row read the start-up bench. The fast sink is now nine fingers of xdac.

With the sink mended, a restart (en low for 2 us, then set) still left the DAC
2.11 LSB and the ring's base current 1.70 LSB over their settled values at tt.
The level-shift node d2 kept its charge on xcd2 while en was low, so at the next
enable the follower xls held pb high and the core came up about 400 ns later than
from a first start, while the fast copies were still slewing the filtered lines
when bias_fast fell. d2 is now grounded while en is low. The start-up bench now
starts the blocks after a supply ramp and again after a restart, and rows
bias_start_dac and bias_start_lines hold both lines within one LSB 100 ns after
each fall. It reads 0.09 / 0.33 / 0.10 LSB for the DAC and 0.21 / 0.17 / 0.19 LSB
for the ring's base current at tt / ss_hot / ff_cold (signoff sim of the bench,
schematic, detector and pump extracted).

Ring operating point at ss_hot with d2 grounded
-----------------------------------------------

The first CI run with d2 grounded while en is low (commit 433e84e) stopped in the
model bench at ss_hot. In both ring chains of the block characterisation one
band's operating point failed the deck's 20 fixed gmin steps and then source
stepping, and fell back to the transient operating point, which the block runs
refuse. A replay of the chain (band 7, 5, 3 and 1) with the CI's cells failed
the same way with d2 grounded, with or without the new fast sink, and passed with
the sink change alone and with the old bias. The new device is off with en high,
and how it moved the solver's path was not traced. The replay also passed with
the new bias once the deck left gmin stepping to ngspice's dynamic scheme. The ring deck now uses that, as the ss_lowrc note above had found
converging. The replayed frequencies of both chains at tt, ss_hot and ff_cold
came within 7e-5 of the committed block tables.

Datasheet silent on writes lost after reset
-------------------------------------------

The register section said only that a register is written on the rising edge
of ref with ``we`` high. ``kaurel_logic`` releases its reset through two flops
on ref and holds the register block in reset until then, so a write on the
first or second rising edge of ref after rstb rises is lost, and a host that
writes ndiv or band at once runs at the reset values (N = 10, band 3) with
nothing to show it. The section now says that writes are taken from the third
rising edge. This was read from ``kaurel_logic`` and ``kaurel_regs``; no
simulation was run for it.
