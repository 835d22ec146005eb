Kaurel block characterisation: pump current at one icp code, and against vp
.include params.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias and its other loads
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
xbias vdda 0 en ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
xlgm ib_gm ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwvcm vcm 0 15f

* icp code, held for each transient, each bit through a kit inverter
* Every code gets its own transient from the operating point. Stepping the code inside one
* transient throws charge from the group gates onto the bias lines, and from code 3 to 4 the
* pump's cascode bias fell into its state without current and stayed there.
vi2 i2in 0 {vdd}
xi2 i2in 0 0 vddd vddd icp2 sky130_fd_sc_hd__inv_2
vi1 i1in 0 0
xi1 i1in 0 0 vddd vddd icp1 sky130_fd_sc_hd__inv_2
vi0 i0in 0 0
xi0 i0in 0 0 vddd vddd icp0 sky130_fd_sc_hd__inv_2

* switch drive, each line through two kit inverters
vupin upin 0 pwl(0 0)
vdnin dnin 0 pwl(0 0)
xupb upin 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
xdnb dnin 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2

* the pump, vp held through an ammeter at vcm plus an offset
* kaurel.blocks sets the code, the switch drive and the offset through the sources' values.
xcp vdda 0 up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm kaurel_cp
vam vp hold 0
vrest hold offset {vdd/2}
voffset offset 0 pwl(0 0)
cwvp vp 0 5f

* Operating point
* The DC solution of the pump's cascode bias has a second state without current, and the
* solver lands in either. The transients start with the bias lines held near their working
* levels, and the pump then settles through its own transient.
.ic v(ib_cp)={0.33*vdd} v(xcp.pcas)={0.28*vdd} v(xcp.ncas)={0.53*vdd} v(xcp.nbias)={0.40*vdd}

* A little damping of the trapezoidal rule (xmu 0.4) stops the point-to-point ringing of
* the ammeter current that every switch edge starts into the held vp node.
.option method=trap xmu=0.4 klu
.end
