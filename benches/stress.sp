stress: every device's largest |Vgs|, |Vgd| and |Vds| over a dark row that follows an over-range read
.include spice/column.sp
.include benches/fixtures/blocks.sp
.include benches/fixtures/line.sp
.include benches/fixtures/phases.sp
.include benches/fixtures/ibias.sp
.include benches/fixtures/load.sp
.include benches/fixtures/harness.sp

VDD vdd 0 {vdd}

* codes OFS 16, GAIN 4, TEST 0
XH PD_S PD_D LINE_S LINE_D SIG_S SIG_D RST_S RST_D ROW_S
+ 0 0 0 0 vdd 0 0 vdd 0 vdd vdd 0 harness

* rows: dark, 80 fC (twice full scale), then the dark row that is checked
IPH PD_S 0 PWL(0 0 10.8u 0 10.802u 80n 11.8u 80n 11.802u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every node is kept, from the start of the checked row, because the post script finds each
* device's terminals in the netlist. It keeps every time point the solver took, so that no
* edge's peak falls between samples.
tran 5n 30u 20u
wrdata stress_nodes.txt all
.endc
.end
