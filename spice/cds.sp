* cds: reset and signal hold capacitors with their switches
.subckt cds OUT_S OUT_D SIG_S SIG_D RST_S RST_D RST RSTB SHR SHRB SHS SHSB VPRE_S VPRE_D VDD VSS

* hold capacitors
XCRS RST_S VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF, with the OTA's own 1.5 pF the load that sets its thermal noise
XCRD RST_D VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF
XCSS SIG_S VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF
XCSD SIG_D VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF

* sample switches
* Transmission gates with short devices: at ss_cold the worst level near VCM still gives about
* 37 kOhm, a 56 ns time constant against 1.8 us of tracking. All four are equal, so their charge
* cancels between the reset and signal samples.
XNRS OUT_S SHR RST_S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low half of the swing
XPRS OUT_S SHRB RST_S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; high half of the swing
XNRD OUT_D SHR RST_D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as side S
XPRD OUT_D SHRB RST_D VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as side S
XNSS OUT_S SHS SIG_S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the reset pair
XPSS OUT_S SHSB SIG_S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the reset pair
XNSD OUT_D SHS SIG_D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the reset pair
XPSD OUT_D SHSB SIG_D VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the reset pair

* signal pair pre-charge
* While the reset pair tracks, the signal caps are brought to the pre-charge levels, which the
* outputs also start from. At PH_SHS's rise they then dump no more than a few tens of mV onto
* the outputs, the same every row. Without it the previous row's signal (up to 0.5 V a side)
* kicks the outputs while the pixel is still connected, and the pixel keeps 0.2% of it.
XNQS VPRE_S SHR SIG_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 1.5 pF in 1.8 us needs little
XPQS VPRE_S SHRB SIG_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XNQD VPRE_D SHR SIG_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XPQD VPRE_D SHRB SIG_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* reset pair pre-charge
* The same for the reset caps during PH_RST, so PH_SHR starts from the level the outputs
* start from rather than from the previous row's, and the first row after power-up needs no
* more settling than any other.
XNQRS VPRE_S RST RST_S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a discharged cap after power-up within the 0.5 us of PH_RST
XPQRS VPRE_S RSTB RST_S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS half
XNQRD VPRE_D RST RST_D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as side S
XPQRD VPRE_D RSTB RST_D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as side S
.ends cds
