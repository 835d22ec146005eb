cd build/signoff/kaurel_pfdcp/spec/pfdcp/ff_cold && stdbuf -oL ngspice -b run.sp
