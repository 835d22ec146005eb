* Kaurel proportional-path filter

.subckt kaurel_lf vdda vss vp vcm

* R, 3 kohm from vp to vcm
* Two 6 kohm legs in parallel rather than one 2 um bar, so the contact heads
* (about 960 ohm each leg) are a sixth of the value instead of a third.
xr0 vp vcm vss sky130_fd_pr__res_high_po_0p35 l=5.07
xr1 vp vcm vss sky130_fd_pr__res_high_po_0p35 l=5.07
* 0.35/5.07 each: 3.0 kohm together at tt, 3.5 at ss_hot, 2.6 at ff_cold

* C2, 0.7 pF from vp to vss
xc2 vp vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
* 18.6 x 18.6: 0.70 pF at tt, 0.79 at ss_hot, 0.62 at ff_cold

.ends kaurel_lf
