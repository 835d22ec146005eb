* Kaurel divider bench, ring at band 7 and DAC code 255

.param vsup={vdd}
vdda vdda 0 dc {vsup}
vddd vddd 0 dc {vsup}
vddo vddo 0 dc {vsup}

* static controls through source resistance
vhigh high 0 dc {vsup}
ren high en 1k
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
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
rcf7 high codef7 1k
rcf6 high codef6 1k
rcf5 high codef5 1k
rcf4 high codef4 1k
rcf3 high codef3 1k
rcf2 high codef2 1k
rcf1 high codef1 1k
rcf0 high codef0 1k
* ratio select, stepped by the run through kit inverters
vn1 n1src 0 pwl(0 {vsup} 1 {vsup})
xn1 n1src 0 0 vddd vddd nsel1 sky130_fd_sc_hd__inv_2
vn0 n0src 0 pwl(0 {vsup} 1 {vsup})
xn0 n0src 0 0 vddd vddd nsel0 sky130_fd_sc_hd__inv_2

* reset released at 2 ns, ref for the DAC retiming flops
vrst rstsrc 0 pwl(0 {vsup} 2n {vsup} 2.1n 0)
xrst rstsrc 0 0 vddd vddd rstb sky130_fd_sc_hd__inv_2
vref refsrc 0 pulse(0 {vsup} 1n 100p 100p 4.9n 10n)
xref refsrc 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2

* ring and its control currents
xbias vdda 0 en bias_fast ib_cp ib_gm ictl ib_dac vcm kaurel_bias
* pump's bias diode stands in for the pump
xlcp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xlf vdda 0 vp vcm kaurel_lf
xgm vdda 0 vp vcm ib_gm ictl kaurel_gm
xdac vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac ictl bias_fast kaurel_dac
xvco vdda 0 ictl band2 band1 band0 en ring ring_buf kaurel_vco

* vp held at vcm, then 0.6 V above it as by the pump at 200 uA into the 3 kohm
* The source closes its loop through R, so the vcm buffer carries none of the 200 uA.
* A pump-like current source into vp would drag vcm above the supply instead.
vhold hold vcm pwl(0 0 1 0)
rhold hold vp 10

* divider into wire and the detector input
xdiv vddd 0 ring nsel1 nsel0 rstb fb pre kaurel_div
cfb fb 0 20f
xpfdin fb 0 0 vddd vddd pfd_in sky130_fd_sc_hd__inv_2

* prescaler output into wire and one logic input
cpre pre 0 20f
xprein pre 0 0 vddd vddd pre_in sky130_fd_sc_hd__inv_1

* buffer as the ring's other load
xbuf vddo 0 ring_buf clk_out kaurel_buf
cout clk_out 0 300f

* KLU: 149 s against 370 s with the default solver at tt, the same count and periods
.option method=trap klu
.ic v(xvco.n1)=0
.control
set num_threads=1
save ring fb vddd

* A short run finds the ring period at rest, which sets the step and the segments:
* N = 8, 9, 10 at rest, then vp at its capture value with N = 10, 9, 8. The ring has
* settled by 5 ns at every corner.
tran 10p 10n 0 10p
let mid = 0.5*(vecmax(v(ring)) + vecmin(v(ring)))
meas tran first when v(ring)=$&mid rise=1 td=5n > /dev/null
meas tran last when v(ring)=$&mid rise=4 td=5n > /dev/null
let period_now = (last - first)/3
let vsupply_now = v(vddd)[0]
set ring_period = $&period_now
set vsupply = $&vsupply_now
destroy all

* 60 steps a rest period keep 50 a cycle at the fastest ring, up to 15 % above rest
* just after vp steps.
* Each segment lasts 7.5 fb periods at rest. The post script counts from the second
* fb edge in a segment, because the period running at a change of N may be of either
* length, and it needs 5 whole periods. At capture the ring is faster and fits more.
let period = $ring_period
let vs = $vsupply
let step = period/60
let t0 = 5n
let t1 = t0 + 7.5*8*period
let t2 = t1 + 7.5*9*period
let t3 = t2 + 7.5*10*period
let t4 = t3 + 7.5*10*period
let t5 = t4 + 7.5*9*period
let stop = t5 + 7.5*8*period
let e1 = t1 + 50p
let e2 = t2 + 50p
let e3 = t3 + 50p
let e4 = t4 + 50p
let e5 = t5 + 50p

* sources sit at the complement of each bit, behind the kit inverters
alter @vn1[pwl] = [ 0 $&vs $&t2 $&vs $&e2 0 $&t4 0 $&e4 $&vs ]
alter @vn0[pwl] = [ 0 $&vs $&t1 $&vs $&e1 0 $&t2 0 $&e2 $&vs $&t4 $&vs $&e4 0 $&t5 0 $&e5 $&vs ]
alter @vhold[pwl] = [ 0 0 $&t3 0 $&e3 0.6 ]
echo "segment $&t0 $&t1 8 rest" > segments.txt
echo "segment $&t1 $&t2 9 rest" >> segments.txt
echo "segment $&t2 $&t3 10 rest" >> segments.txt
echo "segment $&t3 $&t4 10 max" >> segments.txt
echo "segment $&t4 $&t5 9 max" >> segments.txt
echo "segment $&t5 $&stop 8 max" >> segments.txt

tran $&step $&stop 0 $&step
wrdata div.txt v(ring) v(fb)
.endc
.end
