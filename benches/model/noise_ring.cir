Kaurel jitter estimate: drain current noise of ring devices at bias points of the cycle
.include params.spice

* kaurel.jitter writes devices.spice: each device from the netlist at one bias point,
* held by its own terminal sources, its drain current copied onto a summing output.
.include devices.spice
.include settings.spice

* .noise runs on the default sparse solver, because KLU breaks it.
.option method=trap
.end
