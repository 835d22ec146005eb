* Kaurel ring oscillator bench, every band at DAC codes 0 and 255

.param vsup={vdd}
vdda vdda 0 dc {vsup}
vddd vddd 0 dc {vsup}
vddo vddo 0 dc {vsup}

* static controls through kit inverters
* Each source holds the inverse of its bit, so 0 V gives a high level.
ven ensrc 0 dc 0
xen ensrc 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
vb2 b2src 0 dc {vsup}
xb2 b2src 0 0 vddd vddd band2 sky130_fd_sc_hd__inv_2
vb1 b1src 0 dc {vsup}
xb1 b1src 0 0 vddd vddd band1 sky130_fd_sc_hd__inv_2
vb0 b0src 0 dc {vsup}
xb0 b0src 0 0 vddd vddd band0 sky130_fd_sc_hd__inv_2
vc7 c7src 0 dc {vsup}
xc7 c7src 0 0 vddd vddd code7 sky130_fd_sc_hd__inv_2
xcf7 c7src 0 0 vddd vddd codef7 sky130_fd_sc_hd__inv_2
vc6 c6src 0 dc {vsup}
xc6 c6src 0 0 vddd vddd code6 sky130_fd_sc_hd__inv_2
xcf6 c6src 0 0 vddd vddd codef6 sky130_fd_sc_hd__inv_2
vc5 c5src 0 dc {vsup}
xc5 c5src 0 0 vddd vddd code5 sky130_fd_sc_hd__inv_2
xcf5 c5src 0 0 vddd vddd codef5 sky130_fd_sc_hd__inv_2
vc4 c4src 0 dc {vsup}
xc4 c4src 0 0 vddd vddd code4 sky130_fd_sc_hd__inv_2
xcf4 c4src 0 0 vddd vddd codef4 sky130_fd_sc_hd__inv_2
vc3 c3src 0 dc {vsup}
xc3 c3src 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_2
xcf3 c3src 0 0 vddd vddd codef3 sky130_fd_sc_hd__inv_2
vc2 c2src 0 dc {vsup}
xc2 c2src 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_2
xcf2 c2src 0 0 vddd vddd codef2 sky130_fd_sc_hd__inv_2
vc1 c1src 0 dc {vsup}
xc1 c1src 0 0 vddd vddd code1 sky130_fd_sc_hd__inv_2
xcf1 c1src 0 0 vddd vddd codef1 sky130_fd_sc_hd__inv_2
vc0 c0src 0 dc {vsup}
xc0 c0src 0 0 vddd vddd code0 sky130_fd_sc_hd__inv_2
xcf0 c0src 0 0 vddd vddd codef0 sky130_fd_sc_hd__inv_2

* N = 10, reset released at 2 ns
vn1 n1src 0 dc 0
xn1 n1src 0 0 vddd vddd nsel1 sky130_fd_sc_hd__inv_2
vn0 n0src 0 dc {vsup}
xn0 n0src 0 0 vddd vddd nsel0 sky130_fd_sc_hd__inv_2
vrst rstsrc 0 pwl(0 {vsup} 2n {vsup} 2.1n 0)
xrst rstsrc 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2

* 100 MHz for the DAC retiming flops
vref refsrc 0 pulse(0 {vsup} 0.1n 100p 100p 4.9n 10n)
xref refsrc 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* control currents
xbias vdda 0 en bias_fast ib_cp ib_gm ctl ib_dac vcm kaurel_bias
* pump bias diode
xcpload ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm ctl kaurel_gm
xdac vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac ctl bias_fast kaurel_dac
vsense ctl ictl 0
* The DAC's latch banks hold the code from the operating point on, as in the drift bench:
* the closed bank otherwise held 0 at the operating point and the DAC stepped to the code
* at ref's first edge, a kick that its filtered gate line keeps through the run. The
* control loop sets dachold to the level of every bit and resets the circuit.
.param dachold=0
.ic v(xdac.xretime0.xfall.m1)={dachold} v(xdac.xretime0.xrise.m1)={dachold}
.ic v(xdac.xretime1.xfall.m1)={dachold} v(xdac.xretime1.xrise.m1)={dachold}
.ic v(xdac.xretime2.xfall.m1)={dachold} v(xdac.xretime2.xrise.m1)={dachold}
.ic v(xdac.xretime3.xfall.m1)={dachold} v(xdac.xretime3.xrise.m1)={dachold}
.ic v(xdac.xretime4.xfall.m1)={dachold} v(xdac.xretime4.xrise.m1)={dachold}
.ic v(xdac.xretime5.xfall.m1)={dachold} v(xdac.xretime5.xrise.m1)={dachold}
.ic v(xdac.xretime6.xfall.m1)={dachold} v(xdac.xretime6.xrise.m1)={dachold}
.ic v(xdac.xretime7.xfall.m1)={dachold} v(xdac.xretime7.xrise.m1)={dachold}

* ring and its loads
xvco vdda 0 ictl band2 band1 band0 en ring ring_buf kaurel_vco
* One ring node is held low for the operating point, so the ring starts at once instead of leaving its metastable point.
.ic v(xvco.n1)=0
xdiv vddd 0 ring nsel1 nsel0 rstb fb pre kaurel_div
cfb fb 0 20f
cpre pre 0 20f
xbuf vddo 0 ring_buf clk_out kaurel_buf
cout clk_out 0 300f

.option method=trap
* KLU halves the time per point
.option klu
.control
set num_threads=1
op
let vsupply = v(vdda)
set vs = "$&vsupply"
destroy all
setplot const
let freq = vector(16)
let ictl = vector(16)
let valid = vector(16)

* Runs go from the fastest point to the slowest, so the step taken from an earlier period is never too long.
* The first run gets a short step and a long window because nothing is known yet.
set period = 0.45e-9
set window = 1.1e-9
set above = 0.45e-9
foreach band 7 6 5 4 3 2 1 0
  foreach code 255 0
    set hold = 0
    if $code = 255
      set hold = $vs
    end
    alterparam dachold = $hold
    reset
    set level2 = $vs
    set level1 = $vs
    set level0 = $vs
    if $band > 3
      set level2 = 0
    end
    if $band = 2 | $band = 3 | $band = 6 | $band = 7
      set level1 = 0
    end
    if $band = 1 | $band = 3 | $band = 5 | $band = 7
      set level0 = 0
    end
    alter vb2 dc = $level2
    alter vb1 dc = $level1
    alter vb0 dc = $level0
    set level = $vs
    if $code = 255
      set level = 0
    end
    alter vc7 dc = $level
    alter vc6 dc = $level
    alter vc5 dc = $level
    alter vc4 dc = $level
    alter vc3 dc = $level
    alter vc2 dc = $level
    alter vc1 dc = $level
    alter vc0 dc = $level

    * 3 ns to settle, then 8 periods of clk_out
    * At least 51 points a period, and a window of 11 periods with room for a run up to 20 % slower.
    * A new band starts from the code 0 period of the band above, which is slower than its own
    * code 255 by up to a third, so the step is taken a third shorter. Code 0 runs at down to
    * 0.54 of the frequency of code 255 in its band (ff, 1.89 V, -40 C with high resistors),
    * so its window is twice code 255's period.
    if $code = 255
      if $band < 7
        let shorter = $above/1.33
        set period = "$&shorter"
        set window = $above
      end
    end
    let step = $period/51
    let stop = 3e-9 + 11*$window
    tran $&step $&stop 0 $&step
    let mid = 0.5*v(vddo)[0]
    let first = 0
    let last = 0
    let current = 0
    meas tran first when v(clk_out)=$&mid rise=1 td=3n >> measures.log
    meas tran last when v(clk_out)=$&mid rise=9 td=3n >> measures.log
    let good = 0
    let fnow = 0
    if first > 0
      if last > first
        meas tran current avg i(vsense) from=$&first to=$&last >> measures.log
        let fnow = 8/(last - first)
        let good = 1
        let now = (last - first)/8
        set period = "$&now"
        set window = "$&now"
        if $code = 255
          let slower = 2*now
          set window = "$&slower"
        end
        if $code = 0
          set above = "$&now"
        end
      end
    end
    set fvalue = "$&fnow"
    set ivalue = "$&current"
    set gvalue = "$&good"
    echo "band $band code $code f_hz $fvalue ictl_a $ivalue valid $gvalue"
    destroy all
    setplot const
    let index = 2*$band
    if $code = 255
      let index = index + 1
    end
    let freq[index] = $fvalue
    let ictl[index] = $ivalue
    let valid[index] = $gvalue
  end
end

* figures
if vecmin(valid) > 0
  let overlap = 1e3
  foreach band 0 1 2 3 4 5 6 7
    let k = 2*$band
    let f0 = freq[k]/1e9
    let f2 = freq[k+1]/1e9
    let i0 = ictl[k]*1e3
    let i2 = ictl[k+1]*1e3
    let slope = ln(f2/f0)/ln(i2/i0)
    echo "f_b{$band}_lo_ghz = $&f0"
    echo "f_b{$band}_hi_ghz = $&f2"
    echo "ictl_b{$band}_lo_ma = $&i0"
    echo "ictl_b{$band}_hi_ma = $&i2"
    echo "exponent_b{$band} = $&slope"
    if $band < 7
      let up = k + 2
      let width = f2 - f0
      let above = freq[up+1]/1e9 - freq[up]/1e9
      if above < width
        let width = above
      end
      let share = 100*(f2 - freq[up]/1e9)/width
      echo "ov_b{$band}_pct = $&share"
      if share < overlap
        let overlap = share
      end
    end
  end
  let flow = freq[0]/1e9
  let fhigh = freq[15]/1e9
  echo "f_low_ghz = $&flow"
  echo "f_high_ghz = $&fhigh"
  echo "overlap_pct = $&overlap"
else
  echo "vco: a frequency measure failed, no figures printed"
end
.endc
.end
