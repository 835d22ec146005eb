Kaurel block characterisation: ring frequency and control current in one band, DAC code stepped in time
.include params.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddo vddo 0 {vdd}

* enables and band, each from a kit inverter
* kaurel.blocks sets the band and steps the DAC code through the sources' values.
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
vb2 b2in 0 {vdd}
xb2 b2in 0 0 vddd vddd band2 sky130_fd_sc_hd__inv_2
vb1 b1in 0 {vdd}
xb1 b1in 0 0 vddd vddd band1 sky130_fd_sc_hd__inv_2
vb0 b0in 0 {vdd}
xb0 b0in 0 0 vddd vddd band0 sky130_fd_sc_hd__inv_2

* divider at N = 10, reset released at 1 ns
vn1 n1in 0 0
xn1 n1in 0 0 vddd vddd nsel1 sky130_fd_sc_hd__inv_2
vn0 n0in 0 {vdd}
xn0 n0in 0 0 vddd vddd nsel0 sky130_fd_sc_hd__inv_2
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xrst rstin 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2

* DAC code
* The retiming flops only hold the code, so the core is driven directly. Each bit's source
* gives qb through one kit inverter and q through a second.
vq7 q7in 0 pwl(0 0)
vq6 q6in 0 pwl(0 0)
vq5 q5in 0 pwl(0 0)
vq4 q4in 0 pwl(0 0)
vq3 q3in 0 pwl(0 0)
vq2 q2in 0 pwl(0 0)
vq1 q1in 0 pwl(0 0)
vq0 q0in 0 pwl(0 0)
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

* control current, each share through its own sense source
vsbase ib_vco ictl 0
vsgm iprop ictl 0
vsdac idac ictl 0
vsense ictl ictl_ring 0

* ring and its loads
xvco vdda 0 ictl_ring band2 band1 band0 en ring_div ring_buf kaurel_vco
* One ring node starts low, so the ring leaves its metastable point at once.
.ic v(xvco.n1)=0
xdiv vddd 0 ring_div nsel1 nsel0 rstb fb pre kaurel_div
xbuf vddo 0 ring_buf clk_out kaurel_buf
cload clk_out 0 300f

* wire estimates of the analog top level
cwfb fb 0 20f
cwpre pre 0 20f
cwictl ictl 0 30f
cwvp vp 0 10f
cwvcm vcm 0 15f
cwdiv ring_div 0 10f
cwbuf ring_buf 0 10f

* gmin is stepped by ngspice's dynamic scheme. At ss, 1.71 V and 125 C twenty fixed steps
* failed in some bands and left them to source stepping and then to the transient
* fallback, which the block runs refuse.
.option method=trap klu itl1=1000
.end
