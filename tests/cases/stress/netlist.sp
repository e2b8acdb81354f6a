* two levels of subcircuit, a parameter on the instance and a continuation line
.subckt pair a b vdd
Xn b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp b a vdd vdd sky130_fd_pr__pfet_01v8
+ w=2 l=0.15 ; pull-up
C1 b 0 1f
.ends pair
.subckt stage in out vdd scale=1
Xfirst in mid vdd pair
Xsecond mid out vdd pair
R1 out 0 1meg
.ends stage
V1 vdd 0 1.8
Xtop in out vdd stage scale=2
Mbench out in 0 0 nmos_model w=1u l=1u
