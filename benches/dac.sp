dac: offset DAC reads at OFS 0, 1, 15, 16, 30 and 31, and a test read
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}

* rows: warm-up at OFS 0, then dark reads at OFS 0, 1, 15, 16, 30, 31 and a TEST read at OFS 16
* Codes change at 0.3 us into a row. OFS0 is set at 1, 15 and 31; OFS1 to OFS3 at 15, 30 and
* 31; OFS4 at 16, 30 and 31.
VO0 co0 0 PWL(0 0 20.3u 0 20.302u {vdd} 40.3u {vdd} 40.302u 0 60.3u 0 60.302u {vdd} 70.3u {vdd} 70.302u 0)
VO1 co1 0 PWL(0 0 30.3u 0 30.302u {vdd} 40.3u {vdd} 40.302u 0 50.3u 0 50.302u {vdd} 70.3u {vdd} 70.302u 0)
VO4 co4 0 PWL(0 0 40.3u 0 40.302u {vdd})
VT ct 0 PWL(0 0 70.3u 0 70.302u {vdd})
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ co0 co1 co1 co1 co4 0 0 vdd ct vdd vdd 0 harness

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D) v(xh.xcol.vcm)
tran 5n 80u

let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran v0 find vout at=19u
meas tran v1 find vout at=29u
meas tran v15 find vout at=39u
meas tran v16 find vout at=49u
meas tran v30 find vout at=59u
meas tran v31 find vout at=69u
meas tran vtest find vout at=79u
let dac_step_low_mv = (v1 - v0) * 1000
let dac_step_mid_mv = (v16 - v15) * 1000
let dac_step_high_mv = (v31 - v30) * 1000
let dac_span_mv = (v31 - v0) / 2 * 1000
let ofs0_mv = v0 * 1000
let ofs15_mv = v15 * 1000
let ofs16_mv = v16 * 1000
let ofs31_mv = v31 * 1000
echo "dac_step_low_mv = $&dac_step_low_mv"
echo "dac_step_mid_mv = $&dac_step_mid_mv"
echo "dac_step_high_mv = $&dac_step_high_mv"
echo "dac_span_mv = $&dac_span_mv"
echo "ofs0_mv = $&ofs0_mv"
echo "ofs15_mv = $&ofs15_mv"
echo "ofs16_mv = $&ofs16_mv"
echo "ofs31_mv = $&ofs31_mv"

* test read: VOUT and each held level against VCM
meas tran vcm find v(xh.xcol.vcm) at=79u
meas tran ss find v(SIG_S) at=79u
meas tran sd find v(SIG_D) at=79u
meas tran rs find v(RST_S) at=79u
meas tran rd find v(RST_D) at=79u
let test_vout_mv = vtest * 1000
let test_sig_s_mv = (ss - vcm) * 1000
let test_sig_d_mv = (sd - vcm) * 1000
let test_rst_s_mv = (rs - vcm) * 1000
let test_rst_d_mv = (rd - vcm) * 1000
echo "test_vout_mv = $&test_vout_mv"
echo "test_sig_s_mv = $&test_sig_s_mv"
echo "test_sig_d_mv = $&test_sig_d_mv"
echo "test_rst_s_mv = $&test_rst_s_mv"
echo "test_rst_d_mv = $&test_rst_d_mv"
.endc
.end
