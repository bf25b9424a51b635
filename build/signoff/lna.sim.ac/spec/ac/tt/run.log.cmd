cd /work/main/build/signoff/lna.sim.ac/spec/ac/tt && stdbuf -oL ngspice -b /work/main/build/signoff/lna.sim.ac/spec/ac/tt/run.sp
