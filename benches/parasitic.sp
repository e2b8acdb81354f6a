parasitic: 1 nA into the lines between the two samples of a dark read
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

* rows: dark, dark, dark with 1 nA into both lines, dark with 1 nA into LINE_S only
* The current flows from PH_SHR's fall (2.4 us) to PH_SHS's fall (5.5 us).
IPS 0 LINE_S PWL(0 0 22.4u 0 22.402u 1n 25.5u 1n 25.502u 0 32.4u 0 32.402u 1n 35.5u 1n 35.502u 0)
IPD 0 LINE_D PWL(0 0 22.4u 0 22.402u 1n 25.5u 1n 25.502u 0)

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D)
tran 5n 40u

let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran r2 find vout at=19u
meas tran r3 find vout at=29u
meas tran r4 find vout at=39u
let shift_mv = (r3 - r2) * 1000
let one_sided_mv = (r4 - r2) * 1000
echo "shift_mv = $&shift_mv"
echo "one_sided_mv = $&one_sided_mv"
.endc
.end
