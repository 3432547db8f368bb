cd /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_3 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_3/run.sp
