* DAC beside the detector, sign flop and pump, on their ref and supplies

* code 127, and code_fall 128 when toggle is 1, else 127, through kit inverters
* With toggle set the DAC steps 127 to 128 on every rising edge of ref, the detector's
* reference edge, and back on every falling edge: the major carry at a code fraction of 0.5.
vcodelow codelowsrc 0 0
vcodehigh codehighsrc 0 {vdd}
vfalllow falllowsrc 0 {vdd*toggle}
vfallhigh fallhighsrc 0 {vdd*(1-toggle)}
xcode7 codehighsrc 0 0 vddd vddd code7 sky130_fd_sc_hd__inv_1
xcode6 codelowsrc 0 0 vddd vddd code6 sky130_fd_sc_hd__inv_1
xcode5 codelowsrc 0 0 vddd vddd code5 sky130_fd_sc_hd__inv_1
xcode4 codelowsrc 0 0 vddd vddd code4 sky130_fd_sc_hd__inv_1
xcode3 codelowsrc 0 0 vddd vddd code3 sky130_fd_sc_hd__inv_1
xcode2 codelowsrc 0 0 vddd vddd code2 sky130_fd_sc_hd__inv_1
xcode1 codelowsrc 0 0 vddd vddd code1 sky130_fd_sc_hd__inv_1
xcode0 codelowsrc 0 0 vddd vddd code0 sky130_fd_sc_hd__inv_1
xcodef7 fallhighsrc 0 0 vddd vddd codef7 sky130_fd_sc_hd__inv_1
xcodef6 falllowsrc 0 0 vddd vddd codef6 sky130_fd_sc_hd__inv_1
xcodef5 falllowsrc 0 0 vddd vddd codef5 sky130_fd_sc_hd__inv_1
xcodef4 falllowsrc 0 0 vddd vddd codef4 sky130_fd_sc_hd__inv_1
xcodef3 falllowsrc 0 0 vddd vddd codef3 sky130_fd_sc_hd__inv_1
xcodef2 falllowsrc 0 0 vddd vddd codef2 sky130_fd_sc_hd__inv_1
xcodef1 falllowsrc 0 0 vddd vddd codef1 sky130_fd_sc_hd__inv_1
xcodef0 falllowsrc 0 0 vddd vddd codef0 sky130_fd_sc_hd__inv_1

* The DAC takes its reference from the bench's ib_dac beside the diode that stands in for it,
* and drives a copy of the ring's input as in the DAC bench.
xdac vdda vddd 0 code7 code6 code5 code4 code3 code2 code1 code0
+ codef7 codef6 codef5 codef4 codef3 codef2 codef1 codef0 ref ib_dac idac bias_fast kaurel_dac
xdacdiode idac idac 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
