* ota: fully differential folded cascode, NMOS input pair
.subckt ota INS IND OUTS OUTD VCMFB VBP VBPC VBNC VBN VBT VDD VSS

* input pair
xin_s fold_s INS tail VSS sky130_fd_pr__nfet_01v8 w=64 l=0.8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; weak inversion for gm 174 uS at 7.5 uA, 51 um2 for flicker
xin_d fold_d IND tail VSS sky130_fd_pr__nfet_01v8 w=64 l=0.8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; matches xin_s

* tail, 15 uA
xtail1 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit, vdsat 0.1 V at ss_cold under the input pair's source
xtail2 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail3 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail4 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail5 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail6 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* folding sources, 10 uA a side
xsrc_s1 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; 2.5 uA unit, vdsat near 0.2 V keeps its gm and noise low within the top headroom
xsrc_s2 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xsrc_s3 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xsrc_s4 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xsrc_d1 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xsrc_d2 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xsrc_d3 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xsrc_d4 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit

* cascodes, 2.5 uA a side
xpcas_s OUTS VBPC fold_s VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; wide for vdsat under 0.1 V at ff_hot, L 0.7 for output resistance
xpcas_d OUTD VBPC fold_d VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches xpcas_s
xncas_s OUTS VBNC sink_s VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; short, the long sinks already make this side's output resistance high
xncas_d OUTD VBNC sink_d VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matches xncas_s

* sinks, fixed and CMFB halves
* VCMFB settles 7 to 16 mV above VBN, so the switched-capacitor CMFB leaves the outputs that far above VCM.
xsink_s sink_s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA unit, W/L 0.25 for low gm within the bottom headroom, L 8 for flicker
xcmfb_s sink_s VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of the sink at the same W/L, a quarter of the gate so the CMFB caps outweigh it on VC
xsink_d sink_d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xsink_s
xcmfb_d sink_d VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xcmfb_s
.ends ota
