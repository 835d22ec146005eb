* kaurel_div: TSPC pulse-swallow divider, N = 8 + nsel
*
* A 2/3 TSPC core and a divide-by-2 (C) form the 4/5 prescaler, and the program
* counter (P) counts M = 2 prescaler cycles, so N = 4 M + S with S = N - 8. With M = 2
* the swallow counter is only a decode of C, P and nsel, which lets the core divide by 3
* once in one prescaler cycle (nsel = 1) or in both (nsel = 2). nsel = 3 decodes like
* nsel = 2 and divides by 10. rstb low clears every flop asynchronously and
* holds fb high.

* 2/3 core flop, a' = not(a + b m) on the rising clock
* Stage 1 carries the core's NOR, so the flop has no gate in its loop. Reset holds n2
* high and pulls a low. With these sizes the divider counts correctly from 0.6 to
* 2.0 GHz at ss_hot and to 3.0 GHz at ff_cold, and first miscounts near 2.6 GHz at ss_hot.
.subckt kaurel_div_ff23 vdd vss clk a b m rst rstb
* 2/0.15: three-high stack under the clock PMOS
Xp1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 x2 b x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3 x2 m x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp4 n1 clk x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.84 and 1/0.15 LVT: single and two-high pull-down
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn2 n1 b y1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 y1 m vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: precharge
Xp5 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.15: reset hold, never fights because Xn6 is off
Xp6 n2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.26/0.15 LVT: three-high evaluate stack
Xn4 n2 n1 y2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn5 y2 clk y3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn6 y3 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 1.26 and 1/0.15: output stage, drives four gates and an inverter
Xp7 a n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn7 a clk y4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn8 y4 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.15 LVT: reset pull-down, smallest LVT with a model
Xn9 a rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kaurel_div_ff23

* prescaler flop, q' = not d on the rising clock, reset to q = 0
.subckt kaurel_div_ffp vdd vss clk d q rst rstb
* 1.5/0.15: two-high input stack
Xp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn1 n1 d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate, output and reset devices sized as in the core flop
Xp5 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6 n2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn4 n2 n1 y2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn5 y2 clk y3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn6 y3 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xp7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn7 q clk y4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn8 y4 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn9 q rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kaurel_div_ffp

* program counter flop, standard threshold, clocked at a quarter of the input or less
.subckt kaurel_div_ffs vdd vss clk d q rst rstb
* 0.65 to 1/0.15: about two thirds of the prescaler flop, which is ample at a quarter rate
Xp1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xp5 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xp6 n2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn4 n2 n1 y2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5 y2 clk y3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 y3 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn7 q clk y4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn8 y4 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn9 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kaurel_div_ffs

.subckt kaurel_div vddd vss in nsel1 nsel0 rstb fb pre

* input clock buffer
* 0.65/1.26: light load on the ring tap
Xpi1 inb in vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xni1 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* 1.5/3: about 40 fF of clock gates and wire, FO3 (tools/tables/inv_chain.py)
Xpi2 clk inb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xni2 clk inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire estimate
Cclk clk vss 4f

* reset buffer
* 0.65/1: minimum inverters, reset is static
Xpr1 rst rstb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnr1 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xpr2 rstbi rst vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnr2 rstbi rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* 2/3 core
XA vddd vss clk a b m rst rstbi kaurel_div_ff23
XB vddd vss clk a bq rst rstbi kaurel_div_ffp
* 0.65/1: restores b for the core's stack
Xpb b bq vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb b bq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* clock for the divide-by-2
* C is clocked on the rise of a, two input cycles before the core samples m, so the
* C, P and decode path has two input periods to settle.
Xpa1 ab a vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xna1 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* 0.84/1.5: FO3 into the clock of C
Xpa2 ck2 ab vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xna2 ck2 ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* divide-by-2, completes the 4/5 prescaler
XC vddd vss ck2 cq cq rst rstbi kaurel_div_ffp
Xpc cb cq vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnc cb cq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* program counter, M = 2
XP vddd vss cb pq pq rst rstbi kaurel_div_ffs
Xpp pb pq vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnp pb pq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* swallow decode, m = cb (nsel1 + pb nsel0)
* 1 and 2/0.15 PMOS, 1 and 1.3/0.15 NMOS: stacks widened to match a single device
Xpm1 mb cb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpm2 z1 nsel1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpm3 mb pb z1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpm4 mb nsel0 z1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnm1 mb cb z2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnm2 z2 nsel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnm3 z2 pb z3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xnm4 z3 nsel0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xpm5 m mb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnm5 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* output driver
* 1/2 then 3/6: taper 3 into 20 fF of wire and the detector input, rise near 55 ps
* at ss_hot (tools/tables/inv_chain.py)
Xpo1 fbb pb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xno1 fbb pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpo2 fb fbb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xno2 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* prescaler output for the logic's counter, two rising edges an fb period
* 1/0.65 then 2/1: a minimum gate on cq, so C's output node barely slows, then enough
* to drive the wire and one logic input
Xppre1 preb cq vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnpre1 preb cq vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xppre2 pre preb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnpre2 pre preb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kaurel_div
