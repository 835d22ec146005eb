* Kaurel bias: Vgs/R current reference, mirrors and the vcm buffer

.subckt kaurel_bias vdda vss en bias_fast ib_cp ib_gm ib_vco ib_dac vcm

* enable
xeninvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference core
* The current is Vgs(M1)/Rref. M2 follows node fb onto rref, so the PMOS pair copies
* its current back into M1.
xm1 fb rref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10/0.5: 10 uA near gm/ID 18, moderate inversion (tools/tables/gmid.py)
xm2 d2 fb rref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/0.5: follower, low Vgs so fb leaves mp1 in saturation at 1.71 V and -40 C
xrref rref vss vss sky130_fd_pr__res_high_po_0p35 l=61
xmp1 fb pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 d2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/0.5: 10 uA at Vsg about 1.05 V (gmid.py), same as every pb mirror
xcref fb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 0.13 pF keeps the two-device loop well damped

* level-shifted diode
* mp2 is closed through a follower, so d2 sits one NMOS Vgs above pb. As a plain diode
* mp2 stacked its Vsg on top of M2 and rref, which no longer fit at 1.71 V and -40 C.
xls vdda d2 pb vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 80/0.5: weak inversion, so its Vgs stays below the Vsg of mp2 at every corner and mp2 stays saturated
xlssink pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: 10 uA
xcd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF: the follower driving the pb line is a second pole inside the diode loop, so d2 must dominate

* start-up
* An inverter watches rref, the one core node that a resistor holds at 0 V when no current
* flows. fb and d2 can both float with the core off, so neither is watched. With rref low,
* xsu pulls pb down.
xsup sense vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/12: about 1 uA load
xsun sense rref vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.5: M1's density at the same gate, so it sinks 6 uA in operation against that 1 uA
xsu pb sense kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsuen kick en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
xdispb pb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdisfb fb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdisnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdisd2 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* xcd2 would hold d2 at its operating voltage while en is low, and xls would then keep pb
* high at the next enable. d2 is grounded instead, so a restart begins like a first start.

* NMOS bias line
xmp3 nbx pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3c nb pcas nbx vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascoded like the ring current, so the NMOS outputs do not follow vdda either
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: 10 uA unit of every NMOS output, L for matching

* sunk outputs
xcp ib_cp nb vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9/1: 25 uA
xdac ib_dac nb vss vss sky130_fd_pr__nfet_01v8 w=6.857 l=1 ad=1.99 as=1.99 pd=13.87 ps=13.87
* 6.857/1: 17.14 uA, nine DAC units of 1.90 uA, so the DAC's LSB is 3.81 uA. The drift
* bench sizes it. With the DAC's latches holding the code from the operating point, the
* 2.86 uA LSB (1.4 times below 4.0 uA) left -2.1 % at ss_hot, where cooling to -40 C
* slows the ring 12.7 % with code held; 1.33 times that LSB reaches past it.

* transconductor bias
* The transconductor's tails copy ib_gm into about 150 uA of ring current at rest, so its
* gate line is filtered from nb like the ring's. The fast copy is a diode like xmnd at ten
* times its current, fed from pb and pcas through gates that are switched like nbfast.
xgm ib_gm nbgm vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9/1: 25 uA
xgmrf nb nbgm vss sky130_fd_pr__res_xhigh_po_0p35 l=1100
* 8 Mohm with about 20 pF of MOS capacitor, a corner near 1 kHz
xgmcap1 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmcap2 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmcap3 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmcap4 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmcap5 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmcap6 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgmcap7 vss nbgm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbfastsw pbfast bias_fast pb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbfastoff pbfast fastlate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcfastsw pcasfast bias_fast pcas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcfastoff pcasfast fastlate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgmcopyp gmcopyx pbfast vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xgmcopyc gmcopy pcasfast gmcopyx vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10
xgmcopy gmcopy gmcopy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
* The outer half of the T is small, because its diffusion on nbgm leaks about 10 pA per um
* of width into the filter at 125 C.
xgmpass1 gmmid bias_fast gmcopy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmpass2 nbgm bias_fast gmmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmmidhold gmmid fastb nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ring current
* A degenerated diode at 8.75 uA sets the line, and its gate is filtered before the output.
* Every degeneration is built from the same 6 kohm unit, 5 in series for the reference,
* 15 in parallel for the output and 8 for the fast copy, so the ratios hold over corners.
xvcosink vcoref nb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xvcoref vcoref vcoref vcors vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 16/1: the density of the 8/0.5 pb mirrors
xvcorr0 vcor1 vcors vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcorr1 vcor2 vcor1 vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcorr2 vcor3 vcor2 vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcorr3 vcor4 vcor3 vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcorr4 vdda vcor4 vss sky130_fd_pr__res_high_po_0p35 l=5.1

* gate filter
xvcorf vcoref vcogate vss sky130_fd_pr__res_xhigh_po_0p35 l=1300
* 9.6 Mohm with about 17 pF of gate and MOS capacitor, a corner near 1 kHz
xvcocap1 vdda vcogate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvcocap2 vdda vcogate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvcocap3 vdda vcogate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvcocap4 vdda vcogate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdisvcoref vcoref en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
xvco ib_vco vcogate vcoos vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=75 mult=75
* 75 x xvcoref, 1200/1 in all, and the area keeps its own flicker small. Every device
* of the line is a 16/1 finger, because the kit bins a wider finger to another threshold.
xvcoor0 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor1 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor2 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor3 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor4 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor5 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor6 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor7 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor8 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor9 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor10 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor11 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor12 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor13 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcoor14 vdda vcoos vss sky130_fd_pr__res_high_po_0p35 l=5.1
xdisvco ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast copy
* While bias_fast is high a copy of the reference diode at 40 times its current drives
* vcogate through a small switch. The copy's sinks hang on nbfast, which is tied to nb
* only while bias_fast is high and then grounded two inverters later. Switching their
* gates rather than their drains keeps the sinks' channel charge off nb when they stop,
* and leaves no switch in series with a sink to spoil the ratio.
xfastinv1p fastb bias_fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfastinv1n fastb bias_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfastinv2p fastlate fastb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfastinv2n fastlate fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfastinv3p fastoff fastlate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfastinv3n fastoff fastlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbfastsw nbfast bias_fast nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbfastoff nbfast fastoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvcocopy vcocopy vcocopy vcocs vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=40 mult=40
xvcocr0 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr1 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr2 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr3 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr4 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr5 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr6 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocr7 vdda vcocs vss sky130_fd_pr__res_high_po_0p35 l=5.1
xvcocopysink vcocopy nbfast vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=40 mult=40
xdisvcocopy vcocopy en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Nothing that leaks may touch vcogate, because 1 nA through the filter's 9.6 Mohm is
* 10 mV, 2 % of the ring current. The pass switch is a T whose middle is held at vcoref
* once it opens, so its outer half sees no voltage, and the line is disabled from vcocopy.
xvcopass1 vcomid bias_fast vcocopy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcopass2 vcogate bias_fast vcomid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcomidhold vcomid fastb vcoref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAC reference at ten times its current while bias_fast is high
* The DAC widens its reference diode by the same ten while it drives its filtered line.
xdacfastsink ib_dac nbfast vss vss sky130_fd_pr__nfet_01v8 w=6.857 l=1 ad=1.99 as=1.99 pd=13.87 ps=13.87 m=9 mult=9
* nine fingers of xdac, so the widened diode runs at the density of its own nine units

* cascode line
* pcas hangs one resistor drop below pb, fed by the follower and never by mp2. With the
* sink off, pcas equals pb and the cascodes still conduct, so no second zero-current state.
xrc pb pcas vss sky130_fd_pr__res_high_po_0p35 l=29
* 29 um: 0.3 V at 10 uA, the Vsd left to each mirror under its cascode
xpcsink pcas nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdispcas pcas en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* vcm reference
xrtop vdda half vss sky130_fd_pr__res_high_po_0p35 l=170
xrbot half vss vss sky130_fd_pr__res_high_po_0p35 l=170
* 2 x 170 um: 5 uA divider, half of vdda

* vcm amplifier
* Two stages with Miller compensation. The output stage holds vcm within a few mV
* while the pump draws up to 100 uA average in either direction.
xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1: 5 uA tail
xina da vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb ota half tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: pair at gm/ID about 22, L for offset
xlda da da vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb ota da vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5: same density as the output device
xout vcm ota vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 48/0.5: 120 uA at rest, 20 to 220 uA with the pump load
xsink vcm nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 48/1: 120 uA
xrz ota zero vss sky130_fd_pr__res_high_po_0p35 l=2
xcc zero vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF with about 2.7 kohm zero resistor
xdisota ota en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdisvcm vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 4 pF decoupling on vcm

.ends kaurel_bias
