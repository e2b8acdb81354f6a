noise: output noise of the transfer state at the hold caps, for double sampling
* ngspice's MOSFET models have no junction shot noise, so the leakage on the lines makes none
* here. At 5 pA a line over the 3.1 us window it would be about 80 uV rms for both lines,
* which adds about 3 uV to 1.3 mV in quadrature.
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp

VDD vdd 0 {vdd}

* phases: the transient runs a dark row and a half, the operating point takes the DC values
* of the transfer state (PH_AMP, PH_SHS, PH_INJ and ROW high)
VRST ph_rst 0 DC 0 PULSE(0 {vdd} 0 2n 2n 0.498u 10u)
VAMP ph_amp 0 DC {vdd} PULSE(0 {vdd} 0.55u 2n 2n 9.398u 10u)
VSHR ph_shr 0 DC 0 PULSE(0 {vdd} 0.6u 2n 2n 1.798u 10u)
VSHS ph_shs 0 DC {vdd} PULSE(0 {vdd} 2.5u 2n 2n 2.998u 10u)
VINJ ph_inj 0 DC {vdd} PULSE(0 {vdd} 2.5u 2n 2n 7.698u 10u)
VROW row 0 DC {vdd} PULSE(0 {vdd} 2.5u 2n 2n 7.898u 10u)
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
XCOL LINE_S LINE_D SIG_S SIG_D RST_S RST_D PH_RST PH_AMP PH_SHR PH_SHS PH_INJ TEST
+ OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 IBIAS vdd 0 column
XL1 SIG_S 0 next_stage
XL2 SIG_D 0 next_stage
XL3 RST_S 0 next_stage
XL4 RST_D 0 next_stage

* test charge for the charge gain, none in the transient
IAC 0 LINE_S DC 0 AC 1

* DC for the nodes that only capacitors hold in the transfer state
* The inputs and the CMFB control sit inside high-gain loops, where any fixed level rails the
* outputs. Each gets a 1 GH choke (open above 1 Hz) with a source of the voltage the transient
* leaves across its capacitor: feedback plate to input, output common mode to VC. The other
* held nodes get a noiseless 100 GOhm resistor to the level the transient reaches. All these
* elements are opened by 1e15 Ohm (and the chokes shrunk) during the transient.
RLS xcol.out_s ls1 1e15 noisy=0
LLS ls1 ls2 1n
VLS ls2 LINE_S 0
RLD xcol.out_d ld1 1e15 noisy=0
LLD ld1 ld2 1n
VLD ld2 LINE_D 0
ECM cm0 0 VOL='(V(xcol.out_s) + V(xcol.out_d)) / 2'
RLC cm0 lc1 1e15 noisy=0
LLC lc1 lc2 1n
VLC lc2 xcol.vc 0
RH4 xcol.xdac.n1s h4 1e15 noisy=0
RH5 xcol.xdac.n2s h5 1e15 noisy=0
RH6 xcol.xdac.n1d h6 1e15 noisy=0
RH7 xcol.xdac.n2d h7 1e15 noisy=0
RH8 xcol.xcap.t0s h8 1e15 noisy=0
RH9 xcol.xcap.t1s h9 1e15 noisy=0
RH10 xcol.xcap.t2s h10 1e15 noisy=0
RH11 xcol.xcap.xs h11 1e15 noisy=0
RH12 xcol.xcap.t0d h12 1e15 noisy=0
RH13 xcol.xcap.t1d h13 1e15 noisy=0
RH14 xcol.xcap.t2d h14 1e15 noisy=0
RH15 xcol.xcap.xd h15 1e15 noisy=0
RH16 RST_S h16 1e15 noisy=0
RH17 RST_D h17 1e15 noisy=0
RH18 xls.dark h18 1e15 noisy=0
RH19 xld.dark h19 1e15 noisy=0
VH4 h4 0 0
VH5 h5 0 0
VH6 h6 0 0
VH7 h7 0 0
VH8 h8 0 0
VH9 h9 0 0
VH10 h10 0 0
VH11 h11 0 0
VH12 h12 0 0
VH13 h13 0 0
VH14 h14 0 0
VH15 h15 0 0
VH16 h16 0 0
VH17 h17 0 0
VH18 h18 0 0
VH19 h19 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(LINE_S) v(LINE_D) v(xcol.vc) v(xcol.xdac.n1s) v(xcol.xdac.n2s) v(xcol.xdac.n1d) v(xcol.xdac.n2d)
+ v(xcol.xcap.t0s) v(xcol.xcap.t1s) v(xcol.xcap.t2s) v(xcol.xcap.xs) v(xcol.xcap.t0d) v(xcol.xcap.t1d)
+ v(xcol.xcap.t2d) v(xcol.xcap.xd) v(RST_S) v(RST_D) v(xls.dark) v(xld.dark) v(xcol.out_s) v(xcol.out_d) v(SIG_S) v(SIG_D)
tran 5n 14u

* held levels from the transient, 1.5 us into the second transfer
let os = -1e30
meas tran os find v(xcol.out_s) at=14u
let od = -1e30
meas tran od find v(xcol.out_d) at=14u
let ls = -1e30
meas tran ls find v(LINE_S) at=14u
let ld = -1e30
meas tran ld find v(LINE_D) at=14u
let vc = -1e30
meas tran vc find v(xcol.vc) at=14u
let n4 = -1e30
meas tran n4 find v(xcol.xdac.n1s) at=14u
let n5 = -1e30
meas tran n5 find v(xcol.xdac.n2s) at=14u
let n6 = -1e30
meas tran n6 find v(xcol.xdac.n1d) at=14u
let n7 = -1e30
meas tran n7 find v(xcol.xdac.n2d) at=14u
let n8 = -1e30
meas tran n8 find v(xcol.xcap.t0s) at=14u
let n9 = -1e30
meas tran n9 find v(xcol.xcap.t1s) at=14u
let n10 = -1e30
meas tran n10 find v(xcol.xcap.t2s) at=14u
let n11 = -1e30
meas tran n11 find v(xcol.xcap.xs) at=14u
let n12 = -1e30
meas tran n12 find v(xcol.xcap.t0d) at=14u
let n13 = -1e30
meas tran n13 find v(xcol.xcap.t1d) at=14u
let n14 = -1e30
meas tran n14 find v(xcol.xcap.t2d) at=14u
let n15 = -1e30
meas tran n15 find v(xcol.xcap.xd) at=14u
let n16 = -1e30
meas tran n16 find v(RST_S) at=14u
let n17 = -1e30
meas tran n17 find v(RST_D) at=14u
let n18 = -1e30
meas tran n18 find v(xls.dark) at=14u
let n19 = -1e30
meas tran n19 find v(xld.dark) at=14u
if os < -1e29 or od < -1e29 or ls < -1e29 or ld < -1e29 or vc < -1e29 or n4 < -1e29 or n5 < -1e29 or n6 < -1e29 or n7 < -1e29 or n8 < -1e29 or n9 < -1e29 or n10 < -1e29 or n11 < -1e29 or n12 < -1e29 or n13 < -1e29 or n14 < -1e29 or n15 < -1e29 or n16 < -1e29 or n17 < -1e29 or n18 < -1e29 or n19 < -1e29
  echo "noise: a held level of the transient was not measured"
  quit 1
end
let across_s = os - ls
alter VLS dc = $&across_s
let across_d = od - ld
alter VLD dc = $&across_d
let across_cm = (os + od) / 2 - vc
alter VLC dc = $&across_cm
alter RLS = 1e-3
alter RLD = 1e-3
alter RLC = 1e-3
alter LLS = 1e9
alter LLD = 1e9
alter LLC = 1e9
alter VH4 dc = $&n4
alter VH5 dc = $&n5
alter VH6 dc = $&n6
alter VH7 dc = $&n7
alter VH8 dc = $&n8
alter VH9 dc = $&n9
alter VH10 dc = $&n10
alter VH11 dc = $&n11
alter VH12 dc = $&n12
alter VH13 dc = $&n13
alter VH14 dc = $&n14
alter VH15 dc = $&n15
alter VH16 dc = $&n16
alter VH17 dc = $&n17
alter VH18 dc = $&n18
alter VH19 dc = $&n19
alter RH4 = 1e11
alter RH5 = 1e11
alter RH6 = 1e11
alter RH7 = 1e11
alter RH8 = 1e11
alter RH9 = 1e11
alter RH10 = 1e11
alter RH11 = 1e11
alter RH12 = 1e11
alter RH13 = 1e11
alter RH14 = 1e11
alter RH15 = 1e11
alter RH16 = 1e11
alter RH17 = 1e11
alter RH18 = 1e11
alter RH19 = 1e11
set tran_out_s = "$&os"
set tran_out_d = "$&od"

* ngspice adds 1 pS of gmin across each junction, which would outweigh the 100 GOhm holds
option gmin=1e-15

* operating point against the transient
op
let op_shift_s_mv = 1000 * abs(v(xcol.out_s) - $tran_out_s)
let op_shift_d_mv = 1000 * abs(v(xcol.out_d) - $tran_out_d)
let op_out_s = v(xcol.out_s)
let op_out_d = v(xcol.out_d)
echo "tran_out_s_v = $tran_out_s"
echo "tran_out_d_v = $tran_out_d"
echo "op_out_s_v = $&op_out_s"
echo "op_out_d_v = $&op_out_d"
echo "op_shift_s_mv = $&op_shift_s_mv"
echo "op_shift_d_mv = $&op_shift_d_mv"
if op_shift_s_mv > 10 or op_shift_d_mv > 10
  echo "noise: operating point differs from the transient by more than 10 mV"
  quit 1
end

* charge gain at 1 kHz, for the pixel reset term
ac lin 1 1k 1k
let charge_gain = abs(v(SIG_S) - v(SIG_D)) * 2 * pi * 1e3
wrdata noise_gain.txt charge_gain

delete all
noise v(SIG_S,SIG_D) IAC dec 20 10 1G 1
setplot noise1
wrdata noise_spectrum.txt all
.endc
.end
