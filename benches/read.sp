read: dark, 20 fC, 40 fC and over-range pixel reads through the whole column
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

* supplies, the column on its own source for power
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* untrimmed codes: OFS 16, GAIN 4, TEST 0
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd 0 0 vdd 0 vdd vddc 0 harness

* rows: dark, dark, dark, 40 fC, dark, 20 fC, 80 fC, dark
* Light is integrated between 0.8 and 1.8 us of a row, before ROW rises at 2.5 us. The 80 fC
* row is twice full scale: the photodiode clamps on the row select's junction and the outputs
* rail, and the dark row after it must read as the third.
IPH PD_S 0 PWL(0 0 30.8u 0 30.802u 40n 31.8u 40n 31.802u 0 50.8u 0 50.802u 20n 51.8u 20n 51.802u 0
+ 60.8u 0 60.802u 80n 61.8u 80n 61.802u 0)

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D) v(LINE_S) v(PD_S) v(vddc) i(VDDC) i(v.xh.vbias_meter)
tran 5n 80u

let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran r1 find vout at=9u
meas tran r2 find vout at=19u
meas tran r3 find vout at=29u
meas tran r4 find vout at=39u
meas tran r5 find vout at=49u
meas tran r6 find vout at=59u
meas tran r7 find vout at=69u
meas tran r8 find vout at=79u

* pixel lag of the 40 fC row, taken as ROW starts to fall and before its feedthrough
let pixlag = v(LINE_S) - v(PD_S)
meas tran lagv find pixlag at=40.399u

* supply power over the third row, with the bias current that the column takes from VDD
let psup = v(vddc) * (i(v.xh.vbias_meter) - i(VDDC))
meas tran pavg avg psup from=20u to=30u

let offset_mv = r3 * 1000
let gain_error_pct = ((r6 - r3) / 0.5 - 1) * 100
let gain40_error_pct = ((r4 - r3) / 1.0 - 1) * 100
let lag_pct = (r5 - r3) / (r4 - r3) * 100
let first_read_mv = (r1 - r3) * 1000
let overrange_mv = r7 * 1000
let overrange_dark_mv = (r8 - r3) * 1000
let pixel_lag_mv = lagv * 1000
let power_uw = pavg * 1e6
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "gain40_error_pct = $&gain40_error_pct"
echo "lag_pct = $&lag_pct"
echo "first_read_mv = $&first_read_mv"
echo "overrange_mv = $&overrange_mv"
echo "overrange_dark_mv = $&overrange_dark_mv"
echo "pixel_lag_mv = $&pixel_lag_mv"
echo "power_uw = $&power_uw"
.endc
.end
