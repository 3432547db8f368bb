cd /work/main/build/signoff/arudriver.sim.ac/spec/ac/fs_cold && stdbuf -oL ngspice -b /work/main/build/signoff/arudriver.sim.ac/spec/ac/fs_cold/run.sp
