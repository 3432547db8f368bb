cd /work/main/build/signoff/arudriver.sim.swing/spec/swing/tt && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.swing/spec/swing/tt/run.sp
