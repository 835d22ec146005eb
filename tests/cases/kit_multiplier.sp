Kit multiplier on a sky130 device
.include corner.spice
vd d 0 0.9
vg g 0 0.9
xone d1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xeight d8 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=8
xboth db g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8
v1 d d1 0
v8 d d8 0
vb d db 0
.control
op
print i(v1) i(v8) i(vb)
.endc
.end
