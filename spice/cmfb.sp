* cmfb: switched-capacitor common-mode feedback with two alternating capacitor pairs
.subckt cmfb OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB VDD VSS

* Pair A senses while amplifying and is refreshed in reset; pair B does the opposite. The loop
* is therefore closed in reset too, and every half-row a freshly refreshed pair takes over, so
* the common mode is right after one refresh, even from power-up.

* pair A
XCAS OUT_SA VCA sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10 ; 10 units, three times the sink gates on VC
XCAD OUT_DA VCA sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10 ; 10 units
XNA1S VCM RST OUT_SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 100 fF in 0.5 us, any on-resistance under 1 MOhm
XPA1S VCM RSTB OUT_SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; PMOS half passes VCM at ss_cold
XNA1D VCM RST OUT_DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XPA1D VCM RSTB OUT_DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XNA2 VBN RST VCA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with its PMOS 36 kOhm at VBN at ss_cold
XPA2 VBN RSTB VCA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; completes the gate near mid-supply
XNA3S OUT_S AMP OUT_SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low half of the swing
XPA3S OUT_S AMPB OUT_SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; high half of the swing
XNA3D OUT_D AMP OUT_DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XPA3D OUT_D AMPB OUT_DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as side S
XNA4 VC AMP VCA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same gate as on VBN
XPA4 VC AMPB VCA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS half

* pair B
XCBS OUT_SB VCB sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10 ; equal to pair A
XCBD OUT_DB VCB sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10 ; equal to pair A
XNB1S VCM AMP OUT_SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XPB1S VCM AMPB OUT_SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XNB1D VCM AMP OUT_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XPB1D VCM AMPB OUT_DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XNB2 VBN AMP VCB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as pair A
XPB2 VBN AMPB VCB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as pair A
XNB3S OUT_S RST OUT_SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XPB3S OUT_S RSTB OUT_SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XNB3D OUT_D RST OUT_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XPB3D OUT_D RSTB OUT_DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as pair A
XNB4 VC RST VCB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as pair A
XPB4 VC RSTB VCB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as pair A
.ends cmfb
