* Kaurel transconductor block bench

.param vsup={vdd}
vdda vdda 0 {vsup}
vcm vcm 0 0.9
vp vp 0 0.9

* bias sink and ring node
ibias ibn 0 25u
vibias ib_gm ibn 0
vring iprop 0 0.8

xdut vdda 0 vp vcm ib_gm iprop kaurel_gm

.option method=trap
.control
set num_threads=1
dc vp 0.595 1.205 0.005
let iout = i(vring)*1e6
let vin = v(vp) - 0.9
let gm = deriv(iout)*1e-3
meas dc iprop0_ua find iout at=0.9
meas dc gm_ms find gm at=0.9
let deviation = abs(gm/gm_ms - 1)*100
meas dc gm_lin_pct max deviation from=0.6 to=1.2
meas dc gm_lin_200_pct max deviation from=0.7 to=1.1
meas dc gm_lin_100_pct max deviation from=0.8 to=1.0
meas dc iprop_low_ua find iout at=0.6
meas dc iprop_high_ua find iout at=1.2
.endc
.end
