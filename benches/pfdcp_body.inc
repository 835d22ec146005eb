* Detector, sign flop and pump bench body, shared by pfdcp.sp and pfdcp_drawn.sp

.param per=10n lag=0 lead0=0 lead1=0 lead2=0 lead3=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias and its other loads
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* controls, icp code 3
ren en ensrc 1k
ven ensrc 0 {vdd}
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
* The detector is enabled just after the operating point, as the sequencer closes the
* loop. With it enabled at the operating point its precharge node b has no driver and
* the solver falls back on a supply ramp that leaves the pump bias off.
rloopen loopen loopensrc 1k
vloopen loopensrc 0 pwl(0 0 0.4n 0 0.5n {vdd})
ricp2 icp2 icp2src 1k
vicp2 icp2src 0 0
ricp1 icp1 icp1src 1k
vicp1 icp1src 0 {vdd}
ricp0 icp0 icp0src 1k
vicp0 icp0src 0 {vdd}

* reference and feedback through two kit inverters each
vref refsrc 0 pulse(0 {vdd} {1n + lag} 100p 100p {per/2 - 100p} {per})
xref1 refsrc 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xref2 refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2
* fb gets its own delay in each of four periods, so the sign search can set the flop's
* prior state before the test skew. A negative lead moves fb ahead of ref.
vfb fbsrc 0 pwl(0 0
+ {1n + lead0} 0 {1n + lead0 + 100p} {vdd} {1n + lead0 + per/2} {vdd} {1n + lead0 + per/2 + 100p} 0
+ {1n + per + lead1} 0 {1n + per + lead1 + 100p} {vdd} {1n + per + lead1 + per/2} {vdd} {1n + per + lead1 + per/2 + 100p} 0
+ {1n + 2*per + lead2} 0 {1n + 2*per + lead2 + 100p} {vdd} {1n + 2*per + lead2 + per/2} {vdd} {1n + 2*per + lead2 + per/2 + 100p} 0
+ {1n + 3*per + lead3} 0 {1n + 3*per + lead3 + 100p} {vdd} {1n + 3*per + lead3 + per/2} {vdd} {1n + 3*per + lead3 + per/2 + 100p} 0)
xfb1 fbsrc 0 0 vddd vddd fbb sky130_fd_sc_hd__inv_2
xfb2 fbb 0 0 vddd vddd fb sky130_fd_sc_hd__inv_2

* detector and pump, net charge read through vq
xdut vdda vddd 0 ref fb en loopen ib_cp icp2 icp1 icp0 vpump vcm up dn kaurel_pfdcp
vq vpump vp 0

* sign flop into a kit inverter, as the synchroniser's input
xsign vddd 0 up dn sign kaurel_signff
xsignload sign 0 0 vddd vddd signb sky130_fd_sc_hd__inv_2

* filter and transconductor, iprop into a diode like the ring's input
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm iprop kaurel_gm
xlring iprop iprop 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The kit's header sets mc_mm_switch to 1 in mismatch samples. Their row reads only the
* sign threshold, so a sample run skips the reset, pump mismatch and range searches.
.csparam sample_run = {mc_mm_switch}
* range_only, set by the including deck: 1 runs the 100 MHz range search alone, for a
* configuration whose one row is that range
.csparam half = {vdd / 2}

* KLU: 186 s against 254 s at tt and 69 s against 111 s a mismatch sample, the same figures
.option method=trap klu
.control
set num_threads=1

if sample_run = 0

  * reset pulse and pump mismatch at zero skew, 100 MHz
  * The filter holds vp at vcm. The charge is summed over the whole second period, so the
  * pump's settling tail after the pulse pair is counted.
  if range_only = 0
  tran 1p 21n 0 20p
  meas tran reset_s trig v(dn) val=$&half rise=2 targ v(up) val=$&half fall=2 > /dev/null
  meas tran mismatch_q integ i(vq) from=10.8n to=20.8n > /dev/null
  set reset_value = "$&reset_s"
  set mismatch_value = "$&mismatch_q"
  destroy all
  let reset_ps = 1e12 * $reset_value
  let mismatch_fc = 1e15 * abs($mismatch_value)
  echo "reset_ps = $&reset_ps"
  echo "mismatch_fc = $&mismatch_fc"
  end

  * range searches
  * lead puts ref ahead of fb by the phase, lag puts it behind. The charge is read over the third
  * period because near 360 deg the detector needs two periods to settle into its steady state.
  let freqs = vector(2)
  let freqs[0] = 100e6
  let freqs[1] = 500e6
  let ranges = vector(2)
  let starts = vector(2)
  let starts[0] = 320
  let starts[1] = 290
  let nfreq = 2
  if range_only = 1
    let nfreq = 1
  end
  let ifreq = 0
  while ifreq < nfreq
    let period = 1 / freqs[ifreq]
    let worst = 360
    let direction = 0
    while direction < 2
      let low = starts[ifreq]
      let high = 359.9
      let step = 0
      while step < 7
        let phase = (low + high) / 2
        let shift = phase / 360 * period
        alterparam per = $&period
        if direction = 0
          let fbshift = shift
          let refshift = 0
        else
          let fbshift = 0
          let refshift = shift
        end
        alterparam lead0 = $&fbshift
        alterparam lead1 = $&fbshift
        alterparam lead2 = $&fbshift
        alterparam lead3 = $&fbshift
        alterparam lag = $&refshift
        reset
        let stop = 1e-9 + 3.1 * period
        let from = 1e-9 + 2.05 * period
        let to = 1e-9 + 3.05 * period
        tran 1p $&stop 0 20p
        meas tran charge integ i(vq) from=$&from to=$&to > /dev/null
        set charge_value = "$&charge"
        destroy all
        * i(vq) flows into the filter, so up makes it positive
        let charge = $charge_value
        if direction = 1
          let charge = -charge
        end
        if charge > 0
          let low = phase
        else
          let high = phase
        end
        let step = step + 1
      end
      if low = starts[ifreq]
        let worst = 0
      end
      if low < worst
        let worst = low
      end
      let direction = direction + 1
    end
    let ranges[ifreq] = worst
    let ifreq = ifreq + 1
  end
  * no figure when no phase in the window kept its sign
  let range_deg = ranges[0]
  let range_500mhz_deg = ranges[1]
  if range_deg > 0
    echo "range_deg = $&range_deg"
  else
    echo "range search: sign lost below 320 deg at 100 MHz"
  end
  if nfreq = 2
    if range_500mhz_deg > 0
      echo "range_500mhz_deg = $&range_500mhz_deg"
    else
      echo "range search: sign lost below 290 deg at 500 MHz"
    end
  end

end

* sign threshold from both prior states
* Every trial first sets the flop the other way with two comparisons at 200 ps, then applies
* the test skew twice and reads sign 2 ns after the last reference edge. A flop that keeps its
* old decision near a tie shows up as two different thresholds. The search stops at 2 ps,
* which is ample against the 60 ps limit and saves two of eight trials in each of 16 samples.
if range_only = 0
alterparam per = 10n
alterparam lag = 0
let limit = 64e-12
let thresholds = vector(2)
let edges = 0
let prior = 0
while prior < 2
  let preset = -200e-12
  if prior = 1
    let preset = 200e-12
  end
  alterparam lead0 = $&preset
  alterparam lead1 = $&preset
  let low = -limit
  let high = limit
  while high - low > 2e-12
    let skew = (low + high) / 2
    alterparam lead2 = $&skew
    alterparam lead3 = $&skew
    reset
    tran 1p 33.1n 0 20p
    meas tran decision find v(sign) at=33n > /dev/null
    set decision_value = "$&decision"
    destroy all
    if $decision_value > half
      let high = skew
    else
      let low = skew
    end
  end
  if low = -limit
    let edges = edges + 1
  end
  if high = limit
    let edges = edges + 1
  end
  let thresholds[prior] = (low + high) / 2
  let prior = prior + 1
end

* a threshold at the window edge is not a measurement
if edges = 0
  let sign_offset_ps = 1e12 * abs(thresholds[0])
  if abs(thresholds[1]) > abs(thresholds[0])
    let sign_offset_ps = 1e12 * abs(thresholds[1])
  end
  let sign_hysteresis_ps = 1e12 * abs(thresholds[0] - thresholds[1])
  echo "sign_offset_ps = $&sign_offset_ps"
  echo "sign_hysteresis_ps = $&sign_hysteresis_ps"
else
  echo "sign search: threshold outside +-64 ps"
end
end
.endc
