cd build/signoff/kaurel_pfdcp/spec/pfdcp/ss_hot && stdbuf -oL ngspice -b run.sp
