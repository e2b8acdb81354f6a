* cds
.subckt cds OUT_S OUT_D SIG_S SIG_D RST_S RST_D SHR SHRB SHS SHSB VPRE_S VPRE_D VDD VSS
XCRS RST_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCRD RST_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSS SIG_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSD SIG_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XNRS OUT_S SHR RST_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRS OUT_S SHRB RST_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRD OUT_D SHR RST_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRD OUT_D SHRB RST_D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSS OUT_S SHS SIG_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSS OUT_S SHSB SIG_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSD OUT_D SHS SIG_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSD OUT_D SHSB SIG_D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQS VPRE_S SHR SIG_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQS VPRE_S SHRB SIG_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQD VPRE_D SHR SIG_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQD VPRE_D SHRB SIG_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cds
