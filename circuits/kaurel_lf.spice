* Kaurel proportional-path filter

.subckt kaurel_lf vdda vss vp vcm

* R, 3.75 kohm from vp to vcm
* 3.75 rather than the plan's 3 kohm: the 3.3 uA DAC step raised the control current
* at the locking band and lowered the ring gain, which took the slow corner's
* bandwidth to 1.40 MHz at 3 kohm; 3.75 kohm lifts every crossover by a quarter.
* Two 7.5 kohm legs in parallel rather than one 2 um bar, so the contact heads
* (about 960 ohm each leg) are a sixth of the value instead of a third.
xr0 vp vcm vss sky130_fd_pr__res_high_po_0p35 l=6.58
xr1 vp vcm vss sky130_fd_pr__res_high_po_0p35 l=6.58
* 0.35/6.58 each: 3.76 kohm together at tt (7.51 kohm a leg in an op run)

* C2, 0.7 pF from vp to vss
xc2 vp vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
* 18.6 x 18.6: 0.70 pF at tt, 0.79 at ss_hot, 0.62 at ff_cold

.ends kaurel_lf
