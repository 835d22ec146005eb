* Kaurel integral DAC block bench

.param vsup={vdd}
vdda vdda 0 {vsup}
vddd vddd 0 {vsup}
ven en 0 {vsup}
vfastin fastin 0 {vsup}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_1

* bias, one block per DAC
xbias vdda 0 en bias_fast ibcp ibgm ibvco ib_dac vcm kaurel_bias
xloadcp ibcp ibcp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadgm ibgm ibgm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 vdda 0 en bias_fast ibcp2 ibgm2 ibvco2 ib_dac2 vcm2 kaurel_bias
xloadcp2 ibcp2 ibcp2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring control node
* Copy of the ring's input: its control diode and the reference mirror gate, fed by
* ib_vco, so idac sits near 0.8 V as it does in the loop.
vmeas idac ictl 0
xdiode ictl ictl 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmirror mirrord ictl 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
vmirror mirrord 0 1
cwire ictl 0 5f
* wire estimate
vvco ibvco ictl 0

* reference through a kit inverter
vrefsrc refn 0 pulse(0 {vsup} 5n 80p 80p 4.92n 10n)
xrefinv refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_1

* code inputs
* The kit inverters invert the sources, so 0 V at a source is a 1. code changes 0.5 ns
* after each rising edge of ref and code_fall 0.5 ns after each falling edge, as the logic
* launches them. Up to 50 ns a 127/128 toggle arrives on code and code_fall follows it, so
* the current steps on the falling edges (15 to 45 ns); to 95 ns it arrives on code_fall
* and code follows, so the current steps on the rising edges (60 to 90 ns). The second
* toggle each way has every rising bit 200 ps after the falling ones. From 95 ns code and
* code_fall differ by one, 127 and 128 and then 128 and 127, so the current steps on every
* edge from 100 ns.
vlow lown 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0 30.5n 0 30.58n {vsup}
+ 40.7n {vsup} 40.78n 0 60.5n 0 60.58n {vsup} 70.5n {vsup} 70.58n 0 80.5n 0 80.58n {vsup}
+ 90.7n {vsup} 90.78n 0 120.5n 0 120.58n {vsup})
vhigh highn 0 pwl(0 {vsup} 10.5n {vsup} 10.58n 0 20.5n 0 20.58n {vsup} 30.7n {vsup} 30.78n 0
+ 40.5n 0 40.58n {vsup} 60.5n {vsup} 60.58n 0 70.5n 0 70.58n {vsup} 80.7n {vsup} 80.78n 0
+ 90.5n 0 90.58n {vsup} 120.5n {vsup} 120.58n 0)
vflow flown 0 pwl(0 0 15.5n 0 15.58n {vsup} 25.5n {vsup} 25.58n 0 35.5n 0 35.58n {vsup}
+ 45.7n {vsup} 45.78n 0 55.5n 0 55.58n {vsup} 65.5n {vsup} 65.58n 0 75.5n 0 75.58n {vsup}
+ 85.7n {vsup} 85.78n 0 95.5n 0 95.58n {vsup} 125.5n {vsup} 125.58n 0)
vfhigh fhighn 0 pwl(0 {vsup} 15.5n {vsup} 15.58n 0 25.5n 0 25.58n {vsup} 35.7n {vsup} 35.78n 0
+ 45.5n 0 45.58n {vsup} 55.5n {vsup} 55.58n 0 65.5n 0 65.58n {vsup} 75.7n {vsup} 75.78n 0
+ 85.5n 0 85.58n {vsup} 95.5n {vsup} 95.58n 0 125.5n 0 125.58n {vsup})
xcode0 lown 0 0 vddd vddd code0 sky130_fd_sc_hd__inv_1
xcode1 lown 0 0 vddd vddd code1 sky130_fd_sc_hd__inv_1
xcode2 lown 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_1
xcode3 lown 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_1
xcode4 lown 0 0 vddd vddd code4 sky130_fd_sc_hd__inv_1
xcode5 lown 0 0 vddd vddd code5 sky130_fd_sc_hd__inv_1
xcode6 lown 0 0 vddd vddd code6 sky130_fd_sc_hd__inv_1
xcode7 highn 0 0 vddd vddd code7 sky130_fd_sc_hd__inv_1
xcodef0 flown 0 0 vddd vddd codef0 sky130_fd_sc_hd__inv_1
xcodef1 flown 0 0 vddd vddd codef1 sky130_fd_sc_hd__inv_1
xcodef2 flown 0 0 vddd vddd codef2 sky130_fd_sc_hd__inv_1
xcodef3 flown 0 0 vddd vddd codef3 sky130_fd_sc_hd__inv_1
xcodef4 flown 0 0 vddd vddd codef4 sky130_fd_sc_hd__inv_1
xcodef5 flown 0 0 vddd vddd codef5 sky130_fd_sc_hd__inv_1
xcodef6 flown 0 0 vddd vddd codef6 sky130_fd_sc_hd__inv_1
xcodef7 fhighn 0 0 vddd vddd codef7 sky130_fd_sc_hd__inv_1

xdut vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac idac bias_fast kaurel_dac

* static sweep core
* The retiming flops are bypassed here, so every code is a plain operating point. The
* output goes into the ring's own input, stopped, beside the base current and the
* transconductor at rest, so idac sits at every code where the loop puts it and the top
* code meets the headroom it has there.
vq0 q0 0 0
vqb0 qb0 0 {vsup}
vq1 q1 0 0
vqb1 qb1 0 {vsup}
vq2 q2 0 0
vqb2 qb2 0 {vsup}
vq3 q3 0 0
vqb3 qb3 0 {vsup}
vq4 q4 0 0
vqb4 qb4 0 {vsup}
vq5 q5 0 0
vqb5 qb5 0 {vsup}
vq6 q6 0 0
vqb6 qb6 0 {vsup}
vq7 q7 0 0
vqb7 qb7 0 {vsup}
xstatic vdda vddd 0 q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac2 idac2 bias_fast kaurel_dac_core
vmeas2 idac2 ictl2 0
vvco2 ibvco2 ictl2 0
xgm2 vdda 0 vcm2 vcm2 ibgm2 ictl2 kaurel_gm
xvco2 vdda 0 ictl2 off2 off2 off2 off2 ring2 ringbuf2 kaurel_vco
voff2 offsrc2 0 {vsup}
xoff2 offsrc2 0 0 vddd vddd off2 sky130_fd_sc_hd__inv_1
cwire2 ictl2 0 30f
* wire estimate

* KLU, as in the other transistor benches
.option method=trap klu
.control
set num_threads=1
op
set vsupply = $&v(vdda)
destroy all
setplot const

* static sweep
* In a binary DAC every step from n to n + 1 turns on one bit k and turns off
* the k bits below it, so there are only eight kinds of step. Each is taken
* where it first occurs (2^k - 1 to 2^k), together with the end codes.
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
let ncodes = length(codes)
let current = vector(ncodes)
let n = 0
while n < ncodes
  let code = codes[n]
  let bit = 0
  let weight = 1
  while bit < 8
    let b = floor(code/weight) - 2*floor(code/(2*weight))
    alter vq$&bit dc = $vsupply*b
    alter vqb$&bit dc = $vsupply*(1-b)
    let bit = bit + 1
    let weight = 2*weight
  end
  op
  let now = i(vmeas2)*1e6
  set value = "$&now"
  destroy all
  setplot const
  let current[n] = $value
  let n = n + 1
end

* linearity
let lsb = (current[15] - current[0])/255
compose below values 0 1 3 5 7 9 11 13
let step = vector(8)
let k = 0
while k < 8
  let index = below[k]
  let step[k] = current[index + 1] - current[index]
  let k = k + 1
end
let dnl = abs(step/lsb - 1)
let worst = vecmax(dnl)
let smallest = vecmin(step)
let mono = 1
if smallest <= 0
  let mono = 0
end
let idac0 = current[0]
let idac1 = current[1]
let idac127 = current[13]
let idac128 = current[14]
let idac255 = current[15]
echo "idac0_ua = $&idac0"
echo "idac1_ua = $&idac1"
echo "idac127_ua = $&idac127"
echo "idac128_ua = $&idac128"
echo "idac255_ua = $&idac255"
echo "lsb_ua = $&lsb"
echo "dnl_worst_lsb = $&worst"
echo "monotonic = $&mono"
echo "diagnostic: smallest step $&smallest uA"

* gap to the sum of the bits
* The model builds its DAC table from code 0 and the eight single bits, so each code
* 2^k - 1 is compared with that sum, in LSB of the sum.
compose onebit values 1 2 4 6 8 10 12 14
let weight = vector(8)
let k = 0
while k < 8
  let index = onebit[k]
  let weight[k] = current[index] - current[0]
  let k = k + 1
end
let span = 0
let k = 0
while k < 8
  let span = span + weight[k]
  let k = k + 1
end
if span > 0
  let sumlsb = span/255
  let partial = current[0] + weight[0]
  let gap = 0
  let worstcode = 0
  let k = 1
  while k < 8
    let partial = partial + weight[k]
    let index = 2*k + 1
    let now = abs(current[index] - partial)/sumlsb
    if now > gap
      let gap = now
      let worstcode = codes[index]
    end
    let k = k + 1
  end
  echo "sum_gap_lsb = $&gap"
  echo "diagnostic: largest gap to the sum of the bits at code $&worstcode"
else
  echo "dac: the bits add to no current, no sum gap printed"
end

* toggles
* Each toggle is retimed by one edge of ref: falling at 15, 25, 35 and 45 ns, rising at
* 60, 70, 80 and 90 ns. The excess charge is the integral of idac over the 10 ns cycle less
* the settled values before and after the switching instant, taken where sel7 crosses half
* the supply. The worse bank gives each figure.
tran 5p 155n
let iout = i(vmeas)
let half = $vsupply/2
compose edges values 15n 25n 35n 45n 60n 70n 80n 90n
let charge = vector(8)
let k = 0
while k < 8
  let tedge = edges[k]
  let tstart = tedge - 2.5n
  let tsettle = tedge + 7.5n
  let tend = tedge + 9.8n
  meas tran ibefore avg iout from=$&tstart to=$&tedge >> measures.log
  meas tran iafter avg iout from=$&tsettle to=$&tend >> measures.log
  meas tran tswitch when v(xdut.xcore.sel7)=$&half td=$&tedge cross=1 >> measures.log
  meas tran qtotal integ iout from=$&tedge to=$&tend >> measures.log
  if tswitch < tedge
    echo "error: sel7 did not switch after edge $&k"
    let tswitch = tend
  end
  let charge[k] = qtotal - ibefore*(tswitch - tedge) - iafter*(tend - tswitch)
  let k = k + 1
end
let fc = charge*1e15
let aligned = max(max(abs(fc[0]), abs(fc[1])), max(abs(fc[4]), abs(fc[5])))
let skewed = max(max(abs(fc[2]), abs(fc[3])), max(abs(fc[6]), abs(fc[7])))
echo "glitch_fc = $&aligned"
echo "glitch_skew_fc = $&skewed"
let q0 = fc[0]
let q1 = fc[1]
let q2 = fc[2]
let q3 = fc[3]
let q4 = fc[4]
let q5 = fc[5]
let q6 = fc[6]
let q7 = fc[7]
echo "diagnostic: toggle charges on code $&q0 $&q1 $&q2 $&q3 fC (up, down, skewed up, skewed down)"
echo "diagnostic: toggle charges on code_fall $&q4 $&q5 $&q6 $&q7 fC (up, down, skewed up, skewed down)"

* halves
* Late in each of twelve half cycles the current must show code over a low half and
* code_fall over a high half, 128 where expect is 1 and 127 where it is 0.
compose late values 19n 24n 29n 59n 64n 69n 74n 104n 109n 129n 134n 139n
compose expect values 1 1 0 0 1 1 0 1 0 1 0 1
let level = vector(12)
let k = 0
while k < 12
  let t0 = late[k]
  let t1 = t0 + 0.9n
  meas tran settled avg iout from=$&t0 to=$&t1 >> measures.log
  let level[k] = settled*1e6
  let k = k + 1
end
let middle = (vecmax(level) + vecmin(level))/2
let spread = (vecmax(level) - vecmin(level))/lsb
let halves = 1
if spread < 0.5
  let halves = 0
end
if spread > 1.5
  let halves = 0
end
let k = 0
while k < 12
  let high = 0
  if level[k] > middle
    let high = 1
  end
  if high <> expect[k]
    let halves = 0
  end
  let k = k + 1
end
echo "halves_ok = $&halves"
echo "diagnostic: half-cycle levels spread $&spread LSB"

* dither
* With code and code_fall one apart the current steps on every edge, so each window is
* the 5 ns half cycle. A rising and the falling edge after it make one reference cycle,
* whose net charge sets the tone at the reference frequency.
compose dedges values 100n 105n 110n 115n 130n 135n 140n 145n
let dcharge = vector(8)
let k = 0
while k < 8
  let tedge = dedges[k]
  let tstart = tedge - 1.5n
  let tsettle = tedge + 3.3n
  let tend = tedge + 4.8n
  meas tran ibefore avg iout from=$&tstart to=$&tedge >> measures.log
  meas tran iafter avg iout from=$&tsettle to=$&tend >> measures.log
  meas tran tswitch when v(xdut.xcore.sel7)=$&half td=$&tedge cross=1 >> measures.log
  meas tran qtotal integ iout from=$&tedge to=$&tend >> measures.log
  if tswitch < tedge
    echo "error: sel7 did not switch after edge $&k"
    let tswitch = tend
  end
  if tswitch > tend
    echo "error: sel7 did not switch after edge $&k"
    let tswitch = tend
  end
  let dcharge[k] = qtotal - ibefore*(tswitch - tedge) - iafter*(tend - tswitch)
  let k = k + 1
end
let dfc = dcharge*1e15
let ditheredge = vecmax(abs(dfc))
let net0 = dfc[0] + dfc[1]
let net1 = dfc[2] + dfc[3]
let net2 = dfc[4] + dfc[5]
let net3 = dfc[6] + dfc[7]
let dithernet = max(max(abs(net0), abs(net1)), max(abs(net2), abs(net3)))
echo "glitch_dither_fc = $&ditheredge"
echo "glitch_dither_cycle_fc = $&dithernet"
let d0 = dfc[0]
let d1 = dfc[1]
let d2 = dfc[2]
let d3 = dfc[3]
let d4 = dfc[4]
let d5 = dfc[5]
let d6 = dfc[6]
let d7 = dfc[7]
echo "diagnostic: dither charges $&d0 $&d1 $&d2 $&d3 fC (code_fall 128 up, code 127 down, twice)"
echo "diagnostic: dither charges $&d4 $&d5 $&d6 $&d7 fC (code_fall 127 down, code 128 up, twice)"

.endc
.end
