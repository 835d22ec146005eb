* cells of one run
.subckt kaurel_pfdcp vdda vddd vss ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn
xpfd vddd vss ref fb loop_en up upb dn dnb kaurel_pfd
.ends
