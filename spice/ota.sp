* ota: fully differential folded cascode, NMOS input pair
.subckt ota INS IND OUTS OUTD VCMFB VBP VBPC VBNC VBN VBT VDD VSS

* input pair
* Its thermal noise reaches the hold caps as kT over the feedback factor and the load, so the
* current buys a larger hold cap at the same settling. Its flicker goes with the gate area
* against the 1 pF line: twice the first cut's width took 30% off the flicker power.
xin_s drain_s INS tail VSS sky130_fd_pr__nfet_01v8 w=192 l=0.45 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 ; weak inversion, gm near 700 uS at 25 uA; W sets the flicker noise, short L keeps Cgs low for beta
xin_d drain_d IND tail VSS sky130_fd_pr__nfet_01v8 w=192 l=0.45 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 ; matches xin_s

* input cascodes
* The gates sit on VDD, which leaves the input drains about 0.64 V above the tail at ss_cold.
* They keep the input drain capacitance off the folding node and lift A0 by about 4 dB.
xinc_s fold_s VDD drain_s VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; drain on the inner strip, a small junction on the folding node
xinc_d fold_d VDD drain_d VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches xinc_s

* tail, 50 uA
xtail1 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 5 uA unit, the bias diode's size, vdsat 0.1 V at ss_cold under the input pair's source
xtail2 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail3 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail4 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail5 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail6 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail7 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail8 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail9 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit
xtail10 tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tail unit

* folding sources, 30 uA a side
* Each instance is two units on one shared drain, which halves their junction on the folding node.
* They are 2.5% narrower than the bias replica, so the OTA draws 60 uA rather than 61.4 uA.
* A full-scale transfer steers about 36 uA of the tail into one folding node, more than its
* source gives, so that side's cascode cuts off for a few tens of ns while the output slews.
* More folding current would keep it on, but the sinks' branch current sets their noise.
xsrc_s1 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; two 2.5 uA units, vdsat near 0.2 V keeps their gm and noise low within the top headroom
xsrc_s2 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_s3 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_s4 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_s5 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_s6 fold_s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d1 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d2 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d3 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d4 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d5 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair
xsrc_d6 fold_d VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.1 l=4 nf=2 ad=1.754 as=3.509 pd=12.68 ps=25.36 ; folding source pair

* cascodes, 5 uA a side
xpcas_s OUTS VBPC fold_s VDD sky130_fd_pr__pfet_01v8 w=18 l=0.9 nf=4 ad=3.915 as=2.61 pd=28.74 ps=19.16 ; source on the two inner strips; L 0.9 trades A0 against the folding pole, which sets the reset margin at ff_hot
xpcas_d OUTD VBPC fold_d VDD sky130_fd_pr__pfet_01v8 w=18 l=0.9 nf=4 ad=3.915 as=2.61 pd=28.74 ps=19.16 ; matches xpcas_s
xncas_s OUTS VBNC sink_s VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; L 1 for output resistance, drain on the inner strip
xncas_d OUTD VBNC sink_d VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; matches xncas_s

* sinks, fixed and CMFB parts
* Both parts are 4 um long like the replica in bias, so their ratio holds over the corners and
* the CMFB leaves the outputs within 35 mV of VCM.
xsink_s sink_s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; 2.6 uA, the branch current less the CMFB part
xcmfb_s sink_s VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA at VBN, 8 um2 of gate against the CMFB's 100 fF pairs on VC
xsink_d sink_d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; matches xsink_s
xcmfb_d sink_d VCMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xcmfb_s

* load capacitors
* In reset the OTA drives only the line, through the auto-zero switch, and its 50 uA put the
* crossover near 45 MHz with the folding pole about twice above it (54 deg). A fixed 1.5 pF on
* each output brings the reset crossover down. In both samples it adds to the 1.5 pF hold cap,
* so the 3 pF that sets the thermal noise and the settling is split between the two.
XCLS OUTS VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF, reset margin 66 deg at ff_hot
XCLD OUTD VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pF
.ends ota
