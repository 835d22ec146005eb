* kaurel_pfdcp, extracted by Magic
.subckt kaurel_pfdcp vdda vddd vss ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn
X0 up xpfd_u1t vddd vddd sky130_fd_pr__pfet_01v8 ad=0.375 pd=2 as=0.75 ps=4 w=1.5 l=0.15
C0 xpfd_u1 vss 15.8f
.ends
