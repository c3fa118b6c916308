cd offset/tt && stdbuf -oL ngspice -b run.sp
