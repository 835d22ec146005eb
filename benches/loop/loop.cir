Kaurel transistor loop at 1.0 GHz from a settled band and DAC code
.include params.spice
.include fixture.spice

* band from sources through kit inverters, so each source sits at the complement of its bit
vb2 b2in 0 {vdd*(1-b2)}
vb1 b1in 0 {vdd*(1-b1)}
vb0 b0in 0 {vdd*(1-b0)}

* DAC code and code_fall from the run's code states, through kit inverters
.include loop_code.spice
xc7 c7in 0 0 vlogic vlogic code7 sky130_fd_sc_hd__inv_1
xc6 c6in 0 0 vlogic vlogic code6 sky130_fd_sc_hd__inv_1
xc5 c5in 0 0 vlogic vlogic code5 sky130_fd_sc_hd__inv_1
xc4 c4in 0 0 vlogic vlogic code4 sky130_fd_sc_hd__inv_1
xc3 c3in 0 0 vlogic vlogic code3 sky130_fd_sc_hd__inv_1
xc2 c2in 0 0 vlogic vlogic code2 sky130_fd_sc_hd__inv_1
xc1 c1in 0 0 vlogic vlogic code1 sky130_fd_sc_hd__inv_1
xc0 c0in 0 0 vlogic vlogic code0 sky130_fd_sc_hd__inv_1
xcf7 cf7in 0 0 vlogic vlogic codef7 sky130_fd_sc_hd__inv_1
xcf6 cf6in 0 0 vlogic vlogic codef6 sky130_fd_sc_hd__inv_1
xcf5 cf5in 0 0 vlogic vlogic codef5 sky130_fd_sc_hd__inv_1
xcf4 cf4in 0 0 vlogic vlogic codef4 sky130_fd_sc_hd__inv_1
xcf3 cf3in 0 0 vlogic vlogic codef3 sky130_fd_sc_hd__inv_1
xcf2 cf2in 0 0 vlogic vlogic codef2 sky130_fd_sc_hd__inv_1
xcf1 cf1in 0 0 vlogic vlogic codef1 sky130_fd_sc_hd__inv_1
xcf0 cf0in 0 0 vlogic vlogic codef0 sky130_fd_sc_hd__inv_1

* the logic's inputs as loads on ref, fb, pre and sign
xrfl ref 0 0 vlogic vlogic reflb sky130_fd_sc_hd__inv_1
xfbl fb 0 0 vlogic vlogic fblb sky130_fd_sc_hd__inv_1
xprl pre 0 0 vlogic vlogic prelb sky130_fd_sc_hd__inv_1
xsgl sign 0 0 vlogic vlogic signlb sky130_fd_sc_hd__inv_1

.option method=trap klu
.control
set num_threads=1
set filetype=binary
save ref fb clk_out sign penin v(xcore.vp) v(xcore.vcm) code7 code6 code5 code4 code3 code2 code1 code0 vsa#branch vsd#branch vso#branch

* open loop up to the probe, with ref from t = 0
stop when time > $&tprobe
tran $&tstep $&tstop

* a slice ends at tstop with the probe beyond it
if tprobe < tstop

  * The compared fb edge is the first one after the closing lead and the skew, taken
  * forward from the last probed edge at a probed period. The last ref edge gives
  * the delay from the source to ref.
  meas tran reflast when v(ref)=$&vhalf rise=last
  meas tran fba when v(fb)=$&vhalf rise=1 td=$&tfrom
  meas tran fbb when v(fb)=$&vhalf rise=2 td=$&tfrom
  meas tran fbc when v(fb)=$&vhalf rise=3 td=$&tfrom
  meas tran fblast when v(fb)=$&vhalf rise=last
  let last = fbc - fbb
  let ahead = ceil((topen + closelead + skew - fblast) / last)
  let firstref = fblast + ahead * last - skew
  let tref = firstref - (reflast - refperiod * floor(reflast / refperiod))
  let tclose = firstref - closelead
  let tclose1 = tclose + 100e-12
  let tend = firstref + span
  let probe_ps = 1e12 * (fbc - fba) / 2
  echo probe $&probe_ps > probe.txt

  * ref moved to the compared edge, with no edge between, and the loop closed before it
  alter @vref[pulse] = [ 0 $&vsupply $&tref 100p 100p $&refhigh $&refperiod ]
  alter @vpen[pwl] = [ 0 $&vsupply $&tclose $&vsupply $&tclose1 0 ]
  delete all
  stop when time > $&tend
  resume
end
write loop.raw
.endc
.end
