* switches
.subckt booster IN GATE PHI PHIB VDD VSS
Xboot TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xbottom_reset BOTTOM PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtop_charge TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtop_pass GATE CONTROL TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinput_pass IN GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xkick CONTROL PHI BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcontrol_hold CONTROL GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcontrol_off CONTROL PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcascode GATE VDD MIDDLE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdischarge MIDDLE PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Cwell TOP VSS 3f
Cwire GATE VSS 1f
.ends booster

.subckt switches IN_S IN_D OUT_S OUT_D FB_S FB_D VPRE_S VPRE_D RST RSTB AMP AMPB VDD VSS
XBAZS OUT_S gazs RST RSTB VDD VSS booster
XMAZS OUT_S gazs IN_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBAZD OUT_D gazd RST RSTB VDD VSS booster
XMAZD OUT_D gazd IN_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPS VPRE_S RST FB_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPS VPRE_S RSTB FB_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD VPRE_D RST FB_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPD VPRE_D RSTB FB_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNFS OUT_S AMP FB_S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFS OUT_S AMPB FB_S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFD OUT_D AMP FB_D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFD OUT_D AMPB FB_D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends switches
