* Kaurel drift bench, band and DAC code held while temperature and supply cross their ranges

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

* 100 MHz for the DAC retiming flops, first falling edge of ref at 0.1 ns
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
* The DAC's latch banks hold the code from the operating point on. Each bank is closed for
* half of ref's cycle, and the operating point found the closed bank holding 0 whatever the
* code, so the DAC stepped from 0 to the code at ref's first edge. That step kicks the
* cells' filtered gate line, whose 175 us time constant keeps the kick through every run:
* at ss, 1.71 V, -40 C the ring then ran 3.4 % slow at code 96 (Design failures, "Drift
* margin read on a DAC kicked at the operating point").
* The control loop sets each dacbit to the level of its bit and resets the circuit.
.param dacbit0=0
.param dacbit1=0
.param dacbit2=0
.param dacbit3=0
.param dacbit4=0
.param dacbit5=0
.param dacbit6=0
.param dacbit7=0
.ic v(xdac.xretime0.xfall.m1)={dacbit0} v(xdac.xretime0.xrise.m1)={dacbit0}
.ic v(xdac.xretime1.xfall.m1)={dacbit1} v(xdac.xretime1.xrise.m1)={dacbit1}
.ic v(xdac.xretime2.xfall.m1)={dacbit2} v(xdac.xretime2.xrise.m1)={dacbit2}
.ic v(xdac.xretime3.xfall.m1)={dacbit3} v(xdac.xretime3.xrise.m1)={dacbit3}
.ic v(xdac.xretime4.xfall.m1)={dacbit4} v(xdac.xretime4.xrise.m1)={dacbit4}
.ic v(xdac.xretime5.xfall.m1)={dacbit5} v(xdac.xretime5.xrise.m1)={dacbit5}
.ic v(xdac.xretime6.xfall.m1)={dacbit6} v(xdac.xretime6.xrise.m1)={dacbit6}
.ic v(xdac.xretime7.xfall.m1)={dacbit7} v(xdac.xretime7.xrise.m1)={dacbit7}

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
.option klu
.control
set num_threads=1
op
let vsupply = v(vdda)
set vs = "$&vsupply"
set owntemp = $temp
destroy all
setplot const

* conditions crossed, in pairs of temperature and supply
* The frequency moves monotonically with supply, so only the supply's ends are
* crossed. Temperatures are listed 40 C high and shifted after, because compose
* reads "-40 -40" as a subtraction.
compose crosstemp values 0 0 40 40 80 80 125 125 165 165
let crosstemp = crosstemp - 40
compose crossvdd values 1.71 1.89 1.71 1.89 1.71 1.89 1.71 1.89 1.71 1.89
let ncross = length(crosstemp)

* targets, each locked in the band whose frequency at the lock centre is nearest
* The lock centre is the sequencer's MID, the code at which the band search counts.
let centre = 96
echo "centre_code = $&centre"
compose targets values 1e9 0.8e9
compose labels values 1000 800
let fmid = vector(8)*0 - 1
let margin = 1e3
let failed = 0
let band = 4
let ntarget = 0

while ntarget < length(targets)
  let target = targets[ntarget]
  let label = labels[ntarget]
  set name = "$&label"
  let fdrift = vector(ncross)
  let fcode255 = 0
  let fcode0 = 0
  let chosen = -1
  let code = centre
  let guess = 1/(1.4*target)
  let slowest = 1.6/target
  let valid = fmid > 0
  if vecmax(valid) > 0
    let guess = 1/vecmax(fmid)
    let slowest = guess
  end

  * Stage 0 finds the band, stage 1 takes codes 255 and 0 at the corner's own
  * condition, stage 2 holds the lock centre while the conditions are crossed.
  let stage = 0
  let job = 0
  while stage < 3
    let tnow = $owntemp
    let vnow = $vs
    if stage = 2
      let tnow = crosstemp[job]
      let vnow = crossvdd[job]
    end

    * runs already made
    let simulate = 1
    if stage = 0
      if fmid[band] > 0
        let simulate = 0
        let fnow = fmid[band]
      end
    end
    if stage = 2
      if abs(tnow - $owntemp) < 0.01
        if abs(vnow - $vs) < 1e-4
          let simulate = 0
          let fnow = fmid[chosen]
        end
      end
    end

    if simulate = 1

      * settings, the latches' levels first, because reset restores every source
      let k = 0
      let weight = 1
      while k < 8
        let bit = floor(code/weight) - 2*floor(code/(2*weight))
        let level = vnow*bit
        alterparam dacbit$&k = $&level
        let k = k + 1
        let weight = 2*weight
      end
      reset
      let bit2 = floor(band/4)
      let bit1 = floor(band/2) - 2*floor(band/4)
      let bit0 = band - 2*floor(band/2)
      let level = vnow*(1 - bit2)
      alter vb2 dc = $&level
      let level = vnow*(1 - bit1)
      alter vb1 dc = $&level
      let level = vnow*(1 - bit0)
      alter vb0 dc = $&level
      let k = 0
      let weight = 1
      while k < 8
        let bit = floor(code/weight) - 2*floor(code/(2*weight))
        let level = vnow*(1 - bit)
        alter vc$&k dc = $&level
        let k = k + 1
        let weight = 2*weight
      end
      alter vdda dc = $&vnow
      alter vddd dc = $&vnow
      alter vddo dc = $&vnow
      alter vn0 dc = $&vnow
      alter @vrst[pwl] = [ 0 $&vnow 2n $&vnow 2.1n 0 ]
      alter @vref[pulse] = [ 0 $&vnow 0.1n 100p 100p 4.9n 10n ]
      option temp = $&tnow

      * 3 ns to settle, then 8 periods of clk_out
      * At least 55 points a period of the guess, and a window with room for a run 35 % slower.
      * The first run knows nothing, so its window allows for a ring 1.6 times slower than the target.
      if slowest < guess
        let slowest = guess
      end
      let step = guess/55
      let stop = 3e-9 + 12.5*slowest
      tran $&step $&stop 0 $&step
      let mid = 0.5*v(vddo)[0]
      let first = 0
      let last = 0
      meas tran first when v(clk_out)=$&mid rise=1 td=3n >> measures.log
      meas tran last when v(clk_out)=$&mid rise=9 td=3n >> measures.log
      let fnow = 0
      if first > 0
        if last > first
          let fnow = 8/(last - first)
        end
      end
      set fvalue = "$&fnow"
      set bvalue = "$&band"
      set cvalue = "$&code"
      set tvalue = "$&tnow"
      set vvalue = "$&vnow"
      echo "target $name MHz band $bvalue code $cvalue temp $tvalue vdd $vvalue f_hz $fvalue"
      destroy all
      setplot const
      let fnow = $fvalue
      let slowest = 0
      if fnow = 0
        let failed = 1
        let stage = 3
      end
    end

    * band search
    * A jump of one band step (about 13 %) per ratio comes first, then the
    * neighbours of the nearest band, so the chosen band is bracketed on both sides.
    if stage = 0
      let fmid[band] = fnow
      let best = -1
      let gap = 1e12
      let b = 0
      while b < 8
        if fmid[b] > 0
          if abs(fmid[b] - target) < gap
            let gap = abs(fmid[b] - target)
            let best = b
          end
        end
        let b = b + 1
      end
      let next = best + floor(ln(target/fmid[best])/ln(1.13) + 0.5)
      if next > 7
        let next = 7
      end
      if next < 0
        let next = 0
      end
      if fmid[next] > 0
        let next = -1
        if best < 7
          if fmid[best + 1] < 0
            let next = best + 1
          end
        end
        if next < 0
          if best > 0
            if fmid[best - 1] < 0
              let next = best - 1
            end
          end
        end
      end
      if next < 0
        let chosen = best
        let band = best
        let stage = 1
        let code = 255
        let guess = 1/(1.15*fmid[best])
      else
        let band = next
        let guess = 1/(fmid[best]*1.13^(next - best))
      end
    else
      if stage = 1

        * reach at the corner's own condition
        if code = 255
          let fcode255 = fnow
          let code = 0
          let guess = 1.15/fmid[chosen]
        else
          let fcode0 = fnow
          let code = centre
          let stage = 2
          let guess = 1/fmid[chosen]
        end
      else
        if stage = 2

          * drift with band and code held
          let fdrift[job] = fnow
          let guess = 1/fnow
          let job = job + 1
          if job = ncross
            let stage = 3
          end
        end
      end
    end
  end

  * bookkeeping
  if failed = 0
    * The search leaves the target at most half a band step from the lock centre, so the
    * worst position towards a rail lies half a step out. With no band beyond, the
    * target's own offset from the centre is used instead. From that position the
    * code must still follow the drift that pushes the ring towards the rail
    * (a fall needs more current, a rise less). Each margin is what the rail has
    * left past that need, in % of the frequency needed, with the drift ratio at
    * the centre taken to hold at the rails.
    let fcentre = fmid[chosen]
    let rise = 100*(vecmax(fdrift)/fcentre - 1)
    let fall = 100*(1 - vecmin(fdrift)/fcentre)
    if rise < 0
      let rise = 0
    end
    if fall < 0
      let fall = 0
    end
    let reachup = 100*(fcode255/fcentre - 1)
    let reachdown = 100*(1 - fcode0/fcentre)
    let halfup = 100*(target/fcentre - 1)
    if chosen < 7
      let halfup = 50*(fmid[chosen + 1]/fcentre - 1)
    end
    let halfdown = 100*(1 - target/fcentre)
    if chosen > 0
      let halfdown = 50*(1 - fmid[chosen - 1]/fcentre)
    end
    let needup = fcentre*(1 + halfup/100)
    let needdown = fcentre*(1 - halfdown/100)
    let marginup = 100*(fcode255*(1 - fall/100)/needup - 1)
    let margindown = 100*(1 - fcode0*(1 + rise/100)/needdown)
    let fghz = fcentre/1e9
    echo "band_{$name}mhz = $&chosen"
    echo "f_mid_{$name}mhz_ghz = $&fghz"
    echo "rise_{$name}mhz_pct = $&rise"
    echo "fall_{$name}mhz_pct = $&fall"
    echo "reach_up_{$name}mhz_pct = $&reachup"
    echo "reach_down_{$name}mhz_pct = $&reachdown"
    echo "half_step_up_{$name}mhz_pct = $&halfup"
    echo "half_step_down_{$name}mhz_pct = $&halfdown"
    echo "margin_up_{$name}mhz_pct = $&marginup"
    echo "margin_down_{$name}mhz_pct = $&margindown"
    if marginup < margin
      let margin = marginup
    end
    if margindown < margin
      let margin = margindown
    end
    let band = chosen
  else
    let ntarget = length(targets)
  end
  let ntarget = ntarget + 1
end

if failed > 0
  echo "drift: a frequency measure failed, no margin printed"
else
  echo "margin_pct = $&margin"
end
.endc
.end
