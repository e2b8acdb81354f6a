* offset_dac
.subckt offset_dac IN_S IN_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 RSTB VDD VSS
XB0S n1s PS0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XB1S n1s PS1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2
XB2S n1s PS2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB3S n1s PS3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8
XB4S n1s PS4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=16 mult=16
XC1S n1s n2s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XG2S n2s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=5 mult=5
XC2S n2s IN_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XB0D n1d PD0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XB1D n1d PD1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2
XB2D n1d PD2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB3D n1d PD3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8
XB4D n1d PD4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=16 mult=16
XC1D n1d n2d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XG2D n2d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=5 mult=5
XC2D n2d IN_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XRN1S n1s RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2S n2s RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1D n1d RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2D n2d RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends offset_dac
