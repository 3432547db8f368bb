cd /work/main/build/signoff/arudriver.sim.settle/spec/settle/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.settle/spec/settle/tt/run.sp
