* Kaurel analog top level: every block of the loop, with the integral logic outside
.subckt kaurel_core vdda vddd vddo vss ref en bias_fast ring_en pump_en rstb band2 band1 band0 nsel1 nsel0
+ icp2 icp1 icp0 code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 sign fb pre clk_out

* bias and decoupling
xbias vdda vss en bias_fast ib_cp ib_gm ictl ib_dac vcm kaurel_bias
xdecap vdda vddd vddo vss kaurel_decap

* proportional path
xpfdcp vdda vddd vss ref fb en pump_en ib_cp icp2 icp1 icp0 vp vcm up dn kaurel_pfdcp
xlf vdda vss vp vcm kaurel_lf
xgm vdda vss vp vcm ib_gm ictl kaurel_gm

* integral path
xsign vddd vss up dn sign kaurel_signff
xdac vdda vddd vss code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac ictl bias_fast kaurel_dac

* ring, divider, output
xvco vdda vss ictl band2 band1 band0 ring_en ring_div ring_buf kaurel_vco
xdiv vddd vss ring_div nsel1 nsel0 rstb fb pre kaurel_div
xbuf vddo vss ring_buf clk_out kaurel_buf

* wire estimates between blocks
cwref ref vss 20f
cwfb fb vss 20f
cwpre pre vss 20f
cwictl ictl vss 30f
cwvp vp vss 10f
cwvcm vcm vss 15f
cwdiv ring_div vss 10f
cwbuf ring_buf vss 10f
cwsign sign vss 10f
.ends
