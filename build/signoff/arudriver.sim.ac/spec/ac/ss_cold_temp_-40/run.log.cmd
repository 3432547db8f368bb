cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/ss_cold_temp_-40 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/ss_cold_temp_-40/run.sp
