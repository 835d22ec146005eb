* Kaurel charge pump DC bench

vdda vdda 0 {vdd}
vddcp vddcp 0 {vdd}
vddd vddd 0 {vdd}

* bias and its other loads
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
xlgm ib_gm ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* static controls, code 3
ren en ensrc 1k
ven ensrc 0 {vdd}
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
ricp2 icp2 icp2src 1k
vicp2 icp2src 0 0
ricp1 icp1 icp1src 1k
vicp1 icp1src 0 {vdd}
ricp0 icp0 icp0src 1k
vicp0 icp0src 0 {vdd}

* switch drive from kit inverters
vupin upin 0 {vdd}
xupb upin 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
vdnin dnin 0 0
xdnb dnin 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2

* the pump is part of the kaurel_pfdcp cell, so it is read here on its own
.include $ROOT/circuits/kaurel_cp.spice
xdut vddcp 0 up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm kaurel_cp

* vp held through an ammeter
vam vp hold 0
vhold hold 0 0.9

.option method=trap
.control
set num_threads=1

op
set vcmv = "$&v(vcm)"
set vsup = "$&v(vddd)"
echo "vcm_v = $vcmv"

* supply at rest, both currents in the dummy
alter vupin dc = 0
alter vhold dc = $vcmv
op
let supply = -i(vddcp)*1e6
echo "cp_supply_ua = $&supply"
alter vupin dc = $vsup

* code 3, up only
alter vhold dc = $vcmv
op
set up3 = "$&i(vam)"
dc vhold 0.6 1.2 0.01
let updev = 100*max(abs(vecmax(i(vam))/$up3 - 1), abs(vecmin(i(vam))/$up3 - 1))
set updevv = "$&updev"

* code 3, dn only
alter vupin dc = 0
alter vdnin dc = $vsup
alter vhold dc = $vcmv
op
set dn3 = "$&i(vam)"
dc vhold 0.6 1.2 0.01
let dndev = 100*max(abs(vecmax(i(vam))/$dn3 - 1), abs(vecmin(i(vam))/$dn3 - 1))
set dndevv = "$&dndev"

let upua = $up3*1e6
let dnua = -$dn3*1e6
let mismatch = 100*abs(upua - dnua)/(0.5*(upua + dnua))
echo "up_ua = $&upua"
echo "dn_ua = $&dnua"
echo "up_dev_pct = $updevv"
echo "dn_dev_pct = $dndevv"
echo "mismatch_pct = $&mismatch"

* codes 0 and 7 at vp = vcm
alter vhold dc = $vcmv
alter vicp1 dc = 0
alter vicp0 dc = 0
op
let dn0 = -i(vam)*1e6
echo "dn_code0_ua = $&dn0"
alter vupin dc = $vsup
alter vdnin dc = 0
op
let up0 = i(vam)*1e6
echo "up_code0_ua = $&up0"
alter vicp2 dc = $vsup
alter vicp1 dc = $vsup
alter vicp0 dc = $vsup
op
let up7 = i(vam)*1e6
echo "up_code7_ua = $&up7"
alter vupin dc = 0
alter vdnin dc = $vsup
op
let dn7 = -i(vam)*1e6
echo "dn_code7_ua = $&dn7"
.endc

.end
