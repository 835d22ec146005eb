cd build/signoff/kaurel/spec/div/tt && stdbuf -oL ngspice -b run.sp
