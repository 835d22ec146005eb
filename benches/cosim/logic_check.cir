Logic co-simulated in Icarus through d_cosim
* Runs from the project root on build/rtl/logic_cosim (make build): band 3, preset 128, ki 2

.option method=trap

* ref at 100 MHz, rstb, fb with pre at twice its rate, and a sign that holds through the
* pull-in and then reverses every ten cycles
Vref ref 0 pulse(0 1.8 1n 50p 50p 4.95n 10n)
Vrstb rstb 0 pwl(0 0 16n 0 16.05n 1.8)
Vfb fb 0 pulse(0 1.8 4n 50p 50p 4.95n 10n)
Vpre pre 0 pulse(0 1.8 4n 50p 50p 2.45n 5n)
Vsign sign 0 pwl(0 1.8 1000n 1.8 1000.05n 0 1100n 0 1100.05n 1.8 1200n 1.8 1200.05n 0
+ 1300n 0 1300.05n 1.8 1400n 1.8 1400.05n 0 1500n 0 1500.05n 1.8 1600n 1.8 1600.05n 0
+ 1700n 0 1700.05n 1.8 1800n 1.8 1800.05n 0 1900n 0 1900.05n 1.8 2000n 1.8 2000.05n 0
+ 2100n 0 2100.05n 1.8 2200n 1.8 2200.05n 0 2300n 0 2300.05n 1.8 2400n 1.8 2400.05n 0)

* A single threshold keeps the bridge from passing X on an edge. With separate
* in_low and in_high every rising ref goes 0-x-1 and Icarus clocks twice.
abridge [ref rstb fb sign pre] [dref drstb dfb dsign dpre] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* vectors are listed MSB first
actl [dpre dsign dfb drstb dref] [dcf7 dcf6 dcf5 dcf4 dcf3 dcf2 dcf1 dcf0 dbias_fast ddone dlocked dfail
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 di2 di1 di0 dn1 dn0 db2 db1 db0 ddiv dpump dring denb] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/logic_cosim"] delay=10p

adac [dpump dlocked db2 db1 db0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [pump locked band2 band1 band0 code7 code6 code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 5p 2.5u
let code = (128*v(code7)+64*v(code6)+32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/1.8
let band = (4*v(band2)+2*v(band1)+v(band0))/1.8

* sample late in each cycle, after the outputs have settled
linearize code band v(pump) v(locked)
echo cycle pump_en locked band code
let k = 0
while k < 250
  let i = 2000*k + 1600
  let p = floor(v(pump)[i]/1.8 + 0.5)
  let l = floor(v(locked)[i]/1.8 + 0.5)
  let b = floor(band[i] + 0.5)
  let c = floor(code[i] + 0.5)
  echo $&k $&p $&l $&b $&c
  let k = k + 1
end
.endc

.end
