* Kaurel integral DAC block bench

.param vsup={vdd}
vdda vdda 0 {vsup}
vddd vddd 0 {vsup}

* bias sink and ring node
ibias ibn 0 10u
vibias ib_dac ibn 0
ibias2 ibn2 0 10u
vibias2 ib_dac2 ibn2 0
vring idac 0 0.8
vring2 idac2 0 0.8

* reference through a kit inverter
vrefsrc refn 0 pulse(0 {vsup} 5n 80p 80p 4.92n 10n)
xrefinv refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_1

* code inputs, 127 to 128 and back, just after the rising edge of ref
* The source is inverted by the kit inverter, so 0 V at the source is a 1.
vcodesrc0 coden0 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv0 coden0 0 0 vddd vddd code0 sky130_fd_sc_hd__inv_1
vcodesrc1 coden1 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv1 coden1 0 0 vddd vddd code1 sky130_fd_sc_hd__inv_1
vcodesrc2 coden2 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv2 coden2 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_1
vcodesrc3 coden3 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv3 coden3 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_1
vcodesrc4 coden4 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv4 coden4 0 0 vddd vddd code4 sky130_fd_sc_hd__inv_1
vcodesrc5 coden5 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv5 coden5 0 0 vddd vddd code5 sky130_fd_sc_hd__inv_1
vcodesrc6 coden6 0 pwl(0 0 10.5n 0 10.58n {vsup} 20.5n {vsup} 20.58n 0)
xcodeinv6 coden6 0 0 vddd vddd code6 sky130_fd_sc_hd__inv_1
vcodesrc7 coden7 0 pwl(0 {vsup} 10.5n {vsup} 10.58n 0 20.5n 0 20.58n {vsup})
xcodeinv7 coden7 0 0 vddd vddd code7 sky130_fd_sc_hd__inv_1

xdut vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0 ref ib_dac idac kaurel_dac

* flops bypassed for the static sweep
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
xstatic vdda vddd 0 q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 ib_dac2 idac2 kaurel_dac_core

.option method=trap
.control
set num_threads=1
let current = vector(256)
let n = 0
op
set vsupply = $&v(vdda)

* static sweep of all codes
while n < 256
  let b = floor(n/1) - 2*floor(n/2)
  alter vq0 dc = $vsupply*b
  alter vqb0 dc = $vsupply*(1-b)
  let b = floor(n/2) - 2*floor(n/4)
  alter vq1 dc = $vsupply*b
  alter vqb1 dc = $vsupply*(1-b)
  let b = floor(n/4) - 2*floor(n/8)
  alter vq2 dc = $vsupply*b
  alter vqb2 dc = $vsupply*(1-b)
  let b = floor(n/8) - 2*floor(n/16)
  alter vq3 dc = $vsupply*b
  alter vqb3 dc = $vsupply*(1-b)
  let b = floor(n/16) - 2*floor(n/32)
  alter vq4 dc = $vsupply*b
  alter vqb4 dc = $vsupply*(1-b)
  let b = floor(n/32) - 2*floor(n/64)
  alter vq5 dc = $vsupply*b
  alter vqb5 dc = $vsupply*(1-b)
  let b = floor(n/64) - 2*floor(n/128)
  alter vq6 dc = $vsupply*b
  alter vqb6 dc = $vsupply*(1-b)
  let b = floor(n/128) - 2*floor(n/256)
  alter vq7 dc = $vsupply*b
  alter vqb7 dc = $vsupply*(1-b)
  op
  let current[n] = i(vring2)*1e6
  let n = n + 1
end
let lsb = (current[255] - current[0])/255
let step = current[1,255] - current[0,254]
let dnl = abs(step/lsb - 1)
let worst = vecmax(dnl)
let idac0 = current[0]
let idac1 = current[1]
let idac127 = current[127]
let idac128 = current[128]
let idac255 = current[255]
let smallest = vecmin(step)
echo "idac0_ua = $&idac0"
echo "idac1_ua = $&idac1"
echo "idac127_ua = $&idac127"
echo "idac128_ua = $&idac128"
echo "idac255_ua = $&idac255"
echo "lsb_ua = $&lsb"
echo "dnl_worst_lsb = $&worst"
echo "step_min_ua = $&smallest"

* glitch of the 127 to 128 toggle
tran 5p 30n
let iout = i(vring)*1e6
meas tran tedge when v(ref)=0.9 fall=2
meas tran idac_before_ua avg iout from=13n to=14.8n
meas tran idac_after_ua avg iout from=19n to=19.9n
let excess = (iout - idac_after_ua)*1e-6
meas tran glitch_c integ excess from=tedge to=19.9n
let glitch = abs(glitch_c)*1e15
echo "glitch_fc = $&glitch"

.endc
.end
