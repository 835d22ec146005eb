* Kaurel charge pump: current steering with a replica-buffered dummy branch

.subckt kaurel_cp vdda vss up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm

* reference diode at ib_cp
* The bias block sinks 25 uA here. The diode is cascoded like every source unit,
* so the mirror sees the same drain voltage on both sides.
xmpref pref ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/1: 25 uA near gm/ID 10, long L for matching and ro (tools/tables/gmid.py)
xmprefc ib_cp pcas pref vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/0.5: cascode near gm/ID 12 (gmid.py)

* nmos reference
xmpnr pnr ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpnrc nbias pcas pnr vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one source unit into the nmos diode
xmnrefc nbias ncas nref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10/0.5: cascode near gm/ID 15 (gmid.py)
xmnref nref nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10/1: 25 uA near gm/ID 13, long L for matching and ro (gmid.py)

* nmos cascode bias
xmpnc pnc ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpncc ncas pcas pnc vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5: strong inversion, ncas near 1.0 V leaves 0.2 to 0.27 V on the sink units

* pmos cascode bias
xmnpc npc nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnpcc pcas ncas npc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpcd pcas pcas vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3/0.5: strong inversion, pcas near 0.5 V leaves 0.2 V on the source units

* start-up
* With no current flowing, the bias sink holds ib_cp at 0 V and pcas floats near vdda, so the
* cascodes are off. xsusense then lifts susense to pcas and xsu pulls pcas down until the
* cascodes conduct. Running, pcas lies below ib_cp and nbias clears susense, so neither draws current.
xsusense susense ib_cp pcas vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsuclear susense nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/1 both: they only charge the gate of xsu
xsu pcas susense sukick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.5: far stronger than the pcas diode near its threshold
xsuen sukick en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdispcas pcas en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* pcas is parked at vdda while disabled, so the start-up sees a clear zero state on enable

* group enables, icp[k] and en
xmenp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnand1pa en1b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand1pb en1b icp0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand1na en1b en nand1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand1nb nand1 icp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv1p en1 en1b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv1n en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnand2pa en2b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand2pb en2b icp1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand2na en2b en nand2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand2nb nand2 icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv2p en2 en2b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv2n en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnand3pa en3b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand3pb en3b icp2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand3na en3b en nand3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand3nb nand3 icp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv3p en3 en3b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminv3n en3 en3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* group gates
* A disabled group has its source gates tied to vdda and its sink gates to vss,
* so no unit floats and the bias lines are not loaded. Enabling a group moves its gate
* charge onto ib_cp or nbias, enough to switch the loop off. The pass devices are long
* to meter the charge out, and the holding capacitors absorb it.
xmpg0n ib_cp en pg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg0p ib_cp enb pg0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/1 pass devices: a group settles within about 100 ns, slow enough for the loop to follow
xmpg0off pg0 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmng0n nbias en ng0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng0p nbias enb ng0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng0off ng0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpg1n ib_cp en1 pg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg1p ib_cp en1b pg1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg1off pg1 en1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmng1n nbias en1 ng1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng1p nbias en1b ng1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng1off ng1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpg2n ib_cp en2 pg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg2p ib_cp en2b pg2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg2off pg2 en2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmng2n nbias en2 ng2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng2p nbias en2b ng2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng2off ng2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpg3n ib_cp en3 pg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg3p ib_cp en3b pg3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpg3off pg3 en3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmng3n nbias en3 ng3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng3p nbias en3b ng3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng3off ng3 en3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source and sink units
* Group 0 is always on with en, groups 1 to 3 follow icp0 to icp2 with 1, 2 and 4 units,
* so Icp = 25 uA x (code + 1). Repeated unit devices, no multiplier.
xmpu0_0 ps0 pg0 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc0_0 pc pcas ps0 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu0_0 ns0 ng0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc0_0 nc ncas ns0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu1_0 ps1 pg1 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc1_0 pc pcas ps1 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu1_0 ns1 ng1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc1_0 nc ncas ns1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu2_0 ps2 pg2 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc2_0 pc pcas ps2 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu2_0 ns2 ng2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc2_0 nc ncas ns2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu2_1 ps2 pg2 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc2_1 pc pcas ps2 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu2_1 ns2 ng2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc2_1 nc ncas ns2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu3_0 ps3 pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc3_0 pc pcas ps3 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu3_0 ns3 ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc3_0 nc ncas ns3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu3_1 ps3 pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc3_1 pc pcas ps3 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu3_1 ns3 ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc3_1 nc ncas ns3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu3_2 ps3 pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc3_2 pc pcas ps3 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu3_2 ns3 ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc3_2 nc ncas ns3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpu3_3 ps3 pg3 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpuc3_3 pc pcas ps3 vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnu3_3 ns3 ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnuc3_3 nc ncas ns3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* steering switches
xmswup vp upb pc vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmswupd dummy up pc vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/0.15: 0.16 V drop at 200 uA, vp = 1.2 V and ss_hot, leaving 0.19 V and 0.16 V on source and cascode
xmswdn vp dn nc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmswdnd dummy dnb nc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.15: 0.12 V drop at 200 uA, vp = 0.6 V and ss_hot

* dummy buffer, first stage
xmbin bo1 vp btail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbfb bdio dummy btail vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10/0.3: 5 uA at gm/ID 17 to 25 (gmid.py), low Vgs so the tail keeps some headroom at vp = 0.6 V
xmbld bdio bdio vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmblo bo1 bdio vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15: short L for a low Vsg at 5 uA
xmbtail btail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: 10 uA from nbias

* dummy buffer, output stage
* The dummy takes the whole up current while dn alone is on, so the class-A sink
* follows the code (one unit per pump unit) plus two fixed units, which also keep
* the second pole high enough at code 0.
xmbout dummy bo1 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/0.15: near gm/ID 9 at code 3, and sources twice Icp while up alone is on
xmbsinkfix0 dummy nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsinkfix1 dummy nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink0_0 dummy ng0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink1_0 dummy ng1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink2_0 dummy ng2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink2_1 dummy ng2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink3_0 dummy ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink3_1 dummy ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink3_2 dummy ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbsink3_3 dummy ng3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrz bo1 bz vss sky130_fd_pr__res_high_po_0p35 l=0.51
xccomp bz dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* about 1.5 kohm in series moves the Miller zero into the left half plane
* l=0.51, not the kit's 0.5 minimum, which Magic's full rules flag on the drawn body
* 0.1 pF Miller capacitor: 80 to 155 MHz unity gain and at least 60 degrees at codes 0, 3 and 7, all corners
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* 0.3 pF steadies the dummy over single-sided pulses too short for the buffer to follow

* holding capacitors
xchib ib_cp vdda sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF to vdda, so supply steps move ib_cp with the mirror sources
xchnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF, same on the nmos side

.ends kaurel_cp
