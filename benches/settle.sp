settle: settling of a 40 fC read at the amplifier outputs
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd 0 0 vdd 0 vdd vdd 0 harness shs_width=7.3u

* one dark row, then 40 fC transferred at 12.5 us, with a long signal sample
IPH PD_S 0 PWL(0 0 10.8u 0 10.802u 40n 11.8u 40n 11.802u 0)

.control
set num_threads=1
save v(xh.xcol.out_s) v(xh.xcol.out_d)
tran 2n 19.6u

* PH_SHS stays high to 19.8 us, so the outputs keep their hold load over the whole window,
* and the final value is taken at 19.5 us, where a slow tail would show.
let vdiff = v(xh.xcol.out_s) - v(xh.xcol.out_d)
let vfinal = -1e30
let vbefore = -1e30
meas tran vfinal find vdiff at=19.5u
meas tran vbefore find vdiff at=12.45u
if vfinal < -1e29 or vbefore < -1e29
  echo "settle: the output levels were not measured"
  quit 1
end

* the step must be a full-scale one, or the 0.1% figure means nothing
let step_mv = (vfinal - vbefore) * 1000
echo "step_mv = $&step_mv"
if step_mv < 500
  echo "settle: the step is under half of full scale"
  quit 1
end
let err = abs(vdiff - vfinal)
let tlast = -1e30
meas tran tlast when err=1e-3 cross=last
if tlast < -1e29
  echo "settle: the error never crosses 0.1% of full scale"
  quit 1
end
let time_us = (tlast - 12.5e-6) * 1e6
echo "time_us = $&time_us"
.endc
.end
