Kaurel block characterisation: pump current at one icp code, and against vp
.include params.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias and its other loads
ven enin 0 0
xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
vfastin fastin 0 {vdd}
xfast fastin 0 0 vddd vddd bias_fast sky130_fd_sc_hd__inv_2
xbias vdda 0 en bias_fast ib_cp ib_gm ib_vco ib_dac vcm kaurel_bias
xlgm ib_gm ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwvcm vcm 0 15f

* icp code, held for each transient, each bit through a kit inverter
* Every code gets its own transient from the operating point. Stepping the code inside one
* transient throws charge from the group gates onto the bias lines, and from code 3 to 4 the
* pump's cascode bias fell into its state without current and stayed there.
vi2 i2in 0 {vdd}
xi2 i2in 0 0 vddd vddd icp2 sky130_fd_sc_hd__inv_2
vi1 i1in 0 0
xi1 i1in 0 0 vddd vddd icp1 sky130_fd_sc_hd__inv_2
vi0 i0in 0 0
xi0 i0in 0 0 vddd vddd icp0 sky130_fd_sc_hd__inv_2

* loop enable through one kit inverter, low through the operating point
* The detector's node b has no driver while it is enabled with ref and fb low, so the
* operating point is solved with it disabled.
vloopen loopensrc 0 pwl(0 {vdd})
xloopen loopensrc 0 0 vddd vddd loop_en sky130_fd_sc_hd__inv_2

* ref and fb, each through two kit inverters
* kaurel.blocks holds up alone with a ref edge and dn alone with an fb edge, each until
* loop_en drops and resets the detector.
vrefsrc refsrc 0 pwl(0 0)
vfbsrc fbsrc 0 pwl(0 0)
xref1 refsrc 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xref2 refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4
xfb1 fbsrc 0 0 vddd vddd fbb sky130_fd_sc_hd__inv_2
xfb2 fbb 0 0 vddd vddd fb sky130_fd_sc_hd__inv_4

* detector and pump, vp held through an ammeter at vcm plus an offset
xdut vdda vddd 0 ref fb en loop_en ib_cp icp2 icp1 icp0 vp vcm up dn kaurel_pfdcp
vam vp hold 0
vrest hold offset {vdd/2}
voffset offset 0 pwl(0 0)

* sign flop into a kit inverter, as the synchroniser's input
xsign vddd 0 up dn sign kaurel_signff
xsignload sign 0 0 vddd vddd signb sky130_fd_sc_hd__inv_2

* wire estimates of the analog top level
cwref ref 0 20f
cwfb fb 0 20f
cwvp vp 0 5f
cwsign sign 0 10f

* No inner node is set. The pump's start-up brings its cascode bias to the working state
* at the operating point, and kaurel.blocks fails the run if ib_cp or the held currents show
* the state without current.

* A little damping of the trapezoidal rule (xmu 0.4) stops the point-to-point ringing of
* the ammeter current that every switch edge starts into the held vp node.
.option method=trap xmu=0.4 klu
.end
