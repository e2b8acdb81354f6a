* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.8
.include cells.spice
.subckt column LINE_S LINE_D SIG_S SIG_D RST_S RST_D PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST  OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 IBIAS VDD VSS
XDRV PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2  RST RSTB AMP AMPB SHR SHRB SHS SHSB PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 TPS TPD  G0 G1 G2 GB0 GB1 GB2 VDD VSS drivers
XBIAS IBIAS VBP VBPC VBNC VBN VBT VDD VSS bias
XREFS VCM VPRE_S VPRE_D VDD VSS refs
XOTA LINE_S LINE_D OUT_S OUT_D VC VBP VBPC VBNC VBN VBT VDD VSS ota
XCMFB OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB VDD VSS cmfb
XSW LINE_S LINE_D OUT_S OUT_D FB_S FB_D VPRE_S VPRE_D RST RSTB AMP AMPB VDD VSS switches
XCAP LINE_S LINE_D FB_S FB_D TPS TPD G0 G1 G2 GB0 GB1 GB2 RST VPRE_S VSS cap_array
XDAC LINE_S LINE_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 RSTB VDD VSS offset_dac
XCDS OUT_S OUT_D SIG_S SIG_D RST_S RST_D SHR SHRB SHS SHSB VPRE_S VPRE_D VDD VSS cds
CWIS LINE_S VSS 5f
CWID LINE_D VSS 5f
CWOS OUT_S VSS 20f
CWOD OUT_D VSS 20f
CWFS FB_S VSS 5f
CWFD FB_D VSS 5f
CWVC VC VSS 5f
.ends column
.subckt pixel_line LINE ROW PD VSS
Xselect LINE ROW PD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cphoto PD VSS 50f
Xunselected LINE VSS DARK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=127
Cdark DARK VSS 6.35p
.ic v(PD)={vdd/2} v(DARK)={vdd/2}
Cwire LINE VSS 908f
.ends pixel_line
.subckt phases PH_RST PH_AMP PH_SHR PH_SHS PH_INJ ROW_S ROW_D VDD VSS shs_width=2.998u
Vreset unit_reset VSS PULSE(0 1 0 2n 2n 0.498u 10u)
Vamplify unit_amplify VSS PULSE(0 1 0.55u 2n 2n 9.398u 10u)
Vreset_sample unit_reset_sample VSS PULSE(0 1 0.6u 2n 2n 1.798u 10u)
Vsignal_sample unit_signal_sample VSS PULSE(0 1 2.5u 2n 2n {shs_width} 10u)
Vrow unit_row VSS PULSE(0 1 2.5u 2n 2n 0.998u 10u)
Vinject unit_inject VSS PULSE(0 1 2.5u 2n 2n 7.698u 10u)
Breset drive_reset VSS V = v(VDD,VSS) * v(unit_reset,VSS)
Bamplify drive_amplify VSS V = v(VDD,VSS) * v(unit_amplify,VSS)
Breset_sample drive_reset_sample VSS V = v(VDD,VSS) * v(unit_reset_sample,VSS)
Bsignal_sample drive_signal_sample VSS V = v(VDD,VSS) * v(unit_signal_sample,VSS)
Binject drive_inject VSS V = v(VDD,VSS) * v(unit_inject,VSS)
Brow_signal drive_row_signal VSS V = v(VDD,VSS) * v(unit_row,VSS)
Brow_dummy drive_row_dummy VSS V = v(VDD,VSS) * v(unit_row,VSS)
Rreset drive_reset PH_RST 1k
Ramplify drive_amplify PH_AMP 1k
Rreset_sample drive_reset_sample PH_SHR 1k
Rsignal_sample drive_signal_sample PH_SHS 1k
Rinject drive_inject PH_INJ 1k
Rrow_signal drive_row_signal ROW_S 1k
Rrow_dummy drive_row_dummy ROW_D 1k
.ends phases
.subckt ibias_source IBIAS VDD VSS
Bsource VDD IBIAS I = 5u * min(1, max(0, v(VDD,VSS)) / 1.5)
Routput VDD IBIAS 10meg
.ends ibias_source
.subckt next_stage IN VSS
Xmux IN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cload IN VSS 50f
.ends next_stage
.subckt harness PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S  CO0 CO1 CO2 CO3 CO4 CG0 CG1 CG2 CT VDDB VDDC VSS shs_width=2.998u
XPH PH_RST PH_AMP PH_SHR PH_SHS PH_INJ ROW_S ROW_D VDDB VSS phases shs_width={shs_width}
XIB IBIAS VDDB VSS ibias_source
XLS LINE_S ROW_S PD_S VSS pixel_line
XLD LINE_D ROW_D PD_D VSS pixel_line
RO0 CO0 OFS0 1k
RO1 CO1 OFS1 1k
RO2 CO2 OFS2 1k
RO3 CO3 OFS3 1k
RO4 CO4 OFS4 1k
RG0 CG0 GAIN0 1k
RG1 CG1 GAIN1 1k
RG2 CG2 GAIN2 1k
RT CT TEST 1k
XCOL LINE_S LINE_D SIG_S SIG_D RST_S RST_D PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST  OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 IBIAS VDDC VSS column
XL1 SIG_S VSS next_stage
XL2 SIG_D VSS next_stage
XL3 RST_S VSS next_stage
XL4 RST_D VSS next_stage
.ends harness
VDD vdd 0 {vdd}
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S  0 0 0 0 vdd 0 0 vdd 0 vdd vdd 0 harness
.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D)
tran 5n 10u
let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran r1 find vout at=9u
let read_mv = r1 * 1000
echo "read_mv = $&read_mv"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
