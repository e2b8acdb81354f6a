* The cells of bench headroom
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

* ota
.subckt ota INS IND OUTS OUTD VCMFB VBP VBPC VBNC VBN VBT VDD VSS
xin_s drain_s INS tail VSS sky130_fd_pr__nfet_01v8 w=96 l=0.45 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xin_d drain_d IND tail VSS sky130_fd_pr__nfet_01v8 w=96 l=0.45 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xinc_s fold_s VDD drain_s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinc_d fold_d VDD drain_d VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail8 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail9 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail10 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc_s1 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36
xsrc_s2 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36
xsrc_s3 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36
xsrc_d1 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36
xsrc_d2 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36
xsrc_d3 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36
xpcas_s OUTS VBPC fold_s VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xpcas_d OUTD VBPC fold_d VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58
xncas_s OUTS VBNC sink_s VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncas_d OUTD VBNC sink_d VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsink_s sink_s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xcmfb_s sink_s VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_d sink_d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xcmfb_d sink_d VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
