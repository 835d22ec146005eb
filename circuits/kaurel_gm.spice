* Kaurel transconductor: degenerated NMOS pair, both drains mirrored onto the ring node

.subckt kaurel_gm vdda vss vp vcm ib_gm iprop

* bias input
xbin ib_gm ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5: 25 uA diode for the bias sink
xbcopy nbias ib_gm vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 20/1: 25 uA reference for the tail

* tail
xtail0 st nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtail1 st nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 2 x 80/1: about 175 uA in all. One tail under both halves makes its own noise and
* that of its gate line common mode, which the two mirrored drains cancel at iprop.
* st sits at 0.10 to 0.17 V, so the tail is at the edge of saturation at rest and
* leaves it at vp = vcm - 0.3 V, which only bends the low end of the gm table.

* pair
xpa da vp sa vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
xpb db vcm sb vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 160/0.15: wide for a low Vgs above the resistor drop and a small 2/gm against the
* degeneration. A longer L cut flicker but spread R Gm over the corners by 8 %.

* degeneration
* Five legs a side of the filter's own 0.35/6.58 leg, so Rs is exactly 2/5 of R in
* every corner and R Gm follows only the pair's 2/gm (about 40 % of the total).
xdega0 sa st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdega1 sa st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdega2 sa st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdega3 sa st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdega4 sa st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdegb0 sb st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdegb1 sb st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdegb2 sb st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdegb3 sb st vss sky130_fd_pr__res_high_po_0p35 l=6.58
xdegb4 sb st vss sky130_fd_pr__res_high_po_0p35 l=6.58

* drain a, sourced 1 to 3
xlda da da vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xouta iprop da vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xoutb iprop da vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xoutc iprop da vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* No source resistor on this side. At vp = vcm + 0.3 V the pair keeps only about
* 0.2 V of drain above its source at 1.71 V, and a resistor drop there would take it.

* drain b, turned and sunk 1 to 3
xrlb vdda prb vss sky130_fd_pr__res_high_po_0p35 l=0.7
xldb db db prb vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrt vdda prt vss sky130_fd_pr__res_high_po_0p35 l=0.7
xturn nt db prt vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 0.35/0.7, about 1.7 kohm: 0.15 V at rest. pb's gate is at vcm, so db has the room
* that da lacks, and the turn halves these two devices' noise at iprop.
xnd nt nt nrd vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnd nrd vss vss sky130_fd_pr__res_high_po_0p35 l=3
xsink0 iprop nt nrs0 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrs0 nrs0 vss vss sky130_fd_pr__res_high_po_0p35 l=3
xsink1 iprop nt nrs1 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrs1 nrs1 vss vss sky130_fd_pr__res_high_po_0p35 l=3
xsink2 iprop nt nrs2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrs2 nrs2 vss vss sky130_fd_pr__res_high_po_0p35 l=3
* 40/2 over 0.35/3 (about 4 kohm, 0.35 V at rest): the ring node at 0.85 V leaves
* the sinks that much room, which cuts their flicker by 1 + gm Rs.

.ends kaurel_gm
