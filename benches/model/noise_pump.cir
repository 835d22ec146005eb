Kaurel jitter estimate: pump output noise with both switches on, vp held at vcm
.include params.spice
.include settings.spice

* The netlist's kaurel_cp, or the pump's schematic when the drawn cell has none.
.include pump.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* the pump's own supply, so its current shows whether its bias came up
vcpsupply vddcp 0 {vdd}

* bias and its other loads
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
xlgm ib_gm ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwvcm vcm 0 15f

* icp = 3, each bit through a kit inverter
vi2 i2in 0 {vdd}
xi2 i2in 0 0 vddd vddd icp2 sky130_fd_sc_hd__inv_2
vi1 i1in 0 0
xi1 i1in 0 0 vddd vddd icp1 sky130_fd_sc_hd__inv_2
vi0 i0in 0 0
xi0 i0in 0 0 vddd vddd icp0 sky130_fd_sc_hd__inv_2

* switch drive, each line through two kit inverters
* Both switches are on, as in the reset pulse. settings.spice holds the analysis.
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
xupb upin 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
xdnb dnin 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2

* the pump, vp held at vcm, its output current copied onto out
xcp vddcp 0 up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm kaurel_cp
vhold vp vcm 0 ac 1
hout out 0 vhold 1
cwvp vp 0 5f

* The pump's cascode bias has a second state without current, so the operating point
* starts from its working levels.
.nodeset v(ib_cp)={0.33*vdd} v(xcp.pcas)={0.28*vdd} v(xcp.ncas)={0.53*vdd} v(xcp.nbias)={0.40*vdd}

* .noise runs on the default sparse solver, because KLU breaks it.
.option method=trap gminsteps=20
.end
