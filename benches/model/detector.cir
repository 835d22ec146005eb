Kaurel block characterisation: detector reset pulse and sign flop decision
.include params.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias and its other loads
xbias vdda 0 en bias_fast ib_cp ib_gm ictl ib_dac vcm kaurel_bias
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* enables and icp code 3, each from a kit inverter
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
vpen penin 0 0
xpen penin 0 0 vddd vddd pump_en sky130_fd_sc_hd__inv_2
vi2 i2in 0 {vdd}
xi2 i2in 0 0 vddd vddd icp2 sky130_fd_sc_hd__inv_2
vi1 i1in 0 0
xi1 i1in 0 0 vddd vddd icp1 sky130_fd_sc_hd__inv_2
vi0 i0in 0 0
xi0 i0in 0 0 vddd vddd icp0 sky130_fd_sc_hd__inv_2

* ref and fb, each through two kit inverters
* kaurel.blocks places the edges of each trial through the sources' values.
vrefsrc refsrc 0 pwl(0 0)
vfbsrc fbsrc 0 pwl(0 0)
xref1 refsrc 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xref2 refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4
xfb1 fbsrc 0 0 vddd vddd fbb sky130_fd_sc_hd__inv_2
xfb2 fbb 0 0 vddd vddd fb sky130_fd_sc_hd__inv_4

* detector and pump, sign flop into a kit inverter as the synchroniser's input
xdut vdda vddd 0 ref fb en pump_en ib_cp icp2 icp1 icp0 vp vcm up dn kaurel_pfdcp
xsign vddd 0 up dn sign kaurel_signff
xsignload sign 0 0 vddd vddd signb sky130_fd_sc_hd__inv_2

* filter and transconductor into a copy of the ring's control input
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm ictl kaurel_gm
xlring ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* wire estimates of the analog top level
cwref ref 0 20f
cwfb fb 0 20f
cwictl ictl 0 30f
cwvp vp 0 10f
cwvcm vcm 0 15f
cwsign sign 0 10f

* No inner node is set. kaurel.blocks fails a trial whose ib_cp shows the pump's cascode
* bias in its state without current.

.option method=trap klu
.end
