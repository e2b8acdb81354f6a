cd /work/main/build/signoff/readout.sim.line_m127/spec/line_m127/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/readout.sim.line_m127/spec/line_m127/ff_hot/run.sp
