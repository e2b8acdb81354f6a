* The cells of bench benchmark
* drivers
.subckt drivers PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 RST RSTB AMP AMPB SHR SHRB SHS SHSB PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 TPS TPD G0 G1 G2 GB0 GB1 GB2 VDD VSS
XNIRST rstn PH_RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIRST rstn PH_RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNORST RST rstn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPORST RST rstn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTRST rstn VDD RSTB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTRST rstn VSS RSTB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIAMP ampn PH_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIAMP ampn PH_AMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOAMP AMP ampn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOAMP AMP ampn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTAMP ampn VDD AMPB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTAMP ampn VSS AMPB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNISHR shrn PH_SHR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPISHR shrn PH_SHR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOSHR SHR shrn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOSHR SHR shrn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTSHR shrn VDD SHRB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTSHR shrn VSS SHRB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNISHS shsn PH_SHS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPISHS shsn PH_SHS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOSHS SHS shsn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOSHS SHS shsn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTSHS shsn VDD SHSB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPTSHS shsn VSS SHSB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNINJB injb PH_INJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPINJB injb PH_INJ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNINJ inj injb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPINJ inj injb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOFB0 ofsb0 OFS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOFB0 ofsb0 OFS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAS0 PS0 inj sS0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBS0 sS0 OFS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAS0 PS0 inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBS0 PS0 OFS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAD0 PD0 inj sD0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBD0 sD0 ofsb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAD0 PD0 inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBD0 PD0 ofsb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNOFB1 ofsb1 OFS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOFB1 ofsb1 OFS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAS1 PS1 inj sS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBS1 sS1 OFS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAS1 PS1 inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBS1 PS1 OFS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAD1 PD1 inj sD1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBD1 sD1 ofsb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAD1 PD1 inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBD1 PD1 ofsb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNOFB2 ofsb2 OFS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOFB2 ofsb2 OFS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAS2 PS2 inj sS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBS2 sS2 OFS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAS2 PS2 inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBS2 PS2 OFS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAD2 PD2 inj sD2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBD2 sD2 ofsb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPAD2 PD2 inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBD2 PD2 ofsb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNOFB3 ofsb3 OFS3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOFB3 ofsb3 OFS3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAS3 PS3 inj sS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBS3 sS3 OFS3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAS3 PS3 inj VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBS3 PS3 OFS3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAD3 PD3 inj sD3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD3 sD3 ofsb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAD3 PD3 inj VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD3 PD3 ofsb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOFB4 ofsb4 OFS4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOFB4 ofsb4 OFS4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNAS4 PS4 inj sS4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBS4 sS4 OFS4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAS4 PS4 inj VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBS4 PS4 OFS4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAD4 PD4 inj sD4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD4 sD4 ofsb4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPAD4 PD4 inj VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBD4 PD4 ofsb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNATS TPS inj sTS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBTS sTS TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPATS TPS inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBTS TPS TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNATD TPD inj sTD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNBTD sTD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPATD TPD inj VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPBTD TPD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNGB0 GB0 GAIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGB0 GB0 GAIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNG0 G0 GB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPG0 G0 GB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNGB1 GB1 GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGB1 GB1 GAIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNG1 G1 GB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPG1 G1 GB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNGB2 GB2 GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGB2 GB2 GAIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNG2 G2 GB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPG2 G2 GB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends drivers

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

* cmfb
.subckt cmfb OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB VDD VSS
XCAS OUT_SA VCA sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XCAD OUT_DA VCA sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XNA1S VCM RST OUT_SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA1S VCM RSTB OUT_SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1D VCM RST OUT_DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA1D VCM RSTB OUT_DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA2 VBN RST VCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA3S OUT_S AMP OUT_SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA3S OUT_S AMPB OUT_SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA3D OUT_D AMP OUT_DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA3D OUT_D AMPB OUT_DA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA4 VC AMP VCA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBS OUT_SB VCB sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XCBD OUT_DB VCB sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XNB1S VCM AMP OUT_SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1S VCM AMPB OUT_SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1D VCM AMP OUT_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB1D VCM AMPB OUT_DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2 VBN AMP VCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3S OUT_S RST OUT_SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB3S OUT_S RSTB OUT_SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3D OUT_D RST OUT_DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB3D OUT_D RSTB OUT_DB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4 VC RST VCB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb

* switches
.subckt booster IN GATE PHI PHIB VDD VSS
Xboot TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xbottom_reset BOTTOM PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtop_charge TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtop_pass GATE CONTROL TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinput_pass IN GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xkick CONTROL PHI BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcontrol_hold CONTROL GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcontrol_off CONTROL PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcascode GATE VDD MIDDLE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdischarge MIDDLE PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Cwell TOP VSS 3f
Cwire GATE VSS 1f
.ends booster

.subckt switches IN_S IN_D OUT_S OUT_D FB_S FB_D VPRE_S VPRE_D RST RSTB AMP AMPB VDD VSS
XBAZS OUT_S gazs RST RSTB VDD VSS booster
XMAZS OUT_S gazs IN_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBAZD OUT_D gazd RST RSTB VDD VSS booster
XMAZD OUT_D gazd IN_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPS VPRE_S RST FB_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPS VPRE_S RSTB FB_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPD VPRE_D RST FB_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPD VPRE_D RSTB FB_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNFS OUT_S AMP FB_S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFS OUT_S AMPB FB_S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNFD OUT_D AMP FB_D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFD OUT_D AMPB FB_D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends switches

* cap_array
.subckt cap_array IN_S IN_D FB_S FB_D TP_S TP_D G0 G1 G2 GB0 GB1 GB2 RST VTAP VSS
XCFS1 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFS2 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFS3 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFS4 IN_S FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD1 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD2 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD3 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCFD4 IN_D FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA0S IN_S t0s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT0S t0s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=22 mult=22
XB0S u0s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA1S IN_S t1s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT1S t1s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XB1S u1s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA2S IN_S t2s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT2S t2s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB2S u2s FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XK0S t0s G0 u0s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK1S t1s G1 u1s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK2S t2s G2 u2s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA0D IN_D t0d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT0D t0d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=22 mult=22
XB0D u0d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA1D IN_D t1d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT1D t1d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10 mult=10
XB1D u1d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XA2D IN_D t2d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XT2D t2d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB2D u2d FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XK0D t0d G0 u0d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK1D t1d G1 u1d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK2D t2d G2 u2d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAXS IN_S xs sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTXS xs VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XBXS xs FB_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XAXD IN_D xd sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XTXD xd VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XBXD xd FB_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XRT0S t0s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT1S t1s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT2S t2s RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRXS xs RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU0S u0s GB0 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU1S u1s GB1 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU2S u2s GB2 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT0D t0d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT1D t1d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRT2D t2d RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRXD xd RST VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU0D u0d GB0 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU1D u1d GB1 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHU2D u2d GB2 VTAP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCTS1 IN_S TP_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTS2 IN_S TP_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTD1 IN_D TP_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTD2 IN_D TP_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends cap_array

* offset_dac
.subckt offset_dac IN_S IN_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 RSTB VDD VSS
XB0S n1s PS0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XB1S n1s PS1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2
XB2S n1s PS2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB3S n1s PS3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8
XB4S n1s PS4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=16 mult=16
XC1S n1s n2s sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XG2S n2s VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=5 mult=5
XC2S n2s IN_S sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XB0D n1d PD0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XB1D n1d PD1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=2 mult=2
XB2D n1d PD2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4 mult=4
XB3D n1d PD3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=8 mult=8
XB4D n1d PD4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=16 mult=16
XC1D n1d n2d sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XG2D n2d VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=5 mult=5
XC2D n2d IN_D sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XRN1S n1s RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2S n2s RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN1D n1d RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRN2D n2d RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends offset_dac

* cds
.subckt cds OUT_S OUT_D SIG_S SIG_D RST_S RST_D SHR SHRB SHS SHSB VPRE_S VPRE_D VDD VSS
XCRS RST_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCRD RST_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSS SIG_S VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSD SIG_D VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XNRS OUT_S SHR RST_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRS OUT_S SHRB RST_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRD OUT_D SHR RST_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRD OUT_D SHRB RST_D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSS OUT_S SHS SIG_S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSS OUT_S SHSB SIG_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSD OUT_D SHS SIG_D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSD OUT_D SHSB SIG_D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQS VPRE_S SHR SIG_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQS VPRE_S SHRB SIG_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQD VPRE_D SHR SIG_D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQD VPRE_D SHRB SIG_D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cds
