* Kaurel bias start-up from en with the blocks it feeds as loads

.param vsup={vdd}
vdda vdda 0 dc {vsup}
vddd vddd 0 dc {vsup}

* en through a kit inverter, rising at 100 ns on a settled supply
* The source holds the inverse of en, so it falls at 100 ns.
ven ensrc 0 dc {vsup} pwl 0 {vsup} 100n {vsup} 100.1n 0
xen ensrc 0 0 vddd vddd en sky130_fd_sc_hd__inv_2

* the loop held as the sequencer holds it in its bias wait
* Ring, pump and divider are off, band 3, pump code 3 and DAC code 128.
vlow lowsrc 0 dc {vsup}
xlow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__inv_2
vhigh highsrc 0 dc 0
xhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__inv_2

* one falling edge of ref at 20 ns loads the DAC's code into its retiming flops
vref refsrc 0 dc 0 pwl 0 0 20n 0 20.1n {vsup}
xref refsrc 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

xbias vdda 0 en ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias

* every bias line through its own sense source
vscp cp_in ib_cp 0
vsgm gm_in ib_gm 0
vsvco ib_vco ctl 0
vsdac dac_in ib_dac 0

xpfdcp vdda vddd 0 low low en low cp_in low high high vp vcm up dn kaurel_pfdcp
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm gm_in ctl kaurel_gm
xdac vdda vddd 0 high low low low low low low low ref dac_in ctl kaurel_dac
xvco vdda 0 ctl low high high low ring ring_buf kaurel_vco
cwctl ctl 0 30f
cwvcm vcm 0 15f
cring ring 0 10f
cbuf ring_buf 0 10f

.option method=trap
.control
set num_threads=1
tran 1n 1.6u
let icp = i(vscp)*1e6
let igm = i(vsgm)*1e6
let ivco = i(vsvco)*1e6
let idac = i(vsdac)*1e6
let vcmv = v(vcm)
meas tran en_at when v(en)=0.9 rise=1
meas tran final_ib_cp_ua avg icp from=1.4u to=1.6u
meas tran final_ib_gm_ua avg igm from=1.4u to=1.6u
meas tran final_ib_vco_ua avg ivco from=1.4u to=1.6u
meas tran final_ib_dac_ua avg idac from=1.4u to=1.6u
meas tran final_vcm_v avg vcmv from=1.4u to=1.6u

* time from en rising to the last sample outside 1 % of each final value
let late_cp = vecmax(time * (abs(icp - final_ib_cp_ua) gt 0.01 * abs(final_ib_cp_ua)))
let late_gm = vecmax(time * (abs(igm - final_ib_gm_ua) gt 0.01 * abs(final_ib_gm_ua)))
let late_vco = vecmax(time * (abs(ivco - final_ib_vco_ua) gt 0.01 * abs(final_ib_vco_ua)))
let late_dac = vecmax(time * (abs(idac - final_ib_dac_ua) gt 0.01 * abs(final_ib_dac_ua)))
let late_vcm = vecmax(time * (abs(vcmv - final_vcm_v) gt 0.01 * abs(final_vcm_v)))
let start_cp_ns = (late_cp - en_at) * 1e9
let start_gm_ns = (late_gm - en_at) * 1e9
let start_vco_ns = (late_vco - en_at) * 1e9
let start_dac_ns = (late_dac - en_at) * 1e9
let start_vcm_ns = (late_vcm - en_at) * 1e9
let start_ns = start_cp_ns
foreach other start_gm_ns start_vco_ns start_dac_ns start_vcm_ns
  if $other > start_ns
    let start_ns = $other
  end
end
echo "start_ib_cp_ns = $&start_cp_ns"
echo "start_ib_gm_ns = $&start_gm_ns"
echo "start_ib_vco_ns = $&start_vco_ns"
echo "start_ib_dac_ns = $&start_dac_ns"
echo "start_vcm_ns = $&start_vcm_ns"
echo "start_ns = $&start_ns"
.endc
.end
