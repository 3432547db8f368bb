cd /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_4 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_4/run.sp
