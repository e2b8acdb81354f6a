* switches: auto-zero, pre-charge and Cf output switches of both sides
.subckt switches IN_S IN_D OUT_S OUT_D FB_S FB_D VPRE_S VPRE_D RST RSTB AMP AMPB VDD VSS

* auto-zero
* The switch sits inside the unity-gain reset loop with the 1 pF line behind it, so it must stay
* near 1 kOhm at every corner. At ss_cold neither device of a transmission gate conducts at VCM,
* so the gate is bootstrapped to VDD above the output.
XBAZS OUT_S gazs RST RSTB VDD VSS booster
XMAZS OUT_S gazs IN_S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.25 kOhm with VDD of gate drive, its pole with the line well above the reset crossover
XBAZD OUT_D gazd RST RSTB VDD VSS booster
XMAZD OUT_D gazd IN_D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches side S

* pre-charge of the feedback plates
* VPRE_S is low enough for the NMOS and VPRE_D high enough for the PMOS at every corner.
* Both sides use the full gate so that they load the plates alike.
XNPS VPRE_S RST FB_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 45 fF in 0.5 us needs little
XPPS VPRE_S RSTB FB_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XNPD VPRE_D RST FB_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XPPD VPRE_D RSTB FB_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* feedback plates to the outputs
* In series with Cf, 150 kOhm at the worst level of ss_cold is a 6 ns pole, far above the loop.
XNFS OUT_S AMP FB_S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes the low half of the swing
XPFS OUT_S AMPB FB_S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short L, lower threshold for the high half
XNFD OUT_D AMP FB_D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches side S
XPFD OUT_D AMPB FB_D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches side S
.ends switches
