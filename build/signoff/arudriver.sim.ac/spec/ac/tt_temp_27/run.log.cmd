cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/tt_temp_27 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/tt_temp_27/run.sp
