* Kaurel detector, sign flop and pump bench

.include $ROOT/benches/pfdcp_body.inc
.end
