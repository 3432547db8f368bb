cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/ff_hot_temp_85 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/ff_hot_temp_85/run.sp
