Kaurel block characterisation: DAC bits and transconductor into the ring's control input
.include params.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias on, ring stopped, each from a kit inverter
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
vrs rsin 0 {vdd}
xrs rsin 0 0 vddd vddd ring_en sky130_fd_sc_hd__inv_2

* DAC bits
* The retiming flops only hold the code, so the core is driven directly. Each bit's source
* gives qb through one kit inverter and q through a second.
vq7 q7in 0 pwl(0 0)
xqb7 q7in 0 0 vddd vddd qb7 sky130_fd_sc_hd__inv_2
xq7 qb7 0 0 vddd vddd q7 sky130_fd_sc_hd__inv_2
vq6 q6in 0 pwl(0 0)
xqb6 q6in 0 0 vddd vddd qb6 sky130_fd_sc_hd__inv_2
xq6 qb6 0 0 vddd vddd q6 sky130_fd_sc_hd__inv_2
vq5 q5in 0 pwl(0 0)
xqb5 q5in 0 0 vddd vddd qb5 sky130_fd_sc_hd__inv_2
xq5 qb5 0 0 vddd vddd q5 sky130_fd_sc_hd__inv_2
vq4 q4in 0 pwl(0 0)
xqb4 q4in 0 0 vddd vddd qb4 sky130_fd_sc_hd__inv_2
xq4 qb4 0 0 vddd vddd q4 sky130_fd_sc_hd__inv_2
vq3 q3in 0 pwl(0 0)
xqb3 q3in 0 0 vddd vddd qb3 sky130_fd_sc_hd__inv_2
xq3 qb3 0 0 vddd vddd q3 sky130_fd_sc_hd__inv_2
vq2 q2in 0 pwl(0 0)
xqb2 q2in 0 0 vddd vddd qb2 sky130_fd_sc_hd__inv_2
xq2 qb2 0 0 vddd vddd q2 sky130_fd_sc_hd__inv_2
vq1 q1in 0 pwl(0 0)
xqb1 q1in 0 0 vddd vddd qb1 sky130_fd_sc_hd__inv_2
xq1 qb1 0 0 vddd vddd q1 sky130_fd_sc_hd__inv_2
vq0 q0in 0 pwl(0 0)
xqb0 q0in 0 0 vddd vddd qb0 sky130_fd_sc_hd__inv_2
xq0 qb0 0 0 vddd vddd q0 sky130_fd_sc_hd__inv_2

* blocks feeding the control node
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
* pump reference diode
xcpload ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm iprop kaurel_gm
xdac vdda vddd 0 q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac idac bias_fast kaurel_dac_core

* the pump's place on vp: vcm plus an offset
vforce vp offset {vdd/2}
voffset offset 0 pwl(0 0)

vsbase ib_vco ictl 0
vsgm iprop ictl 0
vsdac idac ictl 0

* ring input, stopped
xvco vdda 0 ictl band0 band0 band0 ring_en ring_div ring_buf kaurel_vco
vb bin 0 {vdd}
xb bin 0 0 vddd vddd band0 sky130_fd_sc_hd__inv_2
cwictl ictl 0 30f
cwvp vp 0 10f
cwvcm vcm 0 15f

* kaurel.blocks steps the code and moves vp through the sources' values. Each code is held
* in a transient rather than solved by a DC sweep, because from one code to the next the DC
* solver lost the bias at ff_cold and its transient fallback did not return.
* A little damping of the trapezoidal rule (xmu 0.4) stops the point-to-point ringing of the
* sensed currents that every code step starts.
* rshunt gives every node 1 Tohm to ground (under 2 pA), because at tt the operating
* point of the DAC's bit transient failed gmin and source stepping without it once the
* DAC's dummy switch gates moved onto dump.
.option method=trap xmu=0.4 klu gminsteps=20 rshunt=1e12
.end
