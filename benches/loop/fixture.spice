* Kaurel loop fixture: supplies, reference, controls and load around kaurel_core

* supplies through 1 ohm and 1 nH
vsa supa 0 {vdd}
rsa supa supa1 1
lsa supa1 vdda 1n
vsd supd 0 {vdd}
rsd supd supd1 1
lsd supd1 vddd 1n
vso supo 0 {vdd}
rso supo supo1 1
lso supo1 vddo 1n

* bench logic supply, outside the IP's power figure
vlogic vlogic 0 {vdd}

* reference: 100 ps edges through two kit inverters
vref refsrc 0 pulse(0 {vdd} {tref0} 100p 100p {0.5/fref-100p} {1/fref})
rref refsrc refsrc1 50
xref1 refsrc1 0 0 vlogic vlogic refb sky130_fd_sc_hd__inv_2
xref2 refb 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_4

* sequence: bias settled from the start, then ring, divider release, loop closing
ven enin 0 0
xen enin 0 0 vlogic vlogic en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vlogic vlogic bias_fast sky130_fd_sc_hd__inv_2
vring ringin 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)
xring ringin 0 0 vlogic vlogic ring_en sky130_fd_sc_hd__inv_2
vrst rstin 0 pwl(0 {vdd} {trst} {vdd} {trst+100p} 0)
xrst rstin 0 0 vlogic vlogic rstb sky130_fd_sc_hd__inv_2
vpen penin 0 pwl(0 {vdd} {tclose} {vdd} {tclose+100p} 0)
xpen penin 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__inv_2

* controls, each from a kit inverter; band sources come with each run
xb2 b2in 0 0 vlogic vlogic band2 sky130_fd_sc_hd__inv_1
xb1 b1in 0 0 vlogic vlogic band1 sky130_fd_sc_hd__inv_1
xb0 b0in 0 0 vlogic vlogic band0 sky130_fd_sc_hd__inv_1
vn1 n1in 0 {vdd*(1-n1)}
xn1 n1in 0 0 vlogic vlogic nsel1 sky130_fd_sc_hd__inv_1
vn0 n0in 0 {vdd*(1-n0)}
xn0 n0in 0 0 vlogic vlogic nsel0 sky130_fd_sc_hd__inv_1
vi2 i2in 0 {vdd*(1-i2)}
xi2 i2in 0 0 vlogic vlogic icp2 sky130_fd_sc_hd__inv_1
vi1 i1in 0 {vdd*(1-i1)}
xi1 i1in 0 0 vlogic vlogic icp1 sky130_fd_sc_hd__inv_1
vi0 i0in 0 {vdd*(1-i0)}
xi0 i0in 0 0 vlogic vlogic icp0 sky130_fd_sc_hd__inv_1

* the IP
xcore vdda vddd vddo 0 ref en bias_fast ring_en pump_en rstb band2 band1 band0 nsel1 nsel0 icp2 icp1 icp0
+ code7 code6 code5 code4 code3 code2 code1 code0 codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0
+ sign fb pre clk_out kaurel_core

* output load
cload clk_out 0 300f
