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
xm2 pb fb rref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10/0.5: follower, low Vgs to leave headroom for the PMOS diode
xrref rref vss vss sky130_fd_pr__res_high_po_0p35 l=62
xmp1 fb pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/0.5: 10 uA at Vsg about 1.05 V (gmid.py), same as every pb mirror
xcref fb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 0.13 pF keeps the two-device loop well damped

* start-up
* A weak inverter watches fb. With no current fb sits low and msu pulls pb down.
xsup sense fb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsun sense fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu pb sense kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsuen kick en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
xdispb pb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdisfb fb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdisnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NMOS bias line
xmp3 nb pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
xvco ib_vco pb vdda vdda sky130_fd_pr__pfet_01v8 w=600 l=0.5 ad=174 as=174 pd=1200.58 ps=1200.58
* 600/0.5: 75 x mp2 for 0.70 mA because the output sits at 0.8 V
xdisvco ib_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
