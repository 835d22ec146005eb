Kaurel transistor loop at 1.0 GHz from a settled band and DAC code
.include params.spice
.include fixture.spice

* band and DAC code from sources through kit inverters, so each source sits at the complement of its bit
vb2 b2in 0 {vdd*(1-b2)}
vb1 b1in 0 {vdd*(1-b1)}
vb0 b0in 0 {vdd*(1-b0)}
vc7 c7in 0 {vdd*(1-c7)}
vc6 c6in 0 {vdd*(1-c6)}
vc5 c5in 0 {vdd*(1-c5)}
vc4 c4in 0 {vdd*(1-c4)}
vc3 c3in 0 {vdd*(1-c3)}
vc2 c2in 0 {vdd*(1-c2)}
vc1 c1in 0 {vdd*(1-c1)}
vc0 c0in 0 {vdd*(1-c0)}
xc7 c7in 0 0 vlogic vlogic code7 sky130_fd_sc_hd__inv_1
xc6 c6in 0 0 vlogic vlogic code6 sky130_fd_sc_hd__inv_1
xc5 c5in 0 0 vlogic vlogic code5 sky130_fd_sc_hd__inv_1
xc4 c4in 0 0 vlogic vlogic code4 sky130_fd_sc_hd__inv_1
xc3 c3in 0 0 vlogic vlogic code3 sky130_fd_sc_hd__inv_1
xc2 c2in 0 0 vlogic vlogic code2 sky130_fd_sc_hd__inv_1
xc1 c1in 0 0 vlogic vlogic code1 sky130_fd_sc_hd__inv_1
xc0 c0in 0 0 vlogic vlogic code0 sky130_fd_sc_hd__inv_1

* the logic's inputs as loads on ref, fb and sign
xrfl ref 0 0 vlogic vlogic reflb sky130_fd_sc_hd__inv_1
xfbl fb 0 0 vlogic vlogic fblb sky130_fd_sc_hd__inv_1
xsgl sign 0 0 vlogic vlogic signlb sky130_fd_sc_hd__inv_1

.option method=trap klu
.control
set num_threads=1
set filetype=binary
save ref fb clk_out sign v(xcore.vp) v(xcore.vcm) code7 code6 code5 code4 code3 code2 code1 code0 vsa#branch vsd#branch vso#branch
tran $&tstep $&tstop
write loop.raw
.endc
.end
