* kaurel_buf: forwarded-clock driver into 300 fF
.subckt kaurel_buf vddo vss in clk_out

* Four stages tapered by about 3.2 (tools/tables/inv_chain.py). P/N runs from 2.1 at the
* input to 2.6 at the two rising-output stages, which holds the duty near 50 % at every corner.

* 0.7/1.5: input load near a kit inv_1
Xp1 n1 in vddo vddo sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* 2.2/5.8: taper 3.2
Xp2 n2 n1 vddo vddo sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
Xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* 7.2/17: taper 3.2
Xp3 n3 n2 vddo vddo sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
Xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98

* 22/56: 300 fF edges near 60 ps at ss_hot, 20 ps inside the limit
Xp4 clk_out n3 vddo vddo sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58
Xn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58

.ends kaurel_buf
