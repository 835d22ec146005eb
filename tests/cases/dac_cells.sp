Stand-in DAC cells for the DAC bench's static sweep
* Each bit's current is its weight times its q level, into the metered output.
vdda vdda 0 {vsup}
vq0 q0 0 0
vqb0 qb0 0 {vsup}
vq1 q1 0 0
vqb1 qb1 0 {vsup}
vq2 q2 0 0
vqb2 qb2 0 {vsup}
vq3 q3 0 0
vqb3 qb3 0 {vsup}
vq4 q4 0 0
vqb4 qb4 0 {vsup}
vq5 q5 0 0
vqb5 qb5 0 {vsup}
vq6 q6 0 0
vqb6 qb6 0 {vsup}
vq7 q7 0 0
vqb7 qb7 0 {vsup}
* The bits add, less a droop of the share droop*S/510 of the sum S (uA), plus pair uA
* while bits 1 and 2 are on and bit 3 is off.
bsum sum 0 v = (w0*v(q0) + w1*v(q1) + w2*v(q2) + w3*v(q3)
+ + w4*v(q4) + w5*v(q5) + w6*v(q6) + w7*v(q7))/{vsup}
rsum sum 0 1meg
bcells 0 idac2 i = 1e-6*(v(sum)*(1 - {droop}*v(sum)/510) + {pair}*v(q1)*v(q2)*(1 - v(q3)/{vsup})/({vsup}*{vsup}))
vmeas2 idac2 0 0
