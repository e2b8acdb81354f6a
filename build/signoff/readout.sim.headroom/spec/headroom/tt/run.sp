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
.param vcm={vdd/2}
VDD vdd 0 {vdd}
.subckt ibias_source IBIAS VDD VSS
Bsource VDD IBIAS I = 5u * min(1, max(0, v(VDD,VSS)) / 1.5)
Routput VDD IBIAS 10meg
.ends ibias_source
XIB IBIAS vdd 0 ibias_source
XBIAS IBIAS VBP VBPC VBNC VBN VBT vdd 0 bias
XOTA INS IND OUTS OUTD VCMFB VBP VBPC VBNC VBN VBT vdd 0 ota
VOD vod 0 0.8
BINS INS 0 V=v(vdd)/2 + 0.5 * ((v(OUTS) - v(OUTD)) - v(vod))
BIND IND 0 V=v(vdd)/2 - 0.5 * ((v(OUTS) - v(OUTD)) - v(vod))
BCM VCMFB 0 V=v(VBN) + 100 * ((v(OUTS) + v(OUTD)) / 2 - v(vdd)/2)
.control
set num_threads=1
save v(OUTS) v(OUTD) @m.xota.xin_s.msky130_fd_pr__nfet_01v8[vds] @m.xota.xin_s.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xin_d.msky130_fd_pr__nfet_01v8[vds] @m.xota.xin_d.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xinc_s.msky130_fd_pr__nfet_01v8[vds] @m.xota.xinc_s.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xinc_d.msky130_fd_pr__nfet_01v8[vds] @m.xota.xinc_d.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail1.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail1.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail2.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail2.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail3.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail3.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail4.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail4.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail5.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail5.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail6.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail6.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail7.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail7.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail8.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail8.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail9.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail9.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xtail10.msky130_fd_pr__nfet_01v8[vds] @m.xota.xtail10.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xsrc_s1.msky130_fd_pr__pfet_01v8[vds] @m.xota.xsrc_s1.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xsrc_s2.msky130_fd_pr__pfet_01v8[vds] @m.xota.xsrc_s2.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xsrc_s3.msky130_fd_pr__pfet_01v8[vds] @m.xota.xsrc_s3.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xsrc_d1.msky130_fd_pr__pfet_01v8[vds] @m.xota.xsrc_d1.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xsrc_d2.msky130_fd_pr__pfet_01v8[vds] @m.xota.xsrc_d2.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xsrc_d3.msky130_fd_pr__pfet_01v8[vds] @m.xota.xsrc_d3.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xpcas_s.msky130_fd_pr__pfet_01v8[vds] @m.xota.xpcas_s.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xpcas_d.msky130_fd_pr__pfet_01v8[vds] @m.xota.xpcas_d.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xncas_s.msky130_fd_pr__nfet_01v8[vds] @m.xota.xncas_s.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xncas_d.msky130_fd_pr__nfet_01v8[vds] @m.xota.xncas_d.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xsink_s.msky130_fd_pr__nfet_01v8[vds] @m.xota.xsink_s.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xcmfb_s.msky130_fd_pr__nfet_01v8[vds] @m.xota.xcmfb_s.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xsink_d.msky130_fd_pr__nfet_01v8[vds] @m.xota.xsink_d.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xcmfb_d.msky130_fd_pr__nfet_01v8[vds] @m.xota.xcmfb_d.msky130_fd_pr__nfet_01v8[vdsat]
let worst = 1e3
op
let outs_high = v(OUTS)
echo "outs_high_v = $&outs_high"
let m_xin_s = (abs(@m.xota.xin_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xin_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xin_s_mv = $&m_xin_s"
if m_xin_s < worst
let worst = m_xin_s
end
let m_xin_d = (abs(@m.xota.xin_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xin_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xin_d_mv = $&m_xin_d"
if m_xin_d < worst
let worst = m_xin_d
end
let m_xinc_s = (abs(@m.xota.xinc_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xinc_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xinc_s_mv = $&m_xinc_s"
if m_xinc_s < worst
let worst = m_xinc_s
end
let m_xinc_d = (abs(@m.xota.xinc_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xinc_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xinc_d_mv = $&m_xinc_d"
if m_xinc_d < worst
let worst = m_xinc_d
end
let m_xtail1 = (abs(@m.xota.xtail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail1_mv = $&m_xtail1"
if m_xtail1 < worst
let worst = m_xtail1
end
let m_xtail2 = (abs(@m.xota.xtail2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail2_mv = $&m_xtail2"
if m_xtail2 < worst
let worst = m_xtail2
end
let m_xtail3 = (abs(@m.xota.xtail3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail3_mv = $&m_xtail3"
if m_xtail3 < worst
let worst = m_xtail3
end
let m_xtail4 = (abs(@m.xota.xtail4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail4_mv = $&m_xtail4"
if m_xtail4 < worst
let worst = m_xtail4
end
let m_xtail5 = (abs(@m.xota.xtail5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail5.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail5_mv = $&m_xtail5"
if m_xtail5 < worst
let worst = m_xtail5
end
let m_xtail6 = (abs(@m.xota.xtail6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail6.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail6_mv = $&m_xtail6"
if m_xtail6 < worst
let worst = m_xtail6
end
let m_xtail7 = (abs(@m.xota.xtail7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail7_mv = $&m_xtail7"
if m_xtail7 < worst
let worst = m_xtail7
end
let m_xtail8 = (abs(@m.xota.xtail8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail8_mv = $&m_xtail8"
if m_xtail8 < worst
let worst = m_xtail8
end
let m_xtail9 = (abs(@m.xota.xtail9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail9.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail9_mv = $&m_xtail9"
if m_xtail9 < worst
let worst = m_xtail9
end
let m_xtail10 = (abs(@m.xota.xtail10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail10.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xtail10_mv = $&m_xtail10"
if m_xtail10 < worst
let worst = m_xtail10
end
let m_xsrc_s1 = (abs(@m.xota.xsrc_s1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_s1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xsrc_s1_mv = $&m_xsrc_s1"
if m_xsrc_s1 < worst
let worst = m_xsrc_s1
end
let m_xsrc_s2 = (abs(@m.xota.xsrc_s2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_s2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xsrc_s2_mv = $&m_xsrc_s2"
if m_xsrc_s2 < worst
let worst = m_xsrc_s2
end
let m_xsrc_s3 = (abs(@m.xota.xsrc_s3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_s3.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xsrc_s3_mv = $&m_xsrc_s3"
if m_xsrc_s3 < worst
let worst = m_xsrc_s3
end
let m_xsrc_d1 = (abs(@m.xota.xsrc_d1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_d1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xsrc_d1_mv = $&m_xsrc_d1"
if m_xsrc_d1 < worst
let worst = m_xsrc_d1
end
let m_xsrc_d2 = (abs(@m.xota.xsrc_d2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_d2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xsrc_d2_mv = $&m_xsrc_d2"
if m_xsrc_d2 < worst
let worst = m_xsrc_d2
end
let m_xsrc_d3 = (abs(@m.xota.xsrc_d3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_d3.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xsrc_d3_mv = $&m_xsrc_d3"
if m_xsrc_d3 < worst
let worst = m_xsrc_d3
end
let m_xpcas_s = (abs(@m.xota.xpcas_s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xpcas_s.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xpcas_s_mv = $&m_xpcas_s"
if m_xpcas_s < worst
let worst = m_xpcas_s
end
let m_xpcas_d = (abs(@m.xota.xpcas_d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xpcas_d.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_high_xpcas_d_mv = $&m_xpcas_d"
if m_xpcas_d < worst
let worst = m_xpcas_d
end
let m_xncas_s = (abs(@m.xota.xncas_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xncas_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xncas_s_mv = $&m_xncas_s"
if m_xncas_s < worst
let worst = m_xncas_s
end
let m_xncas_d = (abs(@m.xota.xncas_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xncas_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xncas_d_mv = $&m_xncas_d"
if m_xncas_d < worst
let worst = m_xncas_d
end
let m_xsink_s = (abs(@m.xota.xsink_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsink_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xsink_s_mv = $&m_xsink_s"
if m_xsink_s < worst
let worst = m_xsink_s
end
let m_xcmfb_s = (abs(@m.xota.xcmfb_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcmfb_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xcmfb_s_mv = $&m_xcmfb_s"
if m_xcmfb_s < worst
let worst = m_xcmfb_s
end
let m_xsink_d = (abs(@m.xota.xsink_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsink_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xsink_d_mv = $&m_xsink_d"
if m_xsink_d < worst
let worst = m_xsink_d
end
let m_xcmfb_d = (abs(@m.xota.xcmfb_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcmfb_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_high_xcmfb_d_mv = $&m_xcmfb_d"
if m_xcmfb_d < worst
let worst = m_xcmfb_d
end
set worst_high = "$&worst"
alter VOD dc = -0.8
op
let worst = $worst_high
let outs_low = v(OUTS)
echo "outs_low_v = $&outs_low"
let m_xin_s = (abs(@m.xota.xin_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xin_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xin_s_mv = $&m_xin_s"
if m_xin_s < worst
let worst = m_xin_s
end
let m_xin_d = (abs(@m.xota.xin_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xin_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xin_d_mv = $&m_xin_d"
if m_xin_d < worst
let worst = m_xin_d
end
let m_xinc_s = (abs(@m.xota.xinc_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xinc_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xinc_s_mv = $&m_xinc_s"
if m_xinc_s < worst
let worst = m_xinc_s
end
let m_xinc_d = (abs(@m.xota.xinc_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xinc_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xinc_d_mv = $&m_xinc_d"
if m_xinc_d < worst
let worst = m_xinc_d
end
let m_xtail1 = (abs(@m.xota.xtail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail1_mv = $&m_xtail1"
if m_xtail1 < worst
let worst = m_xtail1
end
let m_xtail2 = (abs(@m.xota.xtail2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail2_mv = $&m_xtail2"
if m_xtail2 < worst
let worst = m_xtail2
end
let m_xtail3 = (abs(@m.xota.xtail3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail3_mv = $&m_xtail3"
if m_xtail3 < worst
let worst = m_xtail3
end
let m_xtail4 = (abs(@m.xota.xtail4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail4_mv = $&m_xtail4"
if m_xtail4 < worst
let worst = m_xtail4
end
let m_xtail5 = (abs(@m.xota.xtail5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail5.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail5_mv = $&m_xtail5"
if m_xtail5 < worst
let worst = m_xtail5
end
let m_xtail6 = (abs(@m.xota.xtail6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail6.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail6_mv = $&m_xtail6"
if m_xtail6 < worst
let worst = m_xtail6
end
let m_xtail7 = (abs(@m.xota.xtail7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail7_mv = $&m_xtail7"
if m_xtail7 < worst
let worst = m_xtail7
end
let m_xtail8 = (abs(@m.xota.xtail8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail8_mv = $&m_xtail8"
if m_xtail8 < worst
let worst = m_xtail8
end
let m_xtail9 = (abs(@m.xota.xtail9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail9.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail9_mv = $&m_xtail9"
if m_xtail9 < worst
let worst = m_xtail9
end
let m_xtail10 = (abs(@m.xota.xtail10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail10.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xtail10_mv = $&m_xtail10"
if m_xtail10 < worst
let worst = m_xtail10
end
let m_xsrc_s1 = (abs(@m.xota.xsrc_s1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_s1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xsrc_s1_mv = $&m_xsrc_s1"
if m_xsrc_s1 < worst
let worst = m_xsrc_s1
end
let m_xsrc_s2 = (abs(@m.xota.xsrc_s2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_s2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xsrc_s2_mv = $&m_xsrc_s2"
if m_xsrc_s2 < worst
let worst = m_xsrc_s2
end
let m_xsrc_s3 = (abs(@m.xota.xsrc_s3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_s3.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xsrc_s3_mv = $&m_xsrc_s3"
if m_xsrc_s3 < worst
let worst = m_xsrc_s3
end
let m_xsrc_d1 = (abs(@m.xota.xsrc_d1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_d1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xsrc_d1_mv = $&m_xsrc_d1"
if m_xsrc_d1 < worst
let worst = m_xsrc_d1
end
let m_xsrc_d2 = (abs(@m.xota.xsrc_d2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_d2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xsrc_d2_mv = $&m_xsrc_d2"
if m_xsrc_d2 < worst
let worst = m_xsrc_d2
end
let m_xsrc_d3 = (abs(@m.xota.xsrc_d3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsrc_d3.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xsrc_d3_mv = $&m_xsrc_d3"
if m_xsrc_d3 < worst
let worst = m_xsrc_d3
end
let m_xpcas_s = (abs(@m.xota.xpcas_s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xpcas_s.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xpcas_s_mv = $&m_xpcas_s"
if m_xpcas_s < worst
let worst = m_xpcas_s
end
let m_xpcas_d = (abs(@m.xota.xpcas_d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xpcas_d.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "margin_low_xpcas_d_mv = $&m_xpcas_d"
if m_xpcas_d < worst
let worst = m_xpcas_d
end
let m_xncas_s = (abs(@m.xota.xncas_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xncas_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xncas_s_mv = $&m_xncas_s"
if m_xncas_s < worst
let worst = m_xncas_s
end
let m_xncas_d = (abs(@m.xota.xncas_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xncas_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xncas_d_mv = $&m_xncas_d"
if m_xncas_d < worst
let worst = m_xncas_d
end
let m_xsink_s = (abs(@m.xota.xsink_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsink_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xsink_s_mv = $&m_xsink_s"
if m_xsink_s < worst
let worst = m_xsink_s
end
let m_xcmfb_s = (abs(@m.xota.xcmfb_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcmfb_s.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xcmfb_s_mv = $&m_xcmfb_s"
if m_xcmfb_s < worst
let worst = m_xcmfb_s
end
let m_xsink_d = (abs(@m.xota.xsink_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsink_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xsink_d_mv = $&m_xsink_d"
if m_xsink_d < worst
let worst = m_xsink_d
end
let m_xcmfb_d = (abs(@m.xota.xcmfb_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xcmfb_d.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_low_xcmfb_d_mv = $&m_xcmfb_d"
if m_xcmfb_d < worst
let worst = m_xcmfb_d
end
echo "min_margin_mv = $&worst"
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
