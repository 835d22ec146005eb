* kaurel_vco: banded three-stage current-starved ring

.subckt kaurel_vco_stage vdda vss in out pbias nbias enb seg1 seg2 seg3 seg4 seg5 seg6 seg7

* starved inverter
* The starving devices stay short, because their drain junction sits on the inverter's source and
* stores charge for each edge. At 46/0.6 for xns band 7's f(I) exponent fell from 0.63 to 0.50 at tt,
* and at 150/3 with 240/0.75 for xps the ring ran at 3.2 GHz almost whatever the current.
xps ps pbias vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 30/0.25: 0.4 mA at 1 mA of ictl, about 3.2 x the pbias diode's current
xpi out in ps vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 18/0.15: three times the NMOS for an even duty
xni out in ns vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6/0.15: minimum L on purpose (tools/tables/ring_ftable.py)
* Short inverters with a fixed MIM load give a higher f(I) exponent at the same speed than L = 0.3,
* because the starving devices then set more of each delay.
xns ns nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 36/0.5: 0.37 mA at 1 mA of ictl, so the ring with its control current stays under 4 mW at 1 GHz.
* It does not share the diode's L, so its share rises 9 % from -40 to 125 C. Against a diode at L 4 it
* rose 28 %, and the drift bench's margin fell below 2 % at tt and ss_hot.

* stop state
xstop out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bank
* Seven thermometer segments, each 1.135 times the one below, so every band step is the same ratio (about 13 %).
* A binary bank steps 8 % from band 0 to 1 but 14 % from 6 to 7, and then leaves no room for 0.77 GHz
* at ff_cold together with 1.05 GHz and 18 % overlap at ss_hot (tools/tables/ring_ftable.py).
xcap1 out bank1 sky130_fd_pr__cap_mim_m3_1 w=1.88 l=1.88
* 7.1 fF, the band 7 to 6 step on the 52 fF band 7 load
xsw1 bank1 seg1 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
* Switch width follows its segment at 0.093 um a fF, about 11 ps of RC on each.
xcap2 out bank2 sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.01
* 8.1 fF
xsw2 bank2 seg2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xcap3 out bank3 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
* 9.2 fF
xsw3 bank3 seg3 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xcap4 out bank4 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
* 10.4 fF
xsw4 bank4 seg4 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
xcap5 out bank5 sky130_fd_pr__cap_mim_m3_1 w=2.43 l=2.43
* 11.8 fF
xsw5 bank5 seg5 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xcap6 out bank6 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
* 13.4 fF
xsw6 bank6 seg6 vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
xcap7 out bank7 sky130_fd_pr__cap_mim_m3_1 w=2.76 l=2.76
* 15.2 fF
xsw7 bank7 seg7 vss vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4

* fixed load
xfix out vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
* 2.75 x 2.75: about 15 fF, trimmed so that each band sits near where it did with the short bias line

cwire out vss 2f
* wire estimate
.ends kaurel_vco_stage

.subckt kaurel_vco vdda vss ictl band2 band1 band0 en out_div out_buf

* control input
* The bias line is long for flicker, which at a given current falls with L. It sits out of the ring's edges.
xdiode ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=220 l=2 ad=63.8 as=63.8 pd=440.58 ps=440.58
* 220/2: 0.82 V at 1 mA against 0.85 V at 48/0.3, and 0.92 against 0.94 V at 1.7 mA at ss_hot, so the
* sources on ictl keep their headroom (tools/tables/line_flicker.py). With xref it leaves ictl at
* 121 ohm with a pole near 460 MHz at 1.3 mA, tt.
cwire ictl vss 5f
* wire estimate

* PMOS side at one eighth
xref refd ictl vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=2 ad=7.975 as=7.975 pd=55.58 ps=55.58
* 27.5/2: ictl / 8, kept small for power
xrefen pbias en refd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The enable switch sits on the drain side, because on the source it degenerates the reference and the PMOS side runs 25 % short.
xpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=1.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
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
xstage1 vdda vss n3 n1 pbias nbias enb seg1 seg2 seg3 seg4 seg5 seg6 seg7 kaurel_vco_stage
xstage2 vdda vss n1 n2 pbias nbias enb seg1 seg2 seg3 seg4 seg5 seg6 seg7 kaurel_vco_stage
xstage3 vdda vss n2 n3 pbias nbias enb seg1 seg2 seg3 seg4 seg5 seg6 seg7 kaurel_vco_stage

* thermometer decode
* Segment k is switched in when 7 - band >= k. Small static gates, because band is a static setting.
* seg1, NAND3
xs1pa seg1 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pb seg1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pc seg1 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1na seg1 band2 s1x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1nb s1x band1 s1y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1nc s1y band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* seg2, NAND2
xs2pa seg2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pb seg2 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na seg2 band2 s2x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2nb s2x band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* seg3, OAI21
xs3pa seg3 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pb seg3 band1 s3p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pc s3p band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3na seg3 band2 s3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3nb s3n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3nc s3n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* seg4, inverter
xs4p seg4 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4n seg4 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* seg5, AOI21
xs5pa seg5 band2 s5p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5pb s5p band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5pc s5p band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5na seg5 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5nb seg5 band1 s5n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5nc s5n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* seg6, NOR2
xs6pa seg6 band2 s6p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6pb s6p band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6na seg6 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6nb seg6 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* seg7, NOR3
xs7pa seg7 band2 s7p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7pb s7p band1 s7q vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7pc s7q band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7na seg7 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7nb seg7 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7nc seg7 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
