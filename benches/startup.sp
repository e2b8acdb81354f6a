startup: first read after a supply ramp against the tenth
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

* supply ramps from 0 over the first row, every node starts discharged
VDD vdd 0 PWL(0 0 10u {vdd})
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd 0 0 vdd 0 vdd vdd 0 harness

* The line fixture starts its photodiodes at VDD/2, which uic would keep; here they start empty.
.ic v(PD_S)=0 v(PD_D)=0 v(xh.xls.dark)=0 v(xh.xld.dark)=0

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D)
tran 5n 110u uic

* reads of rows 2 to 11, the first full rows after the ramp
let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran first find vout at=19u
meas tran tenth find vout at=109u
let error_mv = (first - tenth) * 1000
let first_mv = first * 1000
let tenth_mv = tenth * 1000
echo "error_mv = $&error_mv"
echo "first_mv = $&first_mv"
echo "tenth_mv = $&tenth_mv"
.endc
.end
