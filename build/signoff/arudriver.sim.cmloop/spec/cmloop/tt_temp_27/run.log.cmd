cd /work/main/build/signoff/arudriver.sim.cmloop/spec/cmloop/tt_temp_27 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.cmloop/spec/cmloop/tt_temp_27/run.sp
