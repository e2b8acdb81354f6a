cd /work/main/build/signoff/readout.sim.benchmark/spec/benchmark/tt && stdbuf -oL ngspice -b /work/main/build/signoff/readout.sim.benchmark/spec/benchmark/tt/run.sp
