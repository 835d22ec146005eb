Integral path co-simulated in Icarus through d_cosim
* Runs from the project root on build/rtl/integral (make build, PRESET 128 and KI 4)

.option method=trap

* ref at 100 MHz, sign, rstb and hold
Vref ref 0 pulse(0 1.8 1n 50p 50p 4.95n 10n)
Vrstb rstb 0 pwl(0 0 30.5n 0 30.55n 1.8)
Vhold hold 0 pwl(0 0 120.5n 0 120.55n 1.8 140.5n 1.8 140.55n 0)
Vsign sign 0 pwl(0 1.8 63n 1.8 63.05n 0 93n 0 93.05n 1.8)

* A single threshold keeps the bridge from passing X on an edge. With separate
* in_low and in_high every rising ref goes 0-x-1 and Icarus clocks twice.
abridge [ref sign rstb hold] [dref dsign drstb dhold] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* din[3:0] is listed MSB first
actl [dhold drstb dsign dref] [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/integral"] delay=10p

adac [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [code7 code6 code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 5p 200n
let code = (128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/1.8

* sample late in each cycle, after the code has settled
linearize code v(sign) v(hold) v(rstb)
echo cycle rstb hold sign code
let k = 0
while k < 20
  let i = 2000*k + 1600
  let c = floor(code[i] + 0.5)
  let s = floor(v(sign)[i]/1.8 + 0.5)
  let h = floor(v(hold)[i]/1.8 + 0.5)
  let r = floor(v(rstb)[i]/1.8 + 0.5)
  echo $&k $&r $&h $&s $&c
  let k = k + 1
end
.endc

.end
