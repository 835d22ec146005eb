* Kaurel divider bench, ring at band 7 and DAC code 255

.param vsup={vdd}
vdda vdda 0 dc {vsup}
vddd vddd 0 dc {vsup}
vddo vddo 0 dc {vsup}

* static controls through source resistance
vhigh high 0 dc {vsup}
ren high en 1k
rb2 high band2 1k
rb1 high band1 1k
rb0 high band0 1k
rc7 high code7 1k
rc6 high code6 1k
rc5 high code5 1k
rc4 high code4 1k
rc3 high code3 1k
rc2 high code2 1k
rc1 high code1 1k
rc0 high code0 1k
vn1 n1src 0 dc 0
rn1 n1src nsel1 1k
vn0 n0src 0 dc 0
rn0 n0src nsel0 1k

* reset released at 2 ns, ref for the DAC retiming flops
vrst rstsrc 0 pwl(0 {vsup} 2n {vsup} 2.1n 0)
xrst rstsrc 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2
vref refsrc 0 pulse(0 {vsup} 1n 100p 100p 4.9n 10n)
xref refsrc 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* ring and its control currents
xbias vdda 0 en ib_cp ib_gm ictl ib_dac vcm kaurel_bias
* pump's bias diode stands in for the pump
xlcp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm ictl kaurel_gm
xdac vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0 ref ib_dac ictl kaurel_dac
xvco vdda 0 ictl band2 band1 band0 en ring ring_buf kaurel_vco

* capture case: vp held 0.6 V above vcm, as by the pump at 200 uA into the 3 kohm
* The source closes its loop through R, so the vcm buffer carries none of the 200 uA.
* A pump-like current source into vp would drag vcm above the supply instead.
vhold hold vcm dc 0.6
rhold hold vp 1e12

* divider into wire and the detector input
xdiv vddd 0 ring nsel1 nsel0 rstb fb kaurel_div
cfb fb 0 20f
xpfdin fb 0 0 vddd vddd pfd_in sky130_fd_sc_hd__inv_2

* buffer as the ring's other load
xbuf vddo 0 ring_buf clk_out kaurel_buf
cout clk_out 0 300f

.option method=trap
.control
set num_threads=1

foreach steered 0 1
  if $steered = 1
    set cond = max
    alter rhold = 10
  else
    set cond = rest
    alter rhold = 1e12
  end

  * A short run finds the ring period, which sets the step (60 a cycle) and the
  * length of the three runs (21 fb periods after 10 ns, with 5 % to spare).
  alter vn1 dc = 0
  alter vn0 dc = 0
  tran 8p 14n 0 8p
  let mid = 0.5*(vecmax(v(ring)) + vecmin(v(ring)))
  let first = 0
  let last = 0
  meas tran first when v(ring)=$&mid rise=1 td=10n >> measures.log
  meas tran last when v(ring)=$&mid rise=4 td=10n >> measures.log

  * vectors stay with their plot, so carry these two into the next runs as variables
  let period_now = (last - first)/3
  set ring_period = $&period_now
  let vsupply_now = v(vddd)[0]
  set vsupply = $&vsupply_now

  foreach n 8 9 10
    alter vn1 dc = 0
    alter vn0 dc = 0
    if $n = 9
      alter vn0 dc = $vsupply
    end
    if $n = 10
      alter vn1 dc = $vsupply
    end
    let step = $ring_period/60
    let stop = 10n + (21*$n + 4)*$ring_period*1.05
    tran $&step $&stop 0 $&step
    set datafile = div_n{$n}_{$cond}.txt
    wrdata $datafile v(ring) v(fb)
  end
end
.endc
.end
