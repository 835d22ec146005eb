* Kaurel detector, sign flop and pump bench around the drawn detector and pump

* The blocks around kaurel_pfdcp come in as fixtures from their schematics. The
* kaurel_pfdcp configuration must not list them, or signoff holds its row to the schematic.
.include $ROOT/circuits/kaurel_bias.spice
.include $ROOT/circuits/kaurel_signff.spice
.include $ROOT/circuits/kaurel_lf.spice
.include $ROOT/circuits/kaurel_gm.spice

* the kaurel_pfdcp configuration judges the 100 MHz range alone
.csparam range_only = 1
.include $ROOT/benches/pfdcp_body.inc
.end
