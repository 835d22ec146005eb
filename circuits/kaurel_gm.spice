* Kaurel transconductor: degenerated NMOS pair, output mirrored into the ring node

.subckt kaurel_gm vdda vss vp vcm ib_gm iprop

* bias input
xbin ib_gm ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5: 25 uA diode for the bias sink
xbcopy nbias ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/1: 25 uA reference for the tails

* tails
xtaila sa nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
xtailb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 ad=37.7 as=37.7 pd=260.58 ps=260.58
* 130/1: 150 uA each. The tails see only about 0.2 V, so they are sized 6.5 x the
* diode to land at 150 uA, and L = 1 keeps DIBL from moving that ratio over corners.

* pair
xpa da vp sa vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpb db vcm sb vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 80/0.15: gm/ID about 18 at 150 uA, wide to keep 1/gm small against the degeneration

* degeneration
xdega sa sb vss sky130_fd_pr__res_high_po_0p35 l=0.15
xdegb sa sb vss sky130_fd_pr__res_high_po_0p35 l=0.15
* 2 x l=0.15 in parallel, about 0.55 kohm. One strip already has about 1 kohm of
* contact heads, so two are paralleled to get below it.

* output mirror
xlda da da vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58
xldb db db vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 80/0.3: L = 0.3 holds iprop within 2 % over corners with the ring node a few
* hundred mV below the diode, and Vsg stays low enough to keep the pair saturated at vp = 1.2 V
xout iprop da vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends kaurel_gm
