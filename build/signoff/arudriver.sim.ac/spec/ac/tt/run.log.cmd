cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/tt/run.sp
