* refs
.subckt refs VCM VPRE_S VPRE_D VDD VSS
XR1 VDD ld1 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR2 ld1 ld2 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR3 ld2 ld3 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR4 ld3 ld4 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR5 ld4 VPRE_D VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR6 VPRE_D ld6 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR7 ld6 ld7 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR8 ld7 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR9 VCM ld9 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR10 ld9 ld10 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR11 ld10 VPRE_S VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR12 VPRE_S ld12 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR13 ld12 ld13 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR14 ld13 ld14 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR15 ld14 ld15 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XR16 ld15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCPS VPRE_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCPD VPRE_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends refs
