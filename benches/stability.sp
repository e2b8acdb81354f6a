stability: differential and common-mode loop gain by double injection, reset and transfer states
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp

VDD vdd 0 {vdd}

* phases: PULSE for the transient, DC values altered for each state's operating point
VRST ph_rst 0 DC 0 PULSE(0 {vdd} 0 2n 2n 0.498u 10u)
VAMP ph_amp 0 DC 0 PULSE(0 {vdd} 0.55u 2n 2n 9.398u 10u)
VSHR ph_shr 0 DC 0 PULSE(0 {vdd} 0.6u 2n 2n 1.798u 10u)
VSHS ph_shs 0 DC 0 PULSE(0 {vdd} 2.5u 2n 2n 2.998u 10u)
VINJ ph_inj 0 DC 0 PULSE(0 {vdd} 2.5u 2n 2n 7.698u 10u)
VROW row 0 DC 0 PULSE(0 {vdd} 2.5u 2n 2n 7.898u 10u)
R1 ph_rst PH_RST 1k
R2 ph_amp PH_AMP 1k
R3 ph_shr PH_SHR 1k
R4 ph_shs PH_SHS 1k
R5 ph_inj PH_INJ 1k
R6 row ROW_S 1k
R7 row ROW_D 1k

* lines, bias, codes OFS 16, GAIN 4, TEST 0
XLS LINE_S ROW_S PD_S 0 pixel_line
XLD LINE_D ROW_D PD_D 0 pixel_line
XIB IBIAS vdd 0 ibias_source
RO0 OFS0 0 1k
RO1 OFS1 0 1k
RO2 OFS2 0 1k
RO3 OFS3 0 1k
RO4 OFS4 vdd 1k
RG0 GAIN0 0 1k
RG1 GAIN1 0 1k
RG2 GAIN2 vdd 1k
RT TEST 0 1k

* the column's blocks, wired as in column.sp except for the two breaks
XDRV PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2
+ RST RSTB AMP AMPB SHR SHRB SHS SHSB PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 TPS TPD
+ G0 G1 G2 GB0 GB1 GB2 BRIDGEB vdd 0 drivers
XBIAS IBIAS VBP VBPC VBNC VBN VBT vdd 0 bias
XREFS VCM VPRE_S VPRE_D vdd 0 refs
XOTA YS YD OUT_S OUT_D VCG VBP VBPC VBNC VBN VBT vdd 0 ota
XCMFB OUT_S OUT_D VC VCM VBN RST RSTB AMP AMPB vdd 0 cmfb
XSW LINE_S LINE_D OUT_S OUT_D FB_S FB_D VPRE_S VPRE_D RST RSTB AMP AMPB vdd 0 switches
XCAP LINE_S LINE_D FB_S FB_D TPS TPD G0 G1 G2 GB0 GB1 GB2 RST VPRE_S 0 cap_array
XDAC LINE_S LINE_D PS0 PS1 PS2 PS3 PS4 PD0 PD1 PD2 PD3 PD4 BRIDGEB vdd 0 offset_dac
XCDS OUT_S OUT_D SIG_S SIG_D RST_S RST_D RST RSTB SHR SHRB SHS SHSB VPRE_S VPRE_D vdd 0 cds
CWIS LINE_S 0 5f
CWID LINE_D 0 5f
CWOS OUT_S 0 20f
CWOD OUT_D 0 20f
CWFS FB_S 0 5f
CWFD FB_D 0 5f
CWVC VC 0 5f
XL1 SIG_S 0 next_stage
XL2 SIG_D 0 next_stage
XL3 RST_S 0 next_stage
XL4 RST_D 0 next_stage

* breaks: differential at the OTA gates (Y), common mode at its CMFB gate (VCG)
VPS YS LINE_S DC 0 AC 0
VPD YD LINE_D DC 0 AC 0
IPS 0 YS DC 0 AC 0
IPD 0 YD DC 0 AC 0
VCMP VCG VC DC 0 AC 0

* DC for the nodes that only capacitors hold
* As in the noise bench: chokes (open above 1 Hz) with the transient's voltage across the
* feedback and sense capacitors for the inputs and VC, noiseless 100 GOhm to the transient's
* level for the other held nodes, all opened during the transient. The auto-zero switches'
* bootstrapped gates are held too, because only their capacitors keep them above VDD. The
* booster's off devices leak more than 10 pS, so these two get 1 MOhm, which the 295 fF
* bootstrap capacitor still outweighs above 1 MHz.
RLS OUT_S ls1 1e15 noisy=0
LLS ls1 ls2 1n
VLS ls2 LINE_S 0
RLD OUT_D ld1 1e15 noisy=0
LLD ld1 ld2 1n
VLD ld2 LINE_D 0
ECM cm0 0 VOL='(V(OUT_S) + V(OUT_D)) / 2'
RLC cm0 lc1 1e15 noisy=0
LLC lc1 lc2 1n
VLC lc2 VC 0
RH1 xdac.n1s h1 1e15 noisy=0
VH1 h1 0 0
RH2 xdac.n2s h2 1e15 noisy=0
VH2 h2 0 0
RH3 xdac.n1d h3 1e15 noisy=0
VH3 h3 0 0
RH4 xdac.n2d h4 1e15 noisy=0
VH4 h4 0 0
RH5 xcap.t0s h5 1e15 noisy=0
VH5 h5 0 0
RH6 xcap.t1s h6 1e15 noisy=0
VH6 h6 0 0
RH7 xcap.t2s h7 1e15 noisy=0
VH7 h7 0 0
RH8 xcap.xs h8 1e15 noisy=0
VH8 h8 0 0
RH9 xcap.t0d h9 1e15 noisy=0
VH9 h9 0 0
RH10 xcap.t1d h10 1e15 noisy=0
VH10 h10 0 0
RH11 xcap.t2d h11 1e15 noisy=0
VH11 h11 0 0
RH12 xcap.xd h12 1e15 noisy=0
VH12 h12 0 0
RH13 RST_S h13 1e15 noisy=0
VH13 h13 0 0
RH14 RST_D h14 1e15 noisy=0
VH14 h14 0 0
RH15 SIG_S h15 1e15 noisy=0
VH15 h15 0 0
RH16 SIG_D h16 1e15 noisy=0
VH16 h16 0 0
RH17 xls.dark h17 1e15 noisy=0
VH17 h17 0 0
RH18 xld.dark h18 1e15 noisy=0
VH18 h18 0 0
RH19 xsw.gazs h19 1e15 noisy=0
VH19 h19 0 0
RH20 xsw.gazd h20 1e15 noisy=0
VH20 h20 0 0

.control
set num_threads=1
save v(LINE_S) v(LINE_D) v(YS) v(YD) v(VCG) i(VPS) i(VPD) v(OUT_S) v(OUT_D) v(VC) v(vdd) v(xdac.n1s) v(xdac.n2s) v(xdac.n1d) v(xdac.n2d) v(xcap.t0s) v(xcap.t1s) v(xcap.t2s) v(xcap.xs) v(xcap.t0d) v(xcap.t1d) v(xcap.t2d) v(xcap.xd) v(RST_S) v(RST_D) v(SIG_S) v(SIG_D) v(xls.dark) v(xld.dark) v(xsw.gazs) v(xsw.gazd)
* The first row after the operating point starts with VC off its level, so both states are
* taken in the third row, once the common mode has settled.
tran 5n 24u
let vdd_level = -1e30
meas tran vdd_level find v(vdd) at=1u
if vdd_level < -1e29
  echo "stability: the supply level was not measured"
  quit 1
end
set vdd_level = "$&vdd_level"

* ngspice adds 1 pS of gmin across each junction, which would outweigh the 100 GOhm holds
option gmin=1e-15

* reset state, levels of the transient at 20.45 us
setplot tran1
let r_os = -1e30
meas tran r_os find v(OUT_S) at=20.45u
let r_od = -1e30
meas tran r_od find v(OUT_D) at=20.45u
let r_ls = -1e30
meas tran r_ls find v(LINE_S) at=20.45u
let r_ld = -1e30
meas tran r_ld find v(LINE_D) at=20.45u
let r_vc = -1e30
meas tran r_vc find v(VC) at=20.45u
let r_n1 = -1e30
meas tran r_n1 find v(xdac.n1s) at=20.45u
let r_n2 = -1e30
meas tran r_n2 find v(xdac.n2s) at=20.45u
let r_n3 = -1e30
meas tran r_n3 find v(xdac.n1d) at=20.45u
let r_n4 = -1e30
meas tran r_n4 find v(xdac.n2d) at=20.45u
let r_n5 = -1e30
meas tran r_n5 find v(xcap.t0s) at=20.45u
let r_n6 = -1e30
meas tran r_n6 find v(xcap.t1s) at=20.45u
let r_n7 = -1e30
meas tran r_n7 find v(xcap.t2s) at=20.45u
let r_n8 = -1e30
meas tran r_n8 find v(xcap.xs) at=20.45u
let r_n9 = -1e30
meas tran r_n9 find v(xcap.t0d) at=20.45u
let r_n10 = -1e30
meas tran r_n10 find v(xcap.t1d) at=20.45u
let r_n11 = -1e30
meas tran r_n11 find v(xcap.t2d) at=20.45u
let r_n12 = -1e30
meas tran r_n12 find v(xcap.xd) at=20.45u
let r_n13 = -1e30
meas tran r_n13 find v(RST_S) at=20.45u
let r_n14 = -1e30
meas tran r_n14 find v(RST_D) at=20.45u
let r_n15 = -1e30
meas tran r_n15 find v(SIG_S) at=20.45u
let r_n16 = -1e30
meas tran r_n16 find v(SIG_D) at=20.45u
let r_n17 = -1e30
meas tran r_n17 find v(xls.dark) at=20.45u
let r_n18 = -1e30
meas tran r_n18 find v(xld.dark) at=20.45u
let r_n19 = -1e30
meas tran r_n19 find v(xsw.gazs) at=20.45u
let r_n20 = -1e30
meas tran r_n20 find v(xsw.gazd) at=20.45u
if r_os < -1e29 or r_od < -1e29 or r_ls < -1e29 or r_ld < -1e29 or r_vc < -1e29 or r_n1 < -1e29 or r_n2 < -1e29 or r_n3 < -1e29 or r_n4 < -1e29 or r_n5 < -1e29 or r_n6 < -1e29 or r_n7 < -1e29 or r_n8 < -1e29 or r_n9 < -1e29 or r_n10 < -1e29 or r_n11 < -1e29 or r_n12 < -1e29 or r_n13 < -1e29 or r_n14 < -1e29 or r_n15 < -1e29 or r_n16 < -1e29 or r_n17 < -1e29 or r_n18 < -1e29 or r_n19 < -1e29 or r_n20 < -1e29
  echo "stability: a held level of the reset state was not measured"
  quit 1
end
alter VH1 dc = $&r_n1
alter RH1 = 1e11
alter VH2 dc = $&r_n2
alter RH2 = 1e11
alter VH3 dc = $&r_n3
alter RH3 = 1e11
alter VH4 dc = $&r_n4
alter RH4 = 1e11
alter VH5 dc = $&r_n5
alter RH5 = 1e11
alter VH6 dc = $&r_n6
alter RH6 = 1e11
alter VH7 dc = $&r_n7
alter RH7 = 1e11
alter VH8 dc = $&r_n8
alter RH8 = 1e11
alter VH9 dc = $&r_n9
alter RH9 = 1e11
alter VH10 dc = $&r_n10
alter RH10 = 1e11
alter VH11 dc = $&r_n11
alter RH11 = 1e11
alter VH12 dc = $&r_n12
alter RH12 = 1e11
alter VH13 dc = $&r_n13
alter RH13 = 1e11
alter VH14 dc = $&r_n14
alter RH14 = 1e11
alter VH15 dc = $&r_n15
alter RH15 = 1e11
alter VH16 dc = $&r_n16
alter RH16 = 1e11
alter VH17 dc = $&r_n17
alter RH17 = 1e11
alter VH18 dc = $&r_n18
alter RH18 = 1e11
alter VH19 dc = $&r_n19
alter RH19 = 1e6
alter VH20 dc = $&r_n20
alter RH20 = 1e6
let reset_cm_across = (r_os + r_od) / 2 - r_vc
alter VLC dc = $&reset_cm_across
alter RLC = 1e-3
alter LLC = 1e9
alter RLS = 1e15
alter RLD = 1e15
alter LLS = 1n
alter LLD = 1n
alter VRST dc = $vdd_level
alter VAMP dc = 0
alter VSHR dc = 0
alter VSHS dc = 0
alter VINJ dc = 0
alter VROW dc = 0
set reset_tran_s = "$&r_os"
set reset_tran_d = "$&r_od"
op
let reset_shift_s = 1000 * abs(v(OUT_S) - $reset_tran_s)
let reset_shift_d = 1000 * abs(v(OUT_D) - $reset_tran_d)
let reset_op_s = v(OUT_S)
let reset_op_d = v(OUT_D)
echo "reset_tran_out_s_v = $reset_tran_s"
echo "reset_tran_out_d_v = $reset_tran_d"
echo "reset_op_out_s_v = $&reset_op_s"
echo "reset_op_out_d_v = $&reset_op_d"
let reset_gate_shift_s = 1000 * abs(v(xsw.gazs) - tran1.r_n19)
let reset_gate_shift_d = 1000 * abs(v(xsw.gazd) - tran1.r_n20)
echo "reset_switch_gate_shift_mv = $&reset_gate_shift_s"
if reset_shift_s > 10 or reset_shift_d > 10 or reset_gate_shift_s > 10 or reset_gate_shift_d > 10
  echo "stability: reset operating point differs from the transient by more than 10 mV"
  quit 1
end

* analyses run in a fixed order: reset ac1 to ac3, transfer ac4 to ac6
* differential: voltage, then current injection, opposite on the two sides
alter @VPS[acmag] = 1
alter @VPD[acmag] = 1
alter @VPD[acphase] = 180
ac dec 40 100 10g
alter @VPS[acmag] = 0
alter @VPD[acmag] = 0
alter @IPS[acmag] = 1
alter @IPD[acmag] = 1
alter @IPD[acphase] = 180
ac dec 40 100 10g
let r_ix = -(i(VPS) - i(VPD))
let r_ti = -r_ix / (r_ix + 2)
let r_tv = -(ac1.v(LINE_S) - ac1.v(LINE_D)) / (ac1.v(YS) - ac1.v(YD))
let r_loop = (r_tv * r_ti - 1) / (r_tv + r_ti + 2)
let r_mag = mag(r_loop)
let r_phase = 180 / pi * cph(r_loop)
let r_fc = -1e30
meas ac r_fc when r_mag=1 fall=1
if r_fc < -1e29
  echo "stability: the reset loop gain does not cross unity"
  quit 1
end
meas ac r_phc find r_phase at=$&r_fc
let reset_pm = 180 + r_phc
let reset_fc = r_fc / 1e6
echo "reset_pm_deg = $&reset_pm"
set reset_pm = "$&reset_pm"
echo "reset_fc_mhz = $&reset_fc"
alter @IPS[acmag] = 0
alter @IPD[acmag] = 0

* common mode: voltage injection at the CMFB gate, which draws no current
alter @VCMP[acmag] = 1
ac dec 40 100 10g
let r_tcm = -v(VC) / v(VCG)
let r_cmmag = mag(r_tcm)
let r_cmphase = 180 / pi * cph(r_tcm)
let r_fcm = -1e30
meas ac r_fcm when r_cmmag=1 fall=1
if r_fcm < -1e29
  echo "stability: the reset common-mode loop gain does not cross unity"
  quit 1
end
meas ac r_phcm find r_cmphase at=$&r_fcm
let reset_cm = 180 + r_phcm
let reset_fcm = r_fcm / 1e6
echo "reset_cm_pm_deg = $&reset_cm"
set reset_cm = "$&reset_cm"
echo "reset_cm_fc_mhz = $&reset_fcm"
alter @VCMP[acmag] = 0

* transfer state, levels of the transient at 24 us, 1.5 us into the third transfer
setplot tran1
let t_os = -1e30
meas tran t_os find v(OUT_S) at=24u
let t_od = -1e30
meas tran t_od find v(OUT_D) at=24u
let t_ls = -1e30
meas tran t_ls find v(LINE_S) at=24u
let t_ld = -1e30
meas tran t_ld find v(LINE_D) at=24u
let t_vc = -1e30
meas tran t_vc find v(VC) at=24u
let t_n1 = -1e30
meas tran t_n1 find v(xdac.n1s) at=24u
let t_n2 = -1e30
meas tran t_n2 find v(xdac.n2s) at=24u
let t_n3 = -1e30
meas tran t_n3 find v(xdac.n1d) at=24u
let t_n4 = -1e30
meas tran t_n4 find v(xdac.n2d) at=24u
let t_n5 = -1e30
meas tran t_n5 find v(xcap.t0s) at=24u
let t_n6 = -1e30
meas tran t_n6 find v(xcap.t1s) at=24u
let t_n7 = -1e30
meas tran t_n7 find v(xcap.t2s) at=24u
let t_n8 = -1e30
meas tran t_n8 find v(xcap.xs) at=24u
let t_n9 = -1e30
meas tran t_n9 find v(xcap.t0d) at=24u
let t_n10 = -1e30
meas tran t_n10 find v(xcap.t1d) at=24u
let t_n11 = -1e30
meas tran t_n11 find v(xcap.t2d) at=24u
let t_n12 = -1e30
meas tran t_n12 find v(xcap.xd) at=24u
let t_n13 = -1e30
meas tran t_n13 find v(RST_S) at=24u
let t_n14 = -1e30
meas tran t_n14 find v(RST_D) at=24u
let t_n15 = -1e30
meas tran t_n15 find v(SIG_S) at=24u
let t_n16 = -1e30
meas tran t_n16 find v(SIG_D) at=24u
let t_n17 = -1e30
meas tran t_n17 find v(xls.dark) at=24u
let t_n18 = -1e30
meas tran t_n18 find v(xld.dark) at=24u
let t_n19 = -1e30
meas tran t_n19 find v(xsw.gazs) at=24u
let t_n20 = -1e30
meas tran t_n20 find v(xsw.gazd) at=24u
if t_os < -1e29 or t_od < -1e29 or t_ls < -1e29 or t_ld < -1e29 or t_vc < -1e29 or t_n1 < -1e29 or t_n2 < -1e29 or t_n3 < -1e29 or t_n4 < -1e29 or t_n5 < -1e29 or t_n6 < -1e29 or t_n7 < -1e29 or t_n8 < -1e29 or t_n9 < -1e29 or t_n10 < -1e29 or t_n11 < -1e29 or t_n12 < -1e29 or t_n13 < -1e29 or t_n14 < -1e29 or t_n15 < -1e29 or t_n16 < -1e29 or t_n17 < -1e29 or t_n18 < -1e29 or t_n19 < -1e29 or t_n20 < -1e29
  echo "stability: a held level of the transfer state was not measured"
  quit 1
end
alter VH1 dc = $&t_n1
alter RH1 = 1e11
alter VH2 dc = $&t_n2
alter RH2 = 1e11
alter VH3 dc = $&t_n3
alter RH3 = 1e11
alter VH4 dc = $&t_n4
alter RH4 = 1e11
alter VH5 dc = $&t_n5
alter RH5 = 1e11
alter VH6 dc = $&t_n6
alter RH6 = 1e11
alter VH7 dc = $&t_n7
alter RH7 = 1e11
alter VH8 dc = $&t_n8
alter RH8 = 1e11
alter VH9 dc = $&t_n9
alter RH9 = 1e11
alter VH10 dc = $&t_n10
alter RH10 = 1e11
alter VH11 dc = $&t_n11
alter RH11 = 1e11
alter VH12 dc = $&t_n12
alter RH12 = 1e11
alter VH13 dc = $&t_n13
alter RH13 = 1e11
alter VH14 dc = $&t_n14
alter RH14 = 1e11
alter VH15 dc = $&t_n15
alter RH15 = 1e11
alter VH16 dc = $&t_n16
alter RH16 = 1e11
alter VH17 dc = $&t_n17
alter RH17 = 1e11
alter VH18 dc = $&t_n18
alter RH18 = 1e11
alter VH19 dc = $&t_n19
alter RH19 = 1e6
alter VH20 dc = $&t_n20
alter RH20 = 1e6
let transfer_cm_across = (t_os + t_od) / 2 - t_vc
alter VLC dc = $&transfer_cm_across
alter RLC = 1e-3
alter LLC = 1e9
let transfer_across_s = t_os - t_ls
alter VLS dc = $&transfer_across_s
let transfer_across_d = t_od - t_ld
alter VLD dc = $&transfer_across_d
alter RLS = 1e-3
alter RLD = 1e-3
alter LLS = 1e9
alter LLD = 1e9
alter VRST dc = 0
alter VAMP dc = $vdd_level
alter VSHR dc = 0
alter VSHS dc = $vdd_level
alter VINJ dc = $vdd_level
alter VROW dc = $vdd_level
set transfer_tran_s = "$&t_os"
set transfer_tran_d = "$&t_od"
op
let transfer_shift_s = 1000 * abs(v(OUT_S) - $transfer_tran_s)
let transfer_shift_d = 1000 * abs(v(OUT_D) - $transfer_tran_d)
let transfer_op_s = v(OUT_S)
let transfer_op_d = v(OUT_D)
echo "transfer_tran_out_s_v = $transfer_tran_s"
echo "transfer_tran_out_d_v = $transfer_tran_d"
echo "transfer_op_out_s_v = $&transfer_op_s"
echo "transfer_op_out_d_v = $&transfer_op_d"
let transfer_gate_shift_s = 1000 * abs(v(xsw.gazs) - tran1.t_n19)
let transfer_gate_shift_d = 1000 * abs(v(xsw.gazd) - tran1.t_n20)
echo "transfer_switch_gate_shift_mv = $&transfer_gate_shift_s"
if transfer_shift_s > 10 or transfer_shift_d > 10 or transfer_gate_shift_s > 10 or transfer_gate_shift_d > 10
  echo "stability: transfer operating point differs from the transient by more than 10 mV"
  quit 1
end

* differential: voltage, then current injection, opposite on the two sides
alter @VPS[acmag] = 1
alter @VPD[acmag] = 1
alter @VPD[acphase] = 180
ac dec 40 100 10g
alter @VPS[acmag] = 0
alter @VPD[acmag] = 0
alter @IPS[acmag] = 1
alter @IPD[acmag] = 1
alter @IPD[acphase] = 180
ac dec 40 100 10g
let t_ix = -(i(VPS) - i(VPD))
let t_ti = -t_ix / (t_ix + 2)
let t_tv = -(ac4.v(LINE_S) - ac4.v(LINE_D)) / (ac4.v(YS) - ac4.v(YD))
let t_loop = (t_tv * t_ti - 1) / (t_tv + t_ti + 2)
let t_mag = mag(t_loop)
let t_phase = 180 / pi * cph(t_loop)
let t_fc = -1e30
meas ac t_fc when t_mag=1 fall=1
if t_fc < -1e29
  echo "stability: the transfer loop gain does not cross unity"
  quit 1
end
meas ac t_phc find t_phase at=$&t_fc
let transfer_pm = 180 + t_phc
let transfer_fc = t_fc / 1e6
echo "transfer_pm_deg = $&transfer_pm"
set transfer_pm = "$&transfer_pm"
echo "transfer_fc_mhz = $&transfer_fc"
alter @IPS[acmag] = 0
alter @IPD[acmag] = 0

* common mode: voltage injection at the CMFB gate, which draws no current
alter @VCMP[acmag] = 1
ac dec 40 100 10g
let t_tcm = -v(VC) / v(VCG)
let t_cmmag = mag(t_tcm)
let t_cmphase = 180 / pi * cph(t_tcm)
let t_fcm = -1e30
meas ac t_fcm when t_cmmag=1 fall=1
if t_fcm < -1e29
  echo "stability: the transfer common-mode loop gain does not cross unity"
  quit 1
end
meas ac t_phcm find t_cmphase at=$&t_fcm
let transfer_cm = 180 + t_phcm
let transfer_fcm = t_fcm / 1e6
echo "transfer_cm_pm_deg = $&transfer_cm"
set transfer_cm = "$&transfer_cm"
echo "transfer_cm_fc_mhz = $&transfer_fcm"
alter @VCMP[acmag] = 0

* worst of the two states
let pm_deg = min($reset_pm, $transfer_pm)
let cm_pm_deg = min($reset_cm, $transfer_cm)
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
