dac: offset DAC reads at OFS 0, 1, 15, 16, 30 and 31, and a test read
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}

* rows: two warm-up rows at OFS 0, then dark reads at OFS 0, 1, 15, 16, 30, 31 and a TEST read
* at OFS 16. The first rows after the operating point still settle by about 1 mV at ff_hot, which
* one warm-up row left in the low step. Codes change at 0.3 us into a row. OFS0 is set at 1, 15
* and 31; OFS1 to OFS3 at 15, 30 and 31; OFS4 at 16, 30 and 31.
VO0 co0 0 PWL(0 0 30.3u 0 30.302u {vdd} 50.3u {vdd} 50.302u 0 70.3u 0 70.302u {vdd} 80.3u {vdd} 80.302u 0)
VO1 co1 0 PWL(0 0 40.3u 0 40.302u {vdd} 50.3u {vdd} 50.302u 0 60.3u 0 60.302u {vdd} 80.3u {vdd} 80.302u 0)
VO4 co4 0 PWL(0 0 50.3u 0 50.302u {vdd})
VT ct 0 PWL(0 0 80.3u 0 80.302u {vdd})
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ co0 co1 co1 co1 co4 0 0 vdd ct vdd vdd 0 harness

.control
set num_threads=1
save v(SIG_S) v(SIG_D) v(RST_S) v(RST_D) v(xh.xcol.vcm) v(vdd)
+ v(xh.xcol.xdac.n1s) v(xh.xcol.xdac.n1d) v(xh.xcol.xdac.n2s) v(xh.xcol.xdac.n2d)
tran 5n 90u

let vout = (v(SIG_S) - v(SIG_D)) - (v(RST_S) - v(RST_D))
meas tran v0 find vout at=29u
meas tran v1 find vout at=39u
meas tran v15 find vout at=49u
meas tran v16 find vout at=59u
meas tran v30 find vout at=69u
meas tran v31 find vout at=79u
meas tran vtest find vout at=89u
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

* bridge nodes' highest level, from PH_INJ's rise to the end of the next row's reset, which
* takes in the plates' return at 0.2 us into the next row
let bridge = max(max(v(xh.xcol.xdac.n1s), v(xh.xcol.xdac.n1d)), max(v(xh.xcol.xdac.n2s), v(xh.xcol.xdac.n2d)))
let bridge_peak_ofs0_v = -1e30
let bridge_peak_ofs16_v = -1e30
let bridge_peak_ofs31_v = -1e30
let supply_v = -1e30
meas tran bridge_peak_ofs0_v max bridge from=22.5u to=30.3u
meas tran bridge_peak_ofs16_v max bridge from=52.5u to=60.3u
meas tran bridge_peak_ofs31_v max bridge from=72.5u to=80.3u
meas tran supply_v find v(vdd) at=1u
if bridge_peak_ofs0_v < -1e29 or bridge_peak_ofs16_v < -1e29 or bridge_peak_ofs31_v < -1e29 or supply_v < -1e29
  echo "dac: a bridge level was not measured"
  quit 1
end
let bridge_over_vdd_mv = (max(bridge_peak_ofs0_v, max(bridge_peak_ofs16_v, bridge_peak_ofs31_v)) - supply_v) * 1000
echo "bridge_peak_ofs0_v = $&bridge_peak_ofs0_v"
echo "bridge_peak_ofs16_v = $&bridge_peak_ofs16_v"
echo "bridge_peak_ofs31_v = $&bridge_peak_ofs31_v"
echo "bridge_over_vdd_mv = $&bridge_over_vdd_mv"

* test read: VOUT and each held level against VCM
meas tran vcm find v(xh.xcol.vcm) at=89u
meas tran ss find v(SIG_S) at=89u
meas tran sd find v(SIG_D) at=89u
meas tran rs find v(RST_S) at=89u
meas tran rd find v(RST_D) at=89u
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
