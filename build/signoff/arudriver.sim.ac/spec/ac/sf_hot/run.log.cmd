cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/sf_hot && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/sf_hot/run.sp
