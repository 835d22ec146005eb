* Kaurel integral DAC: 8-bit binary PMOS current cells behind a two-edge retiming stage

.subckt kaurel_dac_unit vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* 1/1 twice: a 3.81 uA LSB from two 1.90 uA units, long L for matching (gmid.py, L = 1 um)
* The LSB is sized so that from the lock centre (code 96) the DAC reaches half a band
* step, the drift and 2 % beyond it both ways at every corner (drift bench). The upward
* reach binds at ss_hot, where the ring slows by 12.7 % as it cools to -40 C.
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.3: narrow switches at twice the minimum length. At 0.15 the model's table put
* code 255 0.61 LSB off the sum of its bits at ff, 1.71 V, 125 C (0.31 LSB at 0.3).
.ends kaurel_dac_unit

* Weights use the kit device's instance multiplier m, which scales the current
* exactly (tests/test_kit_multiplier.py). mult does not scale it but sets the
* mismatch spread, so both carry the same count. A source has two units a weight,
* its switches one.
.subckt kaurel_dac_cell2 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
.ends kaurel_dac_cell2

.subckt kaurel_dac_cell4 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
.ends kaurel_dac_cell4

.subckt kaurel_dac_cell8 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
.ends kaurel_dac_cell8

.subckt kaurel_dac_cell16 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
.ends kaurel_dac_cell16

.subckt kaurel_dac_cell32 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
.ends kaurel_dac_cell32

.subckt kaurel_dac_cell64 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
.ends kaurel_dac_cell64

.subckt kaurel_dac_cell128 vdda pbias sel selb idac dump
xsource mid pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256 mult=256
xon idac sel mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
xdump dump selb mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
.ends kaurel_dac_cell128

.subckt kaurel_dac_latch vddd vss d g gb y yb
* open while g is high
* 0.42 and 0.84/0.15: minimum pass gate, the code has half a cycle to arrive
xtginn d g m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtginp d gb m1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1p yb m1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1.68/0.15: s1 must rise as fast as it falls, or a bit turning off lags a bit turning on
xi1n yb m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p y yb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 and 0.84/0.15: minimum, the feedback only holds m1
xtgfn y gb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgfp y g m1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends kaurel_dac_latch

.subckt kaurel_dac_retime vddd vss d dfall ck ckb q qb

* one latch a bank
* The falling bank's latch is open while ref is high and holds code over the low half;
* the rising bank's is open while ref is low and holds code_fall over the high half.
xfall vddd vss d ck ckb fy fyb kaurel_dac_latch
xrise vddd vss dfall ckb ck ry ryb kaurel_dac_latch

* output stage, written from the falling bank while ref is low and from the rising bank
* while ref is high
* Both nodes are written at once from a latch's two outputs, so a bit turning on and a
* bit turning off break their old current paths together. The rising bank's gates copy
* the falling bank's, so both edges write alike.
xtgfs1n fyb ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgfs1p fyb ck s1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtgrs1n ryb ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgrs1p ryb ckb s1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtgfs2n fy ckb s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgfs2p fy ck s2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtgrs2n ry ck s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgrs2p ry ckb s2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 0.84/0.15: s2 falls against xis1, so its gates get twice the NMOS of s1's to fall as fast
xis1p s2 s1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.42: weak, it only ties s2 to s1 through the clock edge and loses to the write gates

* outputs, one equal inverter each
xiqp q s1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiqn q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiqbp qb s2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xiqbn qb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kaurel_dac_retime

.subckt kaurel_dac_driver vddd vss a y
xi1p x a vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n x a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2p y x vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xi2n y x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/7.5: 128 switch gates in about 100 ps
* xi1p and xi2n, which pull y down, are 1.6 times their matched widths, so a switch
* turns on before its partner turns off. With matched edges the flop's early rising
* outputs opened both switches of a cell for about 50 ps at ss_hot, and every mid node
* jumped by 0.2 V. Twice the widths overshot at ff_cold.
.ends kaurel_dac_driver

.subckt kaurel_dac_core vdda vddd vss q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac idac bias_fast

* reference diode, nine units, so the 17.14 uA of ib_dac sets 1.90 uA a unit
xref ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 mult=9

* gate filter
* The cells' gates are filtered here and not in the bias block, because the diode's own
* noise, mirrored up to 76 to 1, is the larger part and only a filter after it removes it.
xpbiasrf ib_dac pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=950
* 7 Mohm with about 25 pF of gate and MOS capacitor, a corner near 1 kHz. A larger resistor
* turns the fast switch's junction leakage (90 pA at 125 C) into more than an LSB.
xpbiascap1 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap2 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap3 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap4 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap5 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap6 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap7 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap8 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap9 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap10 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbiascap11 vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpbias pbias vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF holds pbias against switch kickback

* fast start
* While bias_fast is high the bias block sinks ten times the reference current, 81 more
* units widen the diode to match, and a switch ties pbias to the diode. The switch opens
* on bias_fast itself and the extra units leave two inverters later, so the diode's step
* reaches pbias only through the filter.
xfastinv1p fastb bias_fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfastinv1n fastb bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfastinv2p fastlate fastb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfastinv2n fastlate fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreffast reffast ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=81 mult=81
xreffastsw reffast fastlate ib_dac vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbiaspass pbias bias_fast ib_dac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump
xdumpload dump dump vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
* 72/2: the ring diode's length, and the current density that 76/2 had at the 4.0 uA LSB,
* so on a 127/128 toggle dump stays within 8 mV of the DAC bench's ring node at every
* corner. Any gap between the two is charge that every mid node moves on a major-carry
* toggle.

* switch drivers
xdrvon7 vddd vss qb7 sel7 kaurel_dac_driver
xdrvdump7 vddd vss q7 selb7 kaurel_dac_driver
xdrvon6 vddd vss qb6 sel6 kaurel_dac_driver
xdrvdump6 vddd vss q6 selb6 kaurel_dac_driver
xdrvon5 vddd vss qb5 sel5 kaurel_dac_driver
xdrvdump5 vddd vss q5 selb5 kaurel_dac_driver
xdrvon4 vddd vss qb4 sel4 kaurel_dac_driver
xdrvdump4 vddd vss q4 selb4 kaurel_dac_driver
xdrvon3 vddd vss qb3 sel3 kaurel_dac_driver
xdrvdump3 vddd vss q3 selb3 kaurel_dac_driver
xdrvon2 vddd vss qb2 sel2 kaurel_dac_driver
xdrvdump2 vddd vss q2 selb2 kaurel_dac_driver
xdrvon1 vddd vss qb1 sel1 kaurel_dac_driver
xdrvdump1 vddd vss q1 selb1 kaurel_dac_driver
xdrvon0 vddd vss qb0 sel0 kaurel_dac_driver
xdrvdump0 vddd vss q0 selb0 kaurel_dac_driver

* cells
xbit7 vdda pbias sel7 selb7 idac dump kaurel_dac_cell128
xbit6 vdda pbias sel6 selb6 idac dump kaurel_dac_cell64
xbit5 vdda pbias sel5 selb5 idac dump kaurel_dac_cell32
xbit4 vdda pbias sel4 selb4 idac dump kaurel_dac_cell16
xbit3 vdda pbias sel3 selb3 idac dump kaurel_dac_cell8
xbit2 vdda pbias sel2 selb2 idac dump kaurel_dac_cell4
xbit1 vdda pbias sel1 selb1 idac dump kaurel_dac_cell2
xbit0 vdda pbias sel0 selb0 idac dump kaurel_dac_unit

* fixed cells
* 38 LSB always on in place of base current, so the ring's control current at the lock
* centre (code 96, 134 LSB of 3.81 uA) is what code 128 gave with the 4.0 uA LSB, and the
* bands stay where they were. Their switches are held on, so their sources see the same
* drop as a bit's.
xfixed32 vdda pbias vss vdda idac dump kaurel_dac_cell32
xfixed4 vdda pbias vss vdda idac dump kaurel_dac_cell4
xfixed2 vdda pbias vss vdda idac dump kaurel_dac_cell2

* load balance
* Every driver sees the gates of 128 switches. Dummy PMOS gates make up the difference
* so all eight bits switch with the same delay.
* A switch's channel sits near the ring node and inverts only late in its gate's fall,
* while a dummy with its channel at vdda inverts early and loads its driver more. With
* every dummy on vdda, bits 0 to 6 switched after bit 7 and a 127/128 toggle gave +1.3
* fC up and -3.6 fC down at ss_hot. With every dummy's channel on dump it was the
* reverse (-2.4 and +0.7 fC). We put three fifths of each dummy's width on dump, where
* its gate charge does no harm, and two fifths on vdda.
xdummyon6 dump sel6 dump vdda sky130_fd_pr__pfet_01v8 w=15.96 l=0.3 ad=4.628 as=4.628 pd=32.5 ps=32.5
xdummyon6v vdda sel6 vdda vdda sky130_fd_pr__pfet_01v8 w=10.92 l=0.3 ad=3.167 as=3.167 pd=22.42 ps=22.42
xdummydump6 dump selb6 dump vdda sky130_fd_pr__pfet_01v8 w=15.96 l=0.3 ad=4.628 as=4.628 pd=32.5 ps=32.5
xdummydump6v vdda selb6 vdda vdda sky130_fd_pr__pfet_01v8 w=10.92 l=0.3 ad=3.167 as=3.167 pd=22.42 ps=22.42
xdummyon5 dump sel5 dump vdda sky130_fd_pr__pfet_01v8 w=24.36 l=0.3 ad=7.064 as=7.064 pd=49.3 ps=49.3
xdummyon5v vdda sel5 vdda vdda sky130_fd_pr__pfet_01v8 w=15.96 l=0.3 ad=4.628 as=4.628 pd=32.5 ps=32.5
xdummydump5 dump selb5 dump vdda sky130_fd_pr__pfet_01v8 w=24.36 l=0.3 ad=7.064 as=7.064 pd=49.3 ps=49.3
xdummydump5v vdda selb5 vdda vdda sky130_fd_pr__pfet_01v8 w=15.96 l=0.3 ad=4.628 as=4.628 pd=32.5 ps=32.5
xdummyon4 dump sel4 dump vdda sky130_fd_pr__pfet_01v8 w=28.14 l=0.3 ad=8.161 as=8.161 pd=56.86 ps=56.86
xdummyon4v vdda sel4 vdda vdda sky130_fd_pr__pfet_01v8 w=18.9 l=0.3 ad=5.481 as=5.481 pd=38.38 ps=38.38
xdummydump4 dump selb4 dump vdda sky130_fd_pr__pfet_01v8 w=28.14 l=0.3 ad=8.161 as=8.161 pd=56.86 ps=56.86
xdummydump4v vdda selb4 vdda vdda sky130_fd_pr__pfet_01v8 w=18.9 l=0.3 ad=5.481 as=5.481 pd=38.38 ps=38.38
xdummyon3 dump sel3 dump vdda sky130_fd_pr__pfet_01v8 w=30.24 l=0.3 ad=8.77 as=8.77 pd=61.06 ps=61.06
xdummyon3v vdda sel3 vdda vdda sky130_fd_pr__pfet_01v8 w=20.16 l=0.3 ad=5.846 as=5.846 pd=40.9 ps=40.9
xdummydump3 dump selb3 dump vdda sky130_fd_pr__pfet_01v8 w=30.24 l=0.3 ad=8.77 as=8.77 pd=61.06 ps=61.06
xdummydump3v vdda selb3 vdda vdda sky130_fd_pr__pfet_01v8 w=20.16 l=0.3 ad=5.846 as=5.846 pd=40.9 ps=40.9
xdummyon2 dump sel2 dump vdda sky130_fd_pr__pfet_01v8 w=31.08 l=0.3 ad=9.013 as=9.013 pd=62.74 ps=62.74
xdummyon2v vdda sel2 vdda vdda sky130_fd_pr__pfet_01v8 w=21 l=0.3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdummydump2 dump selb2 dump vdda sky130_fd_pr__pfet_01v8 w=31.08 l=0.3 ad=9.013 as=9.013 pd=62.74 ps=62.74
xdummydump2v vdda selb2 vdda vdda sky130_fd_pr__pfet_01v8 w=21 l=0.3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdummyon1 dump sel1 dump vdda sky130_fd_pr__pfet_01v8 w=31.92 l=0.3 ad=9.257 as=9.257 pd=64.42 ps=64.42
xdummyon1v vdda sel1 vdda vdda sky130_fd_pr__pfet_01v8 w=21 l=0.3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdummydump1 dump selb1 dump vdda sky130_fd_pr__pfet_01v8 w=31.92 l=0.3 ad=9.257 as=9.257 pd=64.42 ps=64.42
xdummydump1v vdda selb1 vdda vdda sky130_fd_pr__pfet_01v8 w=21 l=0.3 ad=6.09 as=6.09 pd=42.58 ps=42.58
xdummyon0 dump sel0 dump vdda sky130_fd_pr__pfet_01v8 w=31.92 l=0.3 ad=9.257 as=9.257 pd=64.42 ps=64.42
xdummyon0v vdda sel0 vdda vdda sky130_fd_pr__pfet_01v8 w=21.42 l=0.3 ad=6.212 as=6.212 pd=43.42 ps=43.42
xdummydump0 dump selb0 dump vdda sky130_fd_pr__pfet_01v8 w=31.92 l=0.3 ad=9.257 as=9.257 pd=64.42 ps=64.42
xdummydump0v vdda selb0 vdda vdda sky130_fd_pr__pfet_01v8 w=21.42 l=0.3 ad=6.212 as=6.212 pd=43.42 ps=43.42
.ends kaurel_dac_core

.subckt kaurel_dac vdda vddd vss code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac idac bias_fast

* clock, shared by all bits
* ck and ckb come from cross-coupled NANDs, so on each edge of ref the clock that rises
* leads the one that falls, and both write gates of an output node hand over in the same
* order on both edges. With ckb one inverter ahead of ck on both edges, as before, the
* rising edge handed over in the reverse order, and a toggle through the rising-edge bank
* took -65 to -70 fC at tt.
xrefbp refb ref vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefbn refb ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefdp refd refb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefdn refd refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1: the one gate on ref, as the old clock inverter; refd lags refb so ckb falls after ck rises
xckpa ck refb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckpb ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckna ck refb ckx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcknb ckx ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckbpa ckb refd vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckbpb ckb ck vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckbna ckb refd ckbx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckbnb ckbx ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS 4/0.15: about 90 fF of gates on each of ck and ckb, eight a bit against five before
* NMOS 1.5/0.15: the slow series pull-down sets the overlap. At tt a 127/128 toggle gave
* -2.1 and -4.6 fC with 4/0.15, -7.3 and -9.6 with 8, +0.5 and -2.5 with 2, +1.2 and
* -1.8 with 1.5, +2.6 and -0.5 with 1.

* retiming, code on the falling edge and code_fall on the rising edge
xretime7 vddd vss code7 codef7 ck ckb q7 qb7 kaurel_dac_retime
xretime6 vddd vss code6 codef6 ck ckb q6 qb6 kaurel_dac_retime
xretime5 vddd vss code5 codef5 ck ckb q5 qb5 kaurel_dac_retime
xretime4 vddd vss code4 codef4 ck ckb q4 qb4 kaurel_dac_retime
xretime3 vddd vss code3 codef3 ck ckb q3 qb3 kaurel_dac_retime
xretime2 vddd vss code2 codef2 ck ckb q2 qb2 kaurel_dac_retime
xretime1 vddd vss code1 codef1 ck ckb q1 qb1 kaurel_dac_retime
xretime0 vddd vss code0 codef0 ck ckb q0 qb0 kaurel_dac_retime

xcore vdda vddd vss q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac idac bias_fast kaurel_dac_core

.ends kaurel_dac
