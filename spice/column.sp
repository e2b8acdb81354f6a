* column: one auto-zeroed differential charge amplifier with its trims and hold pairs
.subckt column LINE_S LINE_D SIG_S SIG_D RST_S RST_D PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST
+ OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 IBIAS VDD VSS

* phase buffers and code gating
XDRV PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2
+ RST RSTB AMP AMPB SHR SHRB SHS SHSB PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 TPS TPD
+ G0 G1 G2 GB0 GB1 GB2 BRIDGEB VDD VSS drivers

* bias and references
XBIAS IBIAS VBP VBPC VBNC VBN VBT VDD VSS bias
XREFS VCM VPRE_S VPRE_D VDD VSS refs

* amplifier, the lines are its inputs
XOTA LINE_S LINE_D OUT_S OUT_D VC VBP VBPC VBNC VBN VBT VDD VSS ota
XCMFB OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB VDD VSS cmfb
XSW LINE_S LINE_D OUT_S OUT_D FB_S FB_D VPRE_S VPRE_D RST RSTB AMP AMPB VDD VSS switches

* feedback, trim, test and offset arrays
XCAP LINE_S LINE_D FB_S FB_D TPS TPD G0 G1 G2 GB0 GB1 GB2 RST VPRE_S VSS cap_array
XDAC LINE_S LINE_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 BRIDGEB VDD VSS offset_dac

* hold pairs
XCDS OUT_S OUT_D SIG_S SIG_D RST_S RST_D RST RSTB SHR SHRB SHS SHSB VPRE_S VPRE_D VDD VSS cds

* estimated wiring between the blocks
CWIS LINE_S VSS 5f
CWID LINE_D VSS 5f
CWOS OUT_S VSS 20f
CWOD OUT_D VSS 20f
CWFS FB_S VSS 5f
CWFD FB_D VSS 5f
CWVC VC VSS 5f
.ends column
