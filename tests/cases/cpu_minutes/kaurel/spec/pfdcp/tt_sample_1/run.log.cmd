cd build/signoff/kaurel/spec/pfdcp/tt_sample_1 && stdbuf -oL ngspice -b run.sp
