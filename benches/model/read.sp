model read: dark and 20 fC pixel reads through the whole column, against which the model is held
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}

* untrimmed codes: OFS 16, GAIN 4, TEST 0
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd 0 0 vdd 0 vdd vdd 0 harness

* rows: dark (not read), dark, 20 fC; light is integrated from 0.8 to 1.8 us of the third row
IPH PD_S 0 PWL(0 0 20.8u 0 20.802u 20n 21.8u 20n 21.802u 0)

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D)
tran 5n 30u
let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
let dark = -1e30
let bright = -1e30
meas tran dark find vout at=19u
meas tran bright find vout at=29u
if dark < -1e29 or bright < -1e29
  echo "model read: a read was not measured"
  quit 1
end
let transistor_dark_mv = dark * 1000
let transistor_read_mv = bright * 1000
echo "transistor_dark_mv = $&transistor_dark_mv"
echo "transistor_read_mv = $&transistor_read_mv"
.endc
.end
