* ota: fully differential folded cascode, NMOS input pair
.subckt ota INS IND OUTS OUTD VCMFB VBP VBPC VBNC VBN VBT VDD VSS

* input pair
xin_s drain_s INS tail VSS sky130_fd_pr__nfet_01v8 w=96 l=0.45 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; near weak inversion, gm 290 uS at 12.5 uA; W sets the flicker noise, short L keeps Cgs low for beta
xin_d drain_d IND tail VSS sky130_fd_pr__nfet_01v8 w=96 l=0.45 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; matches xin_s

* input cascodes
* The gates sit on VDD, which leaves the input drains about 0.64 V above the tail at ss_cold.
* They keep the input drain capacitance off the folding node and lift A0 by about 4 dB.
xinc_s fold_s VDD drain_s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; narrow for a small drain on the folding node, L 0.5 avoids the short-channel vth
xinc_d fold_d VDD drain_d VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xinc_s

* tail, 25 uA
xtail1 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.5 uA unit, vdsat 0.1 V at ss_cold under the input pair's source
xtail2 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail3 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail4 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail5 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail6 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail7 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail8 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail9 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit
xtail10 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit

* folding sources, 15 uA a side
* Each instance is two units on one shared drain, which halves their junction on the folding node.
* They are 2.5% narrower than the bias replica, so the OTA draws 30 uA rather than 30.7 uA.
xsrc_s1 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; two 2.5 uA units, vdsat near 0.2 V keeps their gm and noise low within the top headroom
xsrc_s2 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_s3 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d1 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d2 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d3 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair

* cascodes, 2.5 uA a side
xpcas_s OUTS VBPC fold_s VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58 ; source on the inner strip; L 0.9 trades A0 against the folding pole, which sets the reset margin at ff_hot
xpcas_d OUTD VBPC fold_d VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=2.61 as=1.305 pd=19.16 ps=9.58 ; matches xpcas_s
xncas_s OUTS VBNC sink_s VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; L 1 for output resistance, carries no signal so its own pole does not matter
xncas_d OUTD VBNC sink_d VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xncas_s

* sinks, fixed and CMFB parts
* Both parts are 4 um long like the replica in bias, so their ratio holds over the corners and
* the CMFB leaves the outputs within 35 mV of VCM.
xsink_s sink_s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; 1.3 uA, the branch current less the CMFB part
xcmfb_s sink_s VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.25 uA at VBN, 4 um2 of gate so the CMFB caps outweigh it on VC
xsink_d sink_d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; matches xsink_s
xcmfb_d sink_d VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xcmfb_s
.ends ota
