Kaurel open-loop tuning run, band and DAC code stepped in time
.include params.spice
.include fixture.spice
.include schedule.spice

* DAC code from kit inverters, sources come with each run
xc7 c7in 0 0 vlogic vlogic code7 sky130_fd_sc_hd__inv_1
xc6 c6in 0 0 vlogic vlogic code6 sky130_fd_sc_hd__inv_1
xc5 c5in 0 0 vlogic vlogic code5 sky130_fd_sc_hd__inv_1
xc4 c4in 0 0 vlogic vlogic code4 sky130_fd_sc_hd__inv_1
xc3 c3in 0 0 vlogic vlogic code3 sky130_fd_sc_hd__inv_1
xc2 c2in 0 0 vlogic vlogic code2 sky130_fd_sc_hd__inv_1
xc1 c1in 0 0 vlogic vlogic code1 sky130_fd_sc_hd__inv_1
xc0 c0in 0 0 vlogic vlogic code0 sky130_fd_sc_hd__inv_1

.option method=trap klu
.control
set num_threads=1
save clk_out fb ref
tran $&tstep $&tstop
set filetype=binary
write tune.raw
.endc
.end
