* Kaurel supply decoupling
.subckt kaurel_decap vdda vddd vddo vss

* vdda, 80 pF: ring and pump current steps, damped by the 1 ohm feed
xcvdda0 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda1 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda2 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda3 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda4 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda5 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda6 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda7 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda8 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda9 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda10 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda11 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda12 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda13 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda14 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvdda15 vdda vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vddd, 40 pF: detector and divider edges
xcvddd0 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd1 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd2 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd3 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd4 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd5 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd6 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddd7 vddd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vddo, 40 pF: buffer charging 300 fF each cycle
xcvddo0 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo1 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo2 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo3 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo4 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo5 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo6 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcvddo7 vddo vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends
