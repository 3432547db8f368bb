cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/ss_cold/run.sp
