* bias: OTA bias voltages mirrored from the 5 uA reference
.subckt bias IBIAS VBP VBPC VBNC VBN VBT VDD VSS

* reference and its mirrors
xref1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 1.25 uA unit, four take the 5 uA
xref2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reference unit
xref3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reference unit
xref4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reference unit
xmir_p1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; two reference units, 2.5 uA for VBP
xmir_p2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reference unit
xmir_c1 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; two reference units, 2.5 uA for VBPC
xmir_c2 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; reference unit

* VBP, replica of a folding source and its cascode
xsrc_p vbp_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit
xcas_p VBP VBPC vbp_source VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; PMOS cascode unit, so the replica's vds equals the OTA's

* VBPC
xtri_pc vbpc_source VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=6 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; triode, drops the folding sources' vds of 0.23 to 0.29 V
xdio_pc VBPC VBPC vbpc_source VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; PMOS cascode unit as a diode

* sources for VBN, VBNC and VBT
xsrc_n vbn_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit, 2.5 uA for VBN
xcas_n VBN VBPC vbn_source VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; PMOS cascode unit
xsrc_nc vbnc_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit, 2.5 uA for VBNC
xcas_nc VBNC VBPC vbnc_source VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; PMOS cascode unit
xsrc_t vbt_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit, 2.5 uA for VBT
xcas_t VBT VBPC vbt_source VDD sky130_fd_pr__pfet_01v8 w=16 l=0.7 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; PMOS cascode unit

* VBN, replica of the sinks and their cascode
xsink_n1 vbn_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two sink units, 2.5 uA
xsink_n2 vbn_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink unit
xncas_n VBN VBNC vbn_sink VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; NMOS cascode unit, so the replica's vds equals the OTA's

* VBNC
xtri_nc vbnc_sink VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; triode, sets the sinks' vds of 0.24 to 0.30 V
xdio_nc VBNC VBNC vbnc_sink VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; NMOS cascode unit as a diode

* VBT
xdio_t VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit as a diode, 2.5 uA
.ends bias
