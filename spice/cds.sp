* cds: reset and signal hold capacitors with their switches
.subckt cds OUT_S OUT_D SIG_S SIG_D RST_S RST_D SHR SHRB SHS SHSB VDD VSS

* hold capacitors
XCRS RST_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, kT/C of 64 uV
XCRD RST_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
XCSS SIG_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
XCSD SIG_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF

* sample switches
* Transmission gates with short devices: at ss_cold the worst level near VCM still gives 75 kOhm,
* a 75 ns time constant against 1.8 us of tracking. All four are equal, so their charge cancels
* between the reset and signal samples.
XNRS OUT_S SHR RST_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low half of the swing
XPRS OUT_S SHRB RST_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; high half of the swing
XNRD OUT_D SHR RST_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as side S
XPRD OUT_D SHRB RST_D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as side S
XNSS OUT_S SHS SIG_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the reset pair
XPSS OUT_S SHSB SIG_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the reset pair
XNSD OUT_D SHS SIG_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the reset pair
XPSD OUT_D SHSB SIG_D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the reset pair
.ends cds
