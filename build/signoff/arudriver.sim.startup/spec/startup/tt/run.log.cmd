cd /work/main/build/signoff/arudriver.sim.startup/spec/startup/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.startup/spec/startup/tt/run.sp
