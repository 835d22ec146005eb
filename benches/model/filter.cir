Kaurel block characterisation: filter R and C2
.include params.spice

* vp driven against a held vcm at half the supply
vdda vdda 0 {vdd}
xlf vdda 0 vp vcm kaurel_lf
vp vp 0 dc {vdd/2} ac 1
vcm vcm 0 {vdd/2}

.control
set num_threads=1

* R from a DC step of 0.1 V
let low = 0.5*supply - 0.05
let high = 0.5*supply + 0.051
dc vp $&low $&high 0.1
let steps = v(vp)
let currents = -i(vp)
let resistance = (steps[1] - steps[0])/(currents[1] - currents[0])
echo "rec resistor r_ohm=$&resistance"

* C2 from the admittance at 100 MHz
ac lin 1 100meg 100meg
let admittance = -i(vp)
let capacitance = imag(admittance)/(2*pi*100e6)
echo "rec capacitor c2_f=$&capacitance"
echo "rec end filter"
.endc
.end
