Kaurel jitter estimate: ring at the locking band and code, charge kicks into one ring node
.include params.spice
.include settings.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddo vddo 0 {vdd}

* enables and band, each from a kit inverter
* kaurel.jitter writes settings.spice: band and code levels, the kicks and the analysis.
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
vb2 b2in 0 {vb2}
xb2 b2in 0 0 vddd vddd band2 sky130_fd_sc_hd__inv_2
vb1 b1in 0 {vb1}
xb1 b1in 0 0 vddd vddd band1 sky130_fd_sc_hd__inv_2
vb0 b0in 0 {vb0}
xb0 b0in 0 0 vddd vddd band0 sky130_fd_sc_hd__inv_2

* divider at N = 10, reset released at 1 ns
vn1 n1in 0 0
xn1 n1in 0 0 vddd vddd nsel1 sky130_fd_sc_hd__inv_2
vn0 n0in 0 {vdd}
xn0 n0in 0 0 vddd vddd nsel0 sky130_fd_sc_hd__inv_2
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst rstin 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2

* DAC code, held
* Each bit's source gives qb through one kit inverter and q through a second.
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

* bias, proportional path at rest, DAC
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
* pump reference diode
xcpload ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm iprop kaurel_gm
xdac vdda vddd 0 q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac idac bias_fast kaurel_dac_core

* ring and its loads
xvco vdda 0 ictl band2 band1 band0 en ring_div ring_buf kaurel_vco
.ic v(xvco.n1)=0
xdiv vddd 0 ring_div nsel1 nsel0 rstb fb pre kaurel_div
xbuf vddo 0 ring_buf clk_out kaurel_buf
cload clk_out 0 300f

* the control current joins at ictl
vsbase ib_vco ictl 0
vsgm iprop ictl 0
vsdac idac ictl 0

* wire estimates of the analog top level
cwfb fb 0 20f
cwpre pre 0 20f
cwictl ictl 0 30f
cwvp vp 0 10f
cwvcm vcm 0 15f
cwdiv ring_div 0 10f
cwbuf ring_buf 0 10f

* test stimulus, not part of the IP: charge kicks into the first stage's output
* The kick source, a short triangular current pulse for each kick, is in settings.spice.

.option method=trap klu gminsteps=20
.end
