cd /work/main/build/signoff/arudriver.sim.cmloop/spec/cmloop/tt_temp_85 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.cmloop/spec/cmloop/tt_temp_85/run.sp
