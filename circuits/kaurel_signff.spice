* Kaurel sign flop
.subckt kaurel_signff vddd vss up dn sign

* The NAND pair grants whichever of up and dn rose first. Each grant drives a write inverter,
* and the write pulls one side of the hold latch low through a device much stronger than the
* latch's keepers. Near a tie the pair hangs at mid-rail for most of the reset pulse and both
* writes are on, which pulls both latch nodes low and erases the old decision. The latch then
* resolves from the order in which the writes let go, so it keeps no memory of the last cycle.
* Measured in the pfdcp testbench from both prior states: about 2 ps of hysteresis at tt.

* arbiter
Xgup gu up vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84: NAND, one gate pair on each pump line
Xgux gu gd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84
Xgun gu up gun vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26: pulls the tie level down, under the write trip point
Xgunx gun gd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26
Xgdp gd dn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the up side
Xgdx gd gu vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror
Xgdn gd dn gdn vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ mirror
Xgdnx gdn gu vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ mirror

* write inverters
Xwup wu gu vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26/0.42: trips above the tie level, so both writes are on at a tie
Xwun wu gu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42
Xwdp wd gd vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ mirror
Xwdn wd gd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror

* hold latch
Xsu qb wu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.0: several times the keeper, pulls the old high side down
Xsd q wd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
Xkqp q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: weak keeper
Xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.3: weak keeper
Xkbp qb q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror
Xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror

* output
Xop sign qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/0.42: drives the synchroniser input
Xon sign qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42
Xtp twin q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of the output, so q and qb see equal loads
Xtn twin q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twin

.ends kaurel_signff
