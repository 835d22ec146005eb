* Kaurel bias start-up from en with the blocks it feeds as loads

.param vsup={vdd}
.param twait=580n
vdda vdda 0 dc {vsup}
vddd vddd 0 dc {vsup}

* en through a kit inverter, rising at 100 ns on a settled supply
* The source holds the inverse of en, so it falls at 100 ns.
ven ensrc 0 dc {vsup} pwl 0 {vsup} 100n {vsup} 100.1n 0
xen ensrc 0 0 vddd vddd en sky130_fd_sc_hd__inv_2

* bias_fast high from reset, falling when the bias wait ends
vfast fastsrc 0 dc 0 pwl 0 0 {100n+twait} 0 {100.1n+twait} {vsup}
xfast fastsrc 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2

* the loop held as the sequencer holds it in its bias wait
* Ring, pump and divider are off, band 3, pump code 3 and DAC code 128.
vlow lowsrc 0 dc {vsup}
xlow lowsrc 0 0 vddd vddd low sky130_fd_sc_hd__inv_2
vhigh highsrc 0 dc 0
xhigh highsrc 0 0 vddd vddd high sky130_fd_sc_hd__inv_2

* one falling edge of ref at 20 ns loads the DAC's code into its retiming flops
vref refsrc 0 dc 0 pwl 0 0 20n 0 20.1n {vsup}
xref refsrc 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias

* every bias line through its own sense source
vscp cp_in ib_cp 0
vsgm gm_in ib_gm 0
vsvco ib_vco ctl 0
vsdac dac_in ib_dac 0
vsidac dac_out ctl 0
vsiprop gm_out ctl 0

xpfdcp vdda vddd 0 low low en low cp_in low high high vp vcm up dn kaurel_pfdcp
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm gm_in gm_out kaurel_gm
xdac vdda vddd 0 high low low low low low low low high low low low low low low low ref dac_in dac_out bias_fast kaurel_dac
xvco vdda 0 ctl low high high low ring ring_buf kaurel_vco
cwctl ctl 0 30f
cwvcm vcm 0 15f
cring ring 0 10f
cbuf ring_buf 0 10f

.option method=trap
.control
set num_threads=1

* settled lines: the same start run on to 2 ms, six time constants of the slower filter
tran 20n 2m 0 1u
meas tran settled_ib_vco_ua avg i(vsvco) from=1.9m to=2m
meas tran settled_idac_ua avg i(vsidac) from=1.9m to=2m
meas tran settled_iprop_ua avg i(vsiprop) from=1.9m to=2m
let settled_vco = settled_ib_vco_ua * 1e6
let settled_dac = settled_idac_ua * 1e6
let settled_prop = settled_iprop_ua * 1e6
echo "settled_ib_vco_ua = $&settled_vco"
echo "settled_idac_ua = $&settled_dac"
echo "settled_iprop_ua = $&settled_prop"
set settled_vco = $&settled_vco
set settled_dac = $&settled_dac
set settled_prop = $&settled_prop

tran 0.5n 1.3u
let icp = i(vscp)*1e6
let igm = i(vsgm)*1e6
let ivco = i(vsvco)*1e6
let idac = i(vsidac)*1e6
let iprop = i(vsiprop)*1e6
let idacref = i(vsdac)*1e6
let vcmv = v(vcm)
meas tran en_at when v(en)=0.9 rise=1
meas tran fall_at when v(bias_fast)=0.9 fall=1
let fall_ns = (fall_at - en_at) * 1e9
echo "bias_fast_fall_ns = $&fall_ns"
let tend = fall_at + 400n
meas tran final_ib_cp_ua avg icp from=$&fall_at to=$&tend
meas tran final_ib_gm_ua avg igm from=$&fall_at to=$&tend
meas tran final_ib_dac_ua avg idacref from=$&fall_at to=$&tend
meas tran final_vcm_v avg vcmv from=$&fall_at to=$&tend

* filtered lines at the fall, against their settled values, in uA of ring current
let before0 = fall_at - 10n
let before1 = fall_at - 1n
let after0 = fall_at + 5n
let after1 = fall_at + 14n
meas tran vco_before avg ivco from=$&before0 to=$&before1
meas tran vco_after avg ivco from=$&after0 to=$&after1
meas tran dac_before avg idac from=$&before0 to=$&before1
meas tran dac_after avg idac from=$&after0 to=$&after1
meas tran prop_before avg iprop from=$&before0 to=$&before1
meas tran prop_after avg iprop from=$&after0 to=$&after1
let error_vco = abs(vco_before - $settled_vco)
let error_dac = abs(dac_before - $settled_dac)
let error_prop = abs(prop_before - $settled_prop)
let error_sum = abs(vco_before + dac_before + prop_before - $settled_vco - $settled_dac - $settled_prop)
let step_vco = abs(vco_after - vco_before)
let step_dac = abs(dac_after - dac_before)
let step_prop = abs(prop_after - prop_before)
let step_sum = abs(vco_after + dac_after + prop_after - vco_before - dac_before - prop_before)
echo "fall_error_ib_vco_ua = $&error_vco"
echo "fall_error_idac_ua = $&error_dac"
echo "fall_error_iprop_ua = $&error_prop"
echo "fall_error_ua = $&error_sum"
echo "fall_step_ib_vco_ua = $&step_vco"
echo "fall_step_idac_ua = $&step_dac"
echo "fall_step_iprop_ua = $&step_prop"
echo "fall_step_ua = $&step_sum"

* time from en rising to the last sample, up to 5 ns before the fall, outside one DAC LSB (3.4 uA) of the
* settled value, and for the unfiltered lines outside 1 % of their final value
let late_fvco = vecmax(time * (abs(ivco - $settled_vco) gt 3.4) * (time lt fall_at - 5n))
let late_fdac = vecmax(time * (abs(idac - $settled_dac) gt 3.4) * (time lt fall_at - 5n))
let late_fprop = vecmax(time * (abs(iprop - $settled_prop) gt 3.4) * (time lt fall_at - 5n))
let late_cp = vecmax(time * (abs(icp - final_ib_cp_ua) gt 0.01 * abs(final_ib_cp_ua)) * (time lt fall_at - 5n))
let late_gm = vecmax(time * (abs(igm - final_ib_gm_ua) gt 0.01 * abs(final_ib_gm_ua)) * (time lt fall_at - 5n))
let late_vcm = vecmax(time * (abs(vcmv - final_vcm_v) gt 0.01 * abs(final_vcm_v)) * (time lt fall_at - 5n))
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

* the unfiltered lines' largest excursion after the fall, as the fast sinks leave nb
let glitch_cp = vecmax(abs(icp - final_ib_cp_ua) * (time gt fall_at)) / abs(final_ib_cp_ua) * 100
let glitch_gm = vecmax(abs(igm - final_ib_gm_ua) * (time gt fall_at)) / abs(final_ib_gm_ua) * 100
echo "fall_glitch_ib_cp_pct = $&glitch_cp"
echo "fall_glitch_ib_gm_pct = $&glitch_gm"
.endc
.end
