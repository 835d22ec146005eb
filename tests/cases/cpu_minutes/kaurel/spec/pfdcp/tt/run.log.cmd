cd build/signoff/kaurel/spec/pfdcp/tt && stdbuf -oL ngspice -b run.sp
