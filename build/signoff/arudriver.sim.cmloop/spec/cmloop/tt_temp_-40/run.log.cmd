cd /work/main/build/signoff/arudriver.sim.cmloop/spec/cmloop/tt_temp_-40 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.cmloop/spec/cmloop/tt_temp_-40/run.sp
