* kaurel_vco: banded three-stage current-starved ring

.subckt kaurel_vco_stage vdda vss in out pbias nbias enb bandb2 bandb1 bandb0

* starved inverter
xps ps pbias vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 80/0.25: 4 x the pbias diode, half of ictl; L 0.25 because at 0.15 it leaves saturation at 0.35 V and gives only half its current
xpi out in ps vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 18/0.15: three times the NMOS for an even duty
xni out in ns vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: minimum L on purpose (tools/tables/ring_ftable.py)
* Short inverters with a fixed MIM load give a higher f(I) exponent at the same speed than L = 0.3,
* because the starving devices then set more of each delay. Flicker still comes from the 0.3 and 0.25 starving pair.
xns ns nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 24/0.3: half of the ictl diode, so the ring with its control current stays under 4 mW at 1 GHz

* stop state
xstop out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bank
xcap0 out bank0 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
* 1.9 x 1.9: about 7.5 fF a unit, 33 % overlap of bands 6 and 7 at tt
xsw0 bank0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.7/0.15: small so the open switch hides the unit, about 1.5 kohm on
xcap1a out bank1 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xcap1b out bank1 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xsw1 bank1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xcap2a out bank2 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xcap2b out bank2 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xcap2c out bank2 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xcap2d out bank2 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xsw2 bank2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* fixed load
xfix out vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
* 3.6 x 3.6: about 26 fF, puts band 7 near 1.37 GHz at 1.1 mA

cwire out vss 2f
* wire estimate
.ends kaurel_vco_stage

.subckt kaurel_vco vdda vss ictl band2 band1 band0 en out_div out_buf

* control input
xdiode ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 48/0.3: 0.85 V at 1 mA (tools/tables/mos_iv.py), L twice the minimum for flicker
cwire ictl vss 5f
* wire estimate

* PMOS side at one eighth
xref refd ictl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.3: ictl / 8, kept small for power
xrefen pbias en refd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The enable switch sits on the drain side, because on the source it degenerates the reference and the PMOS side runs 25 % short.
xpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/0.25: same L as the stage devices
cwirep pbias vss 5f
* wire estimate

* enable
xenbp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass nbias en ictl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The stop switches act on the gate lines, never on ictl, so the sources feeding ictl stay in saturation while the ring is stopped.
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line decoupling
* Without it the stage edges kick nbias and pbias through Cgd, which lifts the slow codes and flattens f(I).
xnbcap nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 10 x 10: about 200 fF each
xpbcap pbias vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ring
xstage1 vdda vss n3 n1 pbias nbias enb bandb2 bandb1 bandb0 kaurel_vco_stage
xstage2 vdda vss n1 n2 pbias nbias enb bandb2 bandb1 bandb0 kaurel_vco_stage
xstage3 vdda vss n2 n3 pbias nbias enb bandb2 bandb1 bandb0 kaurel_vco_stage

* band inversion
* Band 7 is the fastest, so a low band bit switches its capacitors in.
xbandb2p bandb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandb2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandb1p bandb1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandb1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandb0p bandb0 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandb0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output taps
xtapp tap n3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapn tap n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1: light load on n3, threshold near mid supply
xdivp out_div tap vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn out_div tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/2: the prescaler clock, about 10 fF with its wire
xbufp out_buf tap vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufn out_buf tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/2: first stage of the output buffer
cwirediv out_div vss 5f
* wire estimate
cwirebuf out_buf vss 5f
* wire estimate
.ends kaurel_vco
