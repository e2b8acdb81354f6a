cd /work/main/build/signoff/readout.sim.headroom/spec/headroom/tt && stdbuf -oL ngspice -b /work/main/build/signoff/readout.sim.headroom/spec/headroom/tt/run.sp
