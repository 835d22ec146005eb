cd build/signoff/kaurel/spec/pfdcp/tt_sample_2 && stdbuf -oL ngspice -b run.sp
