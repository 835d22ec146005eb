* Kaurel detector, sign flop and pump bench

* every figure
.csparam range_only = 0
.include $ROOT/benches/pfdcp_body.inc
.end
