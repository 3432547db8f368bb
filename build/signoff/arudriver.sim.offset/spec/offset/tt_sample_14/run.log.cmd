cd /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_14 && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.offset/spec/offset/tt_sample_14/run.sp
