* kaurel_vco: banded three-stage current-starved ring

.subckt kaurel_vco_stage vdda vss in out pbias nbias enb seg1 seg2 seg3 seg4 seg5 seg6 seg7

* starved inverter
* The starving devices stay short, because their drain junction sits on the inverter's source and
* stores charge for each edge. At 46/0.6 for xns band 7's f(I) exponent fell from 0.63 to 0.50 at tt,
* and at 150/3 with 240/0.75 for xps the ring ran at 3.2 GHz almost whatever the current. xns at 52/1
* or 88/2, folded to keep its junction, still took the drift margin at ss_hot below -11 %.
* The stage is drawn at twice the widths and capacitors that the bands need, which halves the
* starving devices' relative noise on the same tuning curves for about 1.2 mW more at 1 GHz (tt).
xps ps pbias vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 60/0.25: 0.88 mA at 1 mA of ictl (tt), about 3.3 x the pbias diode's current
xpi out in ps vdda sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 36/0.15: three times the NMOS for an even duty
xni out in ns vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 12/0.15: minimum L on purpose (tools/tables/ring_ftable.py)
* Short inverters with a fixed MIM load give a higher f(I) exponent at the same speed than L = 0.3,
* because the starving devices then set more of each delay.
xns ns nbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
* 72/0.5: 0.76 mA at 1 mA of ictl (tt). It does not share the diode's L, so its share rises 9 % from
* -40 to 125 C. Against a diode at L 4 it rose 28 %, and the drift bench's margin fell below 2 % at tt
* and ss_hot.

* stop state
xstop out enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band bank
* Seven thermometer segments, each 1.135 times the one below, so every band step is the same ratio (about 13 %).
* A binary bank steps 8 % from band 0 to 1 but 14 % from 6 to 7, and then leaves no room for 0.77 GHz
* at ff_cold together with 1.05 GHz and 18 % overlap at ss_hot (tools/tables/ring_ftable.py).
xcap1 out bank1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=1.88
* 14.9 fF, the band 7 to 6 step on a band 7 load of about 110 fF
xsw1 bank1 seg1 vss vss sky130_fd_pr__nfet_01v8 w=1.385 l=0.15 ad=0.4016 as=0.4016 pd=3.35 ps=3.35
* Switch width follows its segment at 0.093 um a fF, about 11 ps of RC on each.
xcap2 out bank2 sky130_fd_pr__cap_mim_m3_1 w=4.22 l=2.01
* 17.0 fF
xsw2 bank2 seg2 vss vss sky130_fd_pr__nfet_01v8 w=1.575 l=0.15 ad=0.4567 as=0.4567 pd=3.73 ps=3.73
xcap3 out bank3 sky130_fd_pr__cap_mim_m3_1 w=4.495 l=2.14
* 19.2 fF
xsw3 bank3 seg3 vss vss sky130_fd_pr__nfet_01v8 w=1.785 l=0.15 ad=0.5176 as=0.5176 pd=4.15 ps=4.15
xcap4 out bank4 sky130_fd_pr__cap_mim_m3_1 w=4.79 l=2.28
* 21.8 fF
xsw4 bank4 seg4 vss vss sky130_fd_pr__nfet_01v8 w=2.035 l=0.15 ad=0.5901 as=0.5901 pd=4.65 ps=4.65
xcap5 out bank5 sky130_fd_pr__cap_mim_m3_1 w=5.105 l=2.43
* 24.8 fF
xsw5 bank5 seg5 vss vss sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=5.2 ps=5.2
xcap6 out bank6 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=2.59
* 28.2 fF
xsw6 bank6 seg6 vss vss sky130_fd_pr__nfet_01v8 w=2.605 l=0.15 ad=0.7554 as=0.7554 pd=5.79 ps=5.79
xcap7 out bank7 sky130_fd_pr__cap_mim_m3_1 w=5.795 l=2.76
* 32.0 fF
xsw7 bank7 seg7 vss vss sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5

* fixed load
xfix out vss sky130_fd_pr__cap_mim_m3_1 w=6.02 l=2.75
* 6.02 x 2.75: about 33 fF, trimmed together with the bank (2.1 times the unit sizes), because the
* wire and the taps do not scale with the stage. Each band then sits within about 1 % of its place
* at half the stage size.

cwire out vss 4f
* wire estimate
.ends kaurel_vco_stage

.subckt kaurel_vco vdda vss ictl band2 band1 band0 en out_div out_buf

* control input
* The bias line is long for flicker, which at a given current falls with L. It sits out of the ring's edges.
xdiode ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=220 l=2 ad=63.8 as=63.8 pd=440.58 ps=440.58
* 220/2: 0.82 V at 1 mA against 0.85 V at 48/0.3, and 0.92 against 0.94 V at 1.7 mA at ss_hot, so the
* sources on ictl keep their headroom (tools/tables/line_flicker.py). With xref and the stages' xns it
* leaves ictl at 122 ohm with a pole near 220 MHz at 1.3 mA, tt.
cwire ictl vss 5f
* wire estimate

* PMOS side at one quarter
xref refd ictl vss vss sky130_fd_pr__nfet_01v8 w=55 l=4 ad=15.95 as=15.95 pd=110.58 ps=110.58 m=2
* 55/4 twice: about ictl / 4 (0.32 mA at 1.2 mA, tt). At four times the gate area of 55/2 its flicker
* is about four times lower. Against the diode's L 2 its share rises about 8 % from 125 to -40 C,
* which offsets part of the ring's slowdown when cold.
xrefen pbias en refd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The enable switch sits on the drain side, because on the source it degenerates the reference and the PMOS side runs 25 % short.
* 16/0.15: at ss, 1.71 V and -40 C pbias sits near 0.35 V at the top of the DAC range. At one quarter
* the 4/0.15 switch's drop took the reference towards triode there and cut the drift margin at ss_hot
* from 4.00 to 3.35 %.
xpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=1.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
* 240/1.5: the density of 120/1.5 at one eighth, so pbias and the ratio into xps stay put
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
xnbcap nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=10
* 20 x 10: about 400 fF each, in step with the stages' gate load
xpbcap pbias vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=10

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
