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
