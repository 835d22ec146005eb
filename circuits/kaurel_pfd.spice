* Kaurel phase frequency detector
.subckt kaurel_pfd vddd vss ref fb en up upb dn dnb

* Dynamic-logic detector with the delayed input edge, sized reset chain, reordered
* evaluation pair and direct-input precharge of "An Enhanced Architecture of CMOS Phase
* Frequency Detector to Increase the Detection Range", section III.
* p1 stays on for about 85 ps after its input rises. An edge that lands inside the reset
* pulse recharges node a once the reset ends, so the edge is seen late rather than lost.
* The delay must stay shorter than the input-to-reset-end time, or a detected edge fires twice.
* Each side drives the pump through a buffer that splits into two inverters (upb, dnb) and a
* pass gate plus one inverter (up, dn), so each pair crosses within about 6 ps at every corner.
* The buffer's NMOS is kept narrow so that it trips late on the slow rise of stage 3, which keeps
* the output pulse at the core's reset width. A wider one shortens the pulse, and the pump's net
* charge at zero skew then grows by about 0.1 fC per ps.

* ref input and its delayed copy
Xugp1 unin ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: NAND with en, so en low keeps the input low
Xugp2 unin en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84
Xugn1 unin ref ugx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: two in series
Xugn2 ugx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: two in series
Xuip uin unin vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.64: direct input, drives p10, n7 and the delay
Xuin uin unin vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.26/0.64: direct input, drives p10, n7 and the delay
Xudp1 udlyb uin vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: quick rise, so the falling input edge is not delayed
Xudn1 udlyb uin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.5: slow fall delays the rising edge of dly by 85 ps at tt
Xudp2 udly udlyb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/0.42: restoring inverter
Xudn2 udly udlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.84/0.42: restoring inverter

* stage 1, precharge node a
Xupc upcx d1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ 1.44: twice p1 for the series pair
Xup1 ua udly upcx vddd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72: precharge on the delayed input (Table 1 width)
Xup10 ua uin upcx vddd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72: precharge on the direct input (Table 1 width)
Xun3 ua d1 uax vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 lvt: stage 1 of the reset chain
Xun4 uax u1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 lvt: stage 1, series pair

* stage 2, evaluation node b
Xup5 ub ua vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5: stage 2, 1.3 x stage 1 drive (tools/tables/invdelay.py)
Xun6 ub ua ubx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0 lvt: gated by a, placed at b
Xun7 ubx uin vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0 lvt: direct input, placed at vss
Xupen ub en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42: holds b high while en is low

* stage 3
Xup8 u1 ub vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2.6: stage 3, sized for the 7 um buffer input
Xun9 u1 ub vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 1.3 lvt: stage 3 fall ends the reset pulse

* pump drives
Xubp u1b u1 vddd vddd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 5.2/1.9: buffer, keeps the 25 fF lines off stage 3
Xubn u1b u1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 1.9: trips late on the slow u1 rise, see the note at the top
Xucp u1c u1b vddd vddd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 3.9/1.5: strong rise, aligns the upb fall with the up rise
Xucn u1c u1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5
Xuop upb u1c vddd vddd sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.34 as=1.34 pd=9.82 ps=9.82 $ 4.62/3: full swing on the pump switch gate, dummy and wire, about 25 fF
Xuon upb u1c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3
Xutn u1b vddd u1t vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ 1.54: pass gate, one inverter delay
Xutp u1b vss u1t vddd sky130_fd_pr__pfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ 1.54
Xuqp up u1t vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/3: same load as upb
Xuqn up u1t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3

* fb input and its delayed copy
Xdgp1 dnin fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: NAND with en, so en low keeps the input low
Xdgp2 dnin en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84
Xdgn1 dnin fb dgx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: two in series
Xdgn2 dgx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: two in series
Xdip din dnin vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.64: direct input, drives p10, n7 and the delay
Xdin din dnin vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.26/0.64: direct input, drives p10, n7 and the delay
Xddp1 ddlyb din vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: quick rise, so the falling input edge is not delayed
Xddn1 ddlyb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.5: slow fall delays the rising edge of dly by 85 ps at tt
Xddp2 ddly ddlyb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/0.42: restoring inverter
Xddn2 ddly ddlyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.84/0.42: restoring inverter

* stage 1, precharge node a
Xdpc dpcx u1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ 1.44: twice p1 for the series pair
Xdp1 da ddly dpcx vddd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72: precharge on the delayed input (Table 1 width)
Xdp10 da din dpcx vddd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72: precharge on the direct input (Table 1 width)
Xdn3 da u1 dax vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 lvt: stage 1 of the reset chain
Xdn4 dax d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 lvt: stage 1, series pair

* stage 2, evaluation node b
Xdp5 db da vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5: stage 2, 1.3 x stage 1 drive (tools/tables/invdelay.py)
Xdn6 db da dbx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0 lvt: gated by a, placed at b
Xdn7 dbx din vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0 lvt: direct input, placed at vss
Xdpen db en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42: holds b high while en is low

* stage 3
Xdp8 d1 db vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2.6: stage 3, sized for the 7 um buffer input
Xdn9 d1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 1.3 lvt: stage 3 fall ends the reset pulse

* pump drives
Xdbp d1b d1 vddd vddd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 5.2/1.9: buffer, keeps the 25 fF lines off stage 3
Xdbn d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ 1.9: trips late on the slow d1 rise
Xdcp d1c d1b vddd vddd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 3.9/1.5: strong rise, aligns the dnb fall with the dn rise
Xdcn d1c d1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5
Xdop dnb d1c vddd vddd sky130_fd_pr__pfet_01v8 w=4.62 l=0.15 ad=1.34 as=1.34 pd=9.82 ps=9.82 $ 4.62/3: full swing on the pump switch gate, dummy and wire, about 25 fF
Xdon dnb d1c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3
Xdtn d1b vddd d1t vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ 1.54: pass gate, one inverter delay
Xdtp d1b vss d1t vddd sky130_fd_pr__pfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ 1.54
Xdqp dn d1t vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/3: same load as dnb
Xdqn dn d1t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3

.ends kaurel_pfd
