* Kaurel output buffer bench

.param vsup={vdd}
vdd vdd 0 dc {vsup}
vddo vddo 0 dc {vsup}

* 1 GHz source through a kit inverter
vsrc src 0 pulse(0 {vsup} 0.2n 50p 50p 450p 1n)
xdrv src 0 0 vdd vdd in sky130_fd_sc_hd__inv_2

xdut vddo 0 in clk_out kaurel_buf
cload clk_out 0 300f

.option method=trap
.control
set num_threads=1
tran 2p 12n
let vsupply = v(vddo)[0]
let lo = 0.2*vsupply
let hi = 0.8*vsupply
let mid = 0.5*vsupply

* edges of the eighth cycle
meas tran rise_s trig v(clk_out) val=$&lo rise=8 targ v(clk_out) val=$&hi rise=8 >> measures.log
meas tran fall_s trig v(clk_out) val=$&hi fall=8 targ v(clk_out) val=$&lo fall=8 >> measures.log
meas tran tup when v(clk_out)=$&mid rise=8 >> measures.log
meas tran tdown when v(clk_out)=$&mid fall=8 >> measures.log
meas tran tnext when v(clk_out)=$&mid rise=9 >> measures.log
meas tran inup when v(in)=$&mid rise=8 >> measures.log
meas tran indown when v(in)=$&mid fall=8 >> measures.log
meas tran ivddo avg i(vddo) from=4n to=12n >> measures.log

let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let period = tnext - tup
let high = tdown - tup
if high < 0
  let high = high + period
end
let duty_pct = 100*high/period
let dly_up = tup - inup
if dly_up < 0
  let dly_up = dly_up + period
end
let dly_down = tdown - indown
if dly_down < 0
  let dly_down = dly_down + period
end
let delay_ps = 0.5*(dly_up + dly_down)*1e12
let power_mw = -ivddo*vsupply*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
.endc
.end
