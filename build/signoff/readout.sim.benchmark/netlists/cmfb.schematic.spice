* cmfb
.subckt cmfb OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB VDD VSS
XCAS OUT_SA VCA sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XCAD OUT_DA VCA sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XNA1S VCM RST OUT_SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA1S VCM RSTB OUT_SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1D VCM RST OUT_DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA1D VCM RSTB OUT_DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA2 VBN RST VCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA3S OUT_S AMP OUT_SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA3S OUT_S AMPB OUT_SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA3D OUT_D AMP OUT_DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA3D OUT_D AMPB OUT_DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA4 VC AMP VCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBS OUT_SB VCB sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XCBD OUT_DB VCB sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XNB1S VCM AMP OUT_SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1S VCM AMPB OUT_SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1D VCM AMP OUT_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1D VCM AMPB OUT_DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2 VBN AMP VCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3S OUT_S RST OUT_SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB3S OUT_S RSTB OUT_SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3D OUT_D RST OUT_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB3D OUT_D RSTB OUT_DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4 VC RST VCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb
