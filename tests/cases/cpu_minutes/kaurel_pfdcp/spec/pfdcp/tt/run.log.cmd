cd build/signoff/kaurel_pfdcp/spec/pfdcp/tt && stdbuf -oL ngspice -b run.sp
