* offset_dac: two-stage capacitive bridge per side, plates step VDD to VSS at PH_INJ
.subckt offset_dac IN_S IN_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 BRIDGEB VDD VSS

* side S, binary plates on the first bridge node
XB0S n1s PS0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; 1 unit
XB1S n1s PS1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2 ; 2 units
XB2S n1s PS2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4 ; 4 units
XB3S n1s PS3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8 ; 8 units
XB4S n1s PS4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=16 mult=16 ; 16 units

* side S, second node and coupling into the input
* With 31.9 units on the first node and 7 on the second, a code is worth 0.081 fC at 1.80 V.
* The coupling unit is drawn 4% wide to make up for the wiring on both bridge nodes, so this
* netlist gives 0.083 fC per code and the extracted array 0.081 fC. Its top plate is n2, which
* keeps its bottom plate's m3 on n1, where it costs less.
XC1S n2s n1s sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.09 ; 1.04 units, trims the step
XG2S n2s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=5 mult=5 ; 5 units
XC2S n2s IN_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; 1 unit

* side D, same array
XB0D n1d PD0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S
XB1D n1d PD1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2 ; matches side S
XB2D n1d PD2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4 ; matches side S
XB3D n1d PD3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8 ; matches side S
XB4D n1d PD4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=16 mult=16 ; matches side S
XC1D n2d n1d sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.09 ; matches side S
XG2D n2d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=5 mult=5 ; matches side S
XC2D n2d IN_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 ; matches side S

* bridge reset to VDD
* At OFS = 31 the first node falls by 1.75 V, so it starts from VDD to end near 0.05 V.
* Nothing on it clamps below VSS: the only junction is the reset PMOS's p+ drain in its
* n-well, which conducts only above VDD. BRIDGEB therefore asserts only once the plates are
* back at VDD (PH_INJ low), so the returning step cannot lift the nodes above VDD.
* The nodes then float for 3 us with up to 1.84 V across the off switch. At ff_hot a 0.15 um
* device leaks enough in that time to take a quarter of the end codes' charge, so the switches
* are 1 um long.
XRN1S n1s BRIDGEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage, resets 320 fF in 10 ns
XRN2S n2s BRIDGEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage
XRN1D n1d BRIDGEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage
XRN2D n2d BRIDGEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long for low leakage
.ends offset_dac
