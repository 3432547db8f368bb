cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/ss_cold_temp_85 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/ss_cold_temp_85/run.sp
