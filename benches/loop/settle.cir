Kaurel settling run: transistor blocks, behavioural ring and divider fitted to the corner's ring table, logic in d_cosim
* The ring and divider are the settling run's behavioural pair, fitted to the ring table of
* the corner (settle_ring.spice, which kaurel.settling writes with params.spice). The core's
* connections are repeated here because kaurel_core holds the transistor ring and divider.
.include params.spice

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

* bench logic supply, outside the IP
vlogic vlogic 0 {vdd}

* reference: 100 ps edges through two kit inverters
vref refsrc 0 pulse(0 {vdd} {tref0} 100p 100p {0.5/fref-100p} {1/fref})
rref refsrc refsrc1 50
xref1 refsrc1 0 0 vlogic vlogic refb sky130_fd_sc_hd__inv_2
xref2 refb 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_4

* bias and decoupling
xbias vdda 0 en bias_fast ib_cp ib_gm ictl ib_dac vcm kaurel_bias
xdecap vdda vddd vddo 0 kaurel_decap

* proportional path
xpfdcp vdda vddd 0 ref fb en pump_en ib_cp icp2 icp1 icp0 vp vcm up dn kaurel_pfdcp
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm ictl kaurel_gm

* integral path; the sign flop comes in settle_sign.spice, alone or behind a skew fixture
.include settle_sign.spice
xdac vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac ictl bias_fast kaurel_dac

* ring and divider: the behavioural pair fitted to the corner's ring table with fb and pre
* through kit inverters, or the transistor ring, divider and buffer of the whole loop
.include settle_ring.spice

* wire estimates between blocks
cwref ref 0 20f
cwfb fb 0 20f
cwpre pre 0 20f
cwictl ictl 0 30f
cwvp vp 0 10f
cwvcm vcm 0 15f
cwsign sign 0 10f

* logic-side loads and bridges; the logic's own reset comes from the bench
xsg1 sign 0 0 vlogic vlogic signb sky130_fd_sc_hd__inv_1
xsg2 signb 0 0 vlogic vlogic signl sky130_fd_sc_hd__inv_1
xrf1 ref 0 0 vlogic vlogic reflb sky130_fd_sc_hd__inv_1
xrf2 reflb 0 0 vlogic vlogic refl sky130_fd_sc_hd__inv_1
xfbl1 fb 0 0 vlogic vlogic fblb sky130_fd_sc_hd__inv_1
xfbl2 fblb 0 0 vlogic vlogic fbl sky130_fd_sc_hd__inv_1
xprl1 pre 0 0 vlogic vlogic prelb sky130_fd_sc_hd__inv_1
xprl2 prelb 0 0 vlogic vlogic prel sky130_fd_sc_hd__inv_1
vlrst lrstl 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
ain [prel signl fbl lrstl refl] [dpre dsign dfb drstb dref] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* the logic with its register writes and the bench's stop, vectors listed MSB first
actl [dpre dsign dfb drstb dref] [dcf7 dcf6 dcf5 dcf4 dcf3 dcf2 dcf1 dcf0 dbias_fast ddone dlocked dfail
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 di2 di1 di0 dn1 dn0 db2 db1 db0 drst dpump dring denb] logic
* 7 ps keeps the logic's events off the step grid
.model logic d_cosim simulation="ivlng" sim_args=["settle_cosim"] delay=7p
aflag [ddone dlocked dfail] [done locked cal_fail] bridge_flag
.model bridge_flag dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* every control to the IP through one kit inverter, en from its inverse
ainv_ring_en dring nring logic_not
ainv_pump_en dpump npump logic_not
ainv_div_rstb drst nrst logic_not
ainv_band2 db2 nb2 logic_not
ainv_band1 db1 nb1 logic_not
ainv_band0 db0 nb0 logic_not
ainv_nsel1 dn1 nn1 logic_not
ainv_nsel0 dn0 nn0 logic_not
ainv_icp2 di2 ni2 logic_not
ainv_icp1 di1 ni1 logic_not
ainv_icp0 di0 ni0 logic_not
ainv_code7 dc7 nc7 logic_not
ainv_code6 dc6 nc6 logic_not
ainv_code5 dc5 nc5 logic_not
ainv_code4 dc4 nc4 logic_not
ainv_code3 dc3 nc3 logic_not
ainv_code2 dc2 nc2 logic_not
ainv_code1 dc1 nc1 logic_not
ainv_code0 dc0 nc0 logic_not
ainv_codef7 dcf7 ncf7 logic_not
ainv_codef6 dcf6 ncf6 logic_not
ainv_codef5 dcf5 ncf5 logic_not
ainv_codef4 dcf4 ncf4 logic_not
ainv_codef3 dcf3 ncf3 logic_not
ainv_codef2 dcf2 ncf2 logic_not
ainv_codef1 dcf1 ncf1 logic_not
ainv_codef0 dcf0 ncf0 logic_not
.model logic_not d_inverter rise_delay=5p fall_delay=5p
aout [denb nring npump nrst nb2 nb1 nb0 nn1 nn0 ni2 ni1 ni0 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+ ncf7 ncf6 ncf5 ncf4 ncf3 ncf2 ncf1 ncf0]
+ [aen aring apump arst ab2 ab1 ab0 an1 an0 ai2 ai1 ai0 ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0
+ acf7 acf6 acf5 acf4 acf3 acf2 acf1 acf0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
xen aen 0 0 vlogic vlogic en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vlogic vlogic bias_fast sky130_fd_sc_hd__inv_2
xring_en aring 0 0 vlogic vlogic ring_en sky130_fd_sc_hd__inv_2
xpump_en apump 0 0 vlogic vlogic pump_en sky130_fd_sc_hd__inv_2
xdiv_rstb arst 0 0 vlogic vlogic div_rstb sky130_fd_sc_hd__inv_2
xband2 ab2 0 0 vlogic vlogic band2 sky130_fd_sc_hd__inv_1
xband1 ab1 0 0 vlogic vlogic band1 sky130_fd_sc_hd__inv_1
xband0 ab0 0 0 vlogic vlogic band0 sky130_fd_sc_hd__inv_1
xnsel1 an1 0 0 vlogic vlogic nsel1 sky130_fd_sc_hd__inv_1
xnsel0 an0 0 0 vlogic vlogic nsel0 sky130_fd_sc_hd__inv_1
xicp2 ai2 0 0 vlogic vlogic icp2 sky130_fd_sc_hd__inv_1
xicp1 ai1 0 0 vlogic vlogic icp1 sky130_fd_sc_hd__inv_1
xicp0 ai0 0 0 vlogic vlogic icp0 sky130_fd_sc_hd__inv_1
xcode7 ac7 0 0 vlogic vlogic code7 sky130_fd_sc_hd__inv_2
xcode6 ac6 0 0 vlogic vlogic code6 sky130_fd_sc_hd__inv_2
xcode5 ac5 0 0 vlogic vlogic code5 sky130_fd_sc_hd__inv_2
xcode4 ac4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__inv_2
xcode3 ac3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__inv_2
xcode2 ac2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__inv_2
xcode1 ac1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__inv_2
xcode0 ac0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__inv_2
xcodef7 acf7 0 0 vlogic vlogic codef7 sky130_fd_sc_hd__inv_2
xcodef6 acf6 0 0 vlogic vlogic codef6 sky130_fd_sc_hd__inv_2
xcodef5 acf5 0 0 vlogic vlogic codef5 sky130_fd_sc_hd__inv_2
xcodef4 acf4 0 0 vlogic vlogic codef4 sky130_fd_sc_hd__inv_2
xcodef3 acf3 0 0 vlogic vlogic codef3 sky130_fd_sc_hd__inv_2
xcodef2 acf2 0 0 vlogic vlogic codef2 sky130_fd_sc_hd__inv_2
xcodef1 acf1 0 0 vlogic vlogic codef1 sky130_fd_sc_hd__inv_2
xcodef0 acf0 0 0 vlogic vlogic codef0 sky130_fd_sc_hd__inv_2

* ticks that pause the run, so a partial record is on disk if it is stopped
vtick tick 0 pulse(0 1 250n 1p 1p 1p 250n)

.option method=trap klu
.control
set num_threads=1
set filetype=binary
save done locked cal_fail tick ref fb sign pump_en div_rstb ring_en vp vcm ictl band2 band1 band0
save code7 code6 code5 code4 code3 code2 code1 code0 codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0
stop when v(done) > 0.5
stop when v(tick) > 0.5
let placed = 1
if tplace > 0
  let placed = 0
  stop when time > $&tplace
end
tran $&tstep $&tstop 0 $&tmax
let tend = $&tstop
let going = 1
while going > 0.5
  let last = length(time) - 1

  * Once the ring runs, the divider's reset phase is moved so that fb rises the phase step
  * after the ref edge that closes the loop, at the ring's frequency over the last 10 ns.
  if placed < 0.5
    if time[last] > tplace
      meas tran frequency avg v(xring.f) from=$&tfrequency to=$&tplace
      meas tran reflast when v(ref)=$&vhalf rise=last
      let closing = reflast + floor((tclosing - reflast) / period + 0.5) * period
      let cycles = - frequency * (closing + phasestep - fbdelay - trelease)
      let moved = cycles - ndiv * floor(cycles / ndiv)
      let turn = moved - preset
      let moved = preset + turn - ndiv * floor(turn / ndiv + 0.5)
      echo placed $&moved > placed.txt
      alter @v.xring.vpreset[dc] = $&moved
      let placed = 1
      delete all
      stop when v(done) > 0.5
      stop when v(tick) > 0.5
    end
  end

  write settle.raw
  if v(done)[last] > 0.5
    let going = 0
  end
  if time[last] > tend - 1p
    let going = 0
  end
  if going > 0.5
    resume
  end
end
write settle.raw
.endc
.end
