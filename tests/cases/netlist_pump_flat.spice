* netlist with the detector and pump as one flat cell, as an extraction gives it
* kaurel_cp appears only in this comment
.subckt kaurel_pfdcp vdda vddd vss ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn
X0 vp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29
X1 up ref vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ .subckt kaurel_cp
.ends
