* cmfb: switched-capacitor common-mode feedback
.subckt cmfb OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB VDD VSS

* sense, always on the outputs
XCSS OUT_S VC sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=3 mult=3 ; 3 units, against the sink gates on VC
XCSD OUT_D VC sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=3 mult=3 ; 3 units

* refresh, charged to VCM - VBN in reset and laid beside the sense caps while amplifying
XCRS rts rbs sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=3 mult=3 ; equal to sense, halves the error each row
XCRD rtd rbd sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=3 mult=3 ; equal to sense

* refresh switches
* The top plates pass VCM and the output levels, so they are transmission gates of short devices.
* The bottom plates sit near VBN, where an NMOS alone conducts.
XN1S VCM RST rts VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 30 fF, any on-resistance under 1 MOhm will do
XP1S VCM RSTB rts VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XN2S VBN RST rbs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XN3S OUT_S AMP rts VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XP3S OUT_S AMPB rts VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XN4S VC AMP rbs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XN1D VCM RST rtd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XP1D VCM RSTB rtd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XN2D VBN RST rbd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XN3D OUT_D AMP rtd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XP3D OUT_D AMPB rtd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XN4D VC AMP rbd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
.ends cmfb
