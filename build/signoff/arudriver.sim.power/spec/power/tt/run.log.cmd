cd /work/main/build/signoff/arudriver.sim.power/spec/power/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.power/spec/power/tt/run.sp
