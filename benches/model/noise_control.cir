Kaurel jitter estimate: noise current into the ring's control input from bias, filter, transconductor and DAC
.include params.spice
.include settings.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* enable from a kit inverter
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2

* DAC code, held, each bit through two kit inverters
vq7 q7in 0 {vq7}
vq6 q6in 0 {vq6}
vq5 q5in 0 {vq5}
vq4 q4in 0 {vq4}
vq3 q3in 0 {vq3}
vq2 q2in 0 {vq2}
vq1 q1in 0 {vq1}
vq0 q0in 0 {vq0}
xqb7 q7in 0 0 vddd vddd qb7 sky130_fd_sc_hd__inv_2
xq7 qb7 0 0 vddd vddd q7 sky130_fd_sc_hd__inv_2
xqb6 q6in 0 0 vddd vddd qb6 sky130_fd_sc_hd__inv_2
xq6 qb6 0 0 vddd vddd q6 sky130_fd_sc_hd__inv_2
xqb5 q5in 0 0 vddd vddd qb5 sky130_fd_sc_hd__inv_2
xq5 qb5 0 0 vddd vddd q5 sky130_fd_sc_hd__inv_2
xqb4 q4in 0 0 vddd vddd qb4 sky130_fd_sc_hd__inv_2
xq4 qb4 0 0 vddd vddd q4 sky130_fd_sc_hd__inv_2
xqb3 q3in 0 0 vddd vddd qb3 sky130_fd_sc_hd__inv_2
xq3 qb3 0 0 vddd vddd q3 sky130_fd_sc_hd__inv_2
xqb2 q2in 0 0 vddd vddd qb2 sky130_fd_sc_hd__inv_2
xq2 qb2 0 0 vddd vddd q2 sky130_fd_sc_hd__inv_2
xqb1 q1in 0 0 vddd vddd qb1 sky130_fd_sc_hd__inv_2
xq1 qb1 0 0 vddd vddd q1 sky130_fd_sc_hd__inv_2
xqb0 q0in 0 0 vddd vddd qb0 sky130_fd_sc_hd__inv_2
xq0 qb0 0 0 vddd vddd q0 sky130_fd_sc_hd__inv_2

* the proportional path with vp left to R and C2, and the integral path
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
* pump reference diode in the pump's place
xcpload ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm iprop kaurel_gm
xdac vdda vddd 0 q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac idac bias_fast kaurel_dac_core
cwvp vp 0 10f
cwvcm vcm 0 15f

* the control node held at the ring's mean level, its current copied onto out
* kaurel.jitter writes settings.spice: code levels, vhold from the kick runs, the analysis.
vsbase ib_vco ictl 0
vsgm iprop ictl 0
vsdac idac ictl 0
vhold ictl 0 dc {vhold} ac 1
hout out 0 vhold 1

* .noise runs on the default sparse solver, because KLU breaks it.
.option method=trap gminsteps=20
.end
