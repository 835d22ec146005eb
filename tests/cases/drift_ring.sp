Stand-in ring for the drift bench's control block
* A sine at a frequency set by band, code, temperature and supply, read from the
* same sources that the bench alters. Each band is 13 % above the one below, each
* code 0.1 % above the one below, and the drift is linear in temperature and supply.
.param vsup={vdd}
vdda vdda 0 dc {vsup}
vddd vddd 0 dc {vsup}
vddo vddo 0 dc {vsup}
vb2 b2src 0 dc {vsup}
vb1 b1src 0 dc {vsup}
vb0 b0src 0 dc {vsup}
vc7 c7src 0 dc {vsup}
vc6 c6src 0 dc {vsup}
vc5 c5src 0 dc {vsup}
vc4 c4src 0 dc {vsup}
vc3 c3src 0 dc {vsup}
vc2 c2src 0 dc {vsup}
vc1 c1src 0 dc {vsup}
vc0 c0src 0 dc {vsup}
vn0 n0src 0 dc {vsup}
vrst rstsrc 0 pwl(0 {vsup} 2n {vsup} 2.1n 0)
vref refsrc 0 pulse(0 {vsup} 0.1n 100p 100p 4.9n 10n)
rn0 n0src 0 1meg
rrst rstsrc 0 1meg
rref refsrc 0 1meg

* Each source holds the inverse of its bit.
bband band 0 v = 4*(1 - v(b2src)/v(vdda)) + 2*(1 - v(b1src)/v(vdda)) + (1 - v(b0src)/v(vdda))
bcode code 0 v = 128*(1 - v(c7src)/v(vdda)) + 64*(1 - v(c6src)/v(vdda)) + 32*(1 - v(c5src)/v(vdda))
+ + 16*(1 - v(c4src)/v(vdda)) + 8*(1 - v(c3src)/v(vdda)) + 4*(1 - v(c2src)/v(vdda))
+ + 2*(1 - v(c1src)/v(vdda)) + (1 - v(c0src)/v(vdda))
bfreq freq 0 v = {fmid}*pow(1.13, v(band) - 5)*(1 + 0.001*(v(code) - 128))
+ *(1 + {per_kelvin}*(temper - {own_temp}) + {per_volt}*(v(vdda) - {vdd}))*(v(vdda) > {stop_below} ? 1 : 0)
bclk clk_out 0 v = 0.5*v(vddo)*(1 + sin(2*pi*v(freq)*time))
rband band 0 1meg
rcode code 0 1meg
rfreq freq 0 1meg
rclk clk_out 0 1meg
