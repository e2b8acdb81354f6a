benchmark: one 10 us dark read through the whole column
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

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D)
tran 5n 10u
let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran r1 find vout at=9u
let read_mv = r1 * 1000
echo "read_mv = $&read_mv"
.endc
.end
