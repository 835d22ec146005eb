* netlist cut short inside the pump
.subckt kaurel_pfdcp vdda vddd vss ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn
xcp vdda vss up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm kaurel_cp
.subckt kaurel_cp vdda vss up upb dn dnb ib_cp icp2 icp1 icp0 en vp vcm
xmout vp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
