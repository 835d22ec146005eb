* Kaurel sign threshold with the DAC switching on the reference edge

* The sign search alone, as in a mismatch sample
.csparam range_only = 0
.param toggle = 1
.include $ROOT/benches/pfdcp_dac.inc
.include $ROOT/benches/pfdcp_body.inc
.csparam sample_run = 1
.end
