* Kaurel bias block bench

.param vsup={vdd}
vdd vdda 0 dc {vsup} pwl 0 {vsup} 1 {vsup}
ren en ensrc 1k
ven ensrc 0 dc {vsup} pwl 0 {vsup} 1 {vsup}

rfast bias_fast fastsrc 1k
vfast fastsrc 0 dc 0 pwl 0 0 1 0
xdut vdda 0 en bias_fast cp gm vco dac vcm kaurel_bias

* consumer diodes
vacp cpd cp 0
xlcp cpd cpd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vagm gmd gm 0
xlgm gmd gmd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vadac dacd dac 0
xldac dacd dacd vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ring control diode
vavco vco vcod 0
xlvco vcod vcod 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pump load through the loop resistor
xrloop vcm vp 0 sky130_fd_pr__res_high_po_0p35 l=2.04
vpump vp 0 dc 0.9

.option method=trap
.control
set num_threads=1
op
set vsupply = $&v(vdda)
let ibcp = i(vacp)*1e6
let ibgm = i(vagm)*1e6
let ibdac = i(vadac)*1e6
let ibvco = i(vavco)*1e6
let vcm0 = v(vcm)
echo "ib_cp_ua = $&ibcp"
echo "ib_gm_ua = $&ibgm"
echo "ib_dac_ua = $&ibdac"
echo "ib_vco_ua = $&ibvco"
echo "vcm_v = $&vcm0"
echo "vco_node_v = $&v(vco)"
set vcmref = $&vcm0

* 100 uA into and out of vcm through 3 kohm
let vhigh = $vcmref + 0.3
alter vpump dc = $&vhigh
op
let shiftin = abs(v(vcm) - $vcmref)*1e3
let iin = abs(i(vpump))*1e6
echo "vcm_in_ua = $&iin"
echo "vcm_shift_in_mv = $&shiftin"
let vlow = $vcmref - 0.3
alter vpump dc = $&vlow
op
let shiftout = abs(v(vcm) - $vcmref)*1e3
let iout = abs(i(vpump))*1e6
echo "vcm_out_ua = $&iout"
echo "vcm_shift_out_mv = $&shiftout"
alter vpump dc = $vcmref

* supplies ramping with en tied high
* bias_fast is high, as the sequencer holds it from reset, or the filtered lines take milliseconds.
alter @vdd[pwl] = [ 0 0 1u $vsupply 10u $vsupply ]
alter @ven[pwl] = [ 0 0 1u $vsupply 10u $vsupply ]
alter @vfast[pwl] = [ 0 0 1u $vsupply 10u $vsupply ]
tran 2n 4u uic
let icp = i(vacp)*1e6
let ivco = i(vavco)*1e6
meas tran ramp_ib_cp_ua avg icp from=3.5u to=4u
meas tran ramp_ib_vco_ua avg ivco from=3.5u to=4u
meas tran ramp_vcm_v avg v(vcm) from=3.5u to=4u

* en rising on a settled supply, then falling
alter @vdd[pwl] = [ 0 $vsupply 10u $vsupply ]
alter @ven[pwl] = [ 0 0 1u 0 1.01u $vsupply 3u $vsupply 3.01u 0 ]
alter @vfast[pwl] = [ 0 $vsupply 10u $vsupply ]
tran 2n 4u uic
let icp = i(vacp)*1e6
let ivco = i(vavco)*1e6
meas tran en_ib_cp_ua avg icp from=2.5u to=3u
meas tran en_ib_vco_ua avg ivco from=2.5u to=3u
meas tran off_ib_cp_ua max icp from=3.8u to=4u
meas tran off_ib_vco_ua max ivco from=3.8u to=4u
meas tran off_vcm_v avg v(vcm) from=3.8u to=4u
.endc
.end
