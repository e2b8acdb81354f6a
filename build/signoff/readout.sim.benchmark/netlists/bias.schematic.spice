* bias
.subckt bias IBIAS VBP VBPC VBNC VBN VBT VDD VSS
xref1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmir_p1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmir_p2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmir_c1 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmir_c2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsrc_p vbp_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98
xcas_p VBP VBPC vbp_source VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xtri_pc vbpc_source VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=6 ad=1.131 as=1.131 pd=8.38 ps=8.38
xdio_pc VBPC VBPC vbpc_source VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xsrc_n vbn_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98
xcas_n VBN VBPC vbn_source VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xsrc_nc vbnc_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78
xcas_nc VBNC VBPC vbnc_source VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.9 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsrc_t vbt_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.4 l=4 nf=2 ad=1.798 as=3.596 pd=12.98 ps=25.96
xcas_t VBT VBPC vbt_source VDD sky130_fd_pr__pfet_01v8 w=18 l=0.9 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xsink_n1 vbn_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_n2 vbn_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas_n VBN VBNC vbn_sink VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtri_nc vbnc_sink VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdio_nc VBNC VBNC vbnc_sink VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdio_t VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends bias
