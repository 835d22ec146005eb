* kaurel_pfdcp: detector and pump, drawn as one cell
.subckt kaurel_pfdcp vdda vddd vss ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn

* The pump stays biased with the IP's en and steers into its dummy while loop_en holds
* up and dn low. Cutting its mirrors instead left ib_cp 0.36 V high after enabling, and
* the pump gave a tenth of its charge for the first 15 reference cycles after closing.
xpfd vddd vss ref fb loop_en up upb dn dnb kaurel_pfd
xcp vdda vss up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm kaurel_cp

* dummy switch gates
* The pump hangs 8/0.15 PMOS gates on up and upb and 4/0.15 NMOS gates on dn and dnb, and
* the two gate capacitances rise differently with voltage. The dummies give each line part of
* the other kind of load, sized so that the sign flop flips near zero skew at tt
* (2 ps in the pfdcp bench). Resize them with the pump switches.
xdup vss up vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdupb vss upb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xddn vddd dn vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xddnb vddd dnb vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

.ends kaurel_pfdcp
