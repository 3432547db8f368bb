cd /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_6 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_6/run.sp
