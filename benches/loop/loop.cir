Kaurel transistor loop at 1.0 GHz with the integral path in d_cosim
.include params.spice
.include fixture.spice
.include schedule.spice

* logic-side loads and bridges
xsg1 sign 0 0 vlogic vlogic signb sky130_fd_sc_hd__inv_1
xsg2 signb 0 0 vlogic vlogic signl sky130_fd_sc_hd__inv_1
xrf1 ref 0 0 vlogic vlogic reflb sky130_fd_sc_hd__inv_1
xrf2 reflb 0 0 vlogic vlogic refl sky130_fd_sc_hd__inv_1
xfb1 fb 0 0 vlogic vlogic fblb sky130_fd_sc_hd__inv_1
xfb2 fblb 0 0 vlogic vlogic fbl sky130_fd_sc_hd__inv_1
vhold holdl 0 {vdd*hold}
vlrst lrstl 0 pwl(0 0 {tclose} 0 {tclose+100p} {vdd})
ain [fbl holdl lrstl signl refl] [dfb dhold drstb dsign dref] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* integral path and the bench's lock watch, vectors listed MSB first
actl [dfb dhold drstb dsign dref] [ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim"] delay=10p
adone [ddone] [done] bridge_done
.model bridge_done dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* code to the DAC through one kit inverter a bit
ainv7 dc7 nd7 logic_not
ainv6 dc6 nd6 logic_not
ainv5 dc5 nd5 logic_not
ainv4 dc4 nd4 logic_not
ainv3 dc3 nd3 logic_not
ainv2 dc2 nd2 logic_not
ainv1 dc1 nd1 logic_not
ainv0 dc0 nd0 logic_not
.model logic_not d_inverter rise_delay=5p fall_delay=5p
aout [nd7 nd6 nd5 nd4 nd3 nd2 nd1 nd0] [ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
xcode7 ac7 0 0 vlogic vlogic code7 sky130_fd_sc_hd__inv_2
xcode6 ac6 0 0 vlogic vlogic code6 sky130_fd_sc_hd__inv_2
xcode5 ac5 0 0 vlogic vlogic code5 sky130_fd_sc_hd__inv_2
xcode4 ac4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__inv_2
xcode3 ac3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__inv_2
xcode2 ac2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__inv_2
xcode1 ac1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__inv_2
xcode0 ac0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__inv_2

* ticks that pause the run, so a partial record is on disk if it is stopped
vtick tick 0 pulse(0 1 200n 1p 1p 1p 200n)

.option method=trap klu
.control
set num_threads=1
set filetype=binary
save done tick ref fb clk_out sign v(xcore.vp) code7 code6 code5 code4 code3 code2 code1 code0 vsa#branch vsd#branch vso#branch
stop when v(done) > 0.5
stop when v(tick) > 0.5
tran $&tstep $&tstop
let tend = $&tstop
let written = 0
let going = 1
while going > 0.5
  let last = length(time) - 1
  let tnow = time[last]
  if tnow - written > 100n
    write loop.raw
    let written = tnow
  end
  if v(done)[last] > 0.5
    let going = 0
  end
  if tnow > tend - 1p
    let going = 0
  end
  if going > 0.5
    resume
  end
end
write loop.raw
.endc
.end
