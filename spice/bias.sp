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
xcas_p VBP VBPC vbp_source VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; PMOS cascode unit, so the replica's vds equals the OTA's

* VBPC
xtri_pc vbpc_source VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=6 ad=1.131 as=1.131 pd=8.38 ps=8.38 ; triode, splits the top headroom between folding sources and cascodes, 53 and 55 mV of margin at ss_cold and at ff_hot 1.71 V
xdio_pc VBPC VBPC vbpc_source VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; PMOS cascode unit as a diode

* sources for VBN, VBNC and VBT
xsrc_n vbn_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=4 ad=1.798 as=1.798 pd=12.98 ps=12.98 ; folding source unit, 2.5 uA for VBN
xcas_n VBN VBPC vbn_source VDD sky130_fd_pr__pfet_01v8 w=9 l=0.9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 ; PMOS cascode unit
xsrc_nc vbnc_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=4 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; half a folding source unit, VBNC draws no current so 1.25 uA will do
xcas_nc VBNC VBPC vbnc_source VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.9 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half a PMOS cascode unit
* VBT carries 5 uA because ten tail gates hang on it. At a start from a bad operating point the
* tail node kicks VBT, and at 2.5 uA it recovers too slowly for the first reset at ff_hot.
xsrc_t vbt_source VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12.4 l=4 nf=2 ad=1.798 as=3.596 pd=12.98 ps=25.96 ; two folding source units
xcas_t VBT VBPC vbt_source VDD sky130_fd_pr__pfet_01v8 w=18 l=0.9 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; two PMOS cascode units

* VBN, replica of the sinks and their cascode
xsink_n1 vbn_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two 1.25 uA sink units, same W and L as the CMFB part
xsink_n2 vbn_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
xncas_n VBN VBNC vbn_sink VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; NMOS cascode unit, so the replica's vds equals the OTA's

* VBNC
xtri_nc vbnc_sink VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; triode, splits the bottom headroom between sinks and cascodes, 64 mV or more at ss_cold and ff_hot 1.71 V
xdio_nc VBNC VBNC vbnc_sink VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; half an NMOS cascode unit as a diode

* VBT
xdio_t VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=6 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; two tail units as a diode
.ends bias
