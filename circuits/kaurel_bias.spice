* Kaurel bias: Vgs/R current reference, mirrors and the vcm buffer

.subckt kaurel_bias vdda vss en ib_cp ib_gm ib_vco ib_dac vcm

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

* NMOS bias line
xmp3 nbx pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3c nb pcas nbx vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascoded like the ring current, so the NMOS outputs do not follow vdda either
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: 10 uA unit of every NMOS output, L for matching

* sunk outputs
xcp ib_cp nb vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9/1: 25 uA
xgm ib_gm nb vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 9/1: 25 uA
xdac ib_dac nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: 10 uA

* ring current
* Cascoded, because the ring node follows the ring's diode and not the supply, and
* a plain mirror then moves the ring current with vdda.
xvco vcox pb vdda vdda sky130_fd_pr__pfet_01v8 w=600 l=0.5 ad=174 as=174 pd=1200.58 ps=1200.58
* 600/0.5: 75 x mp2
xvcoc ib_vco pcas vcox vdda sky130_fd_pr__pfet_01v8 w=600 l=0.5 ad=174 as=174 pd=1200.58 ps=1200.58
* 600/0.5: same density, so the mirror keeps about 0.23 V, the rc drop less the cascode's body effect
xdisvco ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
