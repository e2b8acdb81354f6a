gain_steps: test reads at every gain code, each against a dark read at the same code
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}

* rows: a warm-up dark row, then for GAIN = 0 to 7 a dark row and a TEST row, OFS 16
* Codes change at 0.3 us into a row, while PH_INJ is low.
VG0 cg0 0 PWL(0 0 30.3u 0 30.302u {vdd} 50.3u {vdd} 50.302u 0 70.3u 0 70.302u {vdd} 90.3u {vdd} 90.302u 0
+ 110.3u 0 110.302u {vdd} 130.3u {vdd} 130.302u 0 150.3u 0 150.302u {vdd})
VG1 cg1 0 PWL(0 0 50.3u 0 50.302u {vdd} 90.3u {vdd} 90.302u 0 130.3u 0 130.302u {vdd})
VG2 cg2 0 PWL(0 0 90.3u 0 90.302u {vdd})
VT ct 0 PULSE(0 {vdd} 20.3u 2n 2n 9.998u 20u)
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd cg0 cg1 cg2 ct vdd vdd 0 harness

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D) v(vdd)
tran 5n 170u

* gain through the test capacitor against 20 fF x VDD at 25 mV/fC
let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
let supply = -1e30
meas tran supply find v(vdd) at=1u
let dark0 = -1e30
let test0 = -1e30
meas tran dark0 find vout at=19u
meas tran test0 find vout at=29u
let dark1 = -1e30
let test1 = -1e30
meas tran dark1 find vout at=39u
meas tran test1 find vout at=49u
let dark2 = -1e30
let test2 = -1e30
meas tran dark2 find vout at=59u
meas tran test2 find vout at=69u
let dark3 = -1e30
let test3 = -1e30
meas tran dark3 find vout at=79u
meas tran test3 find vout at=89u
let dark4 = -1e30
let test4 = -1e30
meas tran dark4 find vout at=99u
meas tran test4 find vout at=109u
let dark5 = -1e30
let test5 = -1e30
meas tran dark5 find vout at=119u
meas tran test5 find vout at=129u
let dark6 = -1e30
let test6 = -1e30
meas tran dark6 find vout at=139u
meas tran test6 find vout at=149u
let dark7 = -1e30
let test7 = -1e30
meas tran dark7 find vout at=159u
meas tran test7 find vout at=169u
if supply < -1e29 or dark0 < -1e29 or test0 < -1e29 or dark1 < -1e29 or test1 < -1e29 or dark2 < -1e29 or test2 < -1e29 or dark3 < -1e29 or test3 < -1e29 or dark4 < -1e29 or test4 < -1e29 or dark5 < -1e29 or test5 < -1e29 or dark6 < -1e29 or test6 < -1e29 or dark7 < -1e29 or test7 < -1e29
  echo "gain_steps: a read was not measured"
  quit 1
end
let gain_pct_0 = ((test0 - dark0) / (0.5 * supply) - 1) * 100
echo "gain_pct_0 = $&gain_pct_0"
let gain_pct_1 = ((test1 - dark1) / (0.5 * supply) - 1) * 100
echo "gain_pct_1 = $&gain_pct_1"
let gain_pct_2 = ((test2 - dark2) / (0.5 * supply) - 1) * 100
echo "gain_pct_2 = $&gain_pct_2"
let gain_pct_3 = ((test3 - dark3) / (0.5 * supply) - 1) * 100
echo "gain_pct_3 = $&gain_pct_3"
let gain_pct_4 = ((test4 - dark4) / (0.5 * supply) - 1) * 100
echo "gain_pct_4 = $&gain_pct_4"
let gain_pct_5 = ((test5 - dark5) / (0.5 * supply) - 1) * 100
echo "gain_pct_5 = $&gain_pct_5"
let gain_pct_6 = ((test6 - dark6) / (0.5 * supply) - 1) * 100
echo "gain_pct_6 = $&gain_pct_6"
let gain_pct_7 = ((test7 - dark7) / (0.5 * supply) - 1) * 100
echo "gain_pct_7 = $&gain_pct_7"

* each code adds to Cf, so the gain falls by one step a code
let step_pct_1 = gain_pct_0 - gain_pct_1
echo "step_pct_1 = $&step_pct_1"
let step_pct_2 = gain_pct_1 - gain_pct_2
echo "step_pct_2 = $&step_pct_2"
let step_pct_3 = gain_pct_2 - gain_pct_3
echo "step_pct_3 = $&step_pct_3"
let step_pct_4 = gain_pct_3 - gain_pct_4
echo "step_pct_4 = $&step_pct_4"
let step_pct_5 = gain_pct_4 - gain_pct_5
echo "step_pct_5 = $&step_pct_5"
let step_pct_6 = gain_pct_5 - gain_pct_6
echo "step_pct_6 = $&step_pct_6"
let step_pct_7 = gain_pct_6 - gain_pct_7
echo "step_pct_7 = $&step_pct_7"
.endc
.end
