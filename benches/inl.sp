inl: eight pixel charges from 0 to 40 fC against a best-fit line
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd 0 0 vdd 0 vdd vdd 0 harness

* a dark row, then 0, 40/7, ... 40 fC in rising order, one per row, light from 0.8 to 1.8 us
IPH PD_S 0 PWL(0 0
+ 20.8u 0 20.802u 5.7143n 21.8u 5.7143n 21.802u 0
+ 30.8u 0 30.802u 11.4286n 31.8u 11.4286n 31.802u 0
+ 40.8u 0 40.802u 17.1429n 41.8u 17.1429n 41.802u 0
+ 50.8u 0 50.802u 22.8571n 51.8u 22.8571n 51.802u 0
+ 60.8u 0 60.802u 28.5714n 61.8u 28.5714n 61.802u 0
+ 70.8u 0 70.802u 34.2857n 71.8u 34.2857n 71.802u 0
+ 80.8u 0 80.802u 40n 81.8u 40n 81.802u 0)

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D) v(xh.xcol.vcm)
tran 5n 90u

let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran y0 find vout at=19u
meas tran y1 find vout at=29u
meas tran y2 find vout at=39u
meas tran y3 find vout at=49u
meas tran y4 find vout at=59u
meas tran y5 find vout at=69u
meas tran y6 find vout at=79u
meas tran y7 find vout at=89u

* least-squares line through the eight reads
let x = vector(8) * 40 / 7
let y = vector(8)
let y[0] = y0
let y[1] = y1
let y[2] = y2
let y[3] = y3
let y[4] = y4
let y[5] = y5
let y[6] = y6
let y[7] = y7
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let fit = ym + slope * (x - xm)
let inl_pct = vecmax(abs(y - fit)) / 1.0 * 100
let slope_mv_fc = slope * 1000
echo "inl_pct = $&inl_pct"
echo "slope_mv_per_fc = $&slope_mv_fc"

* output levels against VCM, taken from the held samples of every row
meas tran vcm find v(xh.xcol.vcm) at=89u
let ss = vector(8)
let sd = vector(8)
meas tran a0 find v(SIG_S) at=19u
meas tran b0 find v(SIG_D) at=19u
let ss[0] = a0
let sd[0] = b0
meas tran a1 find v(SIG_S) at=29u
meas tran b1 find v(SIG_D) at=29u
let ss[1] = a1
let sd[1] = b1
meas tran a2 find v(SIG_S) at=39u
meas tran b2 find v(SIG_D) at=39u
let ss[2] = a2
let sd[2] = b2
meas tran a3 find v(SIG_S) at=49u
meas tran b3 find v(SIG_D) at=49u
let ss[3] = a3
let sd[3] = b3
meas tran a4 find v(SIG_S) at=59u
meas tran b4 find v(SIG_D) at=59u
let ss[4] = a4
let sd[4] = b4
meas tran a5 find v(SIG_S) at=69u
meas tran b5 find v(SIG_D) at=69u
let ss[5] = a5
let sd[5] = b5
meas tran a6 find v(SIG_S) at=79u
meas tran b6 find v(SIG_D) at=79u
let ss[6] = a6
let sd[6] = b6
meas tran a7 find v(SIG_S) at=89u
meas tran b7 find v(SIG_D) at=89u
let ss[7] = a7
let sd[7] = b7
meas tran rs find v(RST_S) at=89u
meas tran rd find v(RST_D) at=89u
let out_s_high_mv = (vecmax(ss) - vcm) * 1000
let out_s_low_mv = (rs - vcm) * 1000
let out_d_high_mv = (rd - vcm) * 1000
let out_d_low_mv = (vecmin(sd) - vcm) * 1000
echo "out_s_high_mv = $&out_s_high_mv"
echo "out_s_low_mv = $&out_s_low_mv"
echo "out_d_high_mv = $&out_d_high_mv"
echo "out_d_low_mv = $&out_d_low_mv"
.endc
.end
