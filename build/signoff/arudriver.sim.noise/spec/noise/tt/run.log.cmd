cd /work/main/build/signoff/arudriver.sim.noise/spec/noise/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.noise/spec/noise/tt/run.sp
