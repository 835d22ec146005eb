* Kaurel bias start-up: the filtered lines as bias_fast falls, after a supply ramp and after a restart

.param vsup={vdd}
.param ramp=100n
.param twait=580n
* 1 for the reference run: supplies up, en high and bias_fast low from the operating point
.param settled=1

* event times: first fall, en cleared for 2 us, second fall
* The reference run starts the ring 30 ns after its operating point and stops 110 ns later.
.param tfall1={ramp+twait}
.param tring1={settled > 0.5 ? 30n : tfall1}
.param toff={tfall1+120n}
.param ton={toff+2u}
.param tfall2={ton+twait}

* supplies through 1 ohm and 1 nH, ramped from 0 unless settled
vsa supa 0 pwl(0 {vsup*settled} {ramp} {vsup})
rsa supa supa1 1
lsa supa1 vdda 1n
vsd supd 0 pwl(0 {vsup*settled} {ramp} {vsup})
rsd supd supd1 1
lsd supd1 vddd 1n
vso supo 0 pwl(0 {vsup*settled} {ramp} {vsup})
rso supo supo1 1
lso supo1 vddo 1n
xdecap vdda vddd vddo 0 kaurel_decap

* bench logic supply, ramped with the others
vlogic vlogic 0 pwl(0 {vsup*settled} {ramp} {vsup})

* reference: 100 ps edges through two kit inverters
vref refsrc 0 pulse(0 {vsup} 5n 100p 100p 4.9n 10n)
rref refsrc refsrc1 50
xref1 refsrc1 0 0 vlogic vlogic refb sky130_fd_sc_hd__inv_2
xref2 refb 0 0 vlogic vlogic ref sky130_fd_sc_hd__inv_4

* sequence as kaurel_logic drives it
* Each source holds the inverse of its kit inverter's output. en and bias_fast rise with the
* supply; clearing en asserts bias_fast and stops the ring and the divider again.
ven ensrc 0 pwl(0 0 {toff} 0 {toff+100p} {vsup*(1-settled)} {ton} {vsup*(1-settled)} {ton+100p} 0)
xen ensrc 0 0 vlogic vlogic en sky130_fd_sc_hd__inv_2
vfast fastsrc 0 pwl(0 {vsup*settled} {tfall1} {vsup*settled} {tfall1+100p} {vsup} {toff} {vsup}
+ {toff+100p} {vsup*settled} {tfall2} {vsup*settled} {tfall2+100p} {vsup})
xfast fastsrc 0 0 vlogic vlogic bias_fast sky130_fd_sc_hd__inv_2
vring ringsrc 0 pwl(0 {vsup} {tring1} {vsup} {tring1+100p} 0 {toff} 0 {toff+100p} {vsup}
+ {tfall2} {vsup} {tfall2+100p} 0)
xring ringsrc 0 0 vlogic vlogic ring_en sky130_fd_sc_hd__inv_2
vrst rstsrc 0 pwl(0 {vsup} {tring1+20n} {vsup} {tring1+20.1n} 0 {toff} 0 {toff+100p} {vsup}
+ {tfall2+20n} {vsup} {tfall2+20.1n} 0)
xrst rstsrc 0 0 vlogic vlogic rstb sky130_fd_sc_hd__inv_2

* static controls: pump off, band 4, N = 10, pump code 3, DAC code 96 on both edges
vlowsrc lowsrc 0 pwl(0 {vsup*settled} {ramp} {vsup})
xlow lowsrc 0 0 vlogic vlogic low sky130_fd_sc_hd__inv_1
vhighsrc highsrc 0 0
xhigh highsrc 0 0 vlogic vlogic high sky130_fd_sc_hd__inv_1

* the blocks as kaurel_core wires them, each current into the ring node through a sense source
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
vscp cp_in ib_cp 0
vsgm gm_in ib_gm 0
vsvco ib_vco ictl 0
vsdac dac_in ib_dac 0
vsidac dac_out ictl 0
vsiprop gm_out ictl 0
xpfdcp vdda vddd 0 ref fb en low cp_in low high high vp vcm up dn kaurel_pfdcp
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm gm_in gm_out kaurel_gm
xsign vddd 0 up dn sign kaurel_signff
xdac vdda vddd 0 low high high low low low low low low high high low low low low low ref dac_in dac_out bias_fast kaurel_dac
xvco vdda 0 ictl high low low ring_en ring_div ring_buf kaurel_vco
xdiv vddd 0 ring_div high low rstb fb pre kaurel_div
xbuf vddo 0 ring_buf clk_out kaurel_buf
cload clk_out 0 300f

* wire estimates of kaurel_core
cwref ref 0 20f
cwfb fb 0 20f
cwpre pre 0 20f
cwictl ictl 0 30f
cwvp vp 0 10f
cwvcm vcm 0 15f
cwdiv ring_div 0 10f
cwbuf ring_buf 0 10f
cwsign sign 0 10f

.option method=trap
.control
set num_threads=1

* reference run, settled from its operating point, to 110 ns after the ring starts
tran 0.1n 140n 0 0.2n
let ivco = i(vsvco)*1e6
let idac = i(vsidac)*1e6
let iprop = i(vsiprop)*1e6
meas tran rise_at when v(ring_en)=0.9 rise=1
let from = rise_at + 95n
let to = rise_at + 105n
meas tran settled_vco avg ivco from=$&from to=$&to
meas tran settled_dac avg idac from=$&from to=$&to
meas tran settled_prop avg iprop from=$&from to=$&to
meas tran settled_cp avg i(vscp) from=$&from to=$&to
meas tran settled_gm avg i(vsgm) from=$&from to=$&to
meas tran settled_vcm avg v(vcm) from=$&from to=$&to
* code 96 and the 38 fixed LSB
let lsb = settled_dac / 134
echo "settled_ib_vco_ua = $&settled_vco"
echo "settled_idac_ua = $&settled_dac"
echo "settled_iprop_ua = $&settled_prop"
echo "dac_lsb_ua = $&lsb"
set settled_vco = $&settled_vco
set settled_dac = $&settled_dac
set settled_prop = $&settled_prop
set settled_cp = $&settled_cp
set settled_gm = $&settled_gm
set settled_vcm = $&settled_vcm
set lsb = $&lsb

* start from the supply ramp, then en cleared for 2 us and set again
alterparam settled=0
reset
tran 0.1n 3.49u 0 0.2n
let ivco = i(vsvco)*1e6
let idac = i(vsidac)*1e6
let iprop = i(vsiprop)*1e6
let icp = i(vscp)
let igm = i(vsgm)
let vcmv = v(vcm)
meas tran fall2_at when v(bias_fast)=0.9 fall=2
meas tran rise1_at when v(ring_en)=0.9 rise=1
meas tran rise2_at when v(ring_en)=0.9 rise=2
meas tran en_at when v(en)=0.9 rise=2
let wait_ns = (fall2_at - en_at) * 1e9
echo "bias_fast_fall_ns = $&wait_ns"

* each line 95 to 105 ns after each fall against the reference run, in DAC LSB
let from = rise1_at + 95n
let to = rise1_at + 105n
meas tran vco1 avg ivco from=$&from to=$&to
meas tran dac1 avg idac from=$&from to=$&to
meas tran prop1 avg iprop from=$&from to=$&to
let from = rise2_at + 95n
let to = rise2_at + 105n
meas tran vco2 avg ivco from=$&from to=$&to
meas tran dac2 avg idac from=$&from to=$&to
meas tran prop2 avg iprop from=$&from to=$&to
let dac_ramp = abs(dac1 - $settled_dac) / $lsb
let dac_restart = abs(dac2 - $settled_dac) / $lsb
let vco_ramp = abs(vco1 - $settled_vco) / $lsb
let vco_restart = abs(vco2 - $settled_vco) / $lsb
let prop_ramp = abs(prop1 - $settled_prop) / $lsb
let prop_restart = abs(prop2 - $settled_prop) / $lsb
echo "idac_ramp_ua = $&dac1"
echo "idac_restart_ua = $&dac2"
echo "dac_error_ramp_lsb = $&dac_ramp"
echo "dac_error_restart_lsb = $&dac_restart"
echo "ib_vco_error_ramp_lsb = $&vco_ramp"
echo "ib_vco_error_restart_lsb = $&vco_restart"
echo "iprop_error_ramp_lsb = $&prop_ramp"
echo "iprop_error_restart_lsb = $&prop_restart"
let dac_error = dac_ramp
if dac_restart > dac_error
  let dac_error = dac_restart
end
let line_error = vco_ramp
foreach other vco_restart prop_ramp prop_restart
  if $other > line_error
    let line_error = $other
  end
end
echo "dac_error_lsb = $&dac_error"
echo "line_error_lsb = $&line_error"

* the step as bias_fast falls the second time, 10 ns before against 5 to 14 ns after
let before0 = fall2_at - 10n
let before1 = fall2_at - 1n
let after0 = fall2_at + 5n
let after1 = fall2_at + 14n
meas tran vco_before avg ivco from=$&before0 to=$&before1
meas tran vco_after avg ivco from=$&after0 to=$&after1
meas tran dac_before avg idac from=$&before0 to=$&before1
meas tran dac_after avg idac from=$&after0 to=$&after1
meas tran prop_before avg iprop from=$&before0 to=$&before1
meas tran prop_after avg iprop from=$&after0 to=$&after1
let step_vco = abs(vco_after - vco_before)
let step_dac = abs(dac_after - dac_before)
let step_prop = abs(prop_after - prop_before)
let step_sum = abs(vco_after + dac_after + prop_after - vco_before - dac_before - prop_before)
echo "fall_step_ib_vco_ua = $&step_vco"
echo "fall_step_idac_ua = $&step_dac"
echo "fall_step_iprop_ua = $&step_prop"
echo "fall_step_ua = $&step_sum"

* time from en rising again to the last sample, up to 5 ns before the fall, outside one
* DAC LSB of the settled value, and for the unfiltered lines outside 1 % of it
let late_fvco = vecmax(time * (abs(ivco - $settled_vco) gt $lsb) * (time gt en_at) * (time lt fall2_at - 5n))
let late_fdac = vecmax(time * (abs(idac - $settled_dac) gt $lsb) * (time gt en_at) * (time lt fall2_at - 5n))
let late_fprop = vecmax(time * (abs(iprop - $settled_prop) gt $lsb) * (time gt en_at) * (time lt fall2_at - 5n))
let late_cp = vecmax(time * (abs(icp - $settled_cp) gt 0.01 * abs($settled_cp)) * (time gt en_at) * (time lt fall2_at - 5n))
let late_gm = vecmax(time * (abs(igm - $settled_gm) gt 0.01 * abs($settled_gm)) * (time gt en_at) * (time lt fall2_at - 5n))
let late_vcm = vecmax(time * (abs(vcmv - $settled_vcm) gt 0.01 * abs($settled_vcm)) * (time gt en_at) * (time lt fall2_at - 5n))
let start_fvco_ns = (late_fvco - en_at) * 1e9
let start_fdac_ns = (late_fdac - en_at) * 1e9
let start_fprop_ns = (late_fprop - en_at) * 1e9
let start_cp_ns = (late_cp - en_at) * 1e9
let start_gm_ns = (late_gm - en_at) * 1e9
let start_vcm_ns = (late_vcm - en_at) * 1e9
let start_ns = start_cp_ns
foreach other start_gm_ns start_vcm_ns start_fvco_ns start_fdac_ns start_fprop_ns
  if $other > start_ns
    let start_ns = $other
  end
end
echo "start_ib_cp_ns = $&start_cp_ns"
echo "start_ib_gm_ns = $&start_gm_ns"
echo "start_vcm_ns = $&start_vcm_ns"
echo "start_ib_vco_ns = $&start_fvco_ns"
echo "start_idac_ns = $&start_fdac_ns"
echo "start_iprop_ns = $&start_fprop_ns"
echo "start_ns = $&start_ns"
.endc
.end
