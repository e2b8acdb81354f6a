* refs: common-mode and pre-charge references
.subckt refs VCM VPRE_S VPRE_D VDD VSS

* ladder 5:3:3:5, 16 equal units of 22 kOhm for 5 uA at 1.80 V
XR1 VDD ld1 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal units hold the ratio at every res corner
XR2 ld1 ld2 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR3 ld2 ld3 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR4 ld3 ld4 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR5 ld4 VPRE_D VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR6 VPRE_D ld6 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR7 ld6 ld7 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR8 ld7 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR9 VCM ld9 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR10 ld9 ld10 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR11 ld10 VPRE_S VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR12 VPRE_S ld12 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR13 ld12 ld13 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR14 ld13 ld14 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR15 ld14 ld15 VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit
XR16 ld15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24 ; equal unit

* decoupling
* The pre-charge draws about 25 fC per side in each reset; 1 pF keeps the dip near 25 mV and
* the ladder (80 kOhm) restores it within 0.1 mV before PH_RST falls.
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
XCPS VPRE_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
XCPD VPRE_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF
.ends refs
