* Kaurel sign threshold with the DAC beside the detector and held at code 127

* The sign search alone, as in a mismatch sample
.csparam range_only = 0
.param toggle = 0
.include $ROOT/benches/pfdcp_dac.inc
.include $ROOT/benches/pfdcp_body.inc
.csparam sample_run = 1
.end
